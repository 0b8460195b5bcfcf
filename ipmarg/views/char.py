"""Liberty characterization of the block with ngspice (the same bench and reader as the pattern test, with single
edges moved): clock-to-Q NLDM tables, setup/hold of A, D, WE, CS, minimum CLK pulse widths and period, input pin
capacitances, leakage active and in sleep, energy per read / write / idle cycle.

Every figure comes from pass/fail of real accesses read back through Q (setup/hold/pulse widths: a grid of trials in
one transient, narrowed in rounds), or from the waveforms (delays, slews, currents). docs/views.md has the method.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from .. import pdk, spice
from ..errors import IpmargError
from ..pattern import bench, stimulus
from ..pattern.bench import BlockView, _cross
from ..pattern.patfile import Pattern, Step
from .liberty import LibData

LIB_SLEW_PER_RAMP = 0.6          # a linear 0-100 % ramp of T has a 20-80 % slew of 0.6 T
SLEWS_NS = (0.02, 0.1, 0.3)      # Liberty input slews (20-80 %)
LOADS_PF = (0.001, 0.005, 0.02)  # Liberty output loads
NOMINAL_SLEW_NS = 0.06           # = the pattern bench's 0.1 ns ramp
NOMINAL_LOAD_PF = bench.CLOAD_F * 1e12
CHAR_CLOCK_NS = 10.0
CHAR_SETUP_NS = 3.0              # CLK edge 3 ns into a step: room for negative hold / positive setup trials
SKEW_RANGE = (-1.5, 2.5)         # ns, setup / hold search range
WIDTH_RANGE = (0.05, 4.0)        # ns, pulse-width search range


@dataclass
class Cycle:
    op: str                          # write | read | idle
    addr: int | None = None
    data: str | None = None          # write data or expected read data (MSB first)
    late: dict = field(default_factory=dict)    # signal -> s: takes this cycle's value at t_clk - s
    after: dict = field(default_factory=dict)   # signal -> (h, value): switches to value at t_clk + h
    clk_high: float | None = None


def _pattern(cycles: list[Cycle], rows: int, cols: int) -> Pattern:
    steps = [Step(c.op, c.addr if c.op != "idle" else None, c.data if c.op != "idle" else None) for c in cycles]
    return Pattern(rows, cols, CHAR_CLOCK_NS, CHAR_SETUP_NS, 0.1, steps).check()


def cycle_sources(cycles: list[Cycle], rows: int, cols: int, vdd: float, nblen: int, clk_ramp: float = 0.1,
                  ramp: float = 0.1) -> str:
    """PWL sources of the cycles on the pattern timeline (stimulus.windows), with the moved edges."""
    p = _pattern(cycles, rows, cols)
    a = p.abits
    sigs = ["CS", "WE"] + [f"A{i}" for i in range(a)] + [f"D{i}" for i in range(cols)]
    ev: dict[str, list] = {s: [] for s in sigs + ["CLK"]}
    for w, c in zip(stimulus.windows(p), cycles):
        vals = {"CS": 0 if c.op == "idle" else 1}
        if c.op != "idle":
            vals["WE"] = 1 if c.op == "write" else 0
            vals.update({f"A{i}": (c.addr >> i) & 1 for i in range(a)})
        if c.op == "write":
            vals.update({f"D{i}": int(c.data[cols - 1 - i]) for i in range(cols)})
        for s, v in vals.items():
            t = w.t_clk - c.late[s] if s in c.late else w.t0 + ramp / 2
            ev[s].append((t, v))
        for s, (h, v) in c.after.items():
            ev[s].append((w.t_clk + h, v))
        ev["CLK"].append((w.t_clk, 1))
        ev["CLK"].append((w.t_clk + (c.clk_high if c.clk_high is not None else CHAR_CLOCK_NS / 2), 0))
    lines = []
    for s, e in ev.items():
        pts = stimulus._level_wave(sorted(e), vdd, clk_ramp if s == "CLK" else ramp, 0)
        lines.append(stimulus.pwl_source(s, s, pts))
    lines.append(stimulus.pwl_source("SLEEP", "SLEEP", [(0.0, 0.0)]))
    lines.append(stimulus.pwl_source("NBLEN", "NBLEN", [(0.0, nblen * vdd)]))
    return "\n".join(lines)


def run_cycles(view: BlockView, cycles: list[Cycle], cond: pdk.Condition, label: str, clk_ramp: float = 0.1,
               cload_f: float = bench.CLOAD_F, extra_saves=(), keep_dir=None):
    p = _pattern(cycles, view.rows, view.cols)
    nb = bench.nblen_for(cond.vdd_v)
    src = cycle_sources(cycles, view.rows, view.cols, cond.vdd_v, nb, clk_ramp)
    r = bench.run(view, p, cond, label=label, sources=src, cload_f=cload_f, extra_saves=tuple(extra_saves),
                  keep_dir=keep_dir)
    return p, r


# ------------------------------------------------------------------------------------------------ clock to Q
def _words(cols: int) -> tuple[str, str]:
    w0 = "".join("1" if (cols - 1 - k) % 2 == 0 else "0" for k in range(cols))   # bit c = 1 for even c
    return w0, "".join("1" if b == "0" else "0" for b in w0)


def nldm_cycles(cols: int) -> list[Cycle]:
    w0, w1 = _words(cols)
    return [Cycle("write", 0, w0), Cycle("write", 1, w1), Cycle("read", 1, w1), Cycle("read", 0, w0),
            Cycle("idle"), Cycle("read", 1, w1)]


def _q_edges(p: Pattern, r, vdd: float, step: int) -> tuple[list, list, list, list]:
    """Clock-to-Q and 20-80 % transition of every Q bit that changes in read step `step`: (rise delays, fall
    delays, rise slews, fall slews), ns."""
    w = r.waves
    t = w["t_ns"]
    win = stimulus.windows(p)[step]
    tc = _cross(t, w["clk"], vdd / 2, win.t0, rising=True)
    prev = r.steps[step - 1].read if step > 0 and r.steps[step - 1].read else None
    now = r.steps[step].read
    rd, fd, rs, fs = [], [], [], []
    for k in range(p.cols):
        if prev is None or prev[k] == now[k] or "x" in (prev[k], now[k]):
            continue
        q = w["q"][p.cols - 1 - k]
        rising = now[k] == "1"
        t50 = _cross(t, q, vdd / 2, tc, rising=rising)
        t20 = _cross(t, q, 0.2 * vdd if rising else 0.8 * vdd, tc, rising=rising)
        t80 = _cross(t, q, 0.8 * vdd if rising else 0.2 * vdd, tc, rising=rising)
        (rd if rising else fd).append(t50 - tc)
        (rs if rising else fs).append(t80 - t20)
    return rd, fd, rs, fs


def clk_to_q(view: BlockView, cond: pdk.Condition, workers: int = 2, keep_dir=None) -> dict:
    """NLDM tables over SLEWS_NS x LOADS_PF, plus energy, busy time and the nominal-point run."""
    cyc = nldm_cycles(view.cols)
    pts = [(s, ld) for s in SLEWS_NS for ld in LOADS_PF]

    def one(pt):
        s, ld = pt
        return run_cycles(view, cyc, cond, f"lib_clkq_{view.name}_{cond.tag}_{s:g}ns_{ld * 1e3:g}fF",
                          clk_ramp=s / LIB_SLEW_PER_RAMP, cload_f=ld * 1e-12, keep_dir=keep_dir)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(one, pts))
    n = len(SLEWS_NS), len(LOADS_PF)
    tab = {k: np.full(n, np.nan) for k in ("rise", "fall", "tr_rise", "tr_fall")}
    sim_ns = wall = 0.0
    for (s, ld), (p, r) in zip(pts, runs):
        if not r.passed:
            bad = r.fails[0]
            raise IpmargError(f"characterization {cond.tag}: the read/write sequence failed at slew {s:g} ns, load "
                              f"{ld * 1e3:g} fF (step {bad.step}: {bad.why})")
        rd, fd, rs, fs = [], [], [], []
        for step in (3, 5):
            a, b, c, d = _q_edges(p, r, cond.vdd_v, step)
            rd += a
            fd += b
            rs += c
            fs += d
        i, j = SLEWS_NS.index(s), LOADS_PF.index(ld)
        tab["rise"][i, j], tab["fall"][i, j] = max(rd), max(fd)
        tab["tr_rise"][i, j], tab["tr_fall"][i, j] = max(rs), max(fs)
        sim_ns += r.sim_ns
        wall += r.wall_s
    # energy per cycle at the nominal point: supply charge of each step times VDD (pJ)
    k_nom = pts.index((min(SLEWS_NS, key=lambda x: abs(x - NOMINAL_SLEW_NS)),
                       min(LOADS_PF, key=lambda x: abs(x - NOMINAL_LOAD_PF))))
    p, r = runs[k_nom]
    energies = step_energy(p, r, cond.vdd_v)
    return dict(tables=tab, energies=energies, busy_ns=max(x.busy_ns for _, x in runs), sim_ns=sim_ns, wall_s=wall,
                nominal=runs[k_nom])


def step_energy(p: Pattern, r, vdd: float) -> list[float]:
    """Energy drawn from VDD in each step (pJ): VDD x the integral of the supply current over the step."""
    if r.waves.get("i_vdd") is None:
        return []
    t = r.waves["t_ns"] * 1e-9
    i = -np.asarray(r.waves["i_vdd"])
    out = []
    for w in stimulus.windows(p):
        m = (t >= w.t0 * 1e-9) & (t <= w.t_end * 1e-9)
        out.append(float(vdd * np.trapezoid(i[m], t[m]) * 1e12) if m.sum() > 1 else math.nan)
    return out


# ------------------------------------------------------------------------------------------- setup / hold
def _inv(bits: str) -> str:
    return "".join("1" if b == "0" else "0" for b in bits)


def trials_d(cols: int, setups: list[float], holds: list[float]) -> tuple[list[Cycle], callable]:
    """D: each bit its own skew. Words 0/1: setup with falling/rising data; words 2/3: hold."""
    z, o = "0" * cols, "1" * cols
    ls = {f"D{c}": setups[c] for c in range(cols)}
    cyc = [Cycle("write", 0, o), Cycle("write", 1, z), Cycle("write", 2, o), Cycle("write", 3, z),
           Cycle("write", 0, z, late=ls), Cycle("write", 1, o, late=ls),
           Cycle("write", 2, z, after={f"D{c}": (holds[c], 1) for c in range(cols)}),
           Cycle("write", 3, o, after={f"D{c}": (holds[c], 0) for c in range(cols)}),
           Cycle("read", 0, z), Cycle("read", 1, o), Cycle("read", 2, z), Cycle("read", 3, o)]

    def judge(r):
        def bit_ok(step, c):
            s = r.steps[step]
            return s.read is not None and s.read[cols - 1 - c] == s.expected[cols - 1 - c]
        su = [bit_ok(8, c) and bit_ok(9, c) for c in range(cols)]
        ho = [bit_ok(10, c) and bit_ok(11, c) for c in range(cols)]
        return su, ho
    return cyc, judge


def _addr_pair(rows: int) -> tuple[int, int]:
    x = 0b0101010101 & (rows - 1)
    return x, (~x) & (rows - 1)


def _judge_chain(r, cols: int, trials: list[tuple[int, int, str, list]]) -> list[bool]:
    """Trials judged from the reads around them: trial = (index of the read of the word before, index of its read
    after, data the trial wrote, [(read before, read after) of each word that must stay]). A trial passes when the
    word changed to its data and every other word kept its content; a word that already held the data before
    makes the trial inconclusive, counted as a failure (trials run easiest first, so this only follows a real
    failure)."""
    ok = []
    for before, after, d, keep in trials:
        rb, ra = r.steps[before].read, r.steps[after].read
        good = rb is not None and ra is not None and ra == d and rb != d
        for kb, ka in keep:
            yb, ya = r.steps[kb].read, r.steps[ka].read
            good = good and yb is not None and yb == ya and yb != d
        ok.append(good)
    return ok


def _easiest_first(setups: list[float], holds: list[float]) -> list[tuple[str, int, float]]:
    """(kind, index in its list, skew), the largest skews (the easiest trials) first."""
    s = sorted(((("s", i, v)) for i, v in enumerate(setups)), key=lambda t: -t[2])
    h = sorted(((("h", i, v)) for i, v in enumerate(holds)), key=lambda t: -t[2])
    return s + h


def _split(ok: list[bool], order: list, n_s: int, n_h: int) -> tuple[list[bool], list[bool]]:
    su, ho = [False] * n_s, [False] * n_h
    for good, (kind, i, _) in zip(ok, order):
        (su if kind == "s" else ho)[i] = good
    return su, ho


def trials_a(rows: int, cols: int, setups: list[float], holds: list[float]):
    """A: all address bits change (X <-> Y = ~X). Setup: A moves Y -> X late into a write of X; hold: A moves
    X -> Y right after the edge of a write of X. Word Y holds a checker word that no trial writes: a write that
    lands in Y shows there. Per trial: read X, read Y (A = Y before the edge), the trial write (3 cycles)."""
    x, y = _addr_pair(rows)
    a = rows.bit_length() - 1
    z, o = "0" * cols, "1" * cols
    yw, _ = _words(cols)
    cyc = [Cycle("write", y, yw), Cycle("write", x, z)]
    order = _easiest_first(setups, holds)
    spec = []
    for k, (kind, _, skew) in enumerate(order):
        d = o if k % 2 == 0 else z
        i_rx = len(cyc)
        cyc += [Cycle("read", x), Cycle("read", y)]
        if kind == "s":
            cyc.append(Cycle("write", x, d, late={f"A{i}": skew for i in range(a)}))
        else:
            cyc.append(Cycle("write", x, d, after={f"A{i}": (skew, (y >> i) & 1) for i in range(a)}))
        spec.append((i_rx, d))
    n_end = len(cyc)
    cyc += [Cycle("read", x), Cycle("read", y)]
    trials = []
    for k, (i_rx, d) in enumerate(spec):
        nxt = spec[k + 1][0] if k + 1 < len(spec) else n_end
        trials.append((i_rx, nxt, d, [(i_rx + 1, nxt + 1)]))

    def judge(r):
        return _split(_judge_chain(r, cols, trials), order, len(setups), len(holds))
    return cyc, judge


def trials_ctrl(pin: str, cols: int, setups: list[float], holds: list[float]):
    """WE or CS: setup = the pin rises late into a write (else no write happens: WE late = a read, CS late = no
    access); hold = it falls right after the edge of a write (else the write is lost). Per trial: read word 0
    (WE = 0 before the edge), for CS an idle cycle (CS = 0 before the edge), the trial write."""
    z, o = "0" * cols, "1" * cols
    cyc = [Cycle("write", 0, z)]
    order = _easiest_first(setups, holds)
    spec = []
    for k, (kind, _, skew) in enumerate(order):
        d = o if k % 2 == 0 else z
        i_r = len(cyc)
        cyc.append(Cycle("read", 0))
        if kind == "s" and pin == "CS":
            cyc.append(Cycle("idle"))
        if kind == "s":
            cyc.append(Cycle("write", 0, d, late={pin: skew}))
        else:
            cyc.append(Cycle("write", 0, d, after={pin: (skew, 0)}))
        spec.append((i_r, d))
    n_end = len(cyc)
    cyc.append(Cycle("read", 0))
    trials = [(i_r, spec[k + 1][0] if k + 1 < len(spec) else n_end, d, []) for k, (i_r, d) in enumerate(spec)]

    def judge(r):
        return _split(_judge_chain(r, cols, trials), order, len(setups), len(holds))
    return cyc, judge


def _grid(lo: float, hi: float, n: int) -> list[float]:
    return [lo + (hi - lo) * k / (n - 1) for k in range(n)]


def _narrow(points: list[float], oks: list[bool], what: str) -> tuple[float, float]:
    """Passing skews lie above a threshold: return (last failing, first passing) neighbours."""
    pairs = sorted(zip(points, oks))
    passing = [x for x, ok in pairs if ok]
    if not passing:
        raise IpmargError(f"characterization: {what} fails at every trial up to {pairs[-1][0]:g} ns")
    first = passing[0]
    failing = [x for x, ok in pairs if not ok and x < first]
    return (failing[-1] if failing else first), first


def constraints(view: BlockView, cond: pdk.Condition, rounds: int = 3, n: int = 8, workers: int = 2,
                keep_dir=None) -> dict:
    """Setup and hold (ns) of D, A, WE, CS by rounds of grid trials."""
    cols = view.cols
    res: dict = {"setup": {}, "hold": {}, "sim_ns": 0.0, "wall_s": 0.0}
    brackets = {(k, pin): SKEW_RANGE for k in ("setup", "hold") for pin in ("D", "A", "WE", "CS")}
    for rnd in range(rounds):
        jobs = []
        for pin in ("D", "A", "WE", "CS"):
            ns = cols if pin == "D" else n
            gs = _grid(*brackets[("setup", pin)], ns)
            gh = _grid(*brackets[("hold", pin)], ns)
            if pin == "D":
                cyc, judge = trials_d(cols, gs, gh)
            elif pin == "A":
                cyc, judge = trials_a(view.rows, cols, gs, gh)
            else:
                cyc, judge = trials_ctrl(pin, cols, gs, gh)
            jobs.append((pin, gs, gh, cyc, judge))

        def one(jb):
            pin, gs, gh, cyc, judge = jb
            p, r = run_cycles(view, cyc, cond, f"lib_{pin}_setuphold_{view.name}_{cond.tag}_r{rnd}", keep_dir=keep_dir)
            return judge(r), r

        with ThreadPoolExecutor(max_workers=workers) as pool:
            outs = list(pool.map(one, jobs))
        for (pin, gs, gh, _, _), ((su, ho), r) in zip(jobs, outs):
            res["sim_ns"] += r.sim_ns
            res["wall_s"] += r.wall_s
            brackets[("setup", pin)] = _narrow(gs, su, f"setup of {pin} at {cond.tag}")
            brackets[("hold", pin)] = _narrow(gh, ho, f"hold of {pin} at {cond.tag}")
        if all(hi - lo < 0.02 for lo, hi in brackets.values()):
            break
    for (k, pin), (lo, hi) in brackets.items():
        res[k][pin] = hi   # the smallest skew that passed
    return res


# --------------------------------------------------------------------------------------------- pulse widths
def pulse_widths(view: BlockView, cond: pdk.Condition, rounds: int = 2, n: int = 8, workers: int = 2,
                 keep_dir=None) -> dict:
    """Minimum CLK high and low times: reads that flip every Q bit with the edge under test shortened."""
    w0, w1 = _words(view.cols)
    br = {"high": WIDTH_RANGE, "low": WIDTH_RANGE}
    out = {"sim_ns": 0.0, "wall_s": 0.0}
    for rnd in range(rounds):
        gh = _grid(*br["high"], n)
        gl = _grid(*br["low"], n)
        cyc_h = [Cycle("write", 0, w0), Cycle("write", 1, w1)]
        for x in gh:
            cyc_h += [Cycle("read", 0, w0, clk_high=x), Cycle("read", 1, w1, clk_high=x)]
        cyc_l = [Cycle("write", 0, w0), Cycle("write", 1, w1), Cycle("read", 1, w1)]
        for x in gl:
            # the cycle before the trial keeps CLK high until x ns before the trial's edge
            cyc_l[-1].clk_high = CHAR_CLOCK_NS - x
            cyc_l += [Cycle("read", 0, w0), Cycle("read", 1, w1)]

        def one(item):
            tag, cyc = item
            return run_cycles(view, cyc, cond, f"lib_width_{tag}_{view.name}_{cond.tag}_r{rnd}", keep_dir=keep_dir)[1]

        with ThreadPoolExecutor(max_workers=workers) as pool:
            rh, rl = pool.map(one, [("high", cyc_h), ("low", cyc_l)])
        for r in (rh, rl):
            out["sim_ns"] += r.sim_ns
            out["wall_s"] += r.wall_s
        okh = [rh.steps[2 + 2 * k].ok and rh.steps[3 + 2 * k].ok for k in range(n)]
        okl = [rl.steps[3 + 2 * k].ok and rl.steps[4 + 2 * k].ok for k in range(n)]
        br["high"] = _narrow(gh, okh, f"CLK high width at {cond.tag}")
        br["low"] = _narrow(gl, okl, f"CLK low width at {cond.tag}")
    out["high"] = br["high"][1]
    out["low"] = br["low"][1]
    return out


# ------------------------------------------------------------------------------ pin caps, leakage (DC runs)
CAP_PINS = ("CLK", "CS", "WE", "SLEEP", "NBLEN", "A0", "D0")


def pin_caps_and_leakage(view: BlockView, cond: pdk.Condition, keep_dir=None) -> dict:
    """One transient with CS = 0: each input in turn ramps up and down (1 ns apart); C = charge / VDD of its
    source. Leakage: the operating point at t = 0 (active) and a second run starting in sleep (SLEEP = VDD at
    t = 0: the DC solution is the settled retention state)."""
    vdd = cond.vdd_v
    nb = bench.nblen_for(cond.vdd_v)
    a = view.rows.bit_length() - 1
    names = ["CLK", "CS", "WE", "SLEEP", "NBLEN"] + [f"A{i}" for i in range(a)] + [f"D{i}" for i in range(view.cols)]
    t_ramp = 0.1
    order = {n: k for k, n in enumerate(CAP_PINS)}
    lines, windows = [], {}
    for n in names:
        if n in order:
            t0 = 2.0 + 4.0 * order[n]
            base = nb if n == "NBLEN" else 0
            pts = [(0.0, base * vdd), (t0, base * vdd), (t0 + t_ramp, (1 - base) * vdd), (t0 + 2.0, (1 - base) * vdd),
                   (t0 + 2.0 + t_ramp, base * vdd)]
            windows[n] = (t0 - 0.05, t0 + 1.9)
            lines.append(stimulus.pwl_source(n, n, pts))
        else:
            lines.append(stimulus.pwl_source(n, n, [(0.0, nb * vdd if n == "NBLEN" else 0.0)]))
    tstop = 2.0 + 4.0 * len(CAP_PINS) + 1.0
    # a pattern of idle steps covering the run (the reader only needs its timeline)
    p = Pattern(view.rows, view.cols, tstop, 1.0, 0.1, [Step("idle")]).check()
    saves = tuple(f"i(v{n.lower()})" for n in CAP_PINS)
    j = bench.job(view, p, cond, label=f"lib_caps_{view.name}_{cond.tag}", sources="\n".join(lines),
                  extra_saves=saves, tstop_ns=tstop, tstep_ns=0.005)
    d = spice.run_job(j, keep_dir=keep_dir)["pattern.dat"]
    t = d["time"]
    caps = {}
    for n in CAP_PINS:
        i = d.get(f"i(v{n.lower()})")
        if i is None:
            raise IpmargError(f"pin capacitance: current of V{n} missing")
        lo, hi = windows[n]
        m = (t * 1e9 >= lo) & (t * 1e9 <= hi)
        q = abs(float(np.trapezoid(i[m], t[m])))
        caps[n] = q / vdd * 1e12   # pF
    leak_active = -float(d["i(vvdd)"][0]) * vdd * 1e9   # nW at t = 0 (operating point, CS = 0, CLK = 0)
    # sleep: the same block with SLEEP held at VDD from t = 0
    lines_s = [stimulus.pwl_source(n, n, [(0.0, vdd if n == "SLEEP" else (nb * vdd if n == "NBLEN" else 0.0))])
               for n in names]
    j = bench.job(view, p, cond, label=f"lib_sleep_{view.name}_{cond.tag}", sources="\n".join(lines_s),
                  tstop_ns=1.0, tstep_ns=0.1)
    ds = spice.run_job(j, keep_dir=keep_dir)["pattern.dat"]
    leak_sleep = -float(ds["i(vvdd)"][0]) * vdd * 1e9
    return dict(cap=dict(CLK=caps["CLK"], CS=caps["CS"], WE=caps["WE"], SLEEP=caps["SLEEP"], NBLEN=caps["NBLEN"],
                         A=caps["A0"], D=caps["D0"]),
                leak_active_nw=leak_active, leak_sleep_nw=leak_sleep)


# ------------------------------------------------------------------------------------------------ all of it
def characterize(view: BlockView, cond: pdk.Condition, area_um2: float, t_wake: float = 0.0, workers: int = 2,
                 rounds: int = 3, keep_dir=None) -> LibData:
    spice.progress(f"liberty {view.name} ({view.view}) {cond.tag}: clock-to-Q tables ...")
    cq = clk_to_q(view, cond, workers, keep_dir)
    spice.progress(f"liberty {view.name} {cond.tag}: setup/hold ...")
    ch = constraints(view, cond, rounds=rounds, workers=workers, keep_dir=keep_dir)
    spice.progress(f"liberty {view.name} {cond.tag}: pulse widths ...")
    pw = pulse_widths(view, cond, workers=workers, keep_dir=keep_dir)
    spice.progress(f"liberty {view.name} {cond.tag}: pin capacitances, leakage ...")
    pl = pin_caps_and_leakage(view, cond, keep_dir)
    e = cq["energies"]
    leak_pj_per_ns = pl["leak_active_nw"] * 1e-9 * 1e-9 * 1e12   # nW x 1 ns in pJ
    dyn = [x - leak_pj_per_ns * CHAR_CLOCK_NS for x in e]
    # nldm_cycles: writes 0,1; reads 2,3,5; idle 4
    t = cq["tables"]
    d = LibData(
        name=view.name, rows=view.rows, cols=view.cols, corner=cond.corner, temp_c=cond.temp_c, vdd_v=cond.vdd_v,
        nblen=bench.nblen_for(cond.vdd_v), view=view.view, area=area_um2, slews=list(SLEWS_NS), loads=list(LOADS_PF),
        clkq_rise=t["rise"].tolist(), clkq_fall=t["fall"].tolist(), tr_rise=t["tr_rise"].tolist(),
        tr_fall=t["tr_fall"].tolist(), setup=ch["setup"], hold=ch["hold"], min_high=pw["high"], min_low=pw["low"],
        min_period=max(cq["busy_ns"], pw["high"] + pw["low"]), cap=pl["cap"], leak_active_nw=pl["leak_active_nw"],
        leak_sleep_nw=pl["leak_sleep_nw"], e_read_pj=max(0.0, float(np.mean([dyn[2], dyn[3], dyn[5]]))),
        e_write_pj=max(0.0, float(np.mean(dyn[0:2]))), e_idle_pj=max(0.0, dyn[4]), t_wake=t_wake,
        extra=dict(sim_ns=cq["sim_ns"] + ch["sim_ns"] + pw["sim_ns"], wall_s=cq["wall_s"] + ch["wall_s"] + pw["wall_s"],
                   busy_ns=cq["busy_ns"]))
    return d
