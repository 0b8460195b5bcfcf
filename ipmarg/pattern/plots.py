"""Waveform PNG of a pattern run: WL, BL/BLB, SE, VDDC and Q over the whole sequence (a broken time axis is not
needed: the sleep is drawn compressed by plotting against step index time where it is long)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .. import atomic  # noqa: E402
from . import stimulus  # noqa: E402


def _compress(p, t_ns, max_quiet_ns: float):
    """A time axis where sleep steps longer than max_quiet_ns are squeezed to max_quiet_ns (marked on the plot)."""
    ws = stimulus.windows(p)
    xs = np.array(t_ns, dtype=float)
    shift = np.zeros_like(xs)
    cuts = []
    total = 0.0
    for w in ws:
        d = w.t_end - w.t0
        if w.op == "sleep" and d > max_quiet_ns:
            squeeze = d - max_quiet_ns
            inside = (t_ns > w.t0 + max_quiet_ns / 2) & (t_ns < w.t_end - max_quiet_ns / 2)
            # points inside the squeezed part sit at the cut
            xs = np.where(inside, w.t0 + max_quiet_ns / 2 + total, xs)
            shift = np.where(t_ns >= w.t_end - max_quiet_ns / 2, shift + squeeze, shift)
            cuts.append(w.t0 + max_quiet_ns / 2 - total)
            total += squeeze
    return np.where(shift > 0, t_ns - shift, xs), cuts


def waveform_png(run, p, path: Path, title: str = "", max_quiet_ns: float = 40.0) -> Path:
    w = run.waves
    t = w["t_ns"]
    x, cuts = _compress(p, t, max_quiet_ns)
    panels = [("WL", w["wl"]), ("BL / BLB", None), ("SE", [w["se"]]), ("VDDC", [w["vddc"]]), ("Q", w["q"])]
    fig, axes = plt.subplots(len(panels), 1, figsize=(11, 8.5), sharex=True)
    for ax, (name, ys) in zip(axes, panels):
        if name == "BL / BLB":
            for c, (a, b) in enumerate(zip(w["bl"], w["blb"])):
                if a is not None:
                    ax.plot(x, a, lw=0.6, color="C0", alpha=0.8 if c == 0 else 0.3)
                if b is not None:
                    ax.plot(x, b, lw=0.6, color="C3", alpha=0.8 if c == 0 else 0.3)
        else:
            for k, y in enumerate(ys or []):
                if y is not None:
                    ax.plot(x, y, lw=0.7, color=f"C{k % 10}")
        if w.get("clk") is not None and name in ("WL", "Q"):
            ax.plot(x, w["clk"], lw=0.5, color="0.6", ls=":")
        ax.set_ylabel(name + " (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        for c in cuts:
            ax.axvline(c, color="k", lw=0.8, ls="--")
        ax.grid(alpha=0.3)
    for c in cuts:
        axes[0].text(c, axes[0].get_ylim()[1], " sleep (squeezed)", fontsize=7, va="top")
    # step labels along the top
    for win in stimulus.windows(p):
        if win.t_clk is not None and len(p.steps) <= 40:
            xx = np.interp(win.t_clk, t, x)
            s = p.steps[win.step]
            axes[0].text(xx, -0.1, f"{s.op[0].upper()}{'' if s.addr is None else s.addr}", fontsize=6, ha="center")
    axes[-1].set_xlabel("time (ns; long sleeps squeezed)", fontsize=8)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    atomic.save_figure(Path(path), fig)
    plt.close(fig)
    return Path(path)
