"""The pattern file (one source of the sequence for ngspice and iverilog): format, generators, stimulus timeline."""
from __future__ import annotations

import pytest

from ipmarg.errors import IpmargError
from ipmarg.pattern import patfile as pf
from ipmarg.pattern import stimulus

from conftest import ipmarg


def test_round_trip_and_brief_command_shape(tmp_path):
    p = pf.build(8, 8, seq="write,sleep,wake,read", cycles=24)
    path = p.write(tmp_path / "p.pat")
    q = pf.read(path)
    assert q.text() == p.text()
    ops = [s.op for s in q.steps]
    # 24 access cycles: 12 writes, one sleep, one wake, 12 reads; the reads expect what the writes left
    assert ops.count("write") == 12 and ops.count("read") == 12 and ops.count("sleep") == 1
    assert ops.index("sleep") < ops.index("wake") < ops.index("read")
    mem = {}
    for s in q.steps:
        if s.op == "write":
            mem[s.addr] = s.data
        if s.op == "read":
            assert s.data == mem[s.addr]
    # the second pass over words 0..3 wrote the inverse of the first
    first = {s.addr: s.data for s in q.steps[:8]}
    assert all(q.steps[8 + a].data == "".join("1" if b == "0" else "0" for b in first[a]) for a in range(4))


def test_march_c_minus_is_10n_with_both_polarities():
    p = pf.build(8, 8, seq="write,read", data="march")
    acc = [s for s in p.steps if s.op in ("write", "read")]
    assert len(acc) == 10 * 8
    reads = [s for s in acc if s.op == "read"]
    assert {s.data for s in reads} == {"0" * 8, "1" * 8}
    # element order: down-going elements visit word 7 first
    down = acc[8 + 2 * 8 + 2 * 8:8 + 3 * 2 * 8]
    assert down[0].addr == 7 and down[-1].addr == 0


def test_random_data_follows_seed():
    a = pf.build(8, 8, data="random", seed=3).text()
    b = pf.build(8, 8, data="random", seed=3).text()
    c = pf.build(8, 8, data="random", seed=4).text()
    assert a == b and a != c


def test_stimulus_timeline():
    p = pf.build(4, 4, seq="write,sleep,wake,read", cycles=4, clock_ns=10, sleep_ns=100, wake_ns=3)
    w = stimulus.windows(p)
    # write 2 words, sleep 100, wake 3, read 2 words
    assert [x.op for x in w] == ["write", "write", "sleep", "wake", "read", "read"]
    t0 = stimulus.T_LEAD_NS
    assert w[0].t_clk == pytest.approx(t0 + 2.5)
    assert w[4].t_clk - w[3].t0 == pytest.approx(3 + 2.5)     # first read edge = wake step + setup
    wav = stimulus.waveforms(p, 1.2)
    # SLEEP rises at the sleep step and falls at the wake step (50 % points)
    sl = wav["SLEEP"]
    assert max(v for _, v in sl) == pytest.approx(1.2)
    up = [t for (t, v), (_, v0) in zip(sl[1:], sl[:-1]) if v > v0]
    assert up and up[0] == pytest.approx(w[2].t0 + 0.1, abs=1e-6)
    # A0 of the second write (address 1) is high at its clock edge
    a0 = wav["A0"]
    import numpy as np
    assert np.interp(w[1].t_clk, [t for t, _ in a0], [v for _, v in a0]) == pytest.approx(1.2)


@pytest.mark.parametrize("kw, msg", [
    (dict(seq="write,sleep,read"), "while asleep"),
    (dict(seq="write,jump"), "bad --seq"),
    (dict(data="stripes"), "bad --data"),
])
def test_bad_sequences(kw, msg):
    with pytest.raises(IpmargError, match=msg):
        pf.build(8, 8, **kw)


@pytest.mark.parametrize("arr", ["8x", "3x8", "64x64", "8x12"])
def test_cli_rejects_bad_array(arr):
    r = ipmarg("pattern", "--array", arr)
    assert r.returncode != 0
    assert "array" in r.stderr and len(r.stderr.strip().splitlines()) == 1


def test_bad_pattern_file(tmp_path):
    f = tmp_path / "x.pat"
    f.write_text("# ipmarg pattern 1\nrows 4\ncols 4\nwrite 9 0000\n")
    with pytest.raises(IpmargError, match="outside 0..3"):
        pf.read(f)
    f.write_text("rows 4\ncols 4\n")
    with pytest.raises(IpmargError, match="not a pattern file"):
        pf.read(f)


@pytest.mark.parametrize("threshold", [0.3, 3.37, 27.0, 100.0])
def test_wake_search_finds_the_earliest_correct_edge(monkeypatch, threshold):
    """The wake search (ipmarg/pattern/wake.py) on a stand-in block that reads correctly from `threshold` ns on:
    the earliest edge alone when it passes, else widening and k-section to the resolution; none found above 80 ns."""
    import math
    from types import SimpleNamespace

    from ipmarg import pdk
    from ipmarg.pattern import wake

    calls = []

    def fake(view, cond, x, clock_ns, setup_ns, keep_dir):
        calls.append(x)
        ok = x >= threshold
        run = SimpleNamespace(sim_ns=1.0, wall_s=0.0, vddc_sleep_end_v=0.5, vddc_sleep_slope_mv_per_us=0.0,
                              waves={})
        return dict(ok=ok, run=run, t_valid=x + 1.0 if ok else math.nan, access=1.0)

    monkeypatch.setattr(wake, "_evaluate", fake)
    view = SimpleNamespace(name="sram16x16", rows=16, cols=16, view="pre")
    res = wake.measure(view, pdk.Condition("tt", 27.0, 1.2), workers=2)
    if threshold <= 0.5:
        assert calls == [0.5] and res.wake_clk_ns == 0.5
    elif threshold > wake.WAKE_MAX_NS:
        assert not res.found and max(calls) == wake.WAKE_MAX_NS
    else:
        assert res.found and threshold <= res.wake_clk_ns <= threshold + wake.RESOLUTION_NS
        assert math.isclose(res.wake_to_read_ns, res.wake_clk_ns + 1.0, abs_tol=1e-3)
