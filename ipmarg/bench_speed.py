"""Speed of the batched benches against the naive way, in one run: `python -m ipmarg.bench_speed cell`.

batched: ipmarg's way, one ngspice process per (corner, temperature) holding every supply and analysis, the
         processes in parallel (all cores);
naive:   one deck per (corner, temperature, supply) point, run one after the other, as a per-point script does.
Both compute the same figures; the ratio of wall times is printed. `--mode batched|naive` runs one side only
(for timing each as a whole process).
"""
from __future__ import annotations

import argparse
import itertools
import sys
import time

from . import characterize, pdk, spice
from .cells import bit6t

CORNERS, TEMPS, VDDS = pdk.CORNERS, (-40.0, 27.0, 125.0), (0.9, 1.2, 1.32)


def batched(p) -> int:
    rows, _ = characterize.characterize(p, CORNERS, TEMPS, VDDS, keep_curves=False)
    return len(rows)


def naive(p) -> int:
    cell = characterize.CellView.schematic(p)
    n = 0
    for corner, t, v in itertools.product(CORNERS, TEMPS, VDDS):
        job, _ = characterize.build_job(cell, corner, t, [v], p.retention_vddc_v, with_retention=(v == VDDS[0]),
                                        label_extra=f"_{v}")
        res = spice.run_job(job)
        n += len(characterize.analyse(res, corner, t, [v], p.retention_vddc_v, "pre"))
    return n


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.bench_speed")
    ap.add_argument("what", choices=["cell"])
    ap.add_argument("--mode", choices=["both", "batched", "naive"], default="both")
    a = ap.parse_args(argv)
    p = bit6t.default_params()
    times = {}
    for mode, fn in (("batched", batched), ("naive", naive)):
        if a.mode in (mode, "both"):
            t0 = time.monotonic()
            n = fn(p)
            times[mode] = time.monotonic() - t0
            print(f"{mode:8s}: {n} result rows, 5 corners x 3 temperatures x 3 supplies, {times[mode]:.1f} s wall")
    if len(times) == 2:
        print(f"speed-up of the batched benches over one deck per point: {times['naive'] / times['batched']:.1f}x "
              f"on {len(__import__('os').sched_getaffinity(0))} cores")
    return 0


if __name__ == "__main__":
    sys.exit(main())
