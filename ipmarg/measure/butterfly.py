"""Hold and read butterflies from the two forced-node sweeps of one cell (each half-cell its own curve)."""
from __future__ import annotations

import numpy as np

from .snm import SnmResult, butterfly_snm


def butterfly_from_sweeps(sweep_a: dict, sweep_b: dict) -> SnmResult:
    """sweep_a: Q forced (scale) -> v(qb); sweep_b: QB forced (scale) -> v(q). wrdata column dicts."""
    xa = sweep_a["v-sweep"]
    xb = sweep_b["v-sweep"]
    return butterfly_snm(xa, sweep_a["v(qb)"], xb, sweep_b["v(q)"])


def curves(sweep_a: dict, sweep_b: dict) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """(Q, QB) of curve A and (Q, QB) of curve B, for plots."""
    return sweep_a["v-sweep"], sweep_a["v(qb)"], sweep_b["v(q)"], sweep_b["v-sweep"]
