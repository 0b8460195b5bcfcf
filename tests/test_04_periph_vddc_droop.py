"""VDDc droop write assist (`vddc_droop`, one a column): kit devices only, DRC and LVS clean, and post-layout on the
16-row column of extracted cells at 0.9 V (tt/27 C and the write-limited sf/-40 C, BL side): the column's VDDC
droops, the transient far-end write margin rises, the unselected cells of the drooped column keep their data and
their hold SNM floor, VDDCOL recovers within the precharge phase. ~1 min on 2 cores. Full matrix: `make periph`."""
from __future__ import annotations

import copy

import pytest

from ipmarg.cells import vddc_droop as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import vddc_droop as bench
from ipmarg.periph.column import BenchContext

from _periph_common import signoff

PAIRS = {"tt": [27.0], "sf": [-40.0]}


def test_netlist_kit_devices_only():
    p = cell.default_params()
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    assert len(devs) == 1 + p.cap_fingers and {d[5] for d in devs} == {"sg13_lv_pmos"}
    sw = devs[0]
    assert sw[1:5] == ["VDDCOL", "DROOP", "VDDC", "VDDCOL"]          # the column switch
    assert all(d[1:5] == ["VDDCOL", "DROOPB", "VDDCOL", "VDDCOL"] for d in devs[1:])   # the kick capacitor


# DRC: the one batch run of tests/test_01_drc_cells.py (alone, mirrored tile, placed in the block, planted faults);
# `make drc` itself is held in tests/test_01_drc_bit6t.py
@pytest.mark.parametrize("step", ["lvs"])
def test_signoff_clean(step, tmp_path):
    rc, text = signoff(step, "vddc_droop", tmp_path)
    assert rc == 0 and "PASS" in text, text


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("droop_post")
    views = post_views(("vddc_droop", "precharge", "write_driver"), out)
    assert views.bitcell.view == "post"
    ctx = BenchContext(list(PAIRS), sorted({t for v in PAIRS.values() for t in v}), [0.9], views, out, workers=2,
                       pairs=PAIRS)
    return bench.bench(ctx)


def test_droop_level_and_margin(rows):
    p = cell.default_params()
    g = lambda f: [r for r in rows if r["figure"] == f]
    assert len(g("vddc_droop_level_mv")) == 2
    # a real droop, and a bounded one: VDDCOL stays above 0.6 VDD
    assert all(60 <= r["value"] <= 0.4 * 900 for r in g("vddc_droop_mv"))
    assert all(r["value"] > 20 for r in g("vddc_droop_wm_gain_mv"))
    wm = g("wl_write_margin_mv")
    assert all(r["assist"] == "vddc_droop" for r in wm)
    assert all(r["value"] >= p.hold_snm_min_mv for r in g("column_hold_snm_mv"))
    assert all(0 < r["value"] <= p.recovery_budget_ps for r in g("vddc_droop_recovery_ps"))
    ok, why = bench.verdict(rows)
    assert ok, why


def test_verdict_uses_every_flag(rows):
    for flag in bench.FLAGS:
        bad = copy.deepcopy(rows)
        next(r for r in bad if r["figure"] == flag)["value"] = 0.0
        assert not bench.verdict(bad)[0], flag
