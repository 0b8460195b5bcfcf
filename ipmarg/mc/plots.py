"""Monte Carlo plots (PNG, matplotlib Agg): histograms with the Gaussian fit, normal-quantile plots, and the assist
plots after Mann 2010 Fig. 9 (sigma against assist bias) and Fig. 11 (worst-case margin against assist bias)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import stats as sst  # noqa: E402

from .. import atomic  # noqa: E402
from . import stats  # noqa: E402


def _grid(n):
    fig, axes = plt.subplots(n, 2, figsize=(6.4, 2.1 * n), squeeze=False)
    return fig, axes


def _save(fig, path: Path) -> Path:
    fig.tight_layout()
    atomic.save_figure(path, fig)
    plt.close(fig)
    return path


def histograms(values: dict, fits: dict, units: dict, meanings: dict, title: str, path: Path) -> Path:
    """values: figure -> list of arrays, one per state (report.state_values)."""
    figs = list(fits)
    fig, axes = _grid(len(figs))
    for i, f in enumerate(figs):
        if len(fits[f]) < 2:
            axes[i][1].axis("off")
        for s in range(len(fits[f])):
            ax = axes[i][s]
            v = np.asarray(values[f][s])
            v = v[np.isfinite(v)]
            ft = fits[f][s]
            ax.hist(v, bins=max(8, min(40, int(np.sqrt(v.size)) + 3)), density=True, color="0.75", edgecolor="0.4")
            x = np.linspace(min(v.min(), ft.mean - 4 * ft.sigma), max(v.max(), ft.mean + 4 * ft.sigma), 200)
            if ft.sigma > 0:
                ax.plot(x, sst.norm.pdf(x, ft.mean, ft.sigma), "k-", lw=1)
            if x[0] <= ft.limit <= x[-1]:
                ax.axvline(ft.limit, color="r", lw=0.8, ls="--")
            what = f"state {s} ({meanings[f][s]})" if len(fits[f]) > 1 else meanings[f][0]
            ax.set_title(f"{f} {what}\nmu {ft.mean:.1f} sigma {ft.sigma:.2f} {units[f]}, "
                         f"eta {ft.eta:.2f}", fontsize=7)
            ax.tick_params(labelsize=6)
    fig.suptitle(title, fontsize=8)
    return _save(fig, path)


def qq_plots(values: dict, fits: dict, units: dict, title: str, path: Path) -> Path:
    figs = list(fits)
    fig, axes = _grid(len(figs))
    for i, f in enumerate(figs):
        if len(fits[f]) < 2:
            axes[i][1].axis("off")
        for s in range(len(fits[f])):
            ax = axes[i][s]
            q, v = stats.qq(values[f][s])
            ft = fits[f][s]
            ax.plot(q, v, ".", ms=3)
            ax.plot(q, ft.mean + ft.sigma * q, "k-", lw=0.8)
            ax.set_title(f"{f} state {s}: Shapiro-Wilk W {ft.normality_stat:.3f} (p {ft.normality_p:.2g})", fontsize=7)
            ax.set_xlabel("normal quantile", fontsize=6)
            ax.set_ylabel(units[f], fontsize=6)
            ax.tick_params(labelsize=6)
    fig.suptitle(title, fontsize=8)
    return _save(fig, path)


def sigma_vs_bias(assist: str, biases, sigmas: dict, units: dict, path: Path) -> Path:
    """Mann Fig. 9 analogue: sigma of each figure/state against the assist bias (same draws at every bias)."""
    fig, ax = plt.subplots(figsize=(4.2, 3.0))
    for (f, s), ys in sigmas.items():
        ax.plot(1e3 * np.asarray(biases), ys, "o-", ms=3, label=f"{f} state {s} [{units[f]}]")
    ax.set_xlabel(f"{assist} bias (mV)", fontsize=7)
    ax.set_ylabel("sigma", fontsize=7)
    ax.legend(fontsize=6)
    ax.tick_params(labelsize=6)
    ax.set_title(f"sigma against {assist} bias (Mann Fig. 9 analogue)", fontsize=7)
    return _save(fig, path)


def worst_case_vs_bias(assist: str, biases, worst: dict, eta_req: float, is_eta: dict, path: Path) -> Path:
    """Mann Fig. 11 analogue: mu - eta_req sigma against bias; the tail estimator's eta-equivalent beside it."""
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(7.0, 3.0))
    for (f, s), ys in worst.items():
        a1.plot(1e3 * np.asarray(biases), ys, "o-", ms=3, label=f"{f} state {s}")
    a1.axhline(0, color="k", lw=0.5)
    a1.set_title(f"mu - {eta_req:.2f} sigma - limit (Gaussian fit)", fontsize=7)
    a1.set_ylabel("margin above the limit", fontsize=7)
    a1.set_xlabel(f"{assist} bias (mV)", fontsize=7)
    a1.legend(fontsize=6)
    for (f, s), ys in is_eta.items():
        a2.plot(1e3 * np.asarray(biases)[: len(ys)], ys, "s-", ms=3, label=f"{f} state {s} (IS)")
    a2.axhline(eta_req, color="r", lw=0.8, ls="--", label=f"eta needed {eta_req:.2f}")
    a2.set_title("eta-equivalent of the IS Pf", fontsize=7)
    a2.set_xlabel(f"{assist} bias (mV)", fontsize=7)
    a2.legend(fontsize=6)
    for a in (a1, a2):
        a.tick_params(labelsize=6)
    return _save(fig, path)
