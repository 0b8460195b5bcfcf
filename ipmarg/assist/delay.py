"""Read and write delay from the transient bench (Mann et al. 2010, Eq. 2 and 3:
shared/refs/mann2010_assist_margin_6t_sram.txt lines 147-157).

Thresholds (also in docs/assist_study.md):
  t0            the word-line driver (and, in a write, the write driver) switches on
  t_WL          WL crosses 50 % of the nominal VDD (the same reference for every assist, so a boosted or
                under-driven WL shows its effect on the edge)
  t_sense       |BL - BLB| reaches SENSE_DV = 100 mV (the sense amplifier's input differential)
  t_droop       |BL - BLB| reaches DROOP_DV = 300 mV: the bitline levels at which the read SNM with droop is taken
  t_BL          the driven bitline comes within 10 % of VDD of its low level (write)
  t_flip        the written cell flips: Q crosses QB
Read:  tau_WL = t_WL - t0, tau_dBL = t_sense - t_WL, tau_read = tau_WL + tau_dBL = t_sense - t0       (Eq. 2)
Write: tau_WL = t_WL - t0, tau_BL = max(0, t_BL - t_WL) (the part not overlapping tau_WL),
       tau_wcell = t_flip - max(t_WL, t_BL), tau_write = tau_BL + tau_wcell + tau_WL = t_flip - t0       (Eq. 3)
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

# The bitline swing at sense enable is specified between 100 and 300 mV (spec/sg13g2_6t.yaml, row bl_swing;
# tests/test_03_bench_sweep.py holds these two constants to that row).
SENSE_DV = 0.100        # V, smallest differential that sets the sense amplifier: read delay
DROOP_DV = 0.300        # V, largest differential the cell sees before sense enable ends the WL: read SNM with droop
WL_REF = 0.5            # fraction of the nominal VDD that marks the word line as risen
BL_SETTLE = 0.10        # fraction of VDD above its low level at which the written bitline counts as driven


def first_crossing(t, y, level: float, rising: bool, after: float = -np.inf) -> float:
    """Time where y first crosses `level` in the given direction after `after` (linear interpolation);
    NaN if it never does."""
    t = np.asarray(t, float)
    y = np.asarray(y, float) - level
    ok = t >= after
    s = y > 0 if rising else y < 0
    idx = np.nonzero(ok[1:] & s[1:] & ~s[:-1])[0]
    if idx.size == 0:
        return float("nan")
    k = idx[0]
    if y[k + 1] == y[k]:
        return float(t[k + 1])
    return float(t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


@dataclass(frozen=True)
class ReadTiming:
    tau_wl: float
    tau_dbl: float
    t_sense: float
    bl_at_sense: float
    blb_at_sense: float
    held: bool           # the stored state survived the read

    @property
    def tau_read(self) -> float:
        return self.tau_wl + self.tau_dbl


@dataclass(frozen=True)
class WriteTiming:
    tau_wl: float
    tau_bl: float
    tau_wcell: float
    flipped: bool

    @property
    def tau_write(self) -> float:
        return self.tau_wl + self.tau_bl + self.tau_wcell if self.flipped else float("inf")


def read_timing(w: dict, t0: float, vdd: float, q_stored: int, dv: float = SENSE_DV) -> ReadTiming:
    """w: wrdata columns of a read transient (time, v(twl), v(tbl), v(tblb), v(tq), v(tqb)); the sense point is
    where the differential reaches dv."""
    t = w["time"]
    t_wl = first_crossing(t, w["v(twl)"], WL_REF * vdd, True, t0)
    diff = (w["v(tblb)"] - w["v(tbl)"]) if q_stored == 0 else (w["v(tbl)"] - w["v(tblb)"])
    t_s = first_crossing(t, diff, dv, True, t0)
    bl = float(np.interp(t_s, t, w["v(tbl)"])) if np.isfinite(t_s) else float("nan")
    blb = float(np.interp(t_s, t, w["v(tblb)"])) if np.isfinite(t_s) else float("nan")
    q, qb = w["v(tq)"][-1], w["v(tqb)"][-1]
    held = bool((q < qb) if q_stored == 0 else (q > qb))
    tau_dbl = t_s - t_wl if np.isfinite(t_s) else float("inf")
    return ReadTiming(t_wl - t0, tau_dbl, t_s, bl, blb, held)


def write_timing(w: dict, t0: float, vdd: float, bl_low: float, q_from: int) -> WriteTiming:
    """w: wrdata columns of a write transient; q_from: the stored Q before the write (1: BL is driven low)."""
    t = w["time"]
    t_wl = first_crossing(t, w["v(twl)"], WL_REF * vdd, True, t0)
    driven = w["v(tbl)"] if q_from == 1 else w["v(tblb)"]
    t_bl = first_crossing(t, driven, bl_low + BL_SETTLE * vdd, False, t0)
    d = (w["v(tq)"] - w["v(tqb)"]) if q_from == 1 else (w["v(tqb)"] - w["v(tq)"])
    t_flip = first_crossing(t, d, 0.0, False, t0)
    if not np.isfinite(t_bl):
        t_bl = t_flip  # the bitline never settled within 10 % of VDD of its level: all of it counts as tau_BL
    if not np.isfinite(t_flip):
        tau_bl = max(0.0, t_bl - t_wl) if np.isfinite(t_bl) else float("nan")
        return WriteTiming(t_wl - t0, tau_bl, float("inf"), False)
    t_bl = min(t_bl, t_flip)  # a cell that flips before its bitline settles: tau_BL ends at the flip
    return WriteTiming(t_wl - t0, max(0.0, t_bl - t_wl), t_flip - max(t_wl, t_bl), True)
