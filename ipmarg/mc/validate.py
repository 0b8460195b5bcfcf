"""Real-circuit check of the tail estimator against brute force, where brute force can reach.

  python -m ipmarg.mc.validate --figure read_snm --runs 10000 --seed 11 --out build

Brute force: `runs` plain Monte Carlo samples with the kit's own mismatch draws (mc_source per sample). The limit
is put at mean - 3 sigma of the brute-force fit (about 1.3e-3 per state, 13 failures per state in 1e4 samples).
Tail estimator: mean-shift importance sampling with explicit draws on the nominal library (tail.py) at the same
limit. Agreement: |Pf_IS - Pf_BF| within the combined 95 % interval, 1.96 sqrt(se_IS^2 + se_BF^2), per state.
Writes <out>/mc_validate/results.csv (rows mc_validate_*) and prints one line per state and PASS/FAIL; exit 1 on
disagreement.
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
from . import bench, report, stats, tail
from .tail import Z95
from .variables import Space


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


def run(figure: str, runs: int, seed: int, out: Path, corner: str = "tt", temp_c: float = 27.0, vdd: float = 0.9,
        k_sigma: float = 3.0, workers: int | None = None, is_max: int = 4000, is_rel: float = 0.15,
        reuse: bool = False) -> bool:
    if figure not in bench.FIGURES or figure in report.CELL_LEVEL:
        raise IpmargError(f"validate: figure must be one of hold_snm, read_snm, wl_write_margin, iread")
    params = bit6t.default_params()
    cell, space = CellView.schematic(params), Space.of(params)
    cond = bench.Conditions(corner, temp_c, vdd).check()
    workers = workers or spice.default_workers()
    analysis = bench.FIGURES[figure][0]
    t0 = time.monotonic()
    cache = Path(out) / "mc_validate" / f"bf_{figure}_{cond.label}_n{runs}_seed{seed}.csv"
    cols = [f"{figure}_{s}_{report.UNITS[figure].lower()}" for s in (0, 1)]
    if reuse and cache.is_file():
        m = pd.read_csv(cache)[cols].to_numpy()
        spice.progress(f"brute force: {runs} samples reused from {cache}")
    else:
        bf = bench.run_kit(cell, cond, space, seed, range(runs), [analysis], workers, chunk=200, tag="bf")
        atomic.write_csv(cache, bench.samples_table(bf))
        m = bf.figures[figure]
    t_bf = time.monotonic() - t0
    fit = stats.fit(m[:, 0], 0.0)  # (Shapiro-Wilk's p is approximate above 5000 samples; only mean/sigma used)
    limit = fit.mean - k_sigma * fit.sigma
    spice.progress(f"brute force: {runs} samples in {t_bf:.0f} s; limit = mean {fit.mean:.2f} - {k_sigma:g} x sigma "
                   f"{fit.sigma:.3f} = {limit:.2f} {report.UNITS[figure]}")

    def evaluate(z):
        s = bench.run_explicit(cell, cond, space, z, [analysis], workers, chunk=max(5, math.ceil(len(z) / workers)),
                               tag=f"is_{figure}")
        return s.figures[figure]

    t1 = time.monotonic()
    res = tail.estimate(evaluate, space.dim, limit, True, mirror=space.mirror(), states=2, seed=seed,
                        n_max=is_max, rel_target=is_rel)
    t_is = time.monotonic() - t1
    rows, ok_all = [], True
    for s in (0, 1):
        k = int(np.sum(m[:, s] < limit))
        pf_bf = k / runs
        se_bf = math.sqrt(max(pf_bf * (1 - pf_bf), 1.0 / runs) / runs)
        lo_bf, hi_bf = wilson(k, runs)
        r = res[s]
        se_is = (r.ci_high - r.pf) / Z95
        ok, z = agree(r.pf, se_is, pf_bf, se_bf)
        ok_all &= ok
        line = (f"{figure} state {s} at {limit:.2f} {report.UNITS[figure]}: brute force {k}/{runs} = {pf_bf:.3g} "
                f"(95% {lo_bf:.3g}..{hi_bf:.3g}); IS {r.pf:.3g} (95% {r.ci_low:.3g}..{r.ci_high:.3g}), "
                f"Gaussian fit {stats.pf_of_eta(k_sigma):.3g}; difference {z:+.2f} combined sigma: "
                f"{'agree' if ok else 'DISAGREE'}")
        print(line, flush=True)
        base = dict(unit="1", corner=corner, temp_c=temp_c, vdd_v=vdd, view="pre", bench="mc_validate",
                    assist="none", bias_v=0.0, detail=line)
        rows += [dict(base, figure=f"mc_validate_{figure}_pf_bf", value=pf_bf),
                 dict(base, figure=f"mc_validate_{figure}_pf_is", value=r.pf),
                 dict(base, figure=f"mc_validate_{figure}_z", value=z)]
    sims_is = res[0].sims_total
    print(f"simulations: brute force {runs} ({t_bf:.0f} s), tail estimator {sims_is} ({t_is:.0f} s: "
          f"{res[0].n_is} importance samples + design-point search)", flush=True)
    rows.append(dict(figure=f"mc_validate_{figure}_sims_is", value=sims_is, unit="1", corner=corner, temp_c=temp_c,
                     vdd_v=vdd, view="pre", bench="mc_validate", assist="none", bias_v=0.0,
                     detail=f"brute force {runs} samples"))
    results.save(out, "mc_validate", rows, meta=dict(figure=figure, runs=runs, seed=seed, limit=limit,
                                                      agree=bool(ok_all)))
    print("PASS" if ok_all else "FAIL: the tail estimator disagrees with brute force")
    return ok_all


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.mc.validate", description=__doc__.splitlines()[0])
    ap.add_argument("--figure", default="read_snm")
    ap.add_argument("--runs", type=int, default=10000)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", type=float, default=0.9)
    ap.add_argument("--k-sigma", type=float, default=3.0)
    ap.add_argument("--out", default="build")
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--reuse", action="store_true", help="reuse the brute-force samples of an earlier run")
    a = ap.parse_args(argv)
    try:
        pdk.pdk_root()
        ok = run(a.figure, a.runs, a.seed, Path(a.out), a.corner, a.temp, a.vdd, a.k_sigma, a.jobs, reuse=a.reuse)
    except IpmargError as exc:
        print(f"ipmarg mc validate: error: {exc}", file=sys.stderr)
        return exc.exit_code
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
