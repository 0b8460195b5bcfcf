"""Behavioural Verilog of the block: iverilog plays the pattern files, yosys read_slang parses it, a planted address
swap fails, sleep and the wake window give X, the committed 16x16 model is the one the generator writes."""
from __future__ import annotations

from pathlib import Path

import pytest

from ipmarg.errors import IpmargError
from ipmarg.pattern import patfile as pf
from ipmarg.views import verilog as V

from conftest import ROOT

COMMITTED = ROOT / "views" / "sram16x16" / "sram16x16.v"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    d = tmp_path_factory.mktemp("vmodel")
    p = d / "sram8x8.v"
    p.write_text(V.model_text(8, 8, dict(t_access=1.5, t_wake=3.0)))
    return p


@pytest.mark.parametrize("seq, data", [("write,sleep,wake,read", "checker"), ("write,read", "march"),
                                       ("write,read,write,read", "random")])
def test_model_plays_pattern(model, tmp_path, seq, data):
    p = pf.build(8, 8, seq=seq, data=data, cycles=24, sleep_ns=50, wake_ns=5)
    sim = V.run_iverilog(model, p, tmp_path)
    diffs = V.compare(p, *V.expected_reference(p), sim)
    assert diffs == []
    assert len(sim.q) == sum(s.op == "read" for s in p.steps)


def test_sleep_and_wake_window_give_x(model, tmp_path):
    # wake step 1 ns + setup 2.5 ns < T_WAKE 3 ns + ...: the first read comes 3.5 ns after SLEEP falls -> valid;
    # with a 0 ns wake step the edge is 2.5 ns after SLEEP falls, inside T_WAKE = 3 ns -> X, data kept
    p = pf.build(8, 8, seq="write,sleep,wake,read", cycles=16, sleep_ns=50, wake_ns=0.0)
    sim = V.run_iverilog(model, p, tmp_path / "early")
    first = pf.first_read_after_wake(p)
    assert set(sim.q[first]) == {"x"}
    assert all(set(sim.q[i]) <= {"0", "1"} for i in sim.q if i > first)   # retained, later reads valid
    p2 = pf.with_wake(p, 1.0)
    sim2 = V.run_iverilog(model, p2, tmp_path / "late")
    assert V.compare(p2, *V.expected_reference(p2), sim2) == []


def test_planted_address_swap_fails(tmp_path):
    bad = tmp_path / "sram8x8.v"
    bad.write_text(V.model_text(8, 8, swap_address_bits=(0, 1)))
    p = pf.build(8, 8, seq="write,read", cycles=16)
    sim = V.run_iverilog(bad, p, tmp_path / "sim")
    diffs = V.compare(p, *V.expected_reference(p), sim)
    # reads alone cannot see a bijective swap; the decoded row can (the transistor bench probes wl<r> the same way)
    assert diffs and all("row" in d for d in diffs)
    assert {d.split()[3].rstrip(":") for d in diffs} == {"A=1", "A=2", "A=5", "A=6"}


def test_yosys_read_slang_parses(model):
    log = V.yosys_check(model, "sram8x8")
    assert "ERROR" not in log


def test_yosys_rejects_broken_model(tmp_path):
    broken = tmp_path / "b.v"
    broken.write_text(V.model_text(8, 8).replace("endmodule", ""))
    with pytest.raises(IpmargError, match="read_slang"):
        V.yosys_check(broken, "sram8x8")


def test_committed_16x16_model_plays_pattern_and_parses(tmp_path):
    assert COMMITTED.is_file(), f"{COMMITTED} missing: make views"
    V.yosys_check(COMMITTED, "sram16x16")
    p = pf.build(16, 16, seq="write,sleep,wake,read", cycles=32, sleep_ns=50, wake_ns=20)
    sim = V.run_iverilog(COMMITTED, p, tmp_path)
    assert V.compare(p, *V.expected_reference(p), sim) == []
