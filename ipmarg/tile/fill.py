"""Fill of the finished block, so that the kit's density rules hold on the block alone (density.drc: global
Activ 35..55 %, GatPoly >= 15 %, Metal1..Metal5 35..60 %, TopMetal1/2 25..70 % of the block's prBoundary).

Why not only the kit's filler: its scripts fill inside a seal ring (EdgeSeal holes) -- a block has none -- and the
filler datatypes need 1 um wide shapes 0.42 um from any metal (MFil.a1/c), AFil 1.1 um from poly: in an SRAM
block that reaches about 30 % Metal1-3 and 28 % Activ at most (measured on the drawn 16x16). So the gaps get
dummies on the drawing datatypes instead, at the drawing rules (Metal1 0.18 / Metal2-5 0.24 um space, Activ 0.21
um from Activ, 0.31 from NWell, 0.18 from pSD, clear of poly and contacts), cut into islands of at most FILL_TILE
um, each floating (never touching a net). TopMetal1/2, which have room, get filler-datatype blocks at their own
rules (TM1Fil/TM2Fil: 5 um wide, 3 um apart). Kept free: the columns over the block's power pins on the layer
above them (the digital flow straps there) and a margin along the pin edge.

The fill lives in its own cell `<block>_fill` placed in the top: DRC and LVS see it (LVS proves it shorts
nothing); the R+C extraction leaves it out (floating islands would be capacitor-only nodes in the netlist).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from .lib import dbu, region

FILL_TILE = 2.0       # um: dummies are cut into islands no larger than this (no large floating plates)
# layer -> (space to existing shapes, space between dummies, minimum width, minimum area um2, datatype layer name)
METAL_RULES = {
    "Metal1": (0.23, 0.24, 0.16, 0.09),      # 0.22 (M1.e) next to a dummy wider than 0.3 um
    "Metal2": (0.24, 0.24, 0.20, 0.144),
    "Metal3": (0.24, 0.24, 0.20, 0.144),
    "Metal4": (0.24, 0.24, 0.20, 0.144),
    "Metal5": (0.24, 0.24, 0.20, 0.144),
}
TOP_FILL = {  # filler datatype blocks: (layer, filler layer/datatype, size, space)
    "TopMetal1": ((126, 22), 5.0, 3.0),
    "TopMetal2": ((134, 22), 5.0, 3.0),
}


def _grid_cut(reg: kdb.Region, box: kdb.Box, pitch: float, gap: float) -> kdb.Region:
    """reg cut by a grid of lines `gap` wide every `pitch` um (islands of at most pitch - gap)."""
    lines = kdb.Region()
    p, g = dbu(pitch), dbu(gap)
    x = box.left
    while x < box.right:
        lines.insert(kdb.Box(x, box.bottom, x + g, box.top))
        x += p
    y = box.bottom
    while y < box.top:
        lines.insert(kdb.Box(box.left, y, box.right, y + g))
        y += p
    return reg - lines


def _clean(reg: kdb.Region, min_w: float, min_area: float) -> kdb.Region:
    h = dbu(lu.snap(min_w / 2 + 0.0049))        # on the 5 nm grid: drops parts up to min_w wide
    reg = reg.sized(-h).sized(h).merged()            # opening: no part narrower than min_w
    return reg.with_area(int(min_area / 1e-6) + 1, None, False)


def _metal(regs: dict, layer: str, area: kdb.Region, keep_out: kdb.Region, box: kdb.Box,
           have: float, total: float) -> kdb.Region:
    """Dummies of `layer` in its free space, as rectangles only (no notch, no odd shape): the free space cut into
    horizontal slabs (trapezoid decomposition of Manhattan shapes), each slab shrunk by half the space all round
    (so neighbouring slabs keep the space), cut every FILL_TILE um, pieces under the width or area rule dropped.
    Where the layer would pass MAX_DENSITY the islands shrink until it lands between its limits.
    have / total: drawn area of the layer / block area (um2)."""
    space, gap, min_w, min_area = METAL_RULES[layer]
    free = area - regs[layer].sized(dbu(space)) - keep_out
    return _rect_fill(free, box, gap, min_w, min_area, have, total, MAX_DENSITY[layer])


def _rect_fill(free: kdb.Region, box: kdb.Box, gap: float, min_w: float, min_area: float, have: float,
               total: float, max_density: float) -> kdb.Region:
    """The free space cut into islands (a FILL_TILE grid of `gap` lanes), opened to the minimum width, its notches
    cut out (a notch narrower than the space is removed with its surroundings until none is left), pieces under
    the area rule dropped. Where the layer would pass max_density the lanes widen until it lands below it."""
    best = kdb.Region()
    for lane in (gap, gap + 0.2, gap + 0.4, gap + 0.7, gap + 1.0):
        pieces = _clean(_grid_cut(_clean(free, min_w, min_area), box, FILL_TILE, lane), min_w, min_area)
        pieces = _no_notches(pieces, gap, min_w, min_area)
        best = pieces
        if (have + pieces.area() * 1e-6) / total <= max_density:
            break
    return best


def _no_notches(pieces: kdb.Region, space: float, min_w: float, min_area: float) -> kdb.Region:
    """Cut out every notch narrower than the space and every neck narrower than the width (two pieces touching
    at a corner), with their surroundings, until none is left."""
    for _ in range(6):
        bad = pieces.space_check(dbu(space)) + pieces.width_check(dbu(min_w))
        if bad.is_empty():
            break
        cut = kdb.Region()
        g = dbu(0.005)
        for poly in bad.polygons(g).each():      # the notch's bounding box, out to the grid: cuts stay Manhattan
            b = poly.bbox()
            cut.insert(kdb.Box((b.left // g) * g, (b.bottom // g) * g, -((-b.right) // g) * g, -((-b.top) // g) * g))
        cut = cut.sized(dbu(space / 2))
        pieces = _clean(pieces - cut, min_w, min_area)
    return pieces


SIDES = (1.76, 1.0, 0.6, 0.4, 0.3)
MAX_DENSITY = {"Metal1": 0.55, "Metal2": 0.55, "Metal3": 0.55, "Metal4": 0.55, "Metal5": 0.55, "Activ": 0.42}


def _fit_squares(room: kdb.Region, box: kdb.Box, side: float, pitch: float) -> kdb.Region:
    """Squares of `side` on a `pitch` grid (from the block's corner) that lie wholly inside room."""
    a, p = dbu(side), dbu(pitch)
    fits = room.sized(-(a // 2))            # where a square's centre may be
    if fits.is_empty():
        return kdb.Region()
    bb = fits.bbox()
    squares = kdb.Region()
    y = box.bottom + ((bb.bottom - box.bottom) // p) * p
    while y <= bb.top:
        x = box.left + ((bb.left - box.left) // p) * p
        while x <= bb.right:
            squares.insert(kdb.Box(x - a // 2, y - a // 2, x - a // 2 + a, y - a // 2 + a))
            x += p
        y += p
    return squares.inside(room)


def _activ(regs: dict, area: kdb.Region, keep_out: kdb.Region, box: kdb.Box, total: float) -> kdb.Region:
    """Floating N+ dummies in the substrate (rectangles, 0.3 um wide and 0.122 um2 at least, Act.a/d): 0.21 um
    from Activ (Act.b), 0.31 from NWell (NW.d), 0.18 from pSD (pSD.d), 0.07 from poly (Gat.d), 0.14 from contacts
    (Cnt.e)."""
    free = (area - regs["Activ"].sized(dbu(0.21)) - regs["NWell"].sized(dbu(0.31)) - regs["pSD"].sized(dbu(0.18))
            - regs["GatPoly"].sized(dbu(0.07)) - regs["Cont"].sized(dbu(0.14)) - keep_out)
    have = (regs["Activ"] & area).area() * 1e-6
    return _rect_fill(free, box, 0.21, 0.30, 0.122, have, total, MAX_DENSITY["Activ"])


def _poly(regs: dict, area: kdb.Region, keep_out: kdb.Region, box: kdb.Box, dummy_activ: kdb.Region,
          have: float, total: float) -> kdb.Region:
    """Floating poly dummies (squares, 0.4 um and up) off every Activ (never a gate: 0.1 um from Activ and the
    Activ dummies), 0.18 um from poly (Gat.b; 0.25 kept), 0.15 from contacts, until GatPoly reaches POLY_TARGET."""
    need = POLY_TARGET * total - have
    if need <= 0:
        return kdb.Region()
    free = (area - regs["GatPoly"].sized(dbu(0.25)) - (regs["Activ"] + dummy_activ).sized(dbu(0.10))
            - regs["Cont"].sized(dbu(0.15)) - keep_out)
    placed = kdb.Region()
    got = 0.0
    for a in (1.0, 0.6, 0.4, 0.3):
        for poly in _fit_squares(free - placed.sized(dbu(0.25)), box, a, a + 0.25).each():
            if got >= need:
                return placed
            placed.insert(poly)
            got += poly.area() * 1e-6
    return placed


POLY_TARGET = 0.19


def _top_metal(regs: dict, layer: str, area: kdb.Region, keep_out: kdb.Region, box: kdb.Box) -> kdb.Region:
    """Filler-datatype blocks (TMnFil: 5..10 um wide, 3 um apart and from TopMetal): the free space cut every
    TM_TILE um by 3 um lanes, pieces narrower than 5 um dropped."""
    _, size, space = TOP_FILL[layer]
    free = area - regs.get(layer, kdb.Region()).sized(dbu(space)) - keep_out
    pieces = _grid_cut(free, box, TM_TILE, space)
    h = dbu(size / 2) + 1
    return pieces.sized(-h).sized(h).merged()


TM_TILE = 13.0


def density(ly: kdb.Layout, top: kdb.Cell, box: tuple) -> dict:
    """Each density layer's share of the block's prBoundary (drawing + filler datatypes), in %."""
    b = kdb.Region(lu.box(*box))
    area = b.area()
    out = {}
    for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        reg = kdb.Region()
        for dt in (0, 22):
            l, _ = lu.LAYERS.get(name, (134, 0)) if name != "TopMetal2" else (134, 0)
            li = ly.find_layer(l, dt)
            if li is not None:
                reg.insert(kdb.Region(top.begin_shapes_rec(li)))
        out[name] = round(100.0 * (reg.merged() & b).area() / area, 2)
    return out


def fill(blk) -> dict:
    """Draw the fill cell of the block; returns the densities after fill (%)."""
    ly, top = blk.ly, blk.top
    box = lu.box(*blk.boundary)
    area = kdb.Region(box)
    names = ("Activ", "NWell", "pSD", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
             "TopMetal1")
    regs = {n: region(ly, top, n) for n in names}
    regs["TopMetal2"] = kdb.Region()
    # keep-outs: a margin inside the block's edge (the neighbours' own spacing), the pins' layer-above columns
    edge = area - kdb.Region(box.enlarged(-dbu(0.3), -dbu(0.3)))
    pins = _pin_regions(ly, top)
    cell = ly.create_cell(f"{top.name}_fill")
    total = area.area() * 1e-6
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        keep = edge + _above(pins, layer, 1.0)
        have = (regs[layer] & area).area() * 1e-6
        cell.shapes(lu.layer(ly, layer)).insert(_metal(regs, layer, area, keep, box, have, total))
    # poly first (it is the tighter limit: GatPoly >= 15 % against Activ >= 35 %), then Activ clear of it
    have = (regs["GatPoly"] & area).area() * 1e-6
    poly = _poly(regs, area, edge, box, kdb.Region(), have, total)
    cell.shapes(lu.layer(ly, "GatPoly")).insert(poly)
    regs["GatPoly"] = regs["GatPoly"] + poly
    act = _activ(regs, area, edge, box, total)
    cell.shapes(lu.layer(ly, "Activ")).insert(act)
    for layer, ((l, d), _, _) in TOP_FILL.items():
        keep = (area - kdb.Region(box.enlarged(-dbu(1.5), -dbu(1.5)))) + _above(pins, layer, 2.0)
        cell.shapes(ly.layer(l, d)).insert(_top_metal(regs, layer, area, keep, box))
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    blk.fill_cell = cell
    blk.density = density(ly, top, blk.boundary)
    return blk.density


ABOVE = {"Metal1": None, "Metal2": "Metal1", "Metal3": "Metal2", "Metal4": "Metal3", "Metal5": "Metal4",
         "TopMetal1": "Metal5", "TopMetal2": "TopMetal1"}


def _pin_regions(ly, top) -> dict:
    out = {}
    for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        li = ly.find_layer(*lu.LAYERS[m + ".pin"])
        out[m] = kdb.Region(top.shapes(li)) if li is not None else kdb.Region()
    return out


def _above(pins: dict, layer: str, margin: float) -> kdb.Region:
    """The footprint of the pins one layer below `layer`, grown by margin: where the flow drops its vias."""
    below = ABOVE.get(layer)
    if below is None:
        return kdb.Region()
    return pins.get(below, kdb.Region()).sized(dbu(margin))
