"""WL-sweep write margin: WM = VWL,max - VWL at flip, with VWL,max = VDD (the nominal word-line high level).

The cell starts in the state to be overwritten (set while WL < -0.15 V), the bitline on the '1' side is pulled low
(0 V, or below ground with a negative-BL assist) and WL rises in small steps; the flip is where the node that held
'1' falls below the other. A cell that never flips up to the end of the sweep gets WM = VDD - VWL,end (a bound;
negative means the write fails even with WL above VDD).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class WriteTrip:
    vwl_flip: float
    margin: float
    flipped: bool


def write_trip(vwl, v_one, v_zero, vwl_max: float) -> WriteTrip:
    """vwl: swept WL; v_one: node that held '1'; v_zero: the other node."""
    vwl = np.asarray(vwl, float)
    d = np.asarray(v_one, float) - np.asarray(v_zero, float)
    start = np.searchsorted(vwl, -0.1)  # after the state setter has opened
    if d[start] <= 0:
        raise ValueError("write bench: the cell did not hold the initial state")
    idx = np.nonzero(d[start:] <= 0)[0]
    if idx.size == 0:
        return WriteTrip(float(vwl[-1]), float(vwl_max - vwl[-1]), False)
    k = start + idx[0]
    flip = vwl[k - 1] + d[k - 1] * (vwl[k] - vwl[k - 1]) / (d[k - 1] - d[k])
    return WriteTrip(float(flip), float(vwl_max - flip), True)
