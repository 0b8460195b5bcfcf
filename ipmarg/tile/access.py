"""Pin access: a via stack from a leaf cell's pin up to a routing layer, placed where it fits.

Leaf cells were drawn as stand-alone cells, so some of their pins are inner Metal1/Metal2 shapes. `find_stack`
searches, along straight lines out of the pin (and on the pin itself), for the nearest point where a wire on the
pin's layer, the via landings on every metal up to the target layer and the vias keep the kit's width, space and
area rules against everything else drawn there (the cell, its mirrored neighbours, earlier stacks). The result is
drawn into the block's copy of the cell, so every instance (mirrored or not) gets the same access.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from .lib import dbu

DBU_UM = lu.DBU_UM

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIA_UP = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
WIDTH = {"Metal1": R.m1_w, "Metal2": R.mx_w, "Metal3": R.mx_w, "Metal4": R.mx_w, "Metal5": R.mx_w}
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24}   # next to a wide line
AREA = {"Metal1": R.m1_area, "Metal2": R.mx_area, "Metal3": R.mx_area, "Metal4": R.mx_area, "Metal5": R.mx_area}
VIA_SPACE = 0.23   # V1.b..V4.b is 0.22, but Magic's GDS input (cifin: grow 5, close 105 nm) merges two cuts
                   # exactly 0.22 apart into one contact: different nets would short in the extracted netlist
ENC_BELOW = {"Metal1": R.via_enc_below}   # Metal1 under Via1; Metal2..4 under their vias: 0.005
HALF = R.via / 2


def _enc(metal: str) -> float:
    return ENC_BELOW.get(metal, R.via_enc_above)


@dataclass
class Stack:
    x: float
    y: float
    shapes: dict         # layer -> Region (dbu) to draw
    top: str


WIDE = 0.39          # Mn.e: a line wider than this keeps 0.24 um (Metal1: 0.30 um keeps 0.22, M1.e)


def _violates(new: kdb.Region, obst: kdb.Region, space: float, layer: str = "") -> bool:
    """new touches obst or comes closer than `space`; on a metal, `space` is the wide-line space and the plain
    space (M1.b 0.18, Mn.b 0.21) holds where neither side is wide."""
    if new.is_empty() or obst.is_empty():
        return False
    if not new.interacting(obst).is_empty():
        return True
    if not layer.startswith("Metal") or layer not in PLAIN:
        return not new.separation_check(obst, dbu(space)).is_empty()
    plain = PLAIN[layer]
    if not new.separation_check(obst, dbu(plain)).is_empty():
        return True
    w = dbu((0.30 if layer == "Metal1" else WIDE) / 2)
    wide_new, wide_obst = new.sized(-w).sized(w), obst.sized(-w).sized(w)
    return (not wide_new.separation_check(obst, dbu(space)).is_empty()
            or not new.separation_check(wide_obst, dbu(space)).is_empty())


PLAIN = {"Metal1": R.m1_s, "Metal2": R.mx_s, "Metal3": R.mx_s, "Metal4": R.mx_s, "Metal5": R.mx_s}


def _area_ok(reg: kdb.Region, m: str) -> bool:
    return all(p.area() * 1e-6 >= AREA[m] - 1e-9 for p in reg.merged().each())


def _landing(m: str, x: float, y: float, along_x: bool, grow_area: bool = False) -> kdb.Region:
    """The landing of a via on metal m at (x, y): enclosure on two sides, end cap on the other two (along x or y);
    grown along that direction to the area rule when grow_area (a landing that is not part of a wire)."""
    a = max(R.via + 2 * _enc(m), WIDTH[m])
    b = R.via + 2 * R.via_endcap
    if grow_area and a * b < AREA[m]:
        b = lu.snap(AREA[m] / a + 0.005)
    wx, wy = (b, a) if along_x else (a, b)
    return kdb.Region(lu.cbox(x, y, wx, wy))


def _candidates(x0, y0, x1, y1, dirs, max_dist, step, target_y=None):
    """Points to try for a via on a shape spanning (x0, y0, x1, y1): on it, then along straight lines out of it,
    nearest first. Yields (cost, x, y, wire) with wire None (on the shape), 'v' or 'h'."""
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    out = [(0.0, cx, cy, None)]
    for k in range(1, int((x1 - x0) / step)):
        out.append((abs(x0 + k * step - cx) * 0.5, x0 + k * step, cy, None))
    for k in range(1, int((y1 - y0) / step)):
        out.append((abs(y0 + k * step - cy) * 0.5, cx, y0 + k * step, None))
    for k in range(1, int(max_dist / step) + 1):
        d = k * step
        if "n" in dirs:
            out.append((d, cx, y1 + d - HALF, "v"))
        if "s" in dirs:
            out.append((d, cx, y0 - d + HALF, "v"))
        if "e" in dirs:
            out.append((d, x1 + d - HALF, cy, "h"))
        if "w" in dirs:
            out.append((d, x0 - d + HALF, cy, "h"))
    if target_y is not None:          # a stack meant to land on a horizontal line: nearest to its height first
        out.sort(key=lambda c: (round(abs(c[2] - target_y), 3), c[0]))
    else:
        out.sort(key=lambda c: c[0])
    return out


def _mirror_bad(reg: kdb.Region, t: kdb.Trans, space: float, layer: str) -> bool:
    """The neighbour draws the mirror image of this shape: a via must coincide with its image or keep the via
    space; a metal may merge with its image (same net) but not leave a gap narrower than the space."""
    img = reg.transformed(t)
    if (img ^ reg).is_empty():
        return False
    if layer.startswith("Via"):
        return _violates(reg, img, space)
    return reg.interacting(img).is_empty() and _violates(reg, img, space)


@dataclass
class _Ctx:
    obst: dict
    keep: kdb.Region | None
    bar: tuple | None
    vbar: tuple | None
    max_dist: float
    step: float
    tries: int
    mirrors: tuple = ()       # transformations (dbu) of the cell's mirrored neighbours that share this pin's edge
    target_y: float | None = None
    first_layer: str = ""
    top_along: str | None = None   # "x" / "y": the top landing's orientation, fixed
    net: dict | None = None        # layer -> the pin net's shapes (Region, dbu): a landing must touch them or keep
                                   # the space (a gap narrower than the space within one net is a DRC error too)


def _notch(reg: kdb.Region, ctx: _Ctx, layer: str) -> bool:
    """reg leaves a gap narrower than the space to a shape of its own net (without touching it)."""
    own = (ctx.net or {}).get(layer)
    if own is None or own.is_empty() or not layer.startswith("Metal"):
        return False
    apart = own - own.interacting(reg)
    return not apart.is_empty() and not reg.separation_check(apart, dbu(PLAIN[layer])).is_empty()


def _bad(reg: kdb.Region, ctx: _Ctx, layer: str) -> bool:
    space = VIA_SPACE if layer.startswith("Via") else SPACE[layer]
    if layer.startswith("Via"):
        obst = ctx.obst.get(layer, kdb.Region())
        same = obst.interacting(reg)
        if not same.is_empty() and (same ^ reg).is_empty():
            return False if ctx.keep is None or (reg - ctx.keep).is_empty() else True
        if ctx.keep is not None and not (reg - ctx.keep).is_empty():
            return True
        return _violates(reg, obst, space, layer) or any(_mirror_bad(reg, t, space, layer) for t in ctx.mirrors)
    if ctx.keep is not None and not (reg - ctx.keep).is_empty():
        return True
    if any(_mirror_bad(reg, t, space, layer) for t in ctx.mirrors):
        return True
    return _violates(reg, ctx.obst.get(layer, kdb.Region()), space, layer)


def find_stack(obst: dict, pin_layer: str, pin_box: tuple, top: str, own: kdb.Region | None = None,
               dirs: str = "nsew", max_dist: float = 2.5, step: float = 0.01, keep_in: tuple | None = None,
               tries: int = 40, bar: tuple | None = None, vbar: tuple | None = None, mirrors: tuple = (),
               target_y: float | None = None, top_along: str | None = None, net: dict | None = None) -> Stack:
    """A way from pin (pin_layer, pin_box um) up to `top`: on each metal a straight wire from the previous via
    (or the pin) to the next via, nearest first, depth first over the first `tries` fits of each level.

    obst: layer -> Region (dbu) of everything drawn that is not this pin's net; own: the pin net's shapes on
    pin_layer (the wire may touch them); net: layer -> the net's shapes on every layer (landings keep the space to
    those they do not touch). dirs: the straight lines to search (n = +y, s = -y, e = +x, w = -x).
    keep_in: (x0, y0, x1, y1) every new shape stays inside. bar: (x0, x1, width) the top landing is a horizontal
    bar of that width from x0 to x1 (a row-wide line the cell's neighbours continue); vbar: (y0, y1, width) a
    vertical one. Returns the top landing's centre and all shapes."""
    if pin_layer == top:
        raise IpmargError(f"pin already on {top}")
    ctx = _Ctx(obst, kdb.Region(lu.box(*keep_in)) if keep_in else None, bar, vbar, max_dist, step, tries,
               tuple(mirrors), target_y, pin_layer, top_along, net)
    res = _level(ctx, pin_layer, pin_box, (own or kdb.Region()).merged(), top, dirs)
    if res is None:
        cx, cy = (pin_box[0] + pin_box[2]) / 2, (pin_box[1] + pin_box[3]) / 2
        raise IpmargError(f"no room for a via stack from the {pin_layer} pin at ({cx:.3f}, {cy:.3f}) up to {top}")
    x, y, shapes = res
    return Stack(x, y, shapes, top)


def _level(ctx: _Ctx, m, box, own, top, dirs):
    up = METALS[METALS.index(m) + 1]
    via = VIA_UP[m]
    pw = WIDTH[m]
    x0, y0, x1, y1 = box
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    found = 0
    first = ctx.target_y if m == ctx.first_layer else None
    for _, x, y, wire in _candidates(x0, y0, x1, y1, dirs, ctx.max_dist, ctx.step, first):
        x, y = lu.snap(x), lu.snap(y)
        for along_x in ((wire == "h", wire != "h") if wire else (False, True)):
            new = _landing(m, x, y, along_x)
            lb = new.bbox()
            # the wire is as wide as the landing across it: no notch between landing, wire and the pin
            if wire == "v":
                hw = max(pw, lb.width() * DBU_UM) / 2
                new.insert(lu.box(x - hw, min(y, cy), x + hw, max(y, cy)))
            elif wire == "h":
                hw = max(pw, lb.height() * DBU_UM) / 2
                new.insert(lu.box(min(x, cx), y - hw, max(x, cx), y + hw))
            new.merge()
            v = kdb.Region(lu.cbox(x, y, R.via))
            if _bad(new, ctx, m) or _bad(v, ctx, via):
                continue
            joined = (new + own).merged()
            if not _area_ok(joined.interacting(new), m):
                continue
            sp_m = SPACE[m] if m == "Metal1" else R.mx_s
            notch = joined.space_check(dbu(sp_m)).polygons(1)
            if not notch.interacting(new).is_empty():
                # a notch between the new landing and the net's own shapes: fill it (close the joined shape
                # by half the space), if the filled landing still keeps clear of everything else
                d = dbu(lu.snap(sp_m / 2 + 0.0049))
                filled = (joined.sized(d).sized(-d) - own).merged()
                filled = filled.interacting(new)
                if _bad(filled, ctx, m):
                    continue
                joined = (filled + own).merged()
                if not joined.space_check(dbu(sp_m)).polygons(1).interacting(filled).is_empty():
                    continue
                new = filled
            if _notch(new, ctx, m):
                continue
            last = up == top
            land = _landing(up, x, y, along_x, grow_area=True)
            if last and ctx.top_along is not None and not (ctx.bar or ctx.vbar):
                # the landing a route leaves along: lie along it (a vertical route: 0.2 um wide, tracks stay dense)
                land = _landing(up, x, y, ctx.top_along == "x", grow_area=True)
                if _bad(land, ctx, up) or _notch(land, ctx, up):
                    continue
            elif last and (ctx.bar or ctx.vbar):
                if ctx.bar:
                    bx0, bx1, bw = ctx.bar
                    land = kdb.Region(lu.box(bx0, y - bw / 2, bx1, y + bw / 2))
                else:
                    by0, by1, bw = ctx.vbar
                    land = kdb.Region(lu.box(x - bw / 2, by0, x + bw / 2, by1))
                land = (land + _landing(up, x, y, along_x)).merged()
                if _bad(land, ctx, up) or _notch(land, ctx, up):
                    continue
            elif _bad(land, ctx, up) or _notch(land, ctx, up):
                land = _landing(up, x, y, not along_x, grow_area=True)
                if _bad(land, ctx, up) or _notch(land, ctx, up):
                    continue
            found += 1
            shapes = {m: new, via: v}
            if last:
                shapes[up] = land
                return x, y, shapes
            sub = _level(ctx, up, (x - HALF, y - HALF, x + HALF, y + HALF), land, top, "nsew")
            if sub is not None:
                sx, sy, sshapes = sub
                sshapes.setdefault(up, kdb.Region()).insert(land)
                sshapes[up].merge()
                if _area_ok(sshapes[up], up):
                    for k, r in shapes.items():
                        sshapes.setdefault(k, kdb.Region()).insert(r)
                    return sx, sy, sshapes
            if found >= ctx.tries:
                return None
    return None
