"""Wake from retention to a correct first read (the spec row `wake_time`, figure `wake_to_read_ns`).

The sequence (a pattern file like any other): write word 0 with checker data and word 1 with its inverse, read word 1
(Q holds the inverse), sleep long enough for VDDC to settle at its retention level, wake, read word 0: every Q bit
must flip. The first read's clock edge comes `t_wake_clk` after SLEEP falls; a search over t_wake_clk (k-section:
`workers` runs in parallel per round, so each round shrinks the interval workers+1 times) finds the earliest edge
that still reads all bits correctly. wake_to_read_ns = from SLEEP falling (50 %) to the last Q bit valid (50 %) of
that read. A run counts as correct only when the whole read is right and each earlier access passed too.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import pdk, spice
from ..errors import IpmargError, SimulationError
from . import bench, stimulus
from .patfile import Pattern, Step, data_word, first_read_after_wake

WAKE_MAX_NS = 80.0     # give up above this (4x the spec's 20 ns)
RESOLUTION_NS = 0.25


def wake_pattern(rows: int, cols: int, sleep_ns: float, wake_ns: float, clock_ns: float = 10.0,
                 setup_ns: float | None = None) -> Pattern:
    import random
    rng = random.Random(0)
    w0 = data_word("checker", 0, cols, 0, rng)
    w1 = data_word("inverse", 0, cols, 0, rng)
    steps = [Step("write", 0, w0), Step("write", 1, w1), Step("read", 1, w1), Step("sleep", ns=sleep_ns),
             Step("wake", ns=wake_ns), Step("read", 0, w0)]
    return Pattern(rows, cols, clock_ns, clock_ns / 4 if setup_ns is None else setup_ns, 0.1, steps,
                   comment=f"wake measurement: sleep {sleep_ns:g} ns, wake {wake_ns:g} ns").check()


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


def _resume(base_dir: Path, deck_text: str, saves: str, tag: str, t_stop_ns: float, timeout_s: float = 7200) -> dict:
    """Resume the transient of the base run's snapshot with another deck (same circuit, other stimulus after the
    snapshot time): `ngspice -p` with snload + resume. Returns the wrdata columns (t from the snapshot on)."""
    deck = base_dir / f"deck_{tag}.cir"
    out = base_dir / f"resume_{tag}.dat"
    deck.write_text(deck_text)
    cmds = "\n".join(["set wr_vecnames", "set wr_singlescale", "set noaskquit", f"snload {deck.name} snap.snp",
                       "resume", f"wrdata {out.name} {saves}", "quit", ""])
    try:
        proc = subprocess.run([spice.ngspice_binary(), "-p"], input=cmds, cwd=base_dir, env=pdk.tool_env(),
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice resume {tag} timed out") from None
    (base_dir / f"resume_{tag}.log").write_text(proc.stdout + proc.stderr)
    if not out.is_file():
        raise SimulationError(f"ngspice resume {tag} wrote nothing: {spice._first_failure(proc.stdout + proc.stderr)}")
    data = spice.read_wrdata(out)
    if float(data["time"][-1]) * 1e9 < 0.999 * t_stop_ns:
        raise SimulationError(f"ngspice resume {tag} stopped at {data['time'][-1] * 1e9:.2f} ns of {t_stop_ns:.1f} ns "
                              f"(timestep too small; log {base_dir / f'resume_{tag}.log'})")
    return data


def _join(a: dict, b: dict) -> dict:
    """Waveforms of the base run up to where the resumed run starts, then the resumed run's."""
    t0 = float(b["time"][0])
    keep = a["time"] < t0
    return {k: np.concatenate([a[k][keep], b[k]]) for k in b if k in a}


class _Snapshot:
    """The write + sleep part simulated once, saved (ngspice snsave) just before SLEEP falls; every wake candidate
    resumes from it with its own stimulus after that time."""

    def __init__(self, view, cond, rows, cols, sleep_ns, clock_ns, setup_ns, wake_max_ns, work: Path):
        self.view, self.cond = view, cond
        self.args = (rows, cols, sleep_ns, clock_ns, setup_ns)
        p = wake_pattern(rows, cols, sleep_ns, wake_max_ns, clock_ns, setup_ns)
        self.i_wake = next(i for i, s in enumerate(p.steps) if s.op == "wake")
        self.t_wake0 = stimulus.windows(p)[self.i_wake].t0
        self.t_snap = self.t_wake0 - 0.5
        self.t_stop = stimulus.stop_time(p)
        self.tmax = max(bench.TMAX_NS, sleep_ns / 1000)
        j = bench.job(view, p, cond, label=f"wake_base_{view.name}{view.tag and '_' + view.tag}_{cond.tag}",
                      snapshot_at_ns=self.t_snap, tstop_ns=self.t_stop, tmax_ns=self.tmax)
        self.saves = re.search(r"^\.save (.*)$", j.deck, re.M).group(1)
        t0 = time.monotonic()
        out = spice.run_job(j, keep_dir=work)
        self.wall = time.monotonic() - t0
        self.dir = work / j.label
        self.base = out["pattern.dat"]
        if not (self.dir / "snap.snp").is_file():
            raise SimulationError(f"wake: the base run saved no snapshot ({self.dir})")
        if float(self.base["time"][-1]) * 1e9 < self.t_snap - 1.0:
            raise SimulationError(f"wake: the base run stopped at {self.base['time'][-1] * 1e9:.1f} ns, before "
                                  f"the snapshot at {self.t_snap:.1f} ns")

    def run(self, wake_clk_ns: float):
        rows, cols, sleep_ns, clock_ns, setup_ns = self.args
        p = wake_pattern(rows, cols, sleep_ns, max(0.0, wake_clk_ns - setup_ns), clock_ns, setup_ns)
        j = bench.job(self.view, p, self.cond, control=False, tstop_ns=self.t_stop, tmax_ns=self.tmax)
        t0 = time.monotonic()
        b = _resume(self.dir, j.deck, self.saves, f"{wake_clk_ns:.4f}", self.t_stop)
        wall = time.monotonic() - t0
        r = bench.analyze(p, self.view, _join(self.base, b), self.cond, wall)
        r.sim_ns = float(b["time"][-1] - b["time"][0]) * 1e9
        return p, r


def _evaluate(snap: _Snapshot, wake_clk_ns):
    p, r = snap.run(wake_clk_ns)
    i = first_read_after_wake(p)
    t_sleep_fall = stimulus.windows(p)[i - 1].t0 + p.slew_ns / 2
    res = dict(ok=r.passed, run=r, t_valid=math.nan)
    if r.passed:
        s = r.steps[i]
        # the read flips every bit: its access time is the last bit's crossing after the edge
        if not math.isfinite(s.access_ns):
            res["ok"] = False
        else:
            res["t_valid"] = s.t_clk_ns + s.access_ns - t_sleep_fall
            res["access"] = s.access_ns
    return res


def measure(view: bench.BlockView, cond: pdk.Condition, sleep_ns: float = 200000.0, clock_ns: float = 10.0,
            setup_ns: float = 0.5, workers: int = 2, resolution_ns: float = RESOLUTION_NS, hi_ns: float = 20.0,
            keep_dir=None) -> WakeResult:
    """Search the earliest first-read clock edge after SLEEP falls that reads correctly. The writes and the sleep
    run once (a snapshot before SLEEP falls); each candidate edge resumes from it."""
    import tempfile
    out = WakeResult(cond, view.view)
    work = Path(keep_dir) if keep_dir else Path(tempfile.mkdtemp(prefix="ipmarg_wake_"))
    try:
        snap = _Snapshot(view, cond, view.rows, view.cols, sleep_ns, clock_ns, setup_ns, WAKE_MAX_NS, work)
        out.sim_ns += snap.t_snap
        out.wall_s += snap.wall
        base_steps = bench.analyze(wake_pattern(view.rows, view.cols, sleep_ns, WAKE_MAX_NS, clock_ns, setup_ns),
                                   view, snap.base, cond)
        out.vddc_sleep_end_v = float(np.interp(snap.t_snap * 1e-9, snap.base["time"], snap.base["vddc"])) \
            if "vddc" in snap.base else math.nan
        # slope over the last fifth of the sleep
        ws = stimulus.windows(wake_pattern(view.rows, view.cols, sleep_ns, WAKE_MAX_NS, clock_ns, setup_ns))
        sl = next(w for w in ws if w.op == "sleep")
        if "vddc" in snap.base:
            ta = sl.t_end - 0.2 * (sl.t_end - sl.t0)
            va = float(np.interp(ta * 1e-9, snap.base["time"], snap.base["vddc"]))
            out.vddc_sleep_slope_mv_per_us = (out.vddc_sleep_end_v - va) * 1e3 / ((snap.t_snap - ta) * 1e-3)
        del base_steps
        cache: dict[float, dict] = {}

        def ev(points):
            todo = [x for x in dict.fromkeys(round(x, 4) for x in points) if x not in cache]
            with ThreadPoolExecutor(max_workers=max(1, min(workers, len(todo) or 1))) as pool:
                for x, r in zip(todo, pool.map(lambda x: _evaluate(snap, x), todo)):
                    cache[x] = r
                    out.tried.append((x, r["ok"]))
                    out.sim_ns += r["run"].sim_ns
                    out.wall_s += r["run"].wall_s
            return [cache[round(x, 4)]["ok"] for x in points]

        lo, hi = setup_ns, hi_ns
        while True:
            ok_lo, ok_hi = ev([lo, hi])
            if ok_lo:
                hi = lo
                break
            if ok_hi:
                break
            if hi >= WAKE_MAX_NS:
                spice.progress(f"wake {view.name} {cond.tag}: no correct first read up to {hi:g} ns")
                return out
            lo, hi = hi, min(WAKE_MAX_NS, 2 * hi)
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
    finally:
        if not keep_dir:
            shutil.rmtree(work, ignore_errors=True)


def require_found(res: WakeResult) -> float:
    if not res.found:
        raise IpmargError(f"wake: no correct first read at {res.cond.tag} up to {WAKE_MAX_NS:g} ns")
    return res.wake_to_read_ns
