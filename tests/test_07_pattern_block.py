"""The brief's transistor-level pattern on the 8x8 block (`ipmarg pattern --array 8x8 --cycles 24 --seq
write,sleep,wake,read`): the whole block -- decoder, control, column periphery, array -- as the tiler netlists it, in
ngspice, every write and read checked word by word and the word line of every access probed.

Here: the 8x8 block at tt/27 C at 1.2 V and at 0.9 V (NBLEN = 1, the negative-bitline write mode), a planted
stuck cell that the pattern must catch, and -- from the CI short form `pattern_wake` (ipmarg/shortforms.py) -- the
16x16 block's write/sleep/wake/read pattern at the short conditions with the wake row and the block's own
retention leakage measured from it."""
from __future__ import annotations

import math

import pytest

from ipmarg import results
from ipmarg import spec as specmod

from conftest import ROOT, ipmarg

SPEC = ROOT / "spec" / "sg13g2_6t.yaml"

CONDITIONS = "tt/27/1.2,tt/27/0.9"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("pattern8x8")
    r = ipmarg("pattern", "--array", "8x8", "--cycles", "24", "--seq", "write,sleep,wake,read",
               "--conditions", CONDITIONS, "--jobs", "2", "--no-plots", "--out", out)
    return r, results.load_all(out)


def _value(df, figure, vdd, detail=None):
    m = df[(df.figure == figure) & (df.vdd_v == vdd)]
    if detail:
        m = m[m.detail.str.endswith(detail)]
    assert len(m) == 1, (figure, vdd, detail, m)
    return float(m["value"].iloc[0])


def test_brief_pattern_runs_and_passes(run):
    r, df = run
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    for vdd in (1.2, 0.9):
        assert _value(df, "pattern_pass", vdd) == 1.0
        assert _value(df, "pattern_failed_steps", vdd) == 0.0


@pytest.mark.parametrize("vdd", [1.2, 0.9])
def test_access_and_cycle_inside_the_clock(run, vdd):
    """Every read's clock-to-Q and every access's busy time (word line and SE back low, bitlines restored) fit in
    the 10 ns clock of the pattern with room: a block that reads right only because the reader samples late fails."""
    _, df = run
    acc = _value(df, "access_time_ns", vdd)
    busy = _value(df, "cycle_time_ns", vdd)
    assert math.isfinite(acc) and 0.2 < acc < 5.0, acc
    assert math.isfinite(busy) and busy < 9.0, busy


def test_negative_bitline_only_in_the_0p9v_mode(run):
    """NBLEN = 1 below 1.0 V: the 0.9 V writes drive the written bitline below ground; the array keeps its data."""
    _, df = run
    assert _value(df, "pattern_negbl_mv", 0.9, "most negative") < -50.0


def test_planted_stuck_cell_fails_the_pattern(tmp_path):
    """A bitcell whose storage node is bridged to VSS (ipmarg/pattern/block.py, fault stuck_cell) cannot hold 1: the
    pattern, writing and reading both polarities, must fail on that bit with exit 1 (not crash: exit 2/3)."""
    from ipmarg.pattern.block import stuck_position
    r = ipmarg("pattern", "--array", "8x8", "--cycles", "32", "--seq", "write,read,write,read", "--fault",
               "stuck_cell", "--conditions", "tt/27/1.2", "--no-plots", "--out", tmp_path)
    assert r.returncode == 1, r.stdout[-2000:] + r.stderr[-2000:]
    row, col = stuck_position(8, 8)
    log = r.stdout + r.stderr    # the step lines are progress (stderr)
    assert f"read A={row}:" in log and f"bits [{col}]" in log, log[-2000:]
    df = results.load_all(tmp_path / "pattern_stuck_cell")
    assert df[df.figure == "pattern_pass"]["value"].iloc[0] == 0.0


# ---------------------------------------------------------------- the 16x16 block (CI short form pattern_wake)
ROWS = {r.id: r for r in specmod.load(SPEC).rows}
WAKE = ROWS["wake_time"]
LEAK = ROWS["retention_leakage"]


@pytest.fixture(scope="module")
def block16(short_forms):
    import pandas as pd
    return pd.DataFrame(short_forms("pattern_wake", "pattern"))


def test_block16_pattern_passes_at_the_short_conditions(block16):
    """write, sleep, wake, read on the whole 16x16 block at every condition `ipmarg check --short` holds the wake
    row at: every access passes, the word line of each access is the addressed one."""
    df = block16
    want = set(WAKE.conditions(short=True))
    got = df[df.figure == "pattern_pass"]
    assert {(c, float(t)) for c, t in zip(got.corner, got.temp_c)} >= want, got
    assert (got["value"] == 1.0).all(), got
    assert (df[df.figure == "pattern_failed_steps"]["value"] == 0.0).all()


def test_block16_wake_row_measured_within_its_limit(block16):
    df = block16
    w = df[df.figure == "wake_to_read_ns"]
    assert {(c, float(t)) for c, t in zip(w.corner, w.temp_c)} >= set(WAKE.conditions(short=True))
    assert w["value"].map(math.isfinite).all(), w
    assert (w["value"] > 0.3).all() and (w["value"] <= WAKE.hi).all(), w[["corner", "temp_c", "value"]]
    assert specmod.evaluate(WAKE, df, "pre", short=True).status == "PASS"


def test_block16_retention_leakage_is_held_by_the_row(block16):
    """The block's own sleep and idle currents are measured (DC operating points of the same block), and the
    retention row holds the block's ratio beside the header bench's: the row fails whenever the block's does."""
    df = block16
    r = df[(df.figure == "array_retention_leakage_ratio") & (df.temp_c == 27.0)]
    assert len(r) >= 1 and r["value"].map(math.isfinite).all(), r
    for f in ("block_sleep_current_na", "block_idle_current_na"):
        v = df[(df.figure == f) & (df.temp_c == 27.0)]["value"]
        assert len(v) and (v > 0).all(), f
    v = specmod.evaluate(LEAK, df, "pre", short=False)
    assert (v.status == "FAIL") == bool((r["value"] > LEAK.hi).any()), (v.status, r["value"].tolist())
