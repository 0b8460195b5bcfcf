"""Read N-curve figures (Grossar et al., IEEE JSSC 41(11), 2006).

The storage node is forced from 0 to VDD in read condition and the current injected into it is recorded.
Zero crossings A (stable read level), B (metastable) and C (the other stable point):
SVNM = V_B - V_A, SINM = peak current between A and B, WTV = V_C - V_B, WTI = -(minimum current between B and C).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import IpmargError


@dataclass(frozen=True)
class NCurve:
    v_a: float
    v_b: float
    v_c: float
    svnm: float
    sinm: float
    wtv: float
    wti: float


def _zero_crossings(v, i):
    s = np.sign(i)
    for k in range(1, len(s)):  # an exact zero on a grid point takes the sign before it
        if s[k] == 0:
            s[k] = s[k - 1]
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    return [float(v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k])) if i[k + 1] != i[k] else float(v[k])
            for k in idx]


def ncurve_figures(v, i_in) -> NCurve:
    """v: forced node voltage (ascending); i_in: current injected into the node (A)."""
    v = np.asarray(v, float)
    i_in = np.asarray(i_in, float)
    z = _zero_crossings(v, i_in)
    if len(z) < 2:
        raise IpmargError("N-curve has fewer than two zero crossings: the cell is not bistable in read")
    va, vb = z[0], z[1]
    vc = z[2] if len(z) >= 3 else float(v[-1])  # C sits at VDD when the current only reaches zero there
    mab = (v >= va) & (v <= vb)
    mbc = (v >= vb) & (v <= vc)
    sinm = float(i_in[mab].max()) if mab.any() else 0.0
    wti = float(-i_in[mbc].min()) if mbc.any() else 0.0
    return NCurve(va, vb, vc, vb - va, sinm, vc - vb, wti)
