"""Clearance between two placed groups of cells: the smallest shift that keeps the kit's spacing rules between
them, so the floorplan follows the cells' drawn edges (shapes drawn across a prBoundary, wells, ties) instead of
numbers carried in the tiler. The kit deck itself checks the finished block (ipmarg/tile/signoff.py); this is the
subset of its rules that decides how close two different cells may sit.

Shapes of the two groups that the tiler joins on purpose (the same-named pins on the same layer, e.g. BL/BLB on
Metal2 running from the array into the precharge) may touch; everything else of different cells is kept apart.
"""
from __future__ import annotations

import klayout.db as kdb

from .lib import dbu

# same-layer minimum space (um) and whether overlapping is harmless (implants merge)
SAME = {
    "Activ": (0.21, False), "GatPoly": (0.18, False), "Cont": (0.18, False), "Metal1": (0.18, False),
    "Metal2": (0.21, False), "Metal3": (0.21, False), "Metal4": (0.21, False), "Metal5": (0.21, False),
    "Via1": (0.23, False), "Via2": (0.23, False), "Via3": (0.23, False), "Via4": (0.23, False),  # Magic: see access
    "NWell": (0.62, False), "pSD": (0.31, True), "MIM": (0.60, False), "TopMetal1": (1.64, False),
    "TopVia1": (0.42, False), "Vmim": (0.42, False),
}
WIDE_EXTRA = 0.03           # Mn.e: 0.24 next to a line wider than 0.39 um (applied to Metal2..Metal5 always)
# cross-layer separations (um): (layer in one group, derived layer in the other group)
CROSS = [
    ("NWell", "nplus", 0.31),       # NW.d: NWell to N+ Activ outside it
    ("NWell", "ptie", 0.24),        # NW.f: NWell to a P+ substrate tie
    ("pSD", "nplus", 0.18),         # pSD.d
    ("GatPoly", "Activ", 0.07),     # Gat.d
    ("TopMetal1", "MIM", 0.60),     # MIM.e
]


def derived(regs: dict) -> dict:
    """Add the derived layers the cross rules use: nplus (Activ outside NWell and pSD), ptie (P+ Activ outside
    NWell)."""
    act = regs.get("Activ", kdb.Region())
    nw = regs.get("NWell", kdb.Region())
    psd = regs.get("pSD", kdb.Region())
    out = dict(regs)
    out["nplus"] = (act - nw) - psd
    out["ptie"] = (act & psd) - nw
    return out


class Group:
    """Per-layer merged regions (dbu) of a set of placed cells, with the joinable shapes marked."""

    def __init__(self, regs: dict, joins: dict | None = None):
        self.regs = derived({k: v.merged() for k, v in regs.items() if not v.is_empty()})
        # joins: layer -> {pin name: Region of that pin's shapes}; shapes interacting with them may touch the
        # other group's shapes of the same name
        self.joins = joins or {}

    def moved(self, dx: int, dy: int) -> "Group":
        t = kdb.Trans(dx, dy)
        return Group.__new_from(self, t)

    @staticmethod
    def __new_from(g: "Group", t: kdb.Trans) -> "Group":
        n = Group.__new__(Group)
        n.regs = {k: v.transformed(t) for k, v in g.regs.items()}
        n.joins = {l: {nm: r.transformed(t) for nm, r in d.items()} for l, d in g.joins.items()}
        return n

    def split(self, layer: str) -> tuple[kdb.Region, dict]:
        """(shapes not joinable, {name: joinable shapes}) of layer."""
        reg = self.regs.get(layer, kdb.Region())
        named = {}
        rest = reg.dup()
        for name, pins in self.joins.get(layer, {}).items():
            part = reg.interacting(pins)
            if not part.is_empty():
                named[name] = part
                rest -= part
        return rest, named


def _close(a: kdb.Region, b: kdb.Region, d_um: float, overlap_ok: bool = False) -> bool:
    """True if a and b are closer than d_um; touching or overlapping counts unless overlap_ok (they merge)."""
    if a.is_empty() or b.is_empty():
        return False
    if not a.interacting(b).is_empty():
        if not overlap_ok:
            return True
        # merged implants: only the parts that do not touch must keep the space
        b = b - b.interacting(a)
        if b.is_empty():
            return False
    return not a.separation_check(b, dbu(d_um)).is_empty()


NW_APART = 1.80             # NW.b1: PWell between NWells of different nets


def conflicts(a: Group, b: Group, wells_apart: bool = False) -> list[str]:
    """Rules the two groups break against each other as placed. wells_apart: their NWells are different nets as
    the cells stand (the tile's wiring alone joins them, e.g. two supply wells): NW.b1 instead of NW.b."""
    out = []
    if wells_apart and _close(a.regs.get("NWell", kdb.Region()), b.regs.get("NWell", kdb.Region()), NW_APART):
        out.append("NWell (NW.b1)")
    for layer, (d, overlap_ok) in SAME.items():
        if layer.startswith("Metal") and layer != "Metal1":
            d += WIDE_EXTRA
        ra, na = a.split(layer)
        rb, nb = b.split(layer)
        pairs = [(ra, b.regs.get(layer, kdb.Region()))]
        for name, part in na.items():
            pairs.append((part, rb))
            pairs += [(part, opart) for other, opart in nb.items() if other != name]
        if any(_close(x, y, d, overlap_ok) for x, y in pairs):
            out.append(layer)
    for la, lb, d in CROSS:
        if any(_close(g1.regs.get(la, kdb.Region()), g2.regs.get(lb, kdb.Region()), d) for g1, g2 in ((a, b), (b, a))):
            out.append(f"{la}/{lb}")
    return out


def min_shift(a: Group, b: Group, axis: str, start_um: float = 0.0, stop_um: float = 5.0, step_um: float = 0.005,
              sign: int = 1, wells_apart: bool = False) -> float:
    """Smallest shift s >= start_um (um) of group b along sign * axis that leaves no conflict with a."""
    s = dbu(start_um)
    stop = dbu(start_um + stop_um)
    step = max(1, dbu(step_um))
    coarse = max(step, dbu(0.05))
    # coarse scan then refine: conflicts only fall off with distance for these rules
    while s <= stop:
        bb = b.moved(sign * s, 0) if axis == "x" else b.moved(0, sign * s)
        if not conflicts(a, bb, wells_apart):
            break
        s += coarse
    else:
        raise ValueError(f"no clearance within {stop_um} um")
    if s == dbu(start_um):
        return round(s * 0.001, 4)
    lo = s - coarse
    while lo + step <= s - step:
        mid = lo + ((s - lo) // (2 * step)) * step
        if mid <= lo:
            break
        bb = b.moved(sign * mid, 0) if axis == "x" else b.moved(0, sign * mid)
        if conflicts(a, bb, wells_apart):
            lo = mid
        else:
            s = mid
    return round(s * 0.001, 4)
