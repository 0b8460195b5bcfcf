"""The brief's transistor-level pattern on the 8x8 block (`ipmarg pattern --array 8x8 --cycles 24 --seq
write,sleep,wake,read`): the whole block -- decoder, control, column periphery, array -- as the tiler netlists it, in
ngspice, every write and read checked word by word and the word line of every access probed.

What runs here is what runs to its end today: tt/27 C at 1.2 V and at 0.9 V (NBLEN = 1, the negative-bitline write
mode), pre-layout. The extreme corners, the 16x16 block and the extracted block do not (ngspice aborts with
'timestep too small'); the README's "What does not hold yet" says so, and the wake row stays on the unmet list."""
from __future__ import annotations

import math

import pytest

from ipmarg import results

from conftest import ipmarg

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
