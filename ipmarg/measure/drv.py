"""Data-retention voltage.

Definition used by ipmarg: DRV is the lowest VDDc at which the cell still holds both states in sleep (WL = 0,
BL = BLB = 0 V), i.e. at which the hold butterfly still has two lobes. On a VDDc grid the signed hold SNM of the
weaker lobe (negative once a lobe has vanished, see snm.py) is computed at each VDDc and DRV is its zero crossing,
interpolated linearly between grid points. Cells that are still monostable at the top of the grid get DRV = inf.
"""
from __future__ import annotations

import numpy as np

from .snm import butterfly_snm


def _blocks(sweep: dict, ycol: str):
    """Split a nested-sweep wrdata table into (vddc, x, y) blocks."""
    x, y, vd = sweep["v-sweep"], sweep[ycol], sweep["v(vddc)"]
    starts = np.concatenate(([0], np.nonzero(np.diff(x) < 0)[0] + 1, [len(x)]))
    for s, e in zip(starts[:-1], starts[1:]):
        yield float(vd[s]), x[s:e], y[s:e]


def hold_snm_vs_vddc(sweep_a: dict, sweep_b: dict, lobe: str | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(VDDc grid, signed hold SNM) from the two nested sweeps: the weaker lobe, or lobe 'Q0'/'Q1' if given."""
    vdd, snm = [], []
    for (va, xa, ya), (vb, xb, yb) in zip(_blocks(sweep_a, "v(qb)"), _blocks(sweep_b, "v(q)")):
        ka, kb = xa <= va + 1e-9, xb <= vb + 1e-9
        if ka.sum() < 5 or kb.sum() < 5:
            continue
        try:
            r = butterfly_snm(xa[ka], ya[ka], xb[kb], yb[kb], n_grid=1001)
            vdd.append(va)
            snm.append(r.snm if lobe is None else (r.snm_q0 if lobe == "Q0" else r.snm_q1))
        except Exception:  # degenerate curves at the lowest VDDc: counts as not holding
            vdd.append(va)
            snm.append(-1e-3)
    return np.asarray(vdd), np.asarray(snm)


def drv_from_curve(vdd: np.ndarray, snm: np.ndarray) -> float:
    """Zero crossing of SNM(VDDc) above which the SNM stays positive."""
    bad = np.nonzero(snm <= 0)[0]
    if bad.size == 0:
        return float(vdd[0])  # holds at the bottom of the grid: DRV is at most that
    k = bad[-1]
    if k == len(vdd) - 1:
        return float("inf")
    s0, s1 = snm[k], snm[k + 1]
    return float(vdd[k] + (0 - s0) * (vdd[k + 1] - vdd[k]) / (s1 - s0))
