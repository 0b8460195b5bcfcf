"""LEF of the 16x16 block read off its layout: OpenROAD reads it beside the kit's tech and standard-cell LEF, and the
database says every pin has geometry, every shape lies inside SIZE, SIZE is on the grid and equals the prBoundary.
Every metal shape of the filled block (the layout `ipmarg tile` writes) lies under a PIN or OBS shape of the LEF,
read by the LEF's own parser, but for the pin clearance; no OBS lies on a pin. The committed LEF is the one the
generator writes today. A pin without geometry, a wrong SIZE, a LEF that leaves the fill out, an OBS shape dropped
and an OBS over a pin must fail."""
from __future__ import annotations

import re

import pytest

from ipmarg.pattern import block
from ipmarg.views import checks, lef

from conftest import ROOT

COMMITTED = ROOT / "views" / "sram16x16" / "sram16x16.lef"


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    ly, top = block.layout(16, 16)
    bb = top.dbbox()
    m = lef.from_layout(ly, top, lef.block_ports(16, 16), name="sram16x16")
    d = tmp_path_factory.mktemp("lef")
    path = d / "sram16x16.lef"
    path.write_text(lef.lef_text(m))
    # the prBoundary, read independently of the generator
    import klayout.db as kdb
    li = ly.find_layer(189, 0)
    pb = kdb.Region(top.begin_shapes_rec(li)).bbox()
    return dict(m=m, path=path, dir=d, w=pb.width() * ly.dbu, h=pb.height() * ly.dbu, bbox=bb, ly=ly, top=top)


def test_lef_covers_every_metal_shape_fill_included(macro):
    ly, top = macro["ly"], macro["top"]
    fill = ly.cell("sram16x16_fill")
    assert fill is not None and not fill.bbox().empty(), "the block is read without its fill cell"
    for text in (macro["path"].read_text(), COMMITTED.read_text()):
        cov = lef.coverage(ly, top, text)
        assert cov.ok, cov.fails
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
            got = cov.by_layer[metal]
            assert got["metal_um2"] > 2500 and got["beyond_um2"] == 0 and got["obs_on_pins_um2"] == 0, (metal, got)
            assert got["uncovered_um2"] < 5.0, (metal, got)    # only the pin clearance rings stay open


def test_lef_without_fill_fails_coverage(macro):
    """Plant: the abstract read off the block with its fill cell left out (the fault of issue 26)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.assign(macro["ly"])
    top = ly.cell("sram16x16")
    for inst in list(top.each_inst()):
        if inst.cell.name == "sram16x16_fill":
            inst.delete()
    bad = lef.lef_text(lef.from_layout(ly, top, lef.block_ports(16, 16), name="sram16x16"))
    cov = lef.coverage(macro["ly"], macro["top"], bad)
    assert not cov.ok
    failed = {f.split(":")[0] for f in cov.fails}
    assert {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"} <= failed, cov.fails
    assert cov.by_layer["Metal1"]["beyond_um2"] > 1000


def test_lef_obs_dropped_or_over_pin_fails_coverage(macro):
    text = macro["path"].read_text()
    # plant 1: the Metal3 OBS shapes dropped from the abstract
    obs = text[text.index("  OBS"):]
    m3 = re.search(r" +LAYER Metal3 ;\n(?: +(?:RECT|POLYGON)[^;]*;\n)+", obs)
    assert m3
    cov = lef.coverage(macro["ly"], macro["top"], text.replace(m3.group(0), ""))
    assert not cov.ok and any(f.startswith("Metal3:") and "under no PIN or OBS" in f for f in cov.fails), cov.fails
    # plant 2: an obstruction laid over pin CLK's shape (the router could not reach it)
    layer, shapes = macro["m"].pins["CLK"][1][0]
    kind, c = shapes[0]
    rect = f"    LAYER {layer} ;\n      RECT {c[0]:.3f} {c[1]:.3f} {c[2]:.3f} {c[3]:.3f} ;\n" if kind == "RECT" else None
    assert rect, "CLK's pin is a polygon: plant on a box pin"
    bad = text.replace("  OBS\n", "  OBS\n" + rect, 1)
    cov = lef.coverage(macro["ly"], macro["top"], bad)
    assert not cov.ok and any("OBS covers" in f and f.startswith(layer) for f in cov.fails), cov.fails


def test_openroad_accepts_lef(macro):
    m = macro["m"]
    r = checks.lef_check(macro["path"], "sram16x16", macro["w"], macro["h"], 44, macro["dir"] / "or")
    assert r.ok, r.fails or r.log[-2000:]
    assert r.size == (pytest.approx(macro["w"], abs=1e-3), pytest.approx(macro["h"], abs=1e-3))
    assert r.pins == 44
    # every interface port, bus bits in brackets, with geometry on a routing metal
    names = set(m.pins)
    assert {"CLK", "CS", "WE", "SLEEP", "NBLEN", "VDD", "VSS", "VDDC"} <= names
    assert {f"A[{i}]" for i in range(4)} | {f"D[{i}]" for i in range(16)} | {f"Q[{i}]" for i in range(16)} <= names
    assert all(g for _, g in m.pins.values())
    assert m.obs, "no obstructions over the block's internal metal"


def test_committed_lef_is_current(macro):
    assert COMMITTED.is_file(), f"{COMMITTED} missing: make views"
    assert COMMITTED.read_text() == macro["path"].read_text(), "views/sram16x16/sram16x16.lef is stale: make views"


def test_pin_without_geometry_fails(macro):
    text = macro["path"].read_text()
    # plant: PIN D[3] keeps its name, direction and use but loses its PORT
    bad = re.sub(r"(  PIN D\[3\]\n(?:    (?:DIRECTION|USE)[^\n]*\n)+)    PORT\n.*?    END\n", r"\1", text, flags=re.S)
    assert bad != text
    p = macro["dir"] / "bad_pin.lef"
    p.write_text(bad)
    r = checks.lef_check(p, "sram16x16", macro["w"], macro["h"], 44, macro["dir"] / "or_bad_pin")
    assert not r.ok
    assert any("without geometry" in f and "D[3]" in f for f in r.fails)


def test_size_not_boundary_fails(macro):
    text = macro["path"].read_text()
    bad = re.sub(r"SIZE ([\d.]+) BY", lambda mm: f"SIZE {float(mm.group(1)) + 0.5:.3f} BY", text)
    p = macro["dir"] / "bad_size.lef"
    p.write_text(bad)
    r = checks.lef_check(p, "sram16x16", macro["w"], macro["h"], 44, macro["dir"] / "or_bad_size")
    assert not r.ok
    assert any("layout boundary" in f for f in r.fails)


def test_layout_without_pin_shape_is_refused():
    """The generator itself refuses a layout whose label has no pin shape under it (no silent empty pin)."""
    import klayout.db as kdb
    from ipmarg import layout_util as lu
    from ipmarg.errors import IpmargError
    ly = lu.new_layout()
    top = ly.create_cell("t")
    top.shapes(lu.layer(ly, "prBoundary")).insert(lu.box(0, 0, 10, 10))
    top.shapes(lu.layer(ly, "Metal4.text")).insert(kdb.Text("CLK", kdb.Trans(1000, 1000)))
    with pytest.raises(IpmargError, match="no pin shape under the label of CLK"):
        lef.from_layout(ly, top, [lef.Port("CLK", "INPUT", "CLOCK")])
