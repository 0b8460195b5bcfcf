"""Small PNG plots (matplotlib, Agg backend)."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

from . import atomic  # noqa: E402


def _butterfly(ax, sa, sb, res, title):
    ax.plot(sa["v-sweep"], sa["v(qb)"], lw=1.2, label="QB = f(Q)")
    ax.plot(sb["v(q)"], sb["v-sweep"], lw=1.2, label="Q = f(QB)")
    for sq, name, val in ((res.square_q0, "Q0", res.snm_q0), (res.square_q1, "Q1", res.snm_q1)):
        if sq is not None:
            ax.add_patch(Rectangle((sq.x0, sq.y0), sq.side, sq.side, fill=False, ls="--", lw=0.9, color="k"))
            ax.text(sq.x0 + sq.side / 2, sq.y0 + sq.side / 2, f"{1e3 * val:.0f}", ha="center", va="center", fontsize=7)
    ax.set_title(title, fontsize=8)
    ax.set_aspect("equal")
    ax.tick_params(labelsize=6)


def cell_plots(curves: dict, out_dir: Path) -> list[Path]:
    """One butterfly grid and one N-curve grid per corner: rows = temperatures, columns = supplies."""
    out_dir = Path(out_dir)
    written = []
    corners = sorted({k[0] for k in curves}, key=lambda c: "tt ss ff sf fs".split().index(c) if c in "tt ss ff sf fs".split() else 9)
    for corner in corners:
        keys = sorted(k for k in curves if k[0] == corner)
        temps = sorted({k[1] for k in keys})
        vdds = sorted({k[2] for k in keys})
        fig, axes = plt.subplots(len(temps), 2 * len(vdds), figsize=(2.2 * 2 * len(vdds), 2.3 * len(temps)), squeeze=False)
        fig2, axes2 = plt.subplots(len(temps), len(vdds), figsize=(2.6 * len(vdds), 2.0 * len(temps)), squeeze=False)
        for i, t in enumerate(temps):
            for j, v in enumerate(vdds):
                c = curves.get((corner, t, v))
                if not c:
                    continue
                _butterfly(axes[i][2 * j], *c["hold"], f"hold {corner} {t:g}C {v:g}V")
                _butterfly(axes[i][2 * j + 1], *c["read"], f"read {corner} {t:g}C {v:g}V")
                vq, iq, nc = c["ncurve"]
                ax = axes2[i][j]
                ax.plot(vq, 1e6 * iq, lw=1.2)
                ax.axhline(0, color="k", lw=0.5)
                ax.set_title(f"N-curve {corner} {t:g}C {v:g}V\nSVNM {1e3*nc.svnm:.0f} mV SINM {1e6*nc.sinm:.0f} uA "
                             f"WTV {1e3*nc.wtv:.0f} mV WTI {1e6*nc.wti:.1f} uA", fontsize=6)
                ax.tick_params(labelsize=6)
        fig.tight_layout()
        fig2.tight_layout()
        for f, name in ((fig, f"butterfly_{corner}.png"), (fig2, f"ncurve_{corner}.png")):
            p = out_dir / name
            atomic.save_figure(p, f)
            written.append(p)
            plt.close(f)
    return written


def sizing_plot(df, lim: dict, path: Path) -> None:
    """Read SNM vs write margin per candidate; the feasible quadrant shaded, the chosen sizing ringed."""
    fig, axes = plt.subplots(1, 2, figsize=(10, 4))
    ax = axes[0]
    for pul, g in df.groupby("pu_l_um"):
        ax.scatter(g.read_snm_mv, g.wl_write_margin_negbl_mv, s=18 + 40 * (g.pg_w_um - 0.1), label=f"PU L {pul:g} um")
    ch = df[df.chosen]
    ax.scatter(ch.read_snm_mv, ch.wl_write_margin_negbl_mv, s=160, facecolors="none", edgecolors="k", label="chosen")
    ax.axvline(lim["read"], color="r", lw=0.8)
    ax.axhline(lim["write"], color="r", lw=0.8)
    ax.axvspan(lim["read"], ax.get_xlim()[1], ymin=0, ymax=1, color="g", alpha=0.05)
    ax.set_xlabel("read SNM at 0.9 V, fs 125 C [mV]")
    ax.set_ylabel("WL write margin, negative BL, sf -40 C [mV]")
    ax.legend(fontsize=7)
    ax = axes[1]
    for pg, g in df.groupby("pg_w_um"):
        ax.plot(g.groupby("cell_ratio").read_snm_mv.max(), marker="o", label=f"PG W {pg:g} um")
    ax.axhline(lim["read"], color="r", lw=0.8)
    ax.set_xlabel("cell ratio (W/L)PD / (W/L)PG")
    ax.set_ylabel("worst read SNM at 0.9 V [mV]")
    ax.legend(fontsize=7)
    fig.tight_layout()
    atomic.save_figure(path, fig)
    plt.close(fig)
