"""Precharge / equalize / keepers: kit devices only, DRC and LVS clean, and the extracted cell restores the
extracted 16-row bitlines from the worst write end state (-250 mV / VDD) inside the precharge budget over the short
form (0.9 and 1.2 V). The full matrix runs in `make periph`."""
from __future__ import annotations

import pytest

from ipmarg.cells import precharge as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import precharge as bench
from ipmarg.periph.column import SHORT_PAIRS, BenchContext

from _periph_common import signoff


def test_netlist_kit_devices_only():
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    assert len(devs) == 5 and {d[5] for d in devs} == {"sg13_lv_pmos"}


def test_keepers_on_vddc():
    """The cross-coupled keepers are sourced from VDDC (in sleep both bitlines sit at VDDC: keepers on VDD would be
    on and pump VDDC up, docs/periphery.md "Bitlines in sleep"); the precharge devices stay on VDD."""
    assert cell.PORTS == ("BL", "BLB", "PCB", "VDD", "VDDC")
    devs = {l.split()[0]: l.split() for l in cell.subckt().splitlines() if l.startswith("X")}
    assert devs["XKPL"][1:4] == ["BL", "BLB", "VDDC"] and devs["XKPR"][1:4] == ["BLB", "BL", "VDDC"]
    assert devs["XPREL"][3] == "VDD" and devs["XPRER"][3] == "VDD"


# DRC: the one batch run of tests/test_01_drc_cells.py (alone, mirrored tile, placed in the block, planted faults);
# `make drc` itself is held in tests/test_01_drc_bit6t.py
@pytest.mark.parametrize("step", ["lvs"])
def test_signoff_clean(step, tmp_path):
    rc, text = signoff(step, "precharge", tmp_path)
    assert rc == 0 and "PASS" in text, text


@pytest.fixture(scope="module")
def post_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("pre_post")
    ctx = BenchContext(list(SHORT_PAIRS), sorted({t for v in SHORT_PAIRS.values() for t in v}), [0.9, 1.2],
                       post_views(("precharge", "write_driver"), out), out, pairs=SHORT_PAIRS)
    return bench.bench(ctx)


def test_post_layout_restore(post_rows):
    p = cell.default_params()
    rest = [r for r in post_rows if r["figure"] == "precharge_restore_ps"]
    assert len(rest) == sum(len(t) for t in SHORT_PAIRS.values()) * 2
    assert all(0 < r["value"] <= p.precharge_budget_ps for r in rest), [(r["corner"], r["temp_c"], r["value"]) for r in rest]
    eq = [r for r in post_rows if r["figure"] == "precharge_equalize_mv"]
    assert all(r["value"] <= p.restore_tolerance_mv for r in eq)
    ok, why = bench.verdict(post_rows)
    assert ok, why
