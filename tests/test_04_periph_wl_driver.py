"""Word-line driver: kit devices only, DRC and LVS clean, and the extracted driver on the extracted 16-cell word
line meets its edge budget and reaches VDD over the short form (tt/27, ss/-40,125, ff/-40,125, sf/-40; 0.9 and
1.2 V). The full matrix runs in `make periph`."""
from __future__ import annotations

import pytest

from ipmarg.cells import wl_driver as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import wl_driver as bench
from ipmarg.periph.column import SHORT_PAIRS, BenchContext

from _periph_common import signoff


def test_netlist_kit_devices_only():
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    assert sorted(d[5] for d in devs) == ["sg13_lv_nmos", "sg13_lv_pmos"]


# DRC: the one batch run of tests/test_01_drc_cells.py (alone, mirrored tile, placed in the block, planted faults);
# `make drc` itself is held in tests/test_01_drc_bit6t.py
@pytest.mark.parametrize("step", ["lvs"])
def test_signoff_clean(step, tmp_path):
    rc, text = signoff(step, "wl_driver", tmp_path)
    assert rc == 0 and "PASS" in text, text


@pytest.fixture(scope="module")
def post_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("wl_post")
    ctx = BenchContext(list(SHORT_PAIRS), sorted({t for v in SHORT_PAIRS.values() for t in v}), [0.9, 1.2],
                       post_views(("wl_driver",), out), out, pairs=SHORT_PAIRS)
    return bench.bench(ctx)


def test_post_layout_edges_and_level(post_rows):
    p = cell.default_params()
    edges = [r for r in post_rows if r["figure"] in ("wl_rise_ps", "wl_fall_ps")]
    pairs = sum(len(t) for t in SHORT_PAIRS.values())
    assert len(edges) == 2 * pairs * 2        # rise and fall, every short-form pair, 0.9 and 1.2 V
    assert all(0 < r["value"] <= p.edge_budget_ps for r in edges), [(r["corner"], r["temp_c"], r["value"]) for r in edges]
    high = [r for r in post_rows if r["figure"] == "wl_high_mv"]
    assert all(r["value"] >= bench.HIGH_FRACTION * 1e3 * r["vdd_v"] for r in high)
    # a slower corner must give a slower edge: the bench resolves the device corners
    rise = {(r["corner"], r["temp_c"], r["vdd_v"]): r["value"] for r in post_rows if r["figure"] == "wl_rise_ps"}
    assert rise[("ss", -40.0, 0.9)] > rise[("ff", 125.0, 1.2)]
    ok, why = bench.verdict(post_rows)
    assert ok, why
