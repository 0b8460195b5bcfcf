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
