"""DRC of the bitcell layout with the kit's full deck (main + extra + antenna rules, no density) through `make drc`,
the lone cell and its 2x2 mirrored tile; the layout's geometry is regression-checked by hash. The planted
poly-spacing cut (and every other cell's DRC fault) runs in tests/test_01_drc_cells.py, in one DRC run."""
from __future__ import annotations

import hashlib
import subprocess
import sys

import klayout.db as kdb

from conftest import CASES, ROOT
from ipmarg import layout_util as lu, results
from ipmarg.cells import bit6t

AREA_LIMIT_UM2 = 6.0  # spec/sg13g2_6t.yaml, row cell_area


def signoff(*args, out):
    """`python -m ipmarg.signoff ...` as `make drc|lvs|pex` runs it."""
    return subprocess.run([sys.executable, "-m", "ipmarg.signoff", *args, "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)


def geometry_hash(ly: kdb.Layout, top: kdb.Cell) -> str:
    """sha256 over every layer's merged polygons and the texts, in a fixed order."""
    h = hashlib.sha256()
    for name in sorted(lu.LAYERS):
        li = ly.find_layer(*lu.LAYERS[name])
        if li is None:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li)).merged()
        polys = sorted(str(p) for p in reg.each())
        texts = sorted(f"{s.text.string}@{s.text.trans}" for s in top.shapes(li).each() if s.is_text())
        if polys or texts:
            h.update(f"{name}:{';'.join(polys)}|{';'.join(texts)}\n".encode())
    return h.hexdigest()


def test_bitcell_area_and_pitch():
    ly, top = bit6t.layout()
    w, h = lu.pitch_um(top, ly)
    assert w * h <= AREA_LIMIT_UM2, f"cell {w} x {h} um = {w * h:.3f} um2 over the {AREA_LIMIT_UM2} um2 limit"
    # no SRAM marker: the cell is drawn under logic rules
    assert ly.find_layer(25, 0) is None or top.bbox_per_layer(ly.find_layer(25, 0)).empty()
    # pins of the signed-off ports are on pin datatypes with their names
    names = set()
    for metal in ("Metal2", "Metal3"):
        li = ly.find_layer(*lu.LAYERS[metal + ".text"])
        names |= {s.text.string for s in top.shapes(li).each() if s.is_text()}
    assert set(bit6t.PORTS) <= names


def test_bitcell_geometry_golden():
    """The drawn geometry equals the stored hash (print a new one: cd tests && python test_01_drc_bit6t.py)."""
    ly, top = bit6t.layout()
    golden = (CASES / "bit6t_layout.sha256").read_text().split()[0]
    assert geometry_hash(ly, top) == golden, "bitcell geometry changed: review, rerun DRC/LVS, update the hash"


def test_drc_bitcell_and_tile_clean(tmp_path):
    proc = signoff("drc", "--cell", "bit6t", out=tmp_path)
    line = proc.stdout.strip().splitlines()[-1]
    assert proc.returncode == 0, f"{line}\n{proc.stderr[-2000:]}"
    assert line.startswith("DRC bit6t: PASS  0 errors") and "2x2 mirrored tile" in line
    assert "placed among its neighbours in sram16x16" in line      # issue 21: the cell where the block puts it
    # the area row the spec's cell_area row reads
    df = results.load_all(tmp_path)
    area = df[df.figure == "cell_area_um2"]
    assert len(area) == 1 and area.value.iloc[0] <= AREA_LIMIT_UM2 and area.view.iloc[0] == "post"


def test_layout_util_landings_and_tiler():
    """The shared helpers the periphery cells reuse: landings meet enclosure, end cap and area; the tiler puts a
    rows x cols array on the prBoundary pitch with odd columns mirrored in X and odd rows in Y."""
    s = lu.Shapes()
    lu.contact_pad(s, 0, 0)
    lu.via_pad(s, 2, 0, upper="Metal2")
    lu.via_pad(s, 4, 0, upper="Metal3")
    lu.boundary(s, 5, 1)
    ly = lu.new_layout()
    top = ly.create_cell("pads")
    s.insert(ly, top)
    area = lambda name: [p.area() * ly.dbu ** 2 for p in kdb.Region(top.begin_shapes_rec(lu.layer(ly, name))).each()]
    assert min(area("Metal1")) >= lu.R.m1_area - 1e-9 and min(area("Metal2")) >= lu.R.mx_area - 1e-9
    m1 = kdb.Region(top.begin_shapes_rec(lu.layer(ly, "Metal1")))
    via1 = kdb.Region(top.begin_shapes_rec(lu.layer(ly, "Via1")))
    assert via1.inside(m1.sized(-int(lu.R.via_enc_below / ly.dbu))).count() == via1.count()
    arr = lu.tile(ly, top, 2, 3)
    assert lu.pitch_um(arr, ly) == (15.0, 2.0)
    # each copy's pitch box lands on its slot, flipped as its column/row parity says
    for inst in arr.each_inst():
        b = inst.dbbox_per_layer(lu.layer(ly, "prBoundary"))
        col, row = round(b.left / 5), round(b.bottom / 1)
        assert (b.width(), b.height()) == (5.0, 1.0)
        t = inst.trans
        ex, ey = t * kdb.Point(1, 0) - t * kdb.Point(0, 0), t * kdb.Point(0, 1) - t * kdb.Point(0, 0)
        assert (ex.x < 0, ey.y < 0) == (col % 2 == 1, row % 2 == 1), (col, row, str(t))

if __name__ == "__main__":  # print the hash for tests/cases/bit6t_layout.sha256
    print(geometry_hash(*bit6t.layout()))
