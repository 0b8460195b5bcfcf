"""`make bench-sweep`: the 4-assist x 7-bias x 5-corner sweep by the batch reference deck (one ngspice process per
assist and corner, every bias inside: the method before issue 13) and by the fast benches (ipmarg/assist/fast.py),
on the same workers, in one run; every figure must agree within 1 mV (margins), 1 % (delays and currents).

    python -m ipmarg.assist.bench_speed [--temp 27] [--jobs N] [--out build]

Whole-process comparisons of `ipmarg sweep --method reference` against `ipmarg sweep` (the README's ratio) are
made from outside, by timing the two commands in turn; this module is the in-process check that both methods
give the same table, and a quick ratio of their simulation times.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import pandas as pd

from .. import atomic, pdk, spice
from ..cells import bit6t
from ..commands.sweep import run_sweep
from ..config import parse_list
from ..errors import IpmargError
from ..mc import cluster, tasks
from . import defs

ASSISTS = ("negbl", "vddc_droop", "wl_boost", "vddc_raise")
BIASES = [round(0.05 * i, 9) for i in range(7)]
MARGIN_TOL_MV = 1.0
REL_TOL = 0.01


def compare(ref: list[dict], new: list[dict]) -> dict:
    """Largest differences of every figure between two row lists (same keys): abs, rel, and the failures of
    'within 1 mV (mV figures) or 1 % (the others)'."""
    key = ["figure", "assist", "corner", "temp_c", "bias_v"]
    a = pd.DataFrame(ref).set_index(key)["value"]
    b = pd.DataFrame(new).set_index(key)["value"].reindex(a.index)
    d = (b - a).abs()
    rel = d / a.abs().where(a.abs() > 0, 1.0)
    mv = d.index.get_level_values("figure").str.endswith("_mv")
    bad = d[(mv & (d > MARGIN_TOL_MV) & (rel > REL_TOL)) | (~mv & (rel > REL_TOL))]
    bad = bad[~(a.reindex(bad.index).isna() & b.reindex(bad.index).isna())]
    per = {f: (float(d.xs(f).max()), float(rel.xs(f).max())) for f in sorted(set(a.index.get_level_values(0)))}
    return dict(per_figure=per, failures=[(list(k), float(a[k]), float(b[k])) for k in bad.index], rows=len(a))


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
        n_pts = len(assists) * len(BIASES) * len(corners) * len(temps)
        with cluster.Runner(args.jobs, warm=tasks.warm) as runner:
            spice.progress(f"bench-sweep: {len(assists)} assists x {len(BIASES)} biases x {len(corners)} corners x "
                           f"{len(temps)} temps = {n_pts} points, {runner.kind}")
            conds = [(c, temps) for c in corners]
            t0 = time.monotonic()
            ref = run_sweep(params, assists, BIASES, conds, [args.vdd], method="reference", runner=runner)
            t_ref = time.monotonic() - t0
            t0 = time.monotonic()
            new = run_sweep(params, assists, BIASES, conds, [args.vdd], method="fast", runner=runner)
            t_new = time.monotonic() - t0
    except IpmargError as exc:
        print(f"bench-sweep: error: {exc}", file=sys.stderr)
        return exc.exit_code
    cmp = compare(ref, new)
    report = dict(points=n_pts, workers=runner.workers, reference_s=round(t_ref, 2), fast_s=round(t_new, 2),
                  ratio=round(t_ref / t_new, 2), per_figure=cmp["per_figure"], failures=cmp["failures"])
    atomic.write_json(Path(args.out) / "bench_sweep.json", report)
    print(f"bench-sweep: {n_pts} points; reference deck {t_ref:.1f} s, fast {t_new:.1f} s: {t_ref / t_new:.2f}x")
    for f, (d, r) in cmp["per_figure"].items():
        print(f"  {f:24s} max |fast - reference| {d:.4g} ({r:.3%})")
    if cmp["failures"]:
        print(f"bench-sweep: error: {len(cmp['failures'])} figures differ by more than 1 mV / 1 %: "
              f"{cmp['failures'][:3]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
