"""Tile adapters: what the block adds inside its copy of a leaf cell so the tile can reach the cell's pins.

Each adapter is data: (pin, its layer) -> the layer the tile routes it on, optionally as a bar across the cell's
full width (a row-wide line that the mirrored neighbours continue, like the Metal3 control bars the column cells
already have). The via stacks are found by ipmarg/tile/access.py against the cell's own shapes and its mirrored
neighbours', drawn once into a wrapper cell `<cell>_t`, and become new pins of that wrapper. A pin that its cell
already offers on the routing layer needs no adapter, so a cell redrawn with tile pins simply skips it.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import layout_util as lu
from . import access
from .lib import Leaf, Lib, Pin, dbu, leaf_regions, mirrored_neighbours, um, wrap

STACK_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "Via1", "Via2", "Via3", "Via4",
                "TopMetal1", "MIM")


@dataclass(frozen=True)
class Access:
    pin: str
    layer: str            # the pin's layer in the leaf
    to: str               # routing layer
    name: str = ""        # the new pin's name (default: the pin's)
    bar: float = 0.0      # > 0: a full-width horizontal bar of this width on `to`
    vbar: float = 0.0     # > 0: a full-height vertical bar of this width on `to`
    dirs: str = "nsew"
    reach: float = 2.5    # how far from the pin the stack may sit (along straight lines on the pin's layer)
    along: str | None = None   # "x"/"y": the top landing's orientation (a vertical route leaves along "y")
    beyond: float = 0.0   # how far beyond the cell's top and bottom edges the stack may reach (a pin on an edge
                          # the next row keeps its clearance from: the clearance is computed after the stacks)

    @property
    def out(self) -> str:
        return self.name or self.pin


CHAIN = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def connected(regs: dict, layer: str, box: tuple) -> dict:
    """The shapes of the pin's net on Metal1..Metal5 and their vias (flood fill through the vias; the front end,
    where a net continues through a transistor's diffusion, is not followed)."""
    net = {l: kdb.Region() for l in CHAIN}
    net[layer] = regs[layer].interacting(kdb.Region(lu.box(*box)))
    while True:
        grown = False
        for i, l in enumerate(CHAIN):
            nbrs = [CHAIN[j] for j in (i - 1, i + 1) if 0 <= j < len(CHAIN)]
            for n in nbrs:
                add = regs.get(l, kdb.Region()).interacting(net[n]) - net[l]
                if not add.is_empty():
                    net[l] = (net[l] + add).merged()
                    grown = True
        if not grown:
            return net


def adapt(lib: Lib, leaf: Leaf, specs: list[Access], axis: str | None, extra: dict | None = None) -> Leaf:
    """The wrapper `<leaf>_t` with every access in specs drawn (each later stack sees the earlier ones as
    obstacles). extra: layer -> list of (x0, y0, x1, y1) um the tile draws into the wrapper as they are (e.g. a
    pin bar extended to the full width) before the searches."""
    todo = [a for a in specs if not leaf.has_pin(a.out, a.to)]
    if not todo and not extra:
        return leaf
    new, cell = wrap(lib, leaf, leaf.key + "_t")
    regs = leaf_regions(lib.ly, leaf.cell, STACK_LAYERS)
    drawn = {l: kdb.Region() for l in STACK_LAYERS}
    for layer, boxes in (extra or {}).items():
        for b in boxes:
            drawn[layer].insert(lu.box(*b))
    x0, y0, x1, y1 = leaf.box
    for a in todo:
        cur = {l: (regs[l] + drawn[l]).merged() for l in STACK_LAYERS}
        nb = mirrored_neighbours(cur, leaf.box, axis)
        pins = [p for p in leaf.pins if p.name == a.pin and p.layer == a.layer]
        if not pins:
            continue
        p = pins[0]
        net = connected(cur, a.layer, p.box)
        own = net[a.layer]
        # a neighbour's shapes that touch this net across the shared edge are this net too (a tie on the edge)
        obst = {l: ((cur[l] - net.get(l, kdb.Region())) + (nb[l] - nb[l].interacting(net.get(l, kdb.Region()))))
                .merged() for l in STACK_LAYERS}
        for l in STACK_LAYERS:       # vias keep their space within a net too (only an exact overlap is harmless)
            if l.startswith("Via"):
                obst[l] = (cur[l] + nb[l]).merged()
        bar = (x0, x1, a.bar) if a.bar else None
        keep = leaf.box
        # the mirrored neighbours draw the mirror image of this stack: it must coincide with it (a stack on the
        # shared edge) or keep clear of it
        mirrors = ()
        if axis == "y":
            mirrors = (kdb.Trans(kdb.Trans.M0, 0, 2 * dbu(y0)), kdb.Trans(kdb.Trans.M0, 0, 2 * dbu(y1)))
            if any(p.box[1] - 1e-6 <= e <= p.box[3] + 1e-6 for e in (y0, y1)):
                keep = (x0, y0 - 0.5, x1, y1 + 0.5)     # a pin on the shared row edge: the stack may straddle it
        elif axis == "x":
            mirrors = (kdb.Trans(kdb.Trans.M90, 2 * dbu(x0), 0), kdb.Trans(kdb.Trans.M90, 2 * dbu(x1), 0))
            if any(p.box[0] - 1e-6 <= e <= p.box[2] + 1e-6 for e in (x0, x1)):
                keep = (x0 - 0.5, y0, x1 + 0.5, y1)     # a pin on the shared column edge: the stack may straddle it
        if a.beyond:
            keep = (keep[0], keep[1] - a.beyond, keep[2], keep[3] + a.beyond)
        st = access.find_stack(obst, a.layer, p.box, a.to, own=own, keep_in=keep, dirs=a.dirs, bar=bar,
                               max_dist=a.reach, top_along=a.along,
                               vbar=(y0, y1, a.vbar) if a.vbar else None, mirrors=mirrors, net=net)
        for layer, reg in st.shapes.items():
            drawn[layer].insert(reg)
            drawn[layer].merge()
        top = st.shapes[a.to].bbox()
        new.pins.append(Pin(a.out, a.to, (um(top.left), um(top.bottom), um(top.right), um(top.top))))
    li = {l: lib.layer(l) for l in STACK_LAYERS}
    for layer, reg in drawn.items():
        if not reg.is_empty():
            cell.shapes(li[layer]).insert(reg.merged())
    return new
