"""ipmarg mc --runs 40 --seed 11: mismatch Monte Carlo of the bitcell, Gaussian fit and yield (Mann 2010 Eq. 4-6),
and (--tail) the importance-sampling tail estimator at each figure's failure limit.

Order: the mismatch self-test (refuses to go on when mismatch is off), the sampled figures per assist bias (same
draws at every bias), the table, the tail estimates, the assist summary (Mann Fig. 9 and Fig. 11 analogues),
plots and result rows (<out>/mc/results.csv)."""
from __future__ import annotations

import math
import time
from pathlib import Path

from .. import atomic, pdk, results, spice
from ..cells import bit6t
from ..characterize import CellView
from ..config import parse_range
from ..errors import IpmargError
from ..mc import bench, cluster, report, selftest, stats, tail, tasks
from ..mc.variables import Space

ASSIST_FIGURES = {"vddc_raise": ["read_snm", "iread"], "negbl": ["wl_write_margin"],
                  "wl_boost": ["wl_write_margin"], "vddc_droop": ["wl_write_margin"]}
TARGET_YIELD = 0.99


def parse_assist(text: str | None) -> tuple[str, list[float]]:
    if not text:
        return "none", [0.0]
    name, sep, bias = text.partition("=")
    if not sep or name not in ASSIST_FIGURES:
        raise IpmargError(f"bad --assist '{text}': use NAME=BIAS (or NAME=start:stop:step) with NAME one of "
                          f"{', '.join(ASSIST_FIGURES)}")
    biases = parse_range(bias, "assist bias")
    if not biases:
        raise IpmargError(f"bad --assist '{text}': no bias")
    return name, biases


def _workers(args) -> int:
    if args.jobs is not None and args.jobs < 1:
        raise IpmargError(f"--jobs must be >= 1, got {args.jobs}")
    return args.jobs or spice.default_workers()


def chunk_for(n: int, workers: int) -> int:
    return int(min(50, max(5, math.ceil(n / max(1, workers)))))


def tail_estimate(runner, cell, cond, space, f, limit, seed, n_max, rel, method="fast", pred=None) -> list:
    """The importance-sampling tail estimator; its simulations run as jobs on the runner (same benches, same
    method as the plain samples)."""
    analysis = bench.FIGURES[f][0]

    def evaluate(z):
        smp, _ = tasks.run(runner, cell, [cond], space, [analysis], z=z, method=method,
                           preds=[pred] if pred is not None else None, tag=f"is_{f}")
        return smp[0].figures[f]

    return tail.estimate(evaluate, space.dim, limit.value, limit.fails_low, mirror=space.mirror(), states=2,
                         seed=seed, n_max=n_max, rel_target=rel)


def bias_for_yield(biases, lambdas, target=TARGET_YIELD) -> float:
    """Smallest bias where lambda falls to -ln(target): log-linear interpolation between grid points."""
    lam_t = -math.log(target)
    for i, lam in enumerate(lambdas):
        if lam <= lam_t:
            if i == 0:
                return biases[0]
            l0, l1 = math.log(max(lambdas[i - 1], 1e-300)), math.log(max(lam, 1e-300))
            return biases[i - 1] + (math.log(lam_t) - l0) * (biases[i] - biases[i - 1]) / (l1 - l0)
    return math.inf


def run(args) -> int:
    t0 = time.monotonic()
    params = bit6t.load(args.cell)
    if args.runs < 3:
        raise IpmargError(f"--runs must be at least 3 for a fit, got {args.runs}")
    if args.bits <= 0:
        raise IpmargError(f"--bits must be positive, got {args.bits:g}")
    assist, biases = parse_assist(args.assist)
    figures = report.parse_figures(args.figures or ("all" if assist == "none" else ",".join(ASSIST_FIGURES[assist])))
    tail_figs = report.parse_figures(args.tail) if args.tail else []
    if set(tail_figs) - set(figures):
        raise IpmargError(f"--tail {','.join(sorted(set(tail_figs) - set(figures)))}: not among the simulated "
                          f"figures ({','.join(figures)})")
    if args.is_max < 200 or not 0 < args.is_rel < 1:
        raise IpmargError("--is-max must be >= 200 and --is-rel between 0 and 1")
    limits = report.parse_limits(args.limit, report.default_limits(params))
    conds = [bench.Conditions(args.corner, args.temp, args.vdd, args.hold_vdd, assist, b).check() for b in biases]
    workers = _workers(args)
    method = getattr(args, "method", "fast") or "fast"
    pdk.pdk_root()
    cell, space = CellView.schematic(params), Space.of(params)
    out = Path(args.out)
    spice.progress(params.describe())
    analyses = [bench.FIGURES[f][0] for f in figures]
    rows, fits_by_bias, samples_by_bias, tails_by_bias = [], [], [], []
    with cluster.Runner(workers, getattr(args, "scheduler", None),
                        warm=tasks.warm if method == "fast" else None) as runner:
        spice.progress(f"workers: {runner.kind}; method {method}")
        # 1. mismatch self-test (the kit must really vary each instance by its Pelgrom coefficient): jobs queued with
        #    the samples (after the calibration); nothing is reported unless it passes
        st_futs = []
        # 2. samples of every bias (per-sample draws: every bias sees the same draws)
        t1 = time.monotonic()
        smps, info = tasks.run(runner, cell, conds, space, analyses, seed=args.seed, indices=range(args.runs),
                               method=method, before_samples=lambda: st_futs.extend(
                                   selftest.submit(runner, params, args.corner, args.temp, args.seed)))
        t_smp = time.monotonic() - t1
        n_all = args.runs * len(conds)
        spice.progress(f"{n_all} samples in {t_smp:.1f} s ({n_all / t_smp:.1f} samples/s; calibration "
                       f"{info['seconds_calibration']:.1f} s; {info['jobs']} jobs of {info['chunk']})")
        st = selftest.collect(runner, st_futs, params)
        for r in st:
            spice.progress("self-test " + r.line())
        selftest.require(st)
        for r in st:
            rows.append(dict(figure=f"mc_selftest_sigma_dvt_{r.pair.role.lower()}_mv", value=r.sigma_dvgs_mv,
                             unit="mV", corner=args.corner, temp_c=args.temp, vdd_v=math.nan, view="pre", bench="mc",
                             assist="none", bias_v=0.0, detail=f"pair {r.pair.w_um:g}/{r.pair.l_um:g} um, n={r.n}, "
                             f"Pelgrom {r.pair.expected_sigma_dvt_mv:.2f} mV, ratio {r.ratio:.3f}"))
        for k, (cond, smp) in enumerate(zip(conds, smps)):
            selftest.check_draws(smp.z)
            fits = report.fits_of(smp, figures, limits)
            print(report.table(fits, args.bits, cond, limits, args.seed), flush=True)
            rows += report.rows_of(fits, args.bits, cond, args.seed, smp)
            fits_by_bias.append(fits)
            samples_by_bias.append(smp)
            # 3. tail estimator at the failure limit
            tails = {}
            for f in tail_figs:
                spice.progress(f"tail estimator: {f} at {limits[f].why}, {cond.label}")
                pred = info["preds"][k] if info.get("preds") else None
                res = tail_estimate(runner, cell, cond, space, f, limits[f], args.seed, args.is_max, args.is_rel,
                                    method, pred)
                tails[f] = res
                print(f"tail ({bench.describe_conditions(cond)}):")
                print("\n".join(report.tail_lines(f, res, args.bits, limits[f])), flush=True)
                rows += report.tail_rows(f, res, args.bits, cond, limits[f], args.seed)
            tails_by_bias.append(tails)
    print("\n".join(report.convention_lines(args.bits)))
    if "drv" in figures:
        d = [r for r in rows if r["figure"] == "drv_mean3sigma_mv"]
        print(f"DRV mean + 3 sigma: {d[0]['value']:.1f} mV ({d[0]['detail']})")

    from ..mc import plots   # (matplotlib: imported only when plotting)
    # 4. assist summary: sigma against bias (Fig. 9) and the bias a 99 % yield needs (Fig. 11)
    plot_dir = out / "mc" / "plots"
    if assist != "none" and len(biases) > 1:
        eta_req = stats.eta_for_yield(TARGET_YIELD, args.bits)
        states = {f: range(len(fits_by_bias[0][f])) for f in figures}
        sig = {(f, s): [fb[f][s].sigma for fb in fits_by_bias] for f in figures for s in states[f]}
        worst = {(f, s): [fb[f][s].mean - eta_req * fb[f][s].sigma - fb[f][s].limit for fb in fits_by_bias]
                 for f in figures if limits[f].fails_low for s in states[f]}
        is_eta = {(f, s): [tb[f][s].eta_equivalent for tb in tails_by_bias if f in tb] for f in tail_figs
                  if f in figures for s in (0, 1)}
        for f in figures:
            lam_gauss = [report.lam_yield(fb[f], args.bits)[0] for fb in fits_by_bias]
            b_g = bias_for_yield(biases, lam_gauss)
            line = f"{assist}: {f} needs bias {1e3 * b_g:.0f} mV for {TARGET_YIELD:.0%} yield at {args.bits:.0f} bits (Gaussian fit)"
            c0 = conds[0]
            rows.append(report.row(f"mc_{f}_bias_for_yield_mv", 1e3 * b_g, "mV", c0, f, "Gaussian fit, Eq. 4-6"))
            if f in tail_figs:
                lam_is = [stats.yield_of(tb[f][0].pf, tb[f][1].pf, args.bits)[0] for tb in tails_by_bias]
                b_is = bias_for_yield(biases, lam_is)
                line += f"; {1e3 * b_is:.0f} mV from the tail estimator"
                rows.append(report.row(f"mc_{f}_bias_for_yield_is_mv", 1e3 * b_is, "mV", c0, f, "IS Pf, Eq. 5-6"))
            print(line)
        if not args.no_plots:
            plots.sigma_vs_bias(assist, biases, sig, report.UNITS, plot_dir / f"sigma_vs_{assist}.png")
            plots.worst_case_vs_bias(assist, biases, worst, eta_req, is_eta, plot_dir / f"worst_case_vs_{assist}.png")
        for r in rows:
            if r["figure"].endswith("bias_for_yield_mv") or r["figure"].endswith("bias_for_yield_is_mv"):
                r["assist"], r["bias_v"] = assist, float("nan")

    # 5. plots and rows
    if not args.no_plots:
        for cond, smp, fits in zip(conds, samples_by_bias, fits_by_bias):
            title = f"{bench.describe_conditions(cond)}, {args.runs} samples, seed {args.seed}"
            vals = {f: report.state_values(smp, f) for f in fits}
            names = {f: report.state_names(f) for f in fits}
            plots.histograms(vals, fits, report.UNITS, names, title, plot_dir / f"hist_{cond.label}.png")
            plots.qq_plots(vals, fits, report.UNITS, title, plot_dir / f"qq_{cond.label}.png")
    folder = results.save(out, "mc", rows, meta=dict(
        runs=args.runs, seed=args.seed, corner=args.corner, temp_c=args.temp, vdd_v=args.vdd, hold_vdd_v=args.hold_vdd,
        assist=assist, biases=biases, bits=args.bits, figures=figures, tail=tail_figs, cell=params.describe(),
        method=method, draws="numpy SeedSequence(seed, spawn_key=(sample,)), PCG64", workers=runner.kind,
        rerun=_command_line(args), seconds=round(time.monotonic() - t0, 1)))
    for cond, smp in zip(conds, samples_by_bias):
        atomic.write_csv(folder / f"samples_{cond.label}.csv", bench.samples_table(smp))
    spice.progress(f"wrote {len(rows)} rows to {folder}/results.csv in {time.monotonic() - t0:.1f} s")
    return 0


def _command_line(args) -> str:
    parts = [f"ipmarg mc --runs {args.runs} --seed {args.seed} --corner {args.corner} --temp {args.temp:g} "
             f"--vdd {args.vdd:g} --hold-vdd {args.hold_vdd:g} --bits {args.bits:.0f}"]
    if args.assist:
        parts.append(f"--assist {args.assist}")
    if args.figures:
        parts.append(f"--figures {args.figures}")
    if args.tail:
        parts.append(f"--tail {args.tail}")
    if getattr(args, "method", "fast") not in (None, "fast"):
        parts.append(f"--method {args.method}")
    return " ".join(parts)

