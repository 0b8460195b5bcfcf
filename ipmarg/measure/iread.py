"""Cell read current: Q = 0 stored, WL at VDD, BL held at VDD; Iread is the current the cell draws from BL."""
from __future__ import annotations

import numpy as np


def iread_from_sweep(sweep: dict) -> tuple[float, bool]:
    """Returns (Iread in A, state_held). i(vbl) is negative when current flows out of the source into BL."""
    i = -float(sweep["i(vbl)"][-1])
    held = bool(sweep["v(q)"][-1] < sweep["v(qb)"][-1])
    return i, held
