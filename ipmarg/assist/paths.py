"""Margin/delay paths (Mann et al. 2010 section 4.3 and Fig. 12: shared/refs/mann2010_assist_margin_6t_sram.txt
lines 159-161, 266-268, 282): each assist is a path in (delay, margin) as its bias goes 0 -> 0.3 V, drawn against
the functional window (the margin limit from the specification and a delay budget).

Functional window:
  read margin   read SNM >= the limit of spec row `read_snm` (the array's read-stability requirement)
  write margin  WL write margin >= the limit of spec row `write_margin_negbl`
  delay budget  the read delay of a cell that delivers exactly the spec's minimum Iread (row `iread_ss`) on the
                same bitline: tau_WL(no assist) + C_BL * SENSE_DV / Iread_min, with C_BL from ipmarg/bitline.py;
                the write must complete within the same word-line pulse, so the write budget is the same number.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import pandas as pd  # noqa: E402

from .. import atomic  # noqa: E402
from ..config import load_yaml  # noqa: E402
from ..errors import IpmargError  # noqa: E402
from . import delay  # noqa: E402
from .defs import ASSISTS, BIAS_WINDOW_V  # noqa: E402
from .fit import fit_line  # noqa: E402

SPEC_DEFAULT = Path(__file__).resolve().parents[2] / "spec" / "sg13g2_6t.yaml"
PATH_FIGURES = {
    "read": dict(margin="read_snm_mv", delay="read_delay_ns", extra=("read_snm_droop_mv", "iread_ua")),
    "write": dict(margin="wl_write_margin_mv", delay="write_delay_ns", extra=("half_select_snm_mv",
                                                                             "column_hold_snm_mv")),
}


@dataclass(frozen=True)
class Window:
    read_margin_mv: float
    write_margin_mv: float
    delay_budget_ns: float
    iread_min_ua: float
    c_bl_ff: float


def spec_limit(spec_path: Path, row_id: str, key: str = "min") -> float:
    spec = load_yaml(spec_path)
    for row in spec.get("rows", []):
        if row.get("id") == row_id:
            if key not in row:
                raise IpmargError(f"{spec_path}: row {row_id} has no '{key}' limit")
            return float(row[key])
    raise IpmargError(f"{spec_path}: no row '{row_id}' (needed for the functional window)")


def functional_window(spec_path: Path, c_bl_f: float, tau_wl_ns: float) -> Window:
    i_min = spec_limit(spec_path, "iread_ss")
    budget = tau_wl_ns + 1e9 * c_bl_f * delay.SENSE_DV / (1e-6 * i_min)
    return Window(spec_limit(spec_path, "read_snm"), spec_limit(spec_path, "write_margin_negbl"), budget, i_min,
                  1e15 * c_bl_f)


def path_tables(rows: list[dict]) -> dict[str, pd.DataFrame]:
    """{'read': frame, 'write': frame}: one line per (assist, corner, temperature, bias) with margin and delay."""
    df = pd.DataFrame(rows)
    out = {}
    for kind, figs in PATH_FIGURES.items():
        names = [a for a, d in ASSISTS.items() if d.kind == kind]
        sub = df[df["assist"].isin(names) & df["figure"].isin([figs["margin"], figs["delay"], *figs["extra"]])]
        if sub.empty:
            continue
        wide = sub.pivot_table(index=["assist", "corner", "temp_c", "vdd_v", "bias_v"], columns="figure",
                               values="value", aggfunc="first").reset_index()
        wide = wide.rename(columns={figs["margin"]: "margin_mv", figs["delay"]: "delay_ns"})
        wide.columns.name = None
        out[kind] = wide.sort_values(["assist", "corner", "temp_c", "bias_v"]).reset_index(drop=True)
    return out


def worst_envelope(table: pd.DataFrame) -> pd.DataFrame:
    """Per (assist, bias): the smallest margin and the longest delay over every corner and temperature."""
    g = table.groupby(["assist", "bias_v"])
    return pd.DataFrame({"margin_mv": g["margin_mv"].min(), "delay_ns": g["delay_ns"].max()}).reset_index()


def reference_condition(table: pd.DataFrame) -> tuple[str, float]:
    conds = list(dict.fromkeys(zip(table["corner"], table["temp_c"])))
    return ("tt", 27.0) if ("tt", 27.0) in conds else conds[0]


def _draw(ax, frame: pd.DataFrame, margin_limit: float, budget: float, title: str) -> None:
    frame = frame[np.isfinite(frame["delay_ns"]) & np.isfinite(frame["margin_mv"])]  # a read that never senses
    for assist, g in frame.groupby("assist", sort=False):
        g = g.sort_values("bias_v")
        line, = ax.plot(g["delay_ns"], g["margin_mv"], marker="o", ms=3, lw=1.3, label=ASSISTS[assist].label)
        ax.annotate(f"{g['bias_v'].iloc[-1]:g} V", (g["delay_ns"].iloc[-1], g["margin_mv"].iloc[-1]),
                    fontsize=6, color=line.get_color(), xytext=(3, 3), textcoords="offset points")
    x0, x1 = ax.get_xlim()
    y0, y1 = ax.get_ylim()
    x1 = max(x1, budget * 1.05)
    y0 = min(y0, margin_limit * 0.95)
    ax.fill_between([x0, budget], margin_limit, max(y1, margin_limit * 1.05), color="g", alpha=0.08, lw=0)
    ax.axhline(margin_limit, color="g", ls="--", lw=0.8)
    ax.axvline(budget, color="g", ls="--", lw=0.8)
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, max(y1, margin_limit * 1.05))
    ax.set_title(title, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)


def plot_paths(tables: dict[str, pd.DataFrame], window: Window, out_dir: Path, vdd: float) -> list[Path]:
    written = []
    for kind, table in tables.items():
        limit = window.read_margin_mv if kind == "read" else window.write_margin_mv
        ylabel = "read SNM (mV)" if kind == "read" else "WL write margin (mV)"
        corner, temp = reference_condition(table)
        ref = table[(table["corner"] == corner) & (table["temp_c"] == temp)]
        fig, axes = plt.subplots(1, 2, figsize=(9, 3.8))
        _draw(axes[0], ref, limit, window.delay_budget_ns, f"{kind}: {corner} {temp:g} C, VDD {vdd:g} V, bias 0 -> max")
        _draw(axes[1], worst_envelope(table), limit, window.delay_budget_ns,
              f"{kind}: worst margin / longest delay over {table[['corner', 'temp_c']].drop_duplicates().shape[0]} "
              f"conditions")
        for ax in axes:
            ax.set_xlabel(f"{kind} delay (ns)", fontsize=8)
            ax.set_ylabel(ylabel, fontsize=8)
        axes[0].legend(fontsize=7)
        fig.suptitle(f"margin/delay paths ({kind}); window: margin >= {limit:g} mV (spec), delay <= "
                     f"{window.delay_budget_ns:.3f} ns (budget)", fontsize=8)
        fig.tight_layout()
        p = Path(out_dir) / f"margin_delay_{kind}.png"
        atomic.save_figure(p, fig)
        plt.close(fig)
        written.append(p)
    return written


def plot_sensitivity(rows: list[dict], out_dir: Path) -> Path | None:
    """Margin against bias per assist at the reference condition (Mann Fig. 4 and 5), with the fitted lines."""
    df = pd.DataFrame(rows)
    if df.empty:
        return None
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6))
    for ax, kind in zip(axes, ("read", "write")):
        fig_name = PATH_FIGURES[kind]["margin"]
        sub = df[(df["figure"] == fig_name) & df["assist"].map(lambda a: ASSISTS[a].kind == kind)]
        if sub.empty:
            ax.set_visible(False)
            continue
        corner, temp = reference_condition(sub)
        sub = sub[(sub["corner"] == corner) & (sub["temp_c"] == temp)]
        for assist, g in sub.groupby("assist", sort=False):
            g = g.sort_values("bias_v")
            line, = ax.plot(1e3 * g["bias_v"], g["value"], "o", ms=3)
            label = ASSISTS[assist].label
            win = g[g["bias_v"] <= BIAS_WINDOW_V + 1e-9]
            win = win[np.isfinite(win["value"])]
            if len(win) >= 2:
                f = fit_line(win["bias_v"], win["value"])
                ax.plot(1e3 * win["bias_v"], f.slope * win["bias_v"] + f.intercept, "-", lw=1, color=line.get_color())
                label += f": {f.slope:.0f} mV/V"
            line.set_label(label)
        ax.set_xlabel("assist bias (mV)", fontsize=8)
        ax.set_ylabel(f"{fig_name} ({corner} {temp:g} C)", fontsize=8)
        ax.legend(fontsize=7)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    fig.tight_layout()
    p = Path(out_dir) / "sensitivity.png"
    atomic.save_figure(p, fig)
    plt.close(fig)
    return p
