"""The block's own wiring between placed cells: power spines and rails, the sense-enable and precharge lines from the
replica column, the header's supplies, pins and net labels. Every wire is checked against what is drawn
(ipmarg/tile/space.py) as it is drawn; the kit deck checks the whole block afterwards.

Layers: Metal3 horizontal (row bars), Metal4 vertical (spines, long verticals), Metal5 horizontal (stripes, bars).
"""
from __future__ import annotations

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from .space import Space

SPINE_W = 0.6
M4_W = 0.2


def drop(sp: Space, lower: str, upper: str, x: float, y: float, along_x: bool = True, touch=None,
         what: str = "", upper_along_x: bool | None = None) -> None:
    """An explicit via stack lower -> upper at (x, y) with minimal landings (end caps along x by default), every
    landing checked."""
    import klayout.db as kdb
    from . import access
    order = access.METALS
    x, y = lu.snap(x), lu.snap(y)        # on the grid first: the via and its landings stay concentric
    i0, i1 = order.index(lower), order.index(upper)
    shapes = {}
    for i in range(i0, i1 + 1):
        m = order[i]
        ax = along_x if (i < i1 or upper_along_x is None) else upper_along_x
        land = access._landing(m, x, y, ax, grow_area=(i not in (i0, i1)))
        shapes[m] = land
        if i < i1:
            shapes[access.VIA_UP[m]] = kdb.Region(lu.cbox(x, y, R.via))
    t = list(touch or []) + [(lower, (x - 0.01, y - 0.01, x + 0.01, y + 0.01))]
    for layer, reg in shapes.items():
        bad = sp.check(layer, reg, t + [(upper, (x - 0.01, y - 0.01, x + 0.01, y + 0.01))])
        if bad:
            raise IpmargError(f"tile stack {what} {lower}->{upper} at ({x:.3f}, {y:.3f}): {layer} {bad[0]}")
    for layer, reg in shapes.items():
        sp.add(layer, reg)


def vline(sp: Space, layer: str, x: float, y0: float, y1: float, w: float = M4_W, touch=None, what="") -> None:
    sp.wire(layer, (x - w / 2, min(y0, y1), x + w / 2, max(y0, y1)), touch, what)


def hline(sp: Space, layer: str, y: float, x0: float, x1: float, w: float = M4_W, touch=None, what="") -> None:
    sp.wire(layer, (min(x0, x1), y - w / 2, max(x0, x1), y + w / 2), touch, what)


def pt(layer: str, x: float, y: float):
    """A touch point (the net at (x, y) on layer)."""
    return (layer, (x - 0.005, y - 0.005, x + 0.005, y + 0.005))


def to_hbar(sp: Space, pin_layer: str, pin_box: tuple, bar_layer: str, bar_y: float, bar_end: float,
            bar_w: float, what: str, x_hint: float | None = None, dirs: str = "nsew",
            lane: tuple | None = None) -> float:
    """Join a cell pin to a horizontal bar (a row's Metal3 or Metal5 line ending at x = bar_end): a via stack from
    the pin up to Metal4, a Metal4 vertical to the bar's height, the bar extended to meet it, and the via between.
    Returns the Metal4 vertical's x. A Metal3 bar is first tried directly: a stack to Metal3 landing at the
    bar's height (a pin that spans it), the bar extended onto the landing."""
    if bar_layer == "Metal3" and pin_layer in ("Metal1", "Metal2") and pin_box[1] - 0.3 <= bar_y <= pin_box[3] + 0.3:
        try:
            st = sp.stack(pin_layer, pin_box, "Metal3", dirs=dirs, target_y=bar_y, dry=True)
        except IpmargError:
            st = None
        if st is not None and abs(st.y - bar_y) < 1e-3:
            sp.commit(st)
            x0, x1 = (bar_end - 0.01, st.x) if bar_end < st.x else (st.x, bar_end + 0.01)
            hline(sp, "Metal3", bar_y, x0, x1, w=bar_w, touch=[pt("Metal3", bar_end - 0.02 if bar_end < st.x else
                                                                   bar_end + 0.02, bar_y), pt("Metal3", st.x, bar_y)],
                  what=what)
            return st.x
    st = sp.stack(pin_layer, pin_box, "Metal4", dirs=dirs)
    x = st.x
    y0 = st.y
    if abs(y0 - bar_y) < 0.6:
        # the landing sits at the bar's height: step aside on Metal4 so the bar's via keeps clear of the stack's
        step = 0.7 if bar_end > x else -0.7
        hline(sp, "Metal4", y0, x, x + step, touch=[pt("Metal4", x, y0)], what=what)
        x = lu.snap(x + step)
        y0 = y0
    x = m4_riser(sp, x, y0, bar_y, what, lane=lane)
    pad = 0.3
    mine = [pt("Metal4", x, bar_y)]
    if bar_end < x:
        hline(sp, bar_layer, bar_y, bar_end - 0.01, x + pad, w=bar_w,
              touch=[pt(bar_layer, bar_end - 0.02, bar_y)] + mine, what=what)
    else:
        hline(sp, bar_layer, bar_y, x - pad, bar_end + 0.01, w=bar_w,
              touch=[pt(bar_layer, bar_end + 0.02, bar_y)] + mine, what=what)
    if bar_layer == "Metal3":      # the landing on the bar lies along it, the riser's along the riser
        drop(sp, "Metal3", "Metal4", x, bar_y, along_x=True, upper_along_x=False, touch=mine, what=what)
    else:
        drop(sp, "Metal4", "Metal5", x, bar_y, along_x=False, upper_along_x=True, touch=mine, what=what)
    return x


def m4_riser(sp: Space, x: float, y0: float, y1: float, what: str, reach: float = 6.0, w: float = M4_W,
             lane: tuple | None = None) -> float:
    """A Metal4 vertical from the landing at (x, y0) to y1; where that track is taken (or, with lane = (x_lo,
    x_hi), always within that lane), the nearest free track and a jog to it at y0 (on Metal4, or on Metal5 where
    the jog would cross other Metal4). Returns the vertical's x."""
    touch = [pt("Metal4", x, y0)]
    if lane is None:
        try:
            vline(sp, "Metal4", x, y0, y1, w=w, touch=touch, what=what)
            return x
        except IpmargError:
            pass
    lo, hi = (y0, y1) if y0 < y1 else (y1, y0)
    best = None
    ranges = [(lane[1], lane[0])] if lane else [(x + 0.45, x + reach), (x - 0.45, x - reach)]
    for a, b in ranges:
        try:
            x2 = sp.free_x("Metal4", lo - 0.35 if y0 == lo else lo, hi + 0.35 if y0 == hi else hi, a, b, w=w,
                           touch=touch)
        except IpmargError:
            continue
        if best is None or abs(x2 - x) < abs(best - x):
            best = x2
    if best is None:
        raise IpmargError(f"tile route {what}: no free Metal4 track near x = {x:.3f} from y {y0:.3f} to {y1:.3f}")
    try:
        hline(sp, "Metal4", y0, min(x, best) - 0.1, max(x, best) + 0.1, touch=touch, what=what)
    except IpmargError:
        # the jog crosses other Metal4: make it on Metal5
        for xx in (x, best):
            vline(sp, "Metal4", xx, y0 - 0.2, y0 + 0.2, touch=[pt("Metal4", x, y0)] if xx == x else None, what=what)
            drop(sp, "Metal4", "Metal5", xx, y0, along_x=True, touch=[pt("Metal4", xx, y0)], what=what)
        hline(sp, "Metal5", y0, x, best, touch=[pt("Metal5", x, y0), pt("Metal5", best, y0)], what=what)
    vline(sp, "Metal4", best, y0, y1, w=w, touch=[pt("Metal4", best, y0)], what=what)
    return best


def rail_to_spine(sp: Space, layer: str, rail: tuple, x: float, spine_w: float, what: str) -> None:
    """A horizontal rail (its instance-0 pin box) extended on its own layer to a vertical Metal4 spine at x, and a
    via stack from it up to the spine, placed where it fits (ipmarg/tile/access.py) within the spine's width."""
    y, hw = (rail[1] + rail[3]) / 2, (rail[3] - rail[1]) / 2
    x0 = min(x - spine_w / 2, rail[0])
    x1 = max(x + spine_w / 2, rail[2]) if x > rail[2] else rail[0] + 0.01
    hline(sp, layer, y, x0 if x < rail[0] else rail[2] - 0.01, x1 if x < rail[0] else x + spine_w / 2,
          w=2 * hw, touch=[pt(layer, rail[0] + 0.05 if x < rail[0] else rail[2] - 0.05, y)], what=what)
    if layer == "Metal4":
        return
    seg = (x - spine_w / 2 + 0.1, y - hw, x + spine_w / 2 - 0.1, y + hw)
    keep = (x - spine_w / 2, y - 1.5, x + spine_w / 2, y + 1.5)
    sp.stack(layer, seg, "Metal4", dirs="ns", keep_in=keep, max_dist=0.6, target=("Metal4", (x - 0.01, y - 0.01,
                                                                                           x + 0.01, y + 0.01)))
