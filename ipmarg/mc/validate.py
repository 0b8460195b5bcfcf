"""`make mc-validate`: the importance-sampling tail estimator checked against plain Monte Carlo where plain Monte
Carlo reaches: read SNM and write margin at one corner, limits at mean - 3 sigma and mean - 4 sigma.

  python -m ipmarg.mc.validate --runs 100000 --seed 11 --figures read_snm,wl_write_margin --k-sigma 3,4 --out build

1. Plain Monte Carlo: `runs` samples (per-sample draws of --seed, the fast benches, both figures in one pass).
2. Limits: mean - k sigma of the Gaussian fit of the plain samples (both states pooled), for each k.
3. At each limit and state: plain MC failures k/n (95 % Wilson interval) against the tail estimator (mean-shift
   importance sampling, explicit draws, same benches, design-point search restarted from several directions,
   effective sample size with a warning below 200). Agreement: |Pf_IS - Pf_MC| within the combined 95 %
   interval, 1.96 sqrt(se_IS^2 + se_MC^2).
Writes <out>/mc_validate/results.csv (rows mc_validate_*), validation.md (the table) and the plain samples
(samples_<condition>.csv, reused with --reuse); prints the table and PASS/FAIL; exit 1 on disagreement.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

from .. import atomic, pdk, results, spice
from ..cells import bit6t
from ..characterize import CellView
from ..errors import IpmargError
from . import bench, cluster, report, stats, tail, tasks
from .tail import Z95
from .variables import Space

FIGS = ("read_snm", "wl_write_margin")


def wilson(k: int, n: int) -> tuple[float, float]:
    """95 % Wilson interval of a binomial proportion."""
    p = k / n
    d = 1 + Z95 ** 2 / n
    c = (p + Z95 ** 2 / (2 * n)) / d
    h = Z95 * math.sqrt(p * (1 - p) / n + Z95 ** 2 / (4 * n * n)) / d
    return max(0.0, c - h), c + h


def agree(pf_a: float, se_a: float, pf_b: float, se_b: float) -> tuple[bool, float]:
    """(within the combined 95 % interval, z-score of the difference)."""
    s = math.hypot(se_a, se_b)
    z = (pf_a - pf_b) / s if s > 0 else (0.0 if pf_a == pf_b else math.inf)
    return abs(z) <= Z95, z


def plain_samples(runner, cell, cond, space, figures, runs, seed, cache: Path, reuse: bool):
    cols = {f: [f"{f}_{s}_{report.UNITS[f].lower()}" for s in (0, 1)] for f in figures}
    if reuse and cache.is_file():
        df = pd.read_csv(cache)
        if len(df) >= runs and all(c in df for cc in cols.values() for c in cc):
            spice.progress(f"plain MC: {runs} samples reused from {cache}")
            df = df.iloc[:runs]
            return {f: df[cols[f]].to_numpy() for f in figures}, None, 0.0
    t0 = time.monotonic()
    analyses = [bench.FIGURES[f][0] for f in figures]
    smps, info = tasks.run(runner, cell, [cond], space, analyses, seed=seed, indices=range(runs), tag="plain MC")
    dt = time.monotonic() - t0
    atomic.write_csv(cache, bench.samples_table(smps[0]))
    spice.progress(f"plain MC: {runs} samples in {dt:.0f} s ({runs / dt:.1f} samples/s)")
    return {f: smps[0].figures[f] for f in figures}, info["preds"][0], dt


def run(figures, runs: int, seed: int, out: Path, corner: str = "tt", temp_c: float = 27.0, vdd: float = 0.9,
        ks=(3.0, 4.0), workers: int | None = None, scheduler: str | None = None, is_max: int = 4000,
        is_rel: float = 0.15, reuse: bool = False) -> bool:
    for f in figures:
        if f not in bench.FIGURES or f in report.CELL_LEVEL:
            raise IpmargError("validate: figures must be among hold_snm, read_snm, wl_write_margin, iread")
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions(corner, temp_c, vdd).check()
    folder = Path(out) / "mc_validate"
    cache = folder / f"samples_{cond.label}_n{runs}_seed{seed}.csv"
    rows, lines, ok_all = [], [], True
    with cluster.Runner(workers, scheduler, warm=tasks.warm) as runner:
        spice.progress(f"mc-validate: {runs} plain samples of {', '.join(figures)} at {bench.describe_conditions(cond)}"
                       f"; {runner.kind}")
        plain, pred, t_plain = plain_samples(runner, cell, cond, space, figures, runs, seed, cache, reuse)
        for f in figures:
            m = plain[f]
            fit = stats.fit(m.ravel(), 0.0)    # both states pooled (symmetric cell); only mean and sigma used
            analysis = bench.FIGURES[f][0]

            def evaluate(z, _a=analysis, _f=f):
                smp, _ = tasks.run(runner, cell, [cond], space, [_a], z=z, preds=[pred] if pred else None,
                                   tag=f"is_{_f}")
                return smp[0].figures[_f]

            for k in ks:
                limit = fit.mean - k * fit.sigma
                t1 = time.monotonic()
                res = tail.estimate(evaluate, space.dim, limit, True, mirror=space.mirror(), states=2, seed=seed,
                                    n_max=is_max, rel_target=is_rel)
                t_is = time.monotonic() - t1
                for s in (0, 1):
                    n_f = int(np.sum(m[:, s] < limit))
                    pf_bf = n_f / runs
                    lo_bf, hi_bf = wilson(n_f, runs)
                    se_bf = (hi_bf - lo_bf) / (2 * Z95)     # (Wilson: sound down to a handful of failures)
                    r = res[s]
                    se_is = (r.ci_high - r.pf) / Z95
                    ok, z = agree(r.pf, se_is, pf_bf, se_bf)
                    ok_all &= ok
                    regions = (f"{1 + len(r.regions)} regions" if r.regions else "1 region")
                    line = (f"| {f} | {s} | {k:g} | {limit:.2f} | {n_f}/{runs} = {pf_bf:.3g} ({lo_bf:.3g}..{hi_bf:.3g}) "
                            f"| {r.pf:.3g} ({r.ci_low:.3g}..{r.ci_high:.3g}) | {stats.pf_of_eta(k):.3g} | {r.ess:.0f}"
                            f"{' (LOW)' if r.ess_warning else ''} | {regions} | {r.sims_total} | {z:+.2f} "
                            f"{'agree' if ok else 'DISAGREE'} |")
                    lines.append(line)
                    print(line, flush=True)
                    if r.ess_warning:
                        print(f"  WARNING {f} state {s} at {k:g} sigma: {r.ess_warning}", flush=True)
                    base = dict(unit="1", corner=corner, temp_c=temp_c, vdd_v=vdd, view="pre", bench="mc_validate",
                                assist="none", bias_v=float(k), detail=line)
                    tag = f"{f}_{int(k)}sigma_s{s}"
                    rows += [dict(base, figure=f"mc_validate_{tag}_pf_mc", value=pf_bf),
                             dict(base, figure=f"mc_validate_{tag}_fails_mc", value=n_f),
                             dict(base, figure=f"mc_validate_{tag}_pf_is", value=r.pf),
                             dict(base, figure=f"mc_validate_{tag}_ess", value=r.ess),
                             dict(base, figure=f"mc_validate_{tag}_regions", value=1 + len(r.regions)),
                             dict(base, figure=f"mc_validate_{tag}_z", value=z)]
                spice.progress(f"{f} at {k:g} sigma: tail estimator {res[0].sims_total} simulations in {t_is:.0f} s")
    head = ("| figure | state | k | limit | plain MC failures (95 % Wilson) | tail estimator Pf (95 %) | Phi(-k) | "
            "ESS | failure regions | IS simulations | difference (combined sigma) |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|")
    table = head + "\n" + "\n".join(lines)
    info = (f"\n\n{runs} plain samples (seed {seed}) at {bench.describe_conditions(cond)}"
            + (f", {t_plain:.0f} s" if t_plain else " (reused)") + f"; {runner.kind}.\n")
    atomic.write_text(folder / "validation.md", table + info)
    results.save(Path(out), "mc_validate", rows, meta=dict(figures=list(figures), runs=runs, seed=seed,
                                                           k_sigma=list(ks), agree=bool(ok_all),
                                                           seconds_plain=round(t_plain, 1)))
    print(table)
    print("PASS" if ok_all else "FAIL: the tail estimator disagrees with plain Monte Carlo")
    return ok_all


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.mc.validate", description=__doc__.splitlines()[0])
    ap.add_argument("--figures", default=",".join(FIGS))
    ap.add_argument("--runs", type=int, default=100000)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", type=float, default=0.9)
    ap.add_argument("--k-sigma", default="3,4")
    ap.add_argument("--out", default="build")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--scheduler", default=None)
    ap.add_argument("--is-max", type=int, default=4000)
    ap.add_argument("--reuse", action="store_true", help="reuse the plain samples of an earlier run")
    a = ap.parse_args(argv)
    try:
        pdk.pdk_root()
        ks = [float(k) for k in a.k_sigma.split(",")]
        figs = [f.strip() for f in a.figures.split(",") if f.strip()]
        ok = run(figs, a.runs, a.seed, Path(a.out), a.corner, a.temp, a.vdd, ks, a.jobs, a.scheduler,
                 is_max=a.is_max, reuse=a.reuse)
    except IpmargError as exc:
        print(f"ipmarg mc validate: error: {exc}", file=sys.stderr)
        return exc.exit_code
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
