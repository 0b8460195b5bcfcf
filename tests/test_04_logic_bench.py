"""The control with the row decoder and the data registers at transistor level (ipmarg/logic/bench.py), CI short
form: pre-layout at ff/-40 C/1.2 V (fastest: shortest write pulse, least sense margin) and ss/125 C/0.9 V (slowest),
post-layout (R and C extracted) at tt/27 C/1.2 V, setup/hold at tt/27 C/1.2 V and ss/-40 C/0.9 V (the slowest
flop: its CS trials need the block's own clock there); two data columns as transistors (the other 14 as their load). Every figure is held against ipmarg.logic.bench.LIMITS. A planted fault: the write
delay chain cut to one stage (write_stages = 1) ends the word line before the boost contract's 1.8 ns, and the
verdict must fail on it. The full matrix (5 corners x 3 temperatures x 0.9/1.2 V) runs in `make logic`."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from ipmarg.cells import ctrl as ctrl_cell
from ipmarg.commands.periph import post_views
from ipmarg.logic import bench, setup_hold
from ipmarg.periph.column import BenchContext, CellNetlist, schematic_views

NEEDS = ("ctrl", "row_decoder", "data_io")


def _ctx(views, out, points, sh_points=None, pairs=None):
    pairs = pairs or {"tt": [27.0], "ff": [-40.0], "ss": [125.0]}
    corners = sorted({c for c, _ in points + (sh_points or [])})
    return BenchContext(corners, sorted({t for c in corners for t in pairs[c]}),
                        sorted({v for _, v in points + (sh_points or [])}),
                        views, out, workers=2, pairs={c: pairs[c] for c in corners},
                        extra={"cols": 2, "points": points, "setup_hold": bool(sh_points),
                               "setup_hold_points": sh_points})


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    out = tmp_path_factory.mktemp("logic_bench")
    pre = schematic_views(NEEDS)
    post = post_views(NEEDS, out)
    bad = schematic_views(NEEDS)
    p = replace(ctrl_cell.default_params(), write_stages=1)
    bad.cells["ctrl"] = CellNetlist(p.name, ctrl_cell.subckt(p), "pre")
    runs = {"pre": _ctx(pre, out, [("ff", 1.2), ("ss", 0.9)]),
            # setup/hold alone (no access program): tt/27 C/1.2 V and ss/-40 C/0.9 V
            "sh": _ctx(pre, out, [], [("tt", 1.2), ("ss", 0.9)], pairs={"tt": [27.0], "ss": [-40.0]}),
            "post": _ctx(post, out, [("tt", 1.2)]),
            "fault": _ctx(bad, out, [("tt", 1.2)])}
    with ThreadPoolExecutor(max_workers=4) as pool:
        futs = {k: pool.submit(bench.bench, c) for k, c in runs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_pre_layout_short_form(results):
    rows = results["pre"]
    assert {(r["corner"], r["vdd_v"]) for r in rows if r["figure"] == "clk_to_q_ns"} == {("ff", 1.2), ("ss", 0.9)}
    assert not bench.violations(rows), bench.violations(rows)
    ok, why = bench.verdict(rows)
    assert ok, why
    fig = {(r["figure"], r["corner"]): r["value"] for r in rows}
    # a slower corner is slower: the bench resolves the device corners
    assert fig[("clk_to_q_ns", "ss")] > fig[("clk_to_q_ns", "ff")]
    assert fig[("wl_write_pulse_ns", "ss")] > fig[("wl_write_pulse_ns", "ff")]


SH_FIGURES = ("setup_a_ps", "hold_a_ps", "setup_d_ps", "hold_d_ps", "setup_cs_ps", "hold_cs_ps")


def test_setup_hold(results):
    rows = results["sh"]
    got = {(r["figure"], r["corner"], r["temp_c"], r["vdd_v"]) for r in rows}
    assert got == {(k, c, t, v) for k in SH_FIGURES for c, t, v in (("tt", 27.0, 1.2), ("ss", -40.0, 0.9))}
    # NaN (a trial's edge while the previous access was not over) counts as outside the limits
    assert not bench.violations(rows), bench.violations(rows)
    ok, why = bench.verdict(rows)
    assert ok, why


def test_setup_hold_cs_trial_overlap_is_not_measured():
    """The cycle-flop judge refuses a trial whose edge comes while the previous access is still on (PCB high within
    a quarter period before the edge): it reports NaN, not a pass (synthetic waveforms, no simulation)."""
    vdd = 1.2
    ev, plan, stop = setup_hold.program(vdd)
    pc = setup_hold.period_cs(vdd)
    t = np.arange(0.0, stop, 0.01)
    cs = [p for p in plan if p[0] == "cs"]
    def wave(busy_ns):
        pcb = np.zeros_like(t)
        for _, _, _, te, _ in cs:          # every trial starts an access 0.5 ns after its edge
            pcb[(t > te + 0.5) & (t < te + 0.5 + busy_ns)] = vdd
        return {"time": t * 1e-9, "v(pcb)": pcb, "v(aq0)": np.zeros_like(t), "v(dw0)": np.zeros_like(t)}
    meta = dict(plan=plan, vdd=vdd, period_cs=pc)
    good = setup_hold.analyse(wave(0.5 * pc), meta)
    assert good["setup_cs_ps"] == setup_hold.OFFSETS_PS[0] and good["hold_cs_ps"] == setup_hold.OFFSETS_PS[0]
    bad = setup_hold.analyse(wave(pc), meta)         # each access runs into the next trial's edge
    assert math.isnan(bad["setup_cs_ps"]) and math.isnan(bad["hold_cs_ps"])


def test_post_layout_tt(results):
    rows = results["post"]
    assert rows and {r["view"] for r in rows} == {"post"}
    assert not bench.violations(rows), bench.violations(rows)


def test_fault_short_write_chain_fails(results):
    rows = results["fault"]
    ok, why = bench.verdict(rows)
    assert not ok
    assert [f for f, _, _ in bench.violations(rows)] == ["wl_write_pulse_ns"], why
