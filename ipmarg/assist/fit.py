"""Margin sensitivity (Mann et al. 2010, Eq. 1: shared/refs/mann2010_assist_margin_6t_sram.txt line 133), fitted
by the kit's own linear least squares over the 300 mV bias window (line 262), with its R^2 and residuals.
Sensitivities are compared with the paper's trends, never used as pass marks.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .defs import ASSISTS, BIAS_WINDOW_V

# Figures fitted per assist kind (value column in the unit named by the figure)
FITTED = {
    "read": ("read_snm_mv", "read_snm_droop_mv", "iread_ua", "read_delay_ns"),
    "write": ("wl_write_margin_mv", "half_select_snm_mv", "column_hold_snm_mv", "write_delay_ns"),
}


@dataclass(frozen=True)
class LineFit:
    slope: float        # unit of y per unit of x
    intercept: float
    r2: float           # 1 - SS_res / SS_tot (NaN for a flat response)
    rms_resid: float    # in the unit of y
    max_resid: float
    n: int


def fit_line(x, y) -> LineFit:
    """Ordinary least squares y = a x + c (closed form, centred sums)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size != y.size or x.size < 2:
        raise ValueError("a line fit needs at least two points of equal count")
    xm, ym = x.mean(), y.mean()
    sxx = float(np.sum((x - xm) ** 2))
    if sxx == 0.0:
        raise ValueError("a line fit needs two distinct abscissae")
    slope = float(np.sum((x - xm) * (y - ym)) / sxx)
    icpt = float(ym - slope * xm)
    res = y - (slope * x + icpt)
    ss_res = float(np.sum(res ** 2))
    ss_tot = float(np.sum((y - ym) ** 2))
    # a flat response (spread at the level of rounding) has no meaningful R^2
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 1e-18 * max(1.0, float(np.sum(y ** 2))) else float("nan")
    return LineFit(slope, icpt, r2, float(np.sqrt(ss_res / x.size)), float(np.max(np.abs(res))), int(x.size))


def sensitivity_name(figure: str) -> str:
    """read_snm_mv -> sensitivity_read_snm_mv_per_v; iread_ua -> sensitivity_iread_ua_per_v."""
    return f"sensitivity_{figure}_per_v"


def _unit(figure: str) -> str:
    return {"mv": "mV", "ua": "uA", "ns": "ns"}[figure.rsplit("_", 1)[1]]


def sensitivity_rows(rows: list[dict], window_v: float = BIAS_WINDOW_V) -> list[dict]:
    """One slope row (<figure unit>/V), one R^2 row and one rms-residual row per (assist, corner, temperature,
    figure), fitted over the biases 0..window_v. Points that are not finite (a failed read) are left out and
    counted in the detail."""
    groups: dict = {}
    for r in rows:
        a = ASSISTS.get(r["assist"])
        if a is None or r["figure"] not in FITTED[a.kind] or r["bias_v"] > window_v + 1e-9:
            continue
        key = (r["assist"], r["corner"], r["temp_c"], r["vdd_v"], r["view"], r["figure"])
        groups.setdefault(key, []).append((r["bias_v"], r["value"]))
    out = []
    for (assist, corner, temp, vdd, view, fig), pts in groups.items():
        pts.sort()
        ok = [(b, v) for b, v in pts if math.isfinite(v)]
        if len({b for b, _ in ok}) < 2:
            continue
        f = fit_line([b for b, _ in ok], [v for _, v in ok])
        unit = _unit(fig)
        span = f"{ok[0][0]:g}..{ok[-1][0]:g} V, {f.n} points" + (
            f", {len(pts) - len(ok)} not finite left out" if len(ok) < len(pts) else "")
        base = dict(corner=corner, temp_c=temp, vdd_v=vdd, view=view, bench="sweep_fit", assist=assist, bias_v=0.0)
        name = sensitivity_name(fig)
        out.append(dict(base, figure=name, value=f.slope, unit=f"{unit}/V",
                        detail=("flat response, " if math.isnan(f.r2) else f"R2 {f.r2:.4f}, ") + f"rms residual {f.rms_resid:.3g} {unit}, max {f.max_resid:.3g} {unit}; {span}"))
        out.append(dict(base, figure=name.replace("_per_v", "_r2"), value=f.r2, unit="1", detail=span))
        out.append(dict(base, figure=name.replace("_per_v", "_resid_rms"), value=f.rms_resid, unit=unit, detail=span))
    return out
