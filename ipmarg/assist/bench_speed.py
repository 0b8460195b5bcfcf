"""`make bench-sweep`: the full 4-assist x 7-bias x 5-corner sweep, batched (one ngspice process per assist and
corner, every bias inside), timed against a naive run of one deck per (assist, corner, bias), in one run; the two
must agree on every figure.

    python -m ipmarg.assist.bench_speed [--temp 27] [--jobs N] [--out build]
"""
from __future__ import annotations

import argparse
import itertools
import sys
import time
from pathlib import Path

import pandas as pd

from .. import atomic, pdk, spice
from ..cells import bit6t
from ..characterize import CellView
from ..commands.sweep import run_sweep
from ..config import parse_list
from ..errors import IpmargError
from . import bench, defs

ASSISTS = ("negbl", "vddc_droop", "wl_boost", "vddc_raise")
BIASES = [round(0.05 * i, 9) for i in range(7)]


def naive(params, assists, biases, corners, temps, vdd, workers) -> list[dict]:
    cell = CellView.schematic(params)
    jobs, meta = [], []
    for a, corner, t, b in itertools.product(assists, corners, temps, biases):
        job, groups = bench.build_job(cell, a, corner, [t], vdd, [b], params.pass_gate.w_um, params.pass_gate.l_um)
        job.label += f"_{t:g}C_b{b:g}"
        jobs.append(job)
        meta.append((a, corner, groups))
    res = spice.run_jobs(jobs, workers, on_done=lambda j, r, dt: None)
    rows = []
    for r, (a, corner, groups) in zip(res, meta):
        rows += bench.analyse(r, a, corner, groups, vdd, cell.view)
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.assist.bench_speed", description=__doc__)
    ap.add_argument("--temp", default="27", help="temperatures (comma list, default 27)")
    ap.add_argument("--vdd", type=float, default=0.9)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", default="build")
    args = ap.parse_args(argv)
    try:
        temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
        params = bit6t.default_params()
        assists = [defs.get(a) for a in ASSISTS]
        corners = list(pdk.CORNERS)
        workers = args.jobs or spice.default_workers()
        n_pts = len(assists) * len(BIASES) * len(corners) * len(temps)
        spice.progress(f"bench-sweep: {len(assists)} assists x {len(BIASES)} biases x {len(corners)} corners x "
                       f"{len(temps)} temps = {n_pts} points, {workers} parallel ngspice processes")
        t0 = time.monotonic()
        batched = run_sweep(params, assists, BIASES, [(c, temps) for c in corners], [args.vdd], workers)
        t_batched = time.monotonic() - t0
        spice.progress(f"batched: {len(assists) * len(corners)} processes in {t_batched:.1f} s; now one deck per point")
        t0 = time.monotonic()
        single = naive(params, assists, BIASES, corners, temps, args.vdd, workers)
        t_naive = time.monotonic() - t0
    except IpmargError as exc:
        print(f"bench-sweep: error: {exc}", file=sys.stderr)
        return exc.exit_code
    key = ["figure", "assist", "corner", "temp_c", "bias_v"]
    a = pd.DataFrame(batched).set_index(key)["value"]
    b = pd.DataFrame(single).set_index(key)["value"]
    diff = (a - b.reindex(a.index)).abs()
    margins = diff[diff.index.get_level_values("figure").str.endswith("_mv")]
    delays = diff[diff.index.get_level_values("figure").str.endswith("_ns")]
    report = dict(points=n_pts, workers=workers, batched_processes=len(assists) * len(corners),
                  naive_processes=n_pts, batched_s=round(t_batched, 2), naive_s=round(t_naive, 2),
                  speedup=round(t_naive / t_batched, 2), max_margin_diff_mv=float(margins.max()),
                  max_delay_diff_ns=float(delays.max()), rows=len(a))
    atomic.write_json(Path(args.out) / "bench_sweep.json", report)
    print(f"bench-sweep: {n_pts} points; batched {report['batched_processes']} processes {t_batched:.1f} s; "
          f"one deck per point {n_pts} processes {t_naive:.1f} s; ratio {t_naive / t_batched:.2f}x "
          f"(same results: max |diff| {report['max_margin_diff_mv']:.3g} mV, {report['max_delay_diff_ns']:.3g} ns)")
    if not (margins.max() < 0.5 and delays.max() < 1e-3):
        print("bench-sweep: error: batched and per-point runs disagree", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
