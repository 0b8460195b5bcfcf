"""`make bench-mc`: Monte Carlo throughput, batched against one process per sample, in one run, and the tail
estimator's simulation count against plain Monte Carlo.

  python -m ipmarg.mc.speed [--runs 48] [--seed 11] [--jobs N]

1. The same samples (same seeds, so the same draws and figures: checked) run twice with the same workers:
   batched (chunks of runs/workers samples, a `.control` loop with mc_source between samples) and one ngspice
   process per sample. Prints simulations (samples, all five figures) per second for both.
2. The tail estimator on the write margin at its worst corner (sf, -40 C, 0.9 V, limit 0 mV): the simulations it
   used against (1 - Pf)/(Pf e^2) that plain Monte Carlo needs for the same relative standard error e, and 100/Pf
   (10 %).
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
from . import bench, tail
from .tail import Z95
from .variables import Space


def throughput(runs: int, seed: int, workers: int) -> dict:
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions()
    out = {}
    figs = {}
    for name, chunk in (("batched", max(1, math.ceil(runs / workers))), ("one process per sample", 1)):
        t0 = time.monotonic()
        s = bench.run_kit(cell, cond, space, seed, range(runs), bench.ANALYSES, workers, chunk=chunk, tag="speed")
        dt = time.monotonic() - t0
        out[name] = (runs / dt, dt)
        figs[name] = s.figures
    same = all(np.allclose(figs["batched"][f], figs["one process per sample"][f], rtol=0, atol=1e-6)
               for f in figs["batched"])
    return dict(rates=out, same=same)


def tail_cost(seed: int, workers: int) -> tail.TailResult:
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions("sf", -40.0, 0.9).check()

    def evaluate(z):
        return bench.run_explicit(cell, cond, space, z, ["write"], workers,
                                  chunk=max(5, math.ceil(len(z) / workers)), tag="speed_is").figures["wl_write_margin"]

    return tail.estimate(evaluate, space.dim, 0.0, True, mirror=space.mirror(), seed=seed)[0]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.mc.speed")
    ap.add_argument("--runs", type=int, default=48)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--no-tail", action="store_true")
    a = ap.parse_args(argv)
    try:
        pdk.pdk_root()
        workers = a.jobs or spice.default_workers()
        t = throughput(a.runs, a.seed, workers)
        print(f"Monte Carlo throughput, {a.runs} samples x 5 figures, {workers} workers:")
        for name, (rate, dt) in t["rates"].items():
            print(f"  {name:<24} {rate:6.2f} samples/s ({dt:5.1f} s)")
        b, o = t["rates"]["batched"][0], t["rates"]["one process per sample"][0]
        print(f"  batched / one-per-sample: {b / o:.2f}x; identical figures: {'yes' if t['same'] else 'NO'}")
        if not a.no_tail:
            r = tail_cost(a.seed, workers)
            e = (r.ci_high - r.pf) / Z95 / r.pf
            print(f"tail estimator, write margin state 0 at sf -40 C 0.9 V, limit 0 mV: Pf {r.pf:.3g} "
                  f"(95% {r.ci_low:.3g}..{r.ci_high:.3g}, relative standard error {e:.1%})")
            print(f"  simulations: {r.sims_total} (tail estimator) against {r.plain_mc_sims(e):.3g} plain MC for "
                  f"the same relative error, and 100/Pf = {100 / r.pf:.3g} for 10 %")
        if not t["same"]:
            return 1
    except IpmargError as exc:
        print(f"ipmarg bench-mc: error: {exc}", file=sys.stderr)
        return exc.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
