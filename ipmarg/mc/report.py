"""Figures, failure limits, the per-figure table and the result rows of `ipmarg mc`."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..cells import bit6t
from ..errors import IpmargError
from . import stats
from .bench import FIGURES, STATE_MEANING, Conditions
from . import tail
from .tail import BETA_SKIP

UNITS = {f: u for f, (_, u) in FIGURES.items()}
IREAD_LIMIT_UA = 10.0  # spec row iread_ss: the read current the sense timing is budgeted for


@dataclass(frozen=True)
class Limit:
    value: float
    fails_low: bool
    why: str


def default_limits(params: bit6t.Bit6tParams) -> dict:
    """Where a sample fails. Margins fail at 0 (Mann 2010 §5.4, shared/refs/mann2010_assist_margin_6t_sram.txt:251:
    'the minimum noise margin threshold (in this case 0)'); Iread at the spec's 10 uA; DRV above the retention VDDc
    the header clamps to in sleep (cells/bit6t.yaml), where the cell would lose its data."""
    return {
        "hold_snm": Limit(0.0, True, "0 mV (Mann 5.4)"),
        "read_snm": Limit(0.0, True, "0 mV (Mann 5.4)"),
        "wl_write_margin": Limit(0.0, True, "0 mV (Mann 5.4)"),
        "iread": Limit(IREAD_LIMIT_UA, True, f"{IREAD_LIMIT_UA:g} uA (spec iread)"),
        "drv": Limit(1e3 * params.retention_vddc_v, False, f"{1e3 * params.retention_vddc_v:g} mV retention VDDc"),
    }


def parse_limits(items, limits: dict) -> dict:
    out = dict(limits)
    for item in items or []:
        name, _, val = item.partition("=")
        if name not in FIGURES or not val:
            raise IpmargError(f"bad --limit '{item}': use FIGURE=VALUE with FIGURE one of {', '.join(FIGURES)}")
        try:
            v = float(val)
        except ValueError:
            raise IpmargError(f"bad --limit '{item}': '{val}' is not a number") from None
        out[name] = Limit(v, out[name].fails_low, f"{v:g} {UNITS[name]} (--limit)")
    return out


def parse_figures(text: str) -> list[str]:
    figs = [f.strip() for f in text.split(",") if f.strip()] if text and text != "all" else list(FIGURES)
    for f in figs:
        if f not in FIGURES:
            raise IpmargError(f"unknown figure '{f}': choose from {', '.join(FIGURES)} or all")
    return figs


CELL_LEVEL = ("drv",)  # fitted per cell, not per state (see fits_of)


def state_values(samples, f: str) -> list:
    """Values to fit, one array per state. DRV is fitted per cell (the larger of the two state DRVs): in each
    sample one lobe vanishes first and the other survives to the bottom of the sweep, so a per-state distribution
    is a two-mode mixture, while Pf0 + Pf1 of Eq. 5 is exactly P(cell DRV > limit)."""
    v = samples.figures[f]
    if f in CELL_LEVEL:
        return [v.max(axis=1)]
    return [v[:, 0], v[:, 1]]


def state_names(f: str) -> tuple:
    return ("cell (max of the two states)",) if f in CELL_LEVEL else STATE_MEANING[f]


def fits_of(samples, figures, limits) -> dict:
    out = {}
    for f in figures:
        lim = limits[f]
        out[f] = [stats.fit(v, lim.value, lim.fails_low) for v in state_values(samples, f)]
    return out


def lam_yield(fits_f: list, bits: float) -> tuple[float, float]:
    """Eq. 5-6 with the Pf of every state (one entry for a cell-level figure)."""
    return stats.yield_of(sum(ft.pf for ft in fits_f), 0.0, bits)


def figure_vdd(f: str, cond: Conditions) -> float:
    return {"hold_snm": cond.hold_vdd, "drv": math.nan}.get(f, cond.vdd)


def table(fits: dict, bits: float, cond: Conditions, limits: dict, seed: int) -> str:
    head = (f"{'figure':<16} {'st':>2} {'n':>4} {'mu':>9} {'sigma':>8} {'unit':>4} {'limit':>7} {'eta':>7} "
            f"{'Pf (Eq.4)':>10} {'fails':>5} {'W':>6} {'lambda':>10} {'yield':>8}")
    lines = [f"ipmarg mc: {cond.corner} {cond.temp_c:g} C, VDD {cond.vdd:g} V (hold SNM at {cond.hold_vdd:g} V), "
             f"assist {cond.assist} {1e3 * cond.bias_v:g} mV, seed {seed}, array {bits:.0f} bits "
             f"({bits / stats.MB:g} Mb)", head, "-" * len(head)]
    for f, fl in fits.items():
        lam, y = lam_yield(fl, bits)
        for s, ft in enumerate(fl):
            tail = f"{lam:>10.3g} {y:>8.5f}" if s == 0 else ""
            st = "c" if f in CELL_LEVEL else s
            lines.append(f"{f:<16} {st:>2} {ft.n:>4} {ft.mean:>9.2f} {ft.sigma:>8.3f} {UNITS[f]:>4} "
                         f"{ft.limit:>7.4g} {ft.eta:>7.2f} {ft.pf:>10.3g} {ft.empirical_fails:>5} "
                         f"{ft.normality_stat:>6.3f} {tail}")
    return "\n".join(lines)


def convention_lines(bits: float) -> list[str]:
    need = stats.eta_for_yield(0.99, bits)
    need_1mb = stats.eta_for_yield(0.99, stats.MB)
    out = [f"convention: Pf one-sided per state (Eq. 4), lambda = N (Pf0 + Pf1) (Eq. 5), Yield = exp(-lambda) "
           f"(Eq. 6), 1 Mb = 2^20 bits",
           f"eta for 99 % yield: {need:.3f} at N = {bits:.0f} bits; {need_1mb:.3f} at the 1 Mb design array",
           "Mann's 6.12 sigma (10 Mb, 99 %) under each reading of Eq. 4-6:"]
    out += [f"  {what}: eta = {eta:.3f}" for what, eta in stats.paper_eta_table()]
    out.append("  -> 6.12 follows only with binary megabits (10 x 2^20) and both states counted (one-sided Pf);"
               " 10 x 10^6 bits give 6.11, one state 6.00")
    return out


def row(figure, value, unit, cond, f, detail) -> dict:
    """One result row (results.py schema) at the figure's own supply."""
    vdd = figure_vdd(f, cond) if f else math.nan
    return dict(figure=figure, value=float(value), unit=unit, corner=cond.corner, temp_c=float(cond.temp_c),
                vdd_v=float(vdd), detail=detail, view="pre", bench="mc", assist=cond.assist, bias_v=float(cond.bias_v))


def rows_of(fits: dict, bits: float, cond: Conditions, seed: int, samples=None) -> list[dict]:
    rows = []
    for f, pair in fits.items():
        u = UNITS[f].lower()
        for s, ft in enumerate(pair):
            d = f"state {s} ({state_names(f)[s]}), n={ft.n}, seed {seed}, limit {ft.limit:g} {UNITS[f]}"
            rows += [row(f"mc_{f}_mean_{u}", ft.mean, UNITS[f], cond, f, d),
                     row(f"mc_{f}_sigma_{u}", ft.sigma, UNITS[f], cond, f, d),
                     row(f"mc_{f}_eta", ft.eta, "1", cond, f, d),
                     row(f"mc_{f}_pf", ft.pf, "1", cond, f, d + " (Eq. 4, one-sided)"),
                     row(f"mc_{f}_shapiro_w", ft.normality_stat, "1", cond, f, d + f", p={ft.normality_p:.3g}")]
        lam, y = lam_yield(pair, bits)
        d = f"N={bits:.0f} bits, Eq. 5-6, both states, n={pair[0].n}, seed {seed}"
        rows += [row(f"mc_{f}_lambda", lam, "1", cond, f, d), row(f"mc_{f}_yield", y, "1", cond, f, d)]
    if samples is not None and "drv" in fits:
        cell_drv = state_values(samples, "drv")[0]  # the cell keeps its data only if both states do
        v = stats.mean_plus_k_sigma(cell_drv, 3.0)
        rows.append(row("drv_mean3sigma_mv", v, "mV", cond, "drv",
                         f"DRV per sample = max of the two states; mean {cell_drv.mean():.1f} + 3 x sigma "
                         f"{cell_drv.std(ddof=1):.2f} mV, n={len(cell_drv)}, seed {seed}, WL=0, BL=BLB=0"))
    return rows


def tail_rows(f: str, res: list, bits: float, cond: Conditions, limit: Limit, seed: int) -> list[dict]:
    rows = []
    for s, r in enumerate(res):
        how = (f"FORM only (beta > {BETA_SKIP:g}, not sampled)" if r.form_only else
               f"mean-shift IS: 95% CI {r.ci_low:.3g}..{r.ci_high:.3g}, {r.n_is} IS samples")
        d = (f"state {s} ({STATE_MEANING[f][s]}), limit {limit.value:g} {UNITS[f]}, {how}, "
             f"{r.sims_total} simulations, beta(FORM) {r.beta_form:.2f}, seed {seed}")
        if r.regions:
            d += "; further failure regions (beta, degrees from the first): " + ", ".join(
                f"({b:.2f}, {a:.0f})" for b, a in r.regions)
        if r.ess_warning:
            d += "; WARNING " + r.ess_warning
        rows += [row(f"mc_{f}_pf_is", r.pf, "1", cond, f, d),
                 row(f"mc_{f}_pf_is_ci_high", r.ci_high, "1", cond, f, d),
                 row(f"mc_{f}_eta_is", r.eta_equivalent, "1", cond, f, d),
                 row(f"mc_{f}_ess_is", r.ess, "1", cond, f, d),
                 row(f"mc_{f}_regions_is", 1 + len(r.regions), "1", cond, f, d)]
    lam, y = stats.yield_of(res[0].pf, res[1].pf, bits)
    _, y_lo = stats.yield_of(res[0].ci_high, res[1].ci_high, bits)
    d = f"N={bits:.0f} bits, Eq. 5-6 from the IS Pf; yield at the upper CI of Pf: {y_lo:.5f}"
    rows += [row(f"mc_{f}_yield_is", y, "1", cond, f, d), row(f"mc_{f}_sims_is", res[0].sims_total, "1", cond, f, d)]
    return rows


def tail_lines(f: str, res: list, bits: float, limit: Limit) -> list[str]:
    out = []
    for s, r in enumerate(res):
        if r.form_only:
            out.append(f"  {f} state {s}: design point at beta {r.beta_form:.1f} > {BETA_SKIP:g}: Pf ~ Phi(-beta) = "
                       f"{r.pf:.3g} (FORM only, not sampled: far beyond any array size)")
            continue
        out.append(f"  {f} state {s}: Pf = {r.pf:.3g} (95% CI {r.ci_low:.3g}..{r.ci_high:.3g}), eta-equivalent "
                   f"{r.eta_equivalent:.2f}, FORM beta {r.beta_form:.2f} (Phi(-beta) {r.pf_form:.3g}), "
                   f"{r.fails} failing of {r.n_is} IS samples, effective sample size {r.ess:.0f}")
        if r.ess_warning:
            out.append(f"  WARNING {f} state {s}: {r.ess_warning}")
        if r.regions:
            out.append(f"  {f} state {s}: {len(r.regions)} further failure region(s) found by the restarted "
                       "design-point search (beta, angle to the first): "
                       + ", ".join(f"{b:.2f} at {a:.0f} deg" for b, a in r.regions) + "; sampled as well")
        elif not r.form_only:
            out.append(f"  {f} state {s}: one failure region (the design-point search restarted from "
                       f"{tail.STARTS - 1} other directions came back to it or found none closer)")
    lam, y = stats.yield_of(res[0].pf, res[1].pf, bits)
    r = res[0]
    pf = max(x.pf for x in res)
    plain = (1 - pf) / (pf * 0.01) if pf > 0 else math.inf
    out.append(f"  {f} at limit {limit.why}: lambda {lam:.3g}, yield {y:.5f} at {bits:.0f} bits; "
               f"{r.sims_total} simulations (plain MC needs 100/Pf = {plain:.3g} for 10 % relative error)")
    return out
