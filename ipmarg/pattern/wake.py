"""Wake from retention to a correct first read (the spec row `wake_time`, figure `wake_to_read_ns`).

Each run starts in retention at its steady state: SLEEP is high from t = 0, so the operating point is the end of
an arbitrarily long sleep (VDDC at the header's retention level, the deepest it gets: the worst case for the wake).
Word 0 holds checker data, word 1 its inverse, every other word 0, and the data outputs hold the inverse of word 0,
so that the first read after the wake must flip every Q bit. SLEEP falls ASLEEP_NS into the run; the first read of
word 0 has its clock edge `t_wake_clk` after SLEEP falls. A search over t_wake_clk (k-section: `workers` runs in
parallel per round, each round shrinks the interval workers+1 times), after a ladder of single edges (the earliest,
0.5 ns, then 1, 2, 5, 10, 20, 40, 80 ns) up to the first that reads correctly, finds the earliest edge that reads
every bit correctly. wake_to_read_ns = from SLEEP falling (50 %) to
the last Q bit valid (50 %) of that read.

The pattern test itself (ipmarg pattern --seq write,sleep,wake,read) checks the other half: that data written in
the block survive a sleep transient and read back after the wake.
"""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field


from .. import pdk, spice
from ..errors import IpmargError
from . import bench, stimulus
from .patfile import Pattern, Step, data_word, first_read_after_wake

WAKE_MAX_NS = 80.0     # give up above this (4x the spec's 20 ns)
LADDER_NS = (1.0, 2.0, 5.0, 10.0, 20.0, 40.0)   # candidate first edges after the earliest, in turn
RESOLUTION_NS = 0.5     # the earliest correct edge to within this (a 2.5 % step of the row's 20 ns)
ASLEEP_NS = 4.0        # the run's sleep before SLEEP falls (its state is the DC retention state already)


def words(cols: int) -> tuple[str, str]:
    import random
    rng = random.Random(0)
    return data_word("checker", 0, cols, 0, rng), data_word("inverse", 0, cols, 0, rng)


def wake_pattern(rows: int, cols: int, wake_ns: float, clock_ns: float = 10.0, setup_ns: float | None = None) -> Pattern:
    """Sleep (from t = 0), wake for `wake_ns`, read word 0: the run of one candidate clock edge."""
    w0, _ = words(cols)
    steps = [Step("sleep", ns=ASLEEP_NS), Step("wake", ns=wake_ns), Step("read", 0, w0)]
    return Pattern(rows, cols, clock_ns, clock_ns / 4 if setup_ns is None else setup_ns, 0.1, steps,
                   comment=f"wake measurement: from the retention steady state, wake {wake_ns:g} ns").check()


def retention_state(rows: int, cols: int) -> dict[tuple[int, int], int]:
    """(row, col) -> bit the array holds in the sleep: word 0 checker, word 1 its inverse, the rest 0."""
    w0, w1 = words(cols)
    st = {(r, c): 0 for r in range(rows) for c in range(cols)}
    for r, w in ((0, w0), (1, w1)):
        for c in range(cols):
            st[(r, c)] = int(w[cols - 1 - c])
    return st


@dataclass
class WakeResult:
    cond: pdk.Condition
    view: str
    wake_clk_ns: float = math.nan        # SLEEP fall to the earliest clock edge that reads correctly
    wake_to_read_ns: float = math.nan    # SLEEP fall to Q valid (all bits) of that read
    first_access_ns: float = math.nan    # that read's CLK -> Q
    vddc_sleep_end_v: float = math.nan
    vddc_sleep_slope_mv_per_us: float = math.nan
    tried: list = field(default_factory=list)   # (wake_clk_ns, ok)
    sim_ns: float = 0.0
    wall_s: float = 0.0
    last_pass: object = None   # RunResult of the earliest correct read

    @property
    def found(self) -> bool:
        return math.isfinite(self.wake_to_read_ns)


def wake_figures(p: Pattern, r: bench.RunResult) -> dict:
    """The wake figures of one run, read from its reader's rows (pure: no ngspice; tests/test_07_pattern_readers.py
    plays waveforms with known edges through it): `ok` (every step read correctly and the first read after the
    wake has an access time), `t_valid` = SLEEP falling (50 %) to the last Q bit valid (50 %) of that read -- the
    figure wake_to_read_ns of the earliest correct edge -- and `access` = that read's CLK (50 %) to the last Q bit
    (50 %). NaN where the read is wrong or late."""
    i = first_read_after_wake(p)
    t_sleep_fall = stimulus.windows(p)[i - 1].t0 + p.slew_ns / 2
    res = dict(ok=r.passed, t_valid=math.nan)
    s = r.steps[i]
    if r.passed:
        # the read flips every bit: its access time is the last bit's crossing after the edge
        if not math.isfinite(s.access_ns):
            res["ok"] = False
        else:
            res["t_valid"] = s.t_clk_ns + s.access_ns - t_sleep_fall
            res["access"] = s.access_ns
    return res


def _evaluate(view, cond, wake_clk_ns: float, clock_ns: float, setup_ns: float, keep_dir) -> dict:
    """One candidate edge: the ngspice run (bench.run, its reader bench.analyze) and its figures (wake_figures)."""
    rows, cols = view.rows, view.cols
    p = wake_pattern(rows, cols, max(0.0, wake_clk_ns - setup_ns), clock_ns, setup_ns)
    w0, _ = words(cols)
    q0 = "".join("1" if b == "0" else "0" for b in w0)
    label = f"wake_{view.name}{view.view == 'post' and '_post' or ''}_{cond.tag}_{wake_clk_ns:.4f}"
    r = bench.run(view, p, cond, keep_dir=keep_dir, label=label, start_asleep=True,
                  state=retention_state(rows, cols), q_start=q0)
    return dict(run=r, **wake_figures(p, r))


def measure(view: bench.BlockView, cond: pdk.Condition, clock_ns: float = 10.0, setup_ns: float = 0.5,
            workers: int = 2, resolution_ns: float = RESOLUTION_NS, keep_dir=None) -> WakeResult:
    """Search the earliest first-read clock edge after SLEEP falls that reads correctly (module docstring)."""
    out = WakeResult(cond, view.view)
    cache: dict[float, dict] = {}

    def ev(points):
        todo = [x for x in dict.fromkeys(round(x, 4) for x in points) if x not in cache]
        with ThreadPoolExecutor(max_workers=max(1, min(workers, len(todo) or 1))) as pool:
            for x, r in zip(todo, pool.map(lambda x: _evaluate(view, cond, x, clock_ns, setup_ns, keep_dir), todo)):
                cache[x] = r
                out.tried.append((x, r["ok"]))
                out.sim_ns += r["run"].sim_ns
                out.wall_s += r["run"].wall_s
                if not math.isfinite(out.vddc_sleep_end_v):
                    out.vddc_sleep_end_v = r["run"].vddc_sleep_end_v
                    out.vddc_sleep_slope_mv_per_us = r["run"].vddc_sleep_slope_mv_per_us
                spice.progress(f"  wake {view.name} {cond.tag}: first clock edge {x:g} ns after SLEEP falls: "
                               f"{'reads correctly' if r['ok'] else 'wrong or late'} ({r['run'].wall_s:.0f} s)")
        return [cache[round(x, 4)]["ok"] for x in points]

    # a ladder of edges from the earliest (setup_ns) upward, one run each, until one reads correctly; then the
    # interval between the last wrong and that edge is cut to the resolution (the usual case, an edge near 1 ns:
    # three runs)
    lo, hi = setup_ns, None
    for x in [setup_ns] + [v for v in LADDER_NS if setup_ns < v <= WAKE_MAX_NS] + [WAKE_MAX_NS]:
        if ev([x])[0]:
            hi = x
            break
        lo = x
    if hi is None:
        spice.progress(f"wake {view.name} {cond.tag}: no correct first read up to {WAKE_MAX_NS:g} ns")
        return out
    while hi - lo > resolution_ns:
        k = max(1, workers)
        pts = [lo + (hi - lo) * (j + 1) / (k + 1) for j in range(k)]
        oks = ev(pts)
        passing = [x for x, ok in zip(pts, oks) if ok]
        failing = [x for x, ok in zip(pts, oks) if not ok and (not passing or x < min(passing))]
        lo = max(failing) if failing else lo
        hi = min(passing) if passing else hi
    best = cache[round(hi, 4)]
    out.wake_clk_ns = hi
    out.wake_to_read_ns = best["t_valid"]
    out.first_access_ns = best.get("access", math.nan)
    out.last_pass = best["run"]
    return out


def require_found(res: WakeResult) -> float:
    if not res.found:
        raise IpmargError(f"wake: no correct first read at {res.cond.tag} up to {WAKE_MAX_NS:g} ns")
    return res.wake_to_read_ns
