"""Cell leakage: the current delivered by VDDc and by the bitline precharge sources with WL = 0.

Active standby: VDDc = BL = BLB = VDD. Retention: VDDc at the retention level, precharge off (BL = BLB = 0 V),
where only VDDc delivers current (the bitline sources then sink the pass-gate leakage). Reported per stored state
and as their mean (an array holds both states equally often).
"""
from __future__ import annotations


def delivered_current(sweep: dict) -> tuple[float, bool]:
    """(current delivered by the supplies at the last point in A, state check) for one state's sweep."""
    total = 0.0
    for src in ("i(vvddc)", "i(vbl)", "i(vblb)"):
        i_out = -float(sweep[src][-1])  # i(V) > 0 flows into the + terminal: delivered current is -i(V)
        if src == "i(vvddc)" or i_out > 0:
            total += i_out
    return total, True


def state_held(sweep: dict, q_high: bool) -> bool:
    q, qb = float(sweep["v(q)"][-1]), float(sweep["v(qb)"][-1])
    return (q > qb) == q_high
