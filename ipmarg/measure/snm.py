"""Static noise margin from a butterfly by Seevinck's rotated-axis method.

Seevinck, List and Lohstroh, IEEE JSSC 22(5), 1987: rotate the butterfly by 45 degrees,
u = (x - y)/sqrt2 and v = (x + y)/sqrt2. The largest square in a lobe has its diagonal along v, so its side is
max over the lobe of |v_B(u) - v_A(u)| / sqrt2. Each half-cell is its own curve, so asymmetric (mismatched) cells
are handled: curve A is QB = f_R(Q) (Q forced), curve B is Q = f_L(QB) (QB forced).

Lobe "Q1" holds Q=1/QB=0 (x > y, u > 0); lobe "Q0" holds Q=0/QB=1. A lobe that has vanished (monostable cell)
gets a negative SNM: minus the smallest separation of the curves where the lobe used to be, so SNM(VDD) is
continuous through zero and the data-retention voltage is where it crosses zero.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import IpmargError

SQ2 = np.sqrt(2.0)


@dataclass(frozen=True)
class Square:
    x0: float  # lower-left corner in (Q, QB) coordinates
    y0: float
    side: float


@dataclass(frozen=True)
class SnmResult:
    snm_q0: float
    snm_q1: float
    square_q0: Square | None
    square_q1: Square | None

    @property
    def snm(self) -> float:
        return min(self.snm_q0, self.snm_q1)

    @property
    def lobe(self) -> str:
        """The lobe (stored state) that sets the SNM."""
        return "Q0" if self.snm_q0 <= self.snm_q1 else "Q1"


def _rotate(x, y):
    u = (np.asarray(x, float) - np.asarray(y, float)) / SQ2
    v = (np.asarray(x, float) + np.asarray(y, float)) / SQ2
    o = np.argsort(u, kind="stable")
    u, v = u[o], v[o]
    keep = np.concatenate(([True], np.diff(u) > 1e-12))  # interp needs strictly increasing abscissae
    return u[keep], v[keep]


def _crossings(u, d):
    """Sign changes of d as (u, rising) pairs; exact zeros take the sign before them."""
    s = np.sign(d)
    for k in range(1, len(s)):
        if s[k] == 0:
            s[k] = s[k - 1]
    idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
    out = []
    for i in idx:
        uc = float(u[i] - d[i] * (u[i + 1] - u[i]) / (d[i + 1] - d[i])) if d[i + 1] != d[i] else float(u[i])
        out.append((uc, bool(s[i + 1] > 0)))
    return out


def butterfly_snm(q_forced, qb_of_q, qb_forced, q_of_qb, n_grid: int = 4001) -> SnmResult:
    """SNM of both lobes.

    q_forced, qb_of_q: curve A, the right inverter's VTC (input Q, output QB).
    qb_forced, q_of_qb: curve B, the left inverter's VTC (input QB, output Q).
    Sign pattern of d = v_B - v_A along u: (+) stable Q0 (-) metastable (+) stable Q1 (-); the stable points may
    sit at the very ends of the curves. The metastable point is the rising crossing; lobe Q0 lies left of it,
    lobe Q1 right of it.
    """
    ua, va = _rotate(q_forced, qb_of_q)
    ub, vb = _rotate(q_of_qb, qb_forced)
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not hi > lo:
        raise IpmargError("butterfly curves do not overlap: cannot extract SNM")
    u = np.linspace(lo, hi, n_grid)
    a = np.interp(u, ua, va)
    b = np.interp(u, ub, vb)
    d = b - a
    if np.max(np.abs(d)) < 1e-9:  # the two curves coincide: no lobe at all
        return SnmResult(0.0, 0.0, None, None)
    cross = _crossings(u, d)
    rising = [c for c, r in cross if r]
    falling = [c for c, r in cross if not r]
    if not rising and not falling:  # the only stable point sits at an end of the curves
        falling = [float(u[-1])] if np.sum(d) > 0 else [float(u[0])]
    if rising:
        m = rising[len(rising) // 2]
        left, right = u <= m, u >= m
        i0 = np.flatnonzero(left)[np.argmax(-d[left])]
        i1 = np.flatnonzero(right)[np.argmax(d[right])]
    elif falling:  # monostable: the vanished lobe gets minus its smallest curve separation (its ghost)
        c = falling[len(falling) // 2]
        if c > 0:  # only Q1 survives; its lobe is left of the stable point
            left = np.flatnonzero(u <= c)
            inner = left[1:-1] if left.size > 2 else left
            i0 = inner[np.argmin(d[inner])]
            i1 = left[np.argmax(d[left])]
        else:
            right = np.flatnonzero(u >= c)
            inner = right[1:-1] if right.size > 2 else right
            i1 = inner[np.argmax(d[inner])]
            i0 = right[np.argmax(-d[right])]
    else:
        raise IpmargError("butterfly curves do not intersect: not an inverter pair")
    snm0, snm1 = -d[i0] / SQ2, d[i1] / SQ2

    def square(i, side):
        if side <= 0:
            return None
        lo_v = min(a[i], b[i])
        x0, y0 = (lo_v + u[i]) / SQ2, (lo_v - u[i]) / SQ2
        return Square(float(x0), float(y0), float(side))

    return SnmResult(float(snm0), float(snm1), square(i0, snm0), square(i1, snm1))


def brute_force_snm(q_forced, qb_of_q, qb_forced, q_of_qb, vmax: float, n: int = 201) -> tuple[float, float]:
    """Largest axis-aligned square in each lobe by exhaustive search on a grid (slow; for tests only)."""
    xs = np.linspace(0, vmax, n)
    fa = lambda x: np.interp(x, q_forced, qb_of_q)  # QB on curve A at Q=x
    ob = np.argsort(qb_forced)
    fb = lambda y: np.interp(y, np.asarray(qb_forced)[ob], np.asarray(q_of_qb)[ob])  # Q on curve B at QB=y
    best = [0.0, 0.0]
    for x0 in xs:
        for y0 in xs:
            # lobe Q0 (upper-left): right of curve B, below curve A; lobe Q1 (lower-right): left of B, above A
            lo, hi = 0.0, vmax
            for _ in range(30):
                s = 0.5 * (lo + hi)
                xx = np.linspace(x0, x0 + s, 15)
                yy = np.linspace(y0, y0 + s, 15)
                ok0 = np.all(fb(yy) <= x0 + 1e-12) and np.all(fa(xx) >= y0 + s - 1e-12)
                lo, hi = (s, hi) if ok0 else (lo, s)
            best[0] = max(best[0], lo if lo > 1e-6 else 0.0)
            lo, hi = 0.0, vmax
            for _ in range(30):
                s = 0.5 * (lo + hi)
                xx = np.linspace(x0, x0 + s, 15)
                yy = np.linspace(y0, y0 + s, 15)
                ok1 = np.all(fb(yy) >= x0 + s - 1e-12) and np.all(fa(xx) <= y0 + 1e-12)
                lo, hi = (s, hi) if ok1 else (lo, s)
            best[1] = max(best[1], lo if lo > 1e-6 else 0.0)
    return best[0], best[1]
