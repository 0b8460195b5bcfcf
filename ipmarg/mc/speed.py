"""`make bench-mc`: Monte Carlo throughput of the fine-grid reference benches (the batch deck, the method before
issue 13) against the fast benches, on the same draws and the same workers, in one run; the figures must agree
within 1 mV (1 % for Iread); and the per-analysis profile of a sample (docs/monte_carlo.md).

  python -m ipmarg.mc.speed [--runs 96] [--seed 11] [--jobs N] [--no-tail]

Whole-process comparisons of `ipmarg mc --method reference` against `ipmarg mc` (the README's ratio) are made
from outside by timing the two commands in turn; this is the in-process check and a quick ratio.
"""
from __future__ import annotations

import argparse
import math
import sys
import time

import numpy as np

from .. import pdk, spice
from ..cells import bit6t
from ..characterize import CellView
from ..errors import IpmargError
from . import bench, cluster, fast, tail, tasks
from .tail import Z95
from .variables import Space


def throughput(runner, runs: int, seed: int) -> dict:
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions()
    out, figs, info = {}, {}, {}
    for method in ("reference", "fast"):
        t0 = time.monotonic()
        s, inf = tasks.run(runner, cell, [cond], space, bench.ANALYSES, seed=seed, indices=range(runs),
                           method=method, tag=f"speed {method}")
        dt = time.monotonic() - t0
        out[method] = (runs / dt, dt)
        figs[method] = s[0].figures
        info[method] = inf
    worst = {}
    for f in figs["fast"]:
        d = np.abs(figs["fast"][f] - figs["reference"][f])
        if f == "iread":
            d = d / np.abs(figs["reference"][f])
        if f == "drv":
            d = np.abs(figs["fast"][f].max(axis=1) - figs["reference"][f].max(axis=1))
        worst[f] = float(d.max())
    same = all(v <= (0.01 if f == "iread" else 1.0) for f, v in worst.items())
    return dict(rates=out, worst=worst, same=same, stats=info["fast"]["stats"],
                calibration=info["fast"]["seconds_calibration"])


def profile(seed: int, n: int = 40) -> tuple[fast.Stats, fast.Stats]:
    """Per-analysis wall time, DC points and dc commands of n samples in this process: reference and fast."""
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions()
    b = fast.Bench(cell, cond, space, cond.settings())
    pred = b.calibrate(bench.ANALYSES)
    z = tasks.draws(seed, range(n), space.dim)
    out = []
    for p in (None, pred):
        b.stats = fast.Stats()
        for zi in z:
            b.sample(zi, bench.ANALYSES, p)
        out.append(b.stats)
    return out[0], out[1]


def tail_cost(runner, seed: int) -> tail.TailResult:
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions("sf", -40.0, 0.9).check()

    def evaluate(z):
        s, _ = tasks.run(runner, cell, [cond], space, ["write"], z=z, tag="speed_is")
        return s[0].figures["wl_write_margin"]

    return tail.estimate(evaluate, space.dim, 0.0, True, mirror=space.mirror(), seed=seed)[0]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.mc.speed")
    ap.add_argument("--runs", type=int, default=96)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--no-tail", action="store_true")
    ap.add_argument("--profile", type=int, default=40, help="samples of the per-analysis profile (0: none)")
    a = ap.parse_args(argv)
    try:
        pdk.pdk_root()
        if a.profile:
            ref, new = profile(a.seed, a.profile)
            print(f"profile of one sample (mean of {a.profile}, tt 27 C, one process): CPU ms, DC points, dc commands")
            print(f"  {'analysis':<8} {'reference':>26} {'fast':>26}")
            for k in ("draws", "hold", "read", "iread", "write", "drv"):
                r = (1e3 * ref.seconds.get(k, 0) / ref.samples, ref.points.get(k, 0) / ref.samples,
                     ref.commands.get(k, 0) / ref.samples)
                f = (1e3 * new.seconds.get(k, 0) / new.samples, new.points.get(k, 0) / new.samples,
                     new.commands.get(k, 0) / new.samples)
                print(f"  {k:<8} {r[0]:8.1f} ms {r[1]:6.0f} pts {r[2]:4.1f}  {f[0]:8.1f} ms {f[1]:6.0f} pts {f[2]:4.1f}")
            tr, tf = sum(ref.seconds.values()) / ref.samples, sum(new.seconds.values()) / new.samples
            print(f"  {'total':<8} {1e3 * tr:8.1f} ms {'':16} {1e3 * tf:8.1f} ms   ({tr / tf:.1f}x)")
        with cluster.Runner(a.jobs, warm=tasks.warm) as runner:
            t = throughput(runner, a.runs, a.seed)
            print(f"Monte Carlo throughput, {a.runs} samples x 5 figures, {runner.kind}:")
            for name, (rate, dt) in t["rates"].items():
                print(f"  {name:<10} {rate:6.2f} samples/s ({dt:5.1f} s)")
            print(f"  fast / reference: {t['rates']['fast'][0] / t['rates']['reference'][0]:.2f}x (fast includes its "
                  f"calibration, {t['calibration']:.1f} s); largest differences: "
                  + ", ".join(f"{f} {v:.3g}{' (rel)' if f == 'iread' else ' mV'}" for f, v in t["worst"].items()))
            if not a.no_tail:
                r = tail_cost(runner, a.seed)
                e = (r.ci_high - r.pf) / Z95 / r.pf
                print(f"tail estimator, write margin state 0 at sf -40 C 0.9 V, limit 0 mV: Pf {r.pf:.3g} "
                      f"(95% {r.ci_low:.3g}..{r.ci_high:.3g}, relative standard error {e:.1%}, ESS {r.ess:.0f})")
                print(f"  simulations: {r.sims_total} (tail estimator) against {r.plain_mc_sims(e):.3g} plain MC for "
                      f"the same relative error, and 100/Pf = {100 / r.pf:.3g} for 10 %")
        if not t["same"]:
            print("bench-mc: error: fast and reference figures differ by more than 1 mV / 1 %", file=sys.stderr)
            return 1
    except IpmargError as exc:
        print(f"ipmarg bench-mc: error: {exc}", file=sys.stderr)
        return exc.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
