"""LVS at the edge of netgen's size tolerance, and ports swapped in a .subckt line (issue 28), on signed-off cells.

The kit's netgen setup tolerates 1 % on W and L of sg13_lv_nmos/pmos; the tests READ that tolerance from the setup
(lvs.setup_tolerances) and plant, as patches of tests/cases/lvs_faults/ applied to a copy of the cell's LVS reference
(their first line: DELIBERATE TEST BUG), one device just past it (nominal x (1 + 1.5 tol) on the 5 nm grid, or a
finer one where 5 nm has none that close) and just inside it (x (1 + 0.5 tol)), on W and on L, nmos and pmos, and two
ports swapped in the cell's .subckt line:

  past      netgen: "Circuits match uniquely." then property errors "w circuit1: 7e-07 circuit2: 7.1e-07
            (delta=1.42%, cutoff=1%)": the verdict must read them, not the final line alone
  inside    clean
  swapped   netgen matches a top cell's pins by name and says "Circuits match uniquely."; the verdict fails it on the
            port order (the reference's .subckt line against the cell's declared interface, the order every instance
            is written in). The same swap inside the block's reference fails netgen itself
            (tests/test_05_tile_signoff.py::test_block_reference_planted).

Each cell is extracted once (Magic); every case is one netgen run (< 0.1 s).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import _lvs_cases as lc
from ipmarg.errors import IpmargError
from ipmarg.signoff import flow, lvs, refpatch

CELL_CASES = [
    ("bit6t", "bit6t_w_past.patch", "past"),
    ("bit6t", "bit6t_w_inside.patch", "inside"),
    ("bit6t", "bit6t_l_past.patch", "past"),
    ("bit6t", "bit6t_l_inside.patch", "inside"),
    ("bit6t", "bit6t_ports_swapped.patch", "port order"),
    ("sense_amp", "sense_amp_w_past.patch", "past"),
    ("sense_amp", "sense_amp_w_inside.patch", "inside"),
    ("sense_amp", "sense_amp_l_past.patch", "past"),
    ("sense_amp", "sense_amp_l_inside.patch", "inside"),
    ("sense_amp", "sense_amp_ports_swapped.patch", "port order"),
]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """cell -> (extracted netlist, reference, top, interface): each cell extracted once, its plain LVS clean."""
    base = tmp_path_factory.mktemp("lvs_tolerance")
    out = {}
    for cell in sorted({c for c, _, _ in CELL_CASES}):
        src = flow.CellSource.get(cell)
        ly, top = src.layout()
        d = base / cell
        d.mkdir()
        iface = lvs.declared_ports(src.mod, src.params)
        res = lvs.check_layout(ly, top, src.schematic(), cell, d, interface=iface)
        assert res.clean, f"{cell}: {res.why()}"
        # the setup LVS handed netgen is the kit's, the one the sizes are planted against
        m = re.search(r"^set setup_file \{(.*)\}$", (d / "lvs_driver.tcl").read_text(), re.M)
        assert m and Path(m.group(1)).resolve() == lc.kit_setup().resolve(), m
        out[cell] = (d / f"{top.name}.lvs.spice", d / f"{top.name}.schematic.spice", top.name, iface)
    return out


def test_tolerance_read_from_the_kit_setup():
    tols = lc.tolerances()
    assert flow.netgen_setup().resolve() == lc.kit_setup().resolve()
    for dev in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for prop in ("w", "l"):
            assert 0 < tols[dev][prop] <= 0.05, (dev, prop, tols.get(dev))
            assert lvs.tolerance(dev, prop, lc.kit_setup()) == tols[dev][prop]
    assert set(tols["cap_cmim"]) == {"area", "perimeter"}     # other blocks of the setup are read, not mixed in


def test_setup_parser_on_other_setups(tmp_path):
    """Other setups than the kit's: loop lists, literal device lines, braces, circuit1/circuit2 differing (the looser
    counts), later lines overriding; and a copy of the kit setup with the MOS tolerance loosened is seen as such."""
    f = tmp_path / "setup.tcl"
    f.write_text("""
set cells1 [cells list -all -circuit1]
set devices {}
lappend devices sg13_lv_nmos
set others [list sg13_lv_pmos mydev]
foreach dev $devices {
    if {[lsearch $cells1 $dev] >= 0} {
\tproperty "-circuit1 $dev" tolerance {w 0.02} {l 0.005}
    }
    if {[lsearch $cells2 $dev] >= 0} {
\tproperty "-circuit2 $dev" tolerance {w 0.03} {l 0.005}
    }
}
foreach d $others {
    property "-circuit1 $d" tolerance {l 0.04}
}
property "-circuit2 sg13_lv_pmos" tolerance {w 0.015}
property {-circuit1 sg13_hv_nmos} tolerance {w 0.07} {l 0.01}
property {-circuit1 sg13_hv_nmos} tolerance {w 0.06}
""")
    t = lvs.setup_tolerances(f)
    assert t["sg13_lv_nmos"] == {"w": 0.03, "l": 0.005}
    assert t["sg13_lv_pmos"] == {"l": 0.04, "w": 0.015}
    assert t["mydev"] == {"l": 0.04}
    assert t["sg13_hv_nmos"] == {"w": 0.06, "l": 0.01}
    with pytest.raises(IpmargError):
        lvs.tolerance("sg13_lv_nmos", "nf", f)
    loose = tmp_path / "loosened_setup.tcl"
    loose.write_text(lc.kit_setup().read_text().replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.05} {l 0.01}"))
    assert lvs.setup_tolerances(loose)["sg13_lv_nmos"]["w"] == 0.05
    assert lvs.setup_tolerances(loose)["sg13_lv_pmos"]["l"] == 0.01


@pytest.mark.parametrize("tol", sorted({0.005, 0.01, 0.02, 0.05} | {t for d in ("sg13_lv_nmos", "sg13_lv_pmos")
                                                                    for t in lc.tolerances()[d].values()}))
def test_planted_sizes_on_the_right_side(tol):
    for nominal in (0.13, 0.15, 0.18, 0.2, 0.25, 0.3, 0.36, 0.45, 0.7, 0.8, 1.6, 2.0, 4.0):
        past, gp = lvs.size_near_tolerance(nominal, tol, "past")
        inside, gi = lvs.size_near_tolerance(nominal, tol, "inside")
        assert min(lc.deltas(nominal, past)) > tol, (nominal, tol, past)
        assert inside != nominal and max(lc.deltas(nominal, inside)) < tol, (nominal, tol, inside)
        for v, g in ((past, gp), (inside, gi)):
            assert g in (0.005, 0.001, 0.0001) and abs(v / g - round(v / g)) < 1e-6, (v, g)


def test_patches_fail_loudly(tmp_path, extracted):
    """A patch without its mark, one whose lines are gone or stand twice, one that names another file, or one
    written onto its own reference is refused: the test built on it fails, it never passes quietly."""
    _, ref, _, _ = extracted["bit6t"]
    good = (lc.CASES / "bit6t_w_past.patch").read_text()
    cases = {
        "unmarked": good.replace("DELIBERATE TEST BUG", "test change"),
        "stale": good.replace("w=0.7u l=0.13u\n+", "w=0.69u l=0.13u\n+"),
        "other_file": good.replace("bit6t.schematic.spice", "sense_amp.schematic.spice"),
        "no_minus_line": good.replace("-XPDL Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u\n", " XPDL Q QB VSS VSS "
                                      "sg13_lv_nmos w=0.7u l=0.13u\n").replace("+XPDL", "+XPDX"),
    }
    for name, text in cases.items():
        p = tmp_path / f"{name}.patch"
        p.write_text(text)
        with pytest.raises(refpatch.PatchError):
            refpatch.apply_to_copy(p, ref, tmp_path / name / ref.name)
    twice = tmp_path / "twice.spice"
    twice.write_text(ref.read_text() * 2)
    with pytest.raises(refpatch.PatchError, match="ambiguous"):
        refpatch.apply(lc.CASES / "bit6t_w_past.patch", twice.read_text())
    with pytest.raises(refpatch.PatchError, match="copy"):
        refpatch.apply_to_copy(lc.CASES / "bit6t_w_past.patch", ref, ref)
    for f in sorted(lc.CASES.glob("*.patch")):
        assert refpatch.MARK in f.read_text().splitlines()[0], f.name


@pytest.mark.parametrize("cell, patch, expect", CELL_CASES, ids=[p.removesuffix(".patch") for _, p, _ in CELL_CASES])
def test_cell_reference_planted(extracted, tmp_path, cell, patch, expect):
    ext, ref, top, iface = extracted[cell]
    res, planted = lc.run_case(patch, ref, ext, top, tmp_path, interface=iface)
    seen = lc.check(res, planted, expect)
    print(f"{patch}: {seen}")


@pytest.mark.parametrize("patch, ok", [("bit6t_w_past.patch", False), ("bit6t_l_inside.patch", True),
                                       ("bit6t_ports_swapped.patch", False)])
def test_make_lvs_verdict(monkeypatch, tmp_path, patch, ok):
    """`make lvs CELL=bit6t` itself (lvs.lvs_cell: extraction, netgen, verdict) with the patched reference."""
    src = flow.CellSource.get("bit6t")
    ref = tmp_path / "ref" / "bit6t.schematic.spice"
    ref.parent.mkdir()
    ref.write_text(src.schematic())
    patched, _ = refpatch.apply_to_copy(lc.CASES / patch, ref, tmp_path / "copy" / ref.name, lc.tolerances())
    monkeypatch.setattr(flow.CellSource, "schematic", lambda self: patched.read_text())
    res, verdict = lvs.lvs_cell("bit6t", tmp_path / "out")
    assert res.ports_interface == list(src.mod.PORTS)
    assert res.clean is ok and verdict.startswith(f"LVS bit6t: {'PASS' if ok else 'FAIL'}"), verdict
    print(verdict)
