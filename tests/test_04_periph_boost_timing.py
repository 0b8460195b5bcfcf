"""Boost timing (one per block): kit devices only, DRC and LVS clean, and on the extracted cell in its place (the
16-row column with the extracted write driver, precharge and bitcells, BOOST loading 16 write drivers) the timing
contract holds at the corners where it is tightest: the kick comes after the bitline discharge (bitline within
50 mV of ground), early enough for the word line pulse, with a sharp edge, and BOOST stays low with NBLEN low. The
verdict uses its flag (a planted 0 fails it)."""
from __future__ import annotations

import pytest

from ipmarg.cells import boost_timing as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import boost_timing as bench
from ipmarg.periph.column import BenchContext, row

from _periph_common import signoff

# slowest kick (ss/-40), earliest kick against the slowest discharge (ff/125, sf/-40), nominal
PAIRS = {"tt": [27.0], "ss": [-40.0], "ff": [125.0], "sf": [-40.0]}


def test_netlist_kit_devices_only():
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    assert devs and {d[5] for d in devs} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert cell.PORTS == ("WE", "NBLEN", "BOOST", "VDD", "VSS")


# DRC: the one batch run of tests/test_01_drc_cells.py (alone, mirrored tile, placed in the block, planted faults);
# `make drc` itself is held in tests/test_01_drc_bit6t.py
@pytest.mark.parametrize("step", ["lvs"])
def test_signoff_clean(step, tmp_path):
    rc, text = signoff(step, "boost_timing", tmp_path)
    assert rc == 0 and "PASS" in text, text


@pytest.fixture(scope="module")
def post_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("bt_post")
    views = post_views(("precharge", "write_driver", "boost_timing"), out)
    ctx = BenchContext(list(PAIRS), sorted({t for v in PAIRS.values() for t in v}), [0.9], views, out, pairs=PAIRS)
    return bench.bench(ctx)


def test_post_layout_timing_contract(post_rows):
    ok, why = bench.verdict(post_rows)
    assert ok, why
    delays = [r["value"] for r in post_rows if r["figure"] == "boost_delay_ps"]
    assert len(delays) == len(PAIRS) * 2 and min(delays) > 200.0      # a real delay, not a feed-through


def test_verdict_fails_on_a_planted_flag():
    rows = [row(f, lim / 2, "ps", "tt", 27.0, 0.9, "", "post", bench.BENCH) for f, lim in bench.BUDGET.items()]
    rows.append(row("boost_off_nblen0_ok", 1.0, "1", "tt", 27.0, 0.9, "", "post", bench.BENCH))
    assert bench.verdict(rows)[0], bench.verdict(rows)[1]
    rows[-1]["value"] = 0.0
    ok, why = bench.verdict(rows)
    assert not ok and "boost_off_nblen0_ok" in why
