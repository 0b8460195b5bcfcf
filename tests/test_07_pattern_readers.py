"""The readers that turn the block's simulated waveforms and currents into its reported figures, each held against an
answer known by construction (issue 27): no ngspice, a few seconds.

Waveforms with known edges (CLK, SLEEP, each Q bit's 50 % crossing, SE's 50 % rising crossing with a known BL/BLB
differential there and a different one everywhere else) and currents with known values in the sleep and idle
states are played through the same code production runs: bench.analyze (every step's access time and BL swing at
SE), wake.wake_figures (wake_to_read_ns), retention.read_states (the feeds, the block currents, the sleep-state
levels), RetentionResult (the ratios and the state check) and the rows `ipmarg pattern` writes
(ipmarg/commands/pattern.py). The wake search and the retention run go end to end with only spice.run_job
replaced: the stand-in plays the stimulus the bench wrote into its deck (CLK, SLEEP) and answers with Q and BL
waveforms, or boundary currents, whose figures are known. The tolerances (1 ps, 1 uV, 1e-9 relative) catch a
swapped reference edge, a factor of 2, min for max, a sleep/idle swap or a wrong sample point.
"""
from __future__ import annotations

import math
import re
import threading

import numpy as np
import pytest

from ipmarg import pdk, spice
from ipmarg.commands import pattern as cmd
from ipmarg.errors import IpmargError, SimulationError
from ipmarg.pattern import bench, retention, stimulus, wake
from ipmarg.pattern.patfile import Pattern, Step

VDD = 1.2
COND = pdk.Condition("tt", 27.0, VDD)
R, C = 16, 16
PS = 1e-3          # 1 ps in ns
UV = 1e-3          # 1 uV in mV
RAMP = 0.03        # ns, every synthetic logic edge (its 50 % point is the time given)


# ------------------------------------------------------------------------------------------------ a tiny block
def block_text(rows: int = R, cols: int = C) -> str:
    """A block netlist with the interface's ports, bitcells r<r>c<c>, sense amplifiers sa<c> (isolation PMOS on SEI),
    a VDDC header, precharge devices on every bitline, SE/SEI/RBL nets and one device with two terminals on the
    retention domain (xeq: drain and body on bl0). Never simulated: the readers and the instrumenting see it."""
    ports = (["CLK", "CS", "WE", "SLEEP", "NBLEN"] + [f"A{i}" for i in range(rows.bit_length() - 1)]
             + [f"D{i}" for i in range(cols)] + [f"Q{i}" for i in range(cols)] + ["VDD", "VSS", "VDDC"])
    m = "w=0.2u l=0.13u"
    out = [".subckt bitcell BL BLB WL VDDC VSS",
           f"XPGL BL WL Q VSS sg13_lv_nmos {m}", f"XPGR BLB WL QB VSS sg13_lv_nmos {m}",
           f"XPUL Q QB VDDC VDDC sg13_lv_pmos {m}", f"XPUR QB Q VDDC VDDC sg13_lv_pmos {m}",
           f"XPDL Q QB VSS VSS sg13_lv_nmos {m}", f"XPDR QB Q VSS VSS sg13_lv_nmos {m}", ".ends bitcell",
           ".subckt senseamp BL BLB SEI SE VDD VSS",
           f"XISOL SBL SEI BL VDD sg13_lv_pmos {m}", f"XISOR SBLB SEI BLB VDD sg13_lv_pmos {m}",
           f"XN1 SBL SBLB TAIL VSS sg13_lv_nmos {m}", f"XN2 SBLB SBL TAIL VSS sg13_lv_nmos {m}",
           f"XT TAIL SE VSS VSS sg13_lv_nmos {m}", ".ends senseamp",
           f".subckt sram{rows}x{cols} " + " ".join(ports),
           f"XH VDDC SLEEP VDD VDD sg13_lv_pmos {m}", f"XSE se CLK VDD VDD sg13_lv_pmos {m}",
           f"XSEI sei se VDD VDD sg13_lv_pmos {m}", f"XRBL rbl SLEEP VSS VSS sg13_lv_nmos {m}",
           f"XPC pcb CLK VDD VDD sg13_lv_pmos {m}", f"XEQ bl0 pcb VDD bl0 sg13_lv_pmos {m}"]
    for r in range(rows):
        out.append(f"XWL{r} wl{r} A0 VSS VSS sg13_lv_nmos {m}")
    for c in range(cols):
        out += [f"XP{c} bl{c} pcb VDD VDD sg13_lv_pmos {m}", f"XPB{c} blb{c} pcb VDD VDD sg13_lv_pmos {m}",
                f"Xsa{c} bl{c} blb{c} sei se VDD VSS senseamp"]
        out += [f"Xr{r}c{c} bl{c} blb{c} wl{r} VDDC VSS bitcell" for r in range(rows)]
    out.append(f".ends sram{rows}x{cols}")
    return "\n".join(out) + "\n"


def make_view(rows: int, cols: int) -> bench.BlockView:
    v = bench.BlockView(f"sram{rows}x{cols}", rows, cols, block_text(rows, cols))
    v.check_ports()
    return v


@pytest.fixture(scope="module")
def view():
    return make_view(R, C)


@pytest.fixture(scope="module")
def view4():
    """The retention runs' block: 4x4 (the reader is the same at any size; the 16x16 netlist's node searches
    cost ~0.5 s a run)."""
    return make_view(RC_RET, RC_RET)


# ------------------------------------------------------------------------------------------ synthetic waveforms
class Waves:
    """Piecewise-linear signals sampled on one grid that holds every corner (so linear interpolation between the
    samples gives each 50 % crossing exactly)."""

    def __init__(self, t_stop_ns: float, step_ns: float = 0.01):
        self.t_stop, self.step, self.sig = t_stop_ns, step_ns, {}

    def pwl(self, name: str, pts) -> None:
        ts = [t for t, _ in pts]
        assert all(b > a for a, b in zip(ts, ts[1:])), (name, pts)
        self.sig[name] = pts

    def logic(self, name: str, v0: float, events) -> None:
        """Level v0 from t = 0, then each (t50, level) as a linear edge of RAMP centred on t50."""
        pts, cur = [(0.0, v0)], v0
        for t, v in events:
            pts += [(t - RAMP / 2, cur), (t + RAMP / 2, v)]
            cur = v
        self.pwl(name, pts)

    def data(self, names=()) -> dict:
        corners = [t for pts in self.sig.values() for t, _ in pts if 0 <= t <= self.t_stop]
        grid = np.union1d(np.arange(0.0, self.t_stop, self.step), corners + [self.t_stop])
        out = {"time": grid * 1e-9}
        for n in names:
            out[n] = np.zeros_like(grid)
        for n, pts in self.sig.items():
            out[n] = np.interp(grid, [t for t, _ in pts], [v for _, v in pts])
        return out


def inv(word: str) -> str:
    return "".join("1" if b == "0" else "0" for b in word)


def bit(word: str, i: int) -> int:
    """Bit i (Q<i>) of a word written MSB first."""
    return int(word[len(word) - 1 - i])


def play_read(w: Waves, t_clk: float, before: str, after: str, delay: dict, addr: int = 0, se_at: float | None = 1.0,
              rates=None, glitch: dict | None = None, q_pts: dict | None = None) -> dict:
    """One read's waveforms (t_clk: CLK 50 %): WL<addr> from t_clk + 0.2 to + 3; Q<i> from `before` to `after`
    with its 50 % crossing at t_clk + delay[i] (a bit missing from `delay` never moves; `glitch` {i: (t_rel, width)}
    crosses an unchanged bit through 50 % and back); SE rising (50 %) at t_clk + se_at, falling at + 2.5; from the
    word line (t_clk + 0.3) one bitline of each column falls at rates[c] V/ns until + 3, restored at + 3.5."""
    q_pts = {} if q_pts is None else q_pts
    for i in range(C):
        v0, v1 = VDD * bit(before, i), VDD * bit(after, i)
        ev = q_pts.setdefault(i, [v0])
        if i in delay:
            ev.append((t_clk + delay[i], v1))
        if glitch and i in glitch:
            t, width = glitch[i]
            ev += [(t_clk + t, VDD - v0), (t_clk + t + width, v0)]
    if se_at is not None:
        extend(w, "xdut.se", 0.0, [(t_clk + se_at - RAMP / 2, 0.0), (t_clk + se_at + RAMP / 2, VDD),
                                   (t_clk + 2.5 - RAMP / 2, VDD), (t_clk + 2.5 + RAMP / 2, 0.0)])
    wl = [(t_clk + 0.2 - RAMP / 2, 0.0), (t_clk + 0.2 + RAMP / 2, VDD), (t_clk + 3 - RAMP / 2, VDD),
          (t_clk + 3 + RAMP / 2, 0.0)]
    extend(w, f"xdut.wl{addr}", 0.0, wl)
    for c in range(C):
        r = 0.0 if rates is None else rates[c]
        fall = [(t_clk + 0.3, VDD), (t_clk + 3.0, VDD - r * 2.7), (t_clk + 3.5, VDD)]
        # the column's discharged bitline: the one on the side that reads 0
        name = f"xdut.bl{c}" if bit(after, c) == 0 else f"xdut.blb{c}"
        other = f"xdut.blb{c}" if name == f"xdut.bl{c}" else f"xdut.bl{c}"
        extend(w, name, VDD, fall)
        extend(w, other, VDD, [])
    return q_pts


def extend(w: Waves, name: str, v0: float, pts) -> None:
    """Append corners to a signal (level v0 from t = 0 if it is new)."""
    w.pwl(name, w.sig.get(name, [(0.0, v0)]) + list(pts))


def finish_q(w: Waves, q_pts: dict) -> None:
    for i, ev in q_pts.items():
        w.logic(f"q{i}", ev[0], ev[1:])


def all_probe_names() -> list[str]:
    return (["clk", "sleep", "i(vvdd)", "vddc", "xdut.se"] + [f"q{i}" for i in range(C)]
            + [f"xdut.wl{r}" for r in range(R)] + [f"xdut.bl{c}" for c in range(C)] + [f"xdut.blb{c}" for c in range(C)])


def read_pattern(words: list[tuple[int, str]]) -> Pattern:
    """Read steps only, clock 10 ns, setup 2.5 ns: step k's CLK rises (50 %) at 2 + 10 k + 2.5 ns."""
    p = Pattern(R, C, 10.0, 2.5, 0.1, [Step("read", a, d) for a, d in words]).check()
    assert [w.t_clk for w in stimulus.windows(p)] == pytest.approx([4.5 + 10 * k for k in range(len(words))])
    return p


def clk_edges(w: Waves, n: int) -> list[float]:
    edges = [4.5 + 10 * k for k in range(n)]
    w.logic("clk", 0.0, [e for t in edges for e in ((t, VDD), (t + 5.0, 0.0))])
    return edges


W0 = "1010011011100101"
W1 = "".join(("1" if b == "0" else "0") if (C - 1 - k) in (2, 9, 13) else b for k, b in enumerate(W0))  # bits 2, 9, 13


# ---------------------------------------------------------------------------------------------- access time
@pytest.mark.parametrize("slow", [5, 0, 15])
def test_access_time_is_clk_to_the_last_changed_q_bit(view, slow):
    """Read 1 flips all 16 bits, bit `slow` last (1.737 ns after CLK; the others 1.10-1.25 ns). Read 2 flips bits 2, 9
    and 13 (last: bit 9, 1.05 ns) while the unchanged bit 4 glitches through 50 % at 3.0 ns (not a change: not
    counted). The block's access figure is the slowest read's: 1.737 ns."""
    p = read_pattern([(0, W0), (1, W1)])
    w = Waves(p.timeline()[-1] + 2.0)
    t1, t2 = clk_edges(w, 2)
    d1 = {i: 1.10 + 0.01 * i for i in range(C)}
    d1[slow] = 1.737
    d2 = {2: 0.90, 9: 1.05, 13: 0.95}
    q = play_read(w, t1, inv(W0), W0, d1, addr=0)
    play_read(w, t2, W0, W1, d2, addr=1, glitch={4: (3.0, 0.2)}, q_pts=q)
    finish_q(w, q)
    r = bench.analyze(p, view, w.data(all_probe_names()), COND, q_start=inv(W0))
    assert r.passed, [s.why for s in r.steps]
    assert r.steps[0].read == W0 and r.steps[1].read == W1
    assert abs(r.steps[0].access_ns - 1.737) < PS, r.steps[0].access_ns
    assert abs(r.steps[1].access_ns - 1.05) < PS, r.steps[1].access_ns
    assert abs(r.access_ns - 1.737) < PS, r.access_ns
    rows = {x["figure"]: x["value"] for x in cmd.result_rows(r, "t", array=(R, C))}
    assert abs(rows["access_time_ns"] - 1.737) < PS, rows["access_time_ns"]
    assert rows["pattern_pass"] == 1.0


@pytest.mark.parametrize("fault", ["never", "half", "wrong"])
def test_a_q_bit_that_misses_its_value_fails_the_read(view, fault):
    """Bit 6 never moves, stops at VDD/2 (x), or goes back after reaching its value: the read fails and the run with
    it (pattern_pass 0). The wake row's case, a figure of infinity: test_wake_that_never_reads_correctly_..."""
    p = read_pattern([(0, W0)])
    w = Waves(p.timeline()[-1] + 2.0)
    (t1,) = clk_edges(w, 1)
    d = {i: 1.1 + 0.01 * i for i in range(C)}
    if fault == "never":
        d.pop(6)
    q = play_read(w, t1, inv(W0), W0, d)
    if fault == "half":
        q[6] = [q[6][0], (t1 + 1.16, VDD / 2)]
    if fault == "wrong":
        q[6] = q[6] + [(t1 + 6.0, q[6][0])]
    finish_q(w, q)
    r = bench.analyze(p, view, w.data(all_probe_names()), COND, q_start=inv(W0))
    s = r.steps[0]
    assert not r.passed and not s.ok and "bits [6]" in s.why, s.why
    rows = {x["figure"]: x["value"] for x in cmd.result_rows(r, "t", array=(R, C))}
    assert rows["pattern_pass"] == 0.0 and rows["pattern_failed_steps"] == 1.0


# ---------------------------------------------------------------------------------------------- BL swing at SE
RATES = [0.31, 0.12, 0.27, 0.45, 0.19, 0.08, 0.36, 0.22, 0.41, 0.15, 0.29, 0.33, 0.10, 0.25, 0.38, 0.17]  # V/ns


def test_bl_swing_at_se_is_the_differential_where_se_rises(view):
    """Column c's bitline falls at RATES[c] from the word line (CLK + 0.3 ns); SE crosses VDD/2 rising at CLK + 1.0 ns
    in read 1 (swing = 0.7 ns x rate: 56 .. 315 mV) and at CLK + 1.3 ns in read 2 with the rates halved
    (1.0 ns x rate / 2: 40 .. 225 mV). Elsewhere (at CLK, at SE falling) the differential is another. The rows:
    smallest 40 mV, largest 315 mV; the extracted 16x16 block writes them as the spec row's figure."""
    p = read_pattern([(0, W0), (1, W1)])
    w = Waves(p.timeline()[-1] + 2.0)
    t1, t2 = clk_edges(w, 2)
    d = {i: 1.5 for i in range(C)}
    q = play_read(w, t1, inv(W0), W0, d, addr=0, se_at=1.0, rates=RATES)
    play_read(w, t2, W0, W1, {i: 1.5 for i in (2, 9, 13)}, addr=1, se_at=1.3, rates=[x / 2 for x in RATES], q_pts=q)
    finish_q(w, q)
    r = bench.analyze(p, view, w.data(all_probe_names()), COND, q_start=inv(W0))
    assert r.passed, [s.why for s in r.steps]
    want = [(0.7 * min(RATES) * 1e3, 0.7 * max(RATES) * 1e3), (1.0 * min(RATES) / 2 * 1e3, 1.0 * max(RATES) / 2 * 1e3)]
    for s, (lo, hi) in zip(r.steps, want):
        assert abs(s.bl_swing_at_se_mv - lo) < UV and abs(s.bl_swing_at_se_max_mv - hi) < UV, (s.bl_swing_at_se_mv,
                                                                                                s.bl_swing_at_se_max_mv, lo, hi)
    for v, fig in (("pre", "pattern_bl_swing_at_se_mv"), ("post", "bl_swing_at_se_mv")):
        r.view = v
        rows = [x for x in cmd.result_rows(r, "t", array=(R, C)) if "swing" in x["figure"]]
        assert {x["figure"] for x in rows} == {fig}, rows
        got = {x["detail"].split("every read's ")[1].split()[0]: x["value"] for x in rows}
        assert abs(got["smallest"] - 40.0) < UV and abs(got["largest"] - 315.0) < UV, got


def test_no_swing_figure_when_se_never_fires(view):
    p = read_pattern([(0, W0)])
    w = Waves(p.timeline()[-1] + 2.0)
    (t1,) = clk_edges(w, 1)
    q = play_read(w, t1, inv(W0), W0, {i: 1.5 for i in range(C)}, se_at=None, rates=RATES)
    finish_q(w, q)
    r = bench.analyze(p, view, w.data(all_probe_names()), COND, q_start=inv(W0))
    assert math.isnan(r.steps[0].bl_swing_at_se_mv) and math.isnan(r.steps[0].bl_swing_at_se_max_mv)
    assert not [x for x in cmd.result_rows(r, "t", array=(R, C)) if "swing" in x["figure"]]


# ---------------------------------------------------------------------------------------------- ngspice stand-in
def _pwl_of(deck: str, node: str) -> list[tuple[float, float]]:
    """The (ns, V) points of the bench's source V<node> as written into the deck."""
    m = re.search(rf"^V{node} {node} 0 (?:DC (\S+)|PWL\(\n((?:\+ [^)\n]*\n)*)\+ \))", deck, re.M)
    assert m, node
    if m.group(1) is not None:
        return [(0.0, float(m.group(1)))]
    nums = [float(x) for x in " ".join(ln[2:] for ln in m.group(2).splitlines()).split()]
    return [(nums[k] * 1e9, nums[k + 1]) for k in range(0, len(nums), 2)]


def _cross50(pts, rising: bool) -> list[float]:
    out = []
    for (ta, va), (tb, vb) in zip(pts, pts[1:]):
        if (va < VDD / 2 <= vb) if rising else (va > VDD / 2 >= vb):
            out.append(ta + (VDD / 2 - va) * (tb - ta) / (vb - va))
    return out


class FakeSpice:
    """spice.run_job for the pattern bench: plays the deck's own CLK and SLEEP, answers the first read after the wake
    with every Q bit flipping at CLK + delay[i] when that CLK edge comes at least `threshold` ns after SLEEP falls
    (else bit 3 never moves); VDDC rises 2 mV/ns in the sleep (592 mV when SLEEP falls). Records per run (SLEEP
    fall, CLK edge, last Q crossing) -- the answer, read off the stimulus itself."""

    def __init__(self, threshold: float, delay: dict):
        self.threshold, self.delay, self.runs, self.lock = threshold, delay, {}, threading.Lock()

    def __call__(self, job, keep_dir=None):
        assert job.label.startswith("wake_"), job.label
        t_stop = spice.spice_number(re.search(r"^\.tran \S+ (\S+)", job.deck, re.M).group(1)) * 1e9
        names = re.search(r"^\.save (.*)$", job.deck, re.M).group(1).split()
        sleep, clk = _pwl_of(job.deck, "SLEEP"), _pwl_of(job.deck, "CLK")
        assert sleep[0][1] == VDD                       # asleep from t = 0
        (t_fall,) = _cross50(sleep, rising=False)
        (t_clk,) = _cross50(clk, rising=True)
        w = Waves(t_stop)
        w.pwl("clk", clk)
        w.pwl("sleep", sleep)
        d = dict(self.delay)
        if t_clk - t_fall < self.threshold:
            d.pop(3)
        q = play_read(w, t_clk, inv(wake.words(C)[0]), wake.words(C)[0], d, addr=0, rates=RATES)
        finish_q(w, q)
        w.pwl("vddc", [(0.0, 0.58), (6.0, 0.592), (6.5, VDD)])
        with self.lock:
            self.runs[round(t_clk - 6.0, 4)] = (t_fall, t_clk, t_clk + max(d.values()))
        return {"pattern.dat": w.data(names)}


@pytest.mark.parametrize("threshold, slow", [(0.3, 7), (1.7, 0), (1.7, 15)])
def test_wake_to_read_is_sleep_fall_to_the_last_q_bit(view, monkeypatch, threshold, slow):
    """The wake search end to end (wake.measure -> _evaluate -> bench.run -> bench.analyze -> wake_figures ->
    the wake rows) on the stand-in: SLEEP falls (50 %) at 2 + 4 + 0.05 = 6.05 ns; the earliest correct edge's read
    flips bit `slow` last, 1.9 ns after CLK (the others 1.2 .. 1.35 ns). wake_to_read_ns = that Q crossing - 6.05,
    read off the deck's own stimulus; its first read's access = 1.9 ns."""
    delay = {i: 1.2 + 0.01 * i for i in range(C)}
    delay[slow] = 1.9
    fake = FakeSpice(threshold, delay)
    monkeypatch.setattr(spice, "run_job", fake)
    res = wake.measure(view, COND, workers=2)
    assert res.found, res.tried
    t_fall, t_clk, t_last_q = fake.runs[round(res.wake_clk_ns, 4)]
    assert abs(t_fall - 6.05) < 1e-6 and abs(t_last_q - t_clk - 1.9) < 1e-6
    assert t_clk - t_fall >= threshold
    want = t_last_q - t_fall
    assert abs(res.wake_to_read_ns - want) < PS, (res.wake_to_read_ns, want)
    assert abs(res.first_access_ns - 1.9) < PS, res.first_access_ns
    if threshold <= 0.45:       # the first edge, 0.5 ns after the wake step starts, 0.45 ns after SLEEP's 50 %
        assert abs(res.wake_to_read_ns - (0.45 + 1.9)) < PS
    rows = {x["figure"]: x["value"] for x in cmd.wake_rows(res)}
    assert abs(rows["wake_to_read_ns"] - want) < PS, rows
    assert abs(rows["wake_vddc_sleep_mv"] - 592.0) < UV, rows
    assert abs(res.vddc_sleep_slope_mv_per_us - 2000.0) < 1e-6, res.vddc_sleep_slope_mv_per_us


def test_wake_that_never_reads_correctly_gives_an_infinite_figure(view, monkeypatch):
    fake = FakeSpice(1e9, {i: 1.2 for i in range(C)})
    monkeypatch.setattr(spice, "run_job", fake)
    res = wake.measure(view, COND, workers=2)
    assert not res.found and max(x for x, _ in res.tried) == wake.WAKE_MAX_NS
    assert not any(ok for _, ok in res.tried)
    rows = {x["figure"]: x["value"] for x in cmd.wake_rows(res)}
    assert rows["wake_to_read_ns"] == math.inf
    with pytest.raises(IpmargError, match="no correct first read"):
        wake.require_found(res)


# ---------------------------------------------------------------------------------------------- retention
# each boundary device's current INTO the retention domain (nA), sleep and idle, by construction of block_text();
# xeq's two terminals on the domain carry +3/-1 (sleep) and +1/-1.5 (idle): its net, 2.0 and -0.5
RC_RET = 4


def feeds_by_device() -> dict[str, tuple[float, float]]:
    f = {"xh": (2.5, 10.0), "xeq": (2.0, -0.5)}
    for c in range(RC_RET):
        f[f"xp{c}"] = (0.010 * (c + 1), 0.20 + 0.01 * c)
        f[f"xpb{c}"] = (0.010 * (c + 1) + 0.005, 0.20 + 0.01 * c + 0.005)
        f[f"xsa{c}_xisol"] = (-0.05, 0.03)     # a device that sinks from the domain asleep: not a feed
        f[f"xsa{c}_xisor"] = (-0.04, 0.02)
    return f


def want_feed(k: int) -> float:
    """The feed by definition: the sum of the devices' positive net currents into the domain (k = 0 sleep, 1 idle), A."""
    return 1e-9 * sum(v[k] for v in feeds_by_device().values() if v[k] > 0)


BLOCK_NA = (27.6, 35.8)     # the whole block's VDD current, sleep / idle
T_RET = np.array([0, 1e-9, 2e-9, 5e-9, 1e-8, 1e-7, 1e-6, 1e-5, 1e-4, 2.5e-4, 5e-4, 7.5e-4, 9e-4, 1e-3])


def _over_time(sleep_v: float, idle_v: float) -> np.ndarray:
    """sleep_v at t = 0 (the operating point), a wake transient of 5x idle to 10 ns, then drifting up by 1 % to
    idle_v at 1 ms (0.5 % low at half the run: settled within the reader's 2 %)."""
    out = idle_v * (1 + 0.01 * (T_RET / 1e-3 - 1))
    out[(T_RET > 0) & (T_RET <= 1e-8)] = 5 * idle_v
    out[0] = sleep_v
    return out


class FakeRetention:
    """spice.run_job for the retention run: every boundary source of block.sp gets the current its device feeds
    (feeds_by_device; ngspice's i(V) runs + -> -, and the source's + node is the domain net: i = -feed)."""

    def __init__(self, levels: dict | None = None, block_na=BLOCK_NA, t_end: float = 1e-3, unsettled: bool = False):
        self.levels = {**dict(vddc=0.512, se=VDD, sei=VDD, rbl=0.0, bl_off={}), **(levels or {})}
        self.block_na, self.t_end, self.unsettled = block_na, t_end, unsettled
        self.seen = set()

    def __call__(self, job, keep_dir=None):
        assert job.label.startswith("retention_"), job.label
        names = re.search(r"^\.save (.*)$", job.deck, re.M).group(1).split()
        flat = job.extra_files["block.sp"]
        t = T_RET * self.t_end / 1e-3
        data = {"time": t}
        for n in names:
            data[n] = np.zeros_like(t)
        feeds = feeds_by_device()
        split = {"xeq": {"1": (3.0, 1.0), "4": (-1.0, -1.5)}}   # per terminal: +3 - 1 = 2 asleep, +1 - 1.5 idle
        for m in re.finditer(r"^(vrf(\d+)t(\d)) (\S+) (\S+) 0$", flat, re.M):
            src, node, pos = m.group(1), m.group(5), m.group(3)
            dev = re.search(rf"^X(\S+) .*(?<= ){re.escape(node)}(?= )", flat, re.M).group(1).lower()
            self.seen.add(dev)
            s, i = split[dev][pos] if dev in split else feeds[dev]
            data[f"i(v.xdut.{src})"] = -1e-9 * _over_time(s, i)
            if self.unsettled and dev == "xh":
                data[f"i(v.xdut.{src})"][-1] *= 1.3        # the header's feed still 30 % up at the end
        data["i(vvdd)"] = -1e-9 * _over_time(*self.block_na)
        lv = self.levels
        data["vddc"] = _over_time(lv["vddc"], VDD)
        for k, idle in (("se", 0.0), ("sei", 0.0), ("rbl", VDD)):
            data[f"xdut.{k}"] = _over_time(lv[k], idle)
        for c in range(RC_RET):
            for s in ("bl", "blb"):
                off = lv["bl_off"].get(f"{s}{c}", 0.001 * (2 * c + (s == "blb") - 4))
                data[f"xdut.{s}{c}"] = _over_time(lv["vddc"] + off, VDD)
        return {"pattern.dat": data}


def test_retention_figures_from_known_currents(view4, monkeypatch):
    """retention.measure end to end (instrument -> _run -> read_states -> RetentionResult -> the rows) on known
    currents: the feeds are the sums of the positive device currents in each state (sinking devices, and xeq's idle
    net of -0.5 nA, left out); the ratio is sleep / idle; the block's current is -i(VDD); VDDC and the highest
    bitline (blb2 at VDDC + 7.3 mV) are the sleep state's."""
    fake = FakeRetention(levels=dict(bl_off={"blb2": 0.0073}))
    monkeypatch.setattr(spice, "run_job", fake)
    res = retention.measure(view4, COND)
    assert fake.seen == set(feeds_by_device()), fake.seen ^ set(feeds_by_device())
    fs, fi = want_feed(0), want_feed(1)
    assert math.isclose(res.sleep.feed_a, fs, rel_tol=1e-9) and math.isclose(res.idle.feed_a, fi, rel_tol=1e-9), \
        (res.sleep.feed_a, fs, res.idle.feed_a, fi)
    assert math.isclose(res.ratio, fs / fi, rel_tol=1e-9), (res.ratio, fs / fi)
    rows = {x["figure"]: x["value"] for x in cmd.retention_rows(res)}
    want = {"array_retention_leakage_ratio": fs / fi, "array_retention_feed_ratio": fs / fi,
            "retention_state_ok": 1.0, "array_retention_feed_sleep_na": 1e9 * fs,
            "array_retention_feed_idle_na": 1e9 * fi, "block_sleep_current_na": BLOCK_NA[0],
            "block_idle_current_na": BLOCK_NA[1], "block_retention_leakage_ratio": BLOCK_NA[0] / BLOCK_NA[1],
            "retention_block_vddc_mv": 512.0, "retention_block_bl_max_mv": 519.3}
    for f, v in want.items():
        assert math.isclose(rows[f], v, rel_tol=1e-9, abs_tol=1e-9), (f, rows[f], v)
    assert res.sleep.levels["bl_min"] == pytest.approx(0.508, abs=1e-9)
    assert res.sleep.top[0][0] == pytest.approx(2.5e-9, rel=1e-9) and res.sleep.top[0][1].startswith("Xxh ")


@pytest.mark.parametrize("levels, block_na, why", [
    (dict(se=1.07), BLOCK_NA, "SE 1.07 V"),
    (dict(sei=0.5), BLOCK_NA, "SEI 0.50 V"),
    (dict(rbl=0.2), BLOCK_NA, "RBL 200 mV"),
    (dict(bl_off={"bl1": 0.025}), BLOCK_NA, "not clamped"),
    (dict(bl_off={"blb3": -0.021}), BLOCK_NA, "not clamped"),
    ({}, (36.0, 35.8), "asleep"),
])
def test_retention_state_check_makes_the_figure_infinite(view4, monkeypatch, levels, block_na, why):
    """A sleep state that is not the drawn one (SE or SEI not high, RBL not at 0, a bitline more than 20 mV from
    VDDC, the block drawing more asleep than idle) makes the row's figure infinite and retention_state_ok 0, with the
    reason; the feed ratio is still written as measured."""
    monkeypatch.setattr(spice, "run_job", FakeRetention(levels=levels, block_na=block_na))
    res = retention.measure(view4, COND)
    rows = {x["figure"]: x for x in cmd.retention_rows(res)}
    assert rows["array_retention_leakage_ratio"]["value"] == math.inf
    assert rows["retention_state_ok"]["value"] == 0.0 and why in rows["retention_state_ok"]["detail"], \
        rows["retention_state_ok"]["detail"]
    assert math.isclose(rows["array_retention_feed_ratio"]["value"], want_feed(0) / want_feed(1), rel_tol=1e-9)


def test_retention_state_check_edges_pass(view4, monkeypatch):
    """Just inside every limit (SE, SEI at 0.9 VDD, RBL at 0.1 VDD, a bitline 19 mV from VDDC): a retention state."""
    lv = dict(se=0.9 * VDD + 1e-9, sei=0.9 * VDD + 1e-9, rbl=0.1 * VDD - 1e-9, bl_off={"bl3": 0.019})
    monkeypatch.setattr(spice, "run_job", FakeRetention(levels=lv))
    res = retention.measure(view4, COND)
    assert res.state_problems == [] and math.isfinite(res.ratio)


@pytest.mark.parametrize("kw, msg", [(dict(unsettled=True), "has not settled"), (dict(t_end=0.5e-3), "stopped at")])
def test_retention_reader_refuses_a_run_not_settled_or_cut_short(view4, monkeypatch, kw, msg):
    monkeypatch.setattr(spice, "run_job", FakeRetention(**kw))
    with pytest.raises(SimulationError, match=msg):
        retention.measure(view4, COND)
