"""The block's routing space: every drawn shape of the placed block (flattened, per layer) plus what the tile has
drawn since, so each new wire or via stack is placed against what is really there.

  Space.net(layer, box)               the shapes connected to a point (through Metal1..Metal5 and their vias)
  Space.stack(layer, box, top, ...)   a via stack from a pin up to `top` where it fits (ipmarg/tile/access.py)
  Space.wire(layer, box, touch=...)   a wire, checked: it may only touch the shapes of the net it joins
  Space.free_x / free_y               the nearest clear track for a straight wire
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from . import access
from .adapt import CHAIN, STACK_LAYERS, connected
from .draw import Canvas
from .lib import dbu, region, um

WINDOW = 5.0        # um around a pin that a stack search looks at


class Space:
    def __init__(self, cv: Canvas):
        self.cv = cv
        ly, top = cv.ly, cv.cell
        self.regs = {l: region(ly, top, l) for l in STACK_LAYERS}

    def add(self, layer: str, reg: kdb.Region) -> None:
        self.regs[layer] = (self.regs[layer] + reg).merged()
        for p in reg.each():
            b = p.bbox()
            if p.is_box():
                self.cv.rect(layer, um(b.left), um(b.bottom), um(b.right), um(b.top))
            else:
                self.cv.s.add(layer, p)

    def net(self, layer: str, box: tuple) -> dict:
        return connected(self.regs, layer, box)

    def _window(self, box: tuple, margin: float = WINDOW) -> kdb.Region:
        x0, y0, x1, y1 = box
        return kdb.Region(lu.box(x0 - margin, y0 - margin, x1 + margin, y1 + margin))

    def stack(self, layer: str, box: tuple, top: str, dirs: str = "nsew", bar: tuple | None = None,
              vbar: tuple | None = None, keep_in: tuple | None = None, max_dist: float = 2.5,
              net_box: tuple | None = None, target: tuple | None = None,
              target_y: float | None = None, dry: bool = False, top_along: str | None = None) -> access.Stack:
        """Draw a via stack from the pin at (layer, box) up to `top` where it fits; returns it. target: (layer,
        box) of the shape the stack lands on (a spine of the same net), which it may touch."""
        win = self._window(box, WINDOW + max_dist)
        local = {l: r & win for l, r in self.regs.items()}
        net = connected(local, layer, net_box or box)
        if target is not None:
            for l, r in connected(local, target[0], target[1]).items():
                net[l] = (net.get(l, kdb.Region()) + r).merged()
        obst = {l: (local[l] - net.get(l, kdb.Region())).merged() for l in STACK_LAYERS}
        for l in STACK_LAYERS:       # vias keep their space within a net too (only an exact overlap is harmless)
            if l.startswith("Via"):
                obst[l] = local[l].merged()
        st = access.find_stack(obst, layer, box, top, own=net[layer], dirs=dirs, bar=bar, vbar=vbar,
                               keep_in=keep_in, max_dist=max_dist, target_y=target_y, top_along=top_along,
                               net=net)
        if not dry:
            self.commit(st)
        return st

    def commit(self, st: access.Stack) -> None:
        for l, reg in st.shapes.items():
            self.add(l, reg)

    def check(self, layer: str, reg: kdb.Region, touch: tuple | list | None = None) -> list:
        """Conflicts of a new shape on `layer` with what is drawn, except the nets of the `touch` points
        ((layer, box) each: the pins this wire joins)."""
        win = self._window(_bbox_um(reg), 1.0)
        local = {l: r & win for l, r in self.regs.items()}
        own = {l: kdb.Region() for l in STACK_LAYERS}
        for tl, tb in (touch or []):
            for l, r in connected(local, tl, tb).items():
                own[l] = own[l] + r
        space = access.VIA_SPACE if layer.startswith("Via") else access.SPACE.get(layer, 0.21)
        if layer.startswith("Via"):
            # via spacing holds within a net too: only a via drawn exactly on an existing one is harmless
            obst = local[layer] - reg
        else:
            obst = (local[layer] - own.get(layer, kdb.Region())).merged()
        bad = []
        near = obst.interacting(reg.sized(dbu(space)))
        where = ""
        if not near.is_empty():
            b = near.bbox()
            where = f" at ({b.left * 1e-3:.3f}, {b.bottom * 1e-3:.3f} .. {b.right * 1e-3:.3f}, {b.top * 1e-3:.3f})"
        if not reg.interacting(obst).is_empty():
            bad.append("touches another net" + where)
        elif access._violates(reg, obst, space, layer):
            bad.append(f"closer than the space rule ({space} um next to a wide line) to another net" + where)
        return bad

    def wire(self, layer: str, box: tuple, touch: list | None = None, what: str = "") -> None:
        reg = kdb.Region(lu.box(*box))
        bad = self.check(layer, reg, touch)
        if bad:
            raise IpmargError(f"tile route {what or ''} on {layer} {tuple(round(v, 3) for v in box)}: {bad[0]}")
        self.add(layer, reg)

    def free_x(self, layer: str, y0: float, y1: float, x_from: float, x_to: float, w: float = 0.2,
               touch: list | None = None, step: float = 0.005) -> float:
        """The x nearest x_from (towards x_to) where a vertical wire of width w from y0 to y1 fits."""
        n = int(abs(x_to - x_from) / step) + 1
        sgn = 1 if x_to >= x_from else -1
        for k in range(n):
            x = lu.snap(x_from + sgn * k * step)
            if not self.check(layer, kdb.Region(lu.box(x - w / 2, y0, x + w / 2, y1)), touch):
                return x
        raise IpmargError(f"no free {layer} track for a vertical wire {y0:.2f}..{y1:.2f} between x {x_from:.2f} "
                          f"and {x_to:.2f}")

    def free_y(self, layer: str, x0: float, x1: float, y_from: float, y_to: float, w: float = 0.2,
               touch: list | None = None, step: float = 0.005) -> float:
        n = int(abs(y_to - y_from) / step) + 1
        sgn = 1 if y_to >= y_from else -1
        for k in range(n):
            y = lu.snap(y_from + sgn * k * step)
            if not self.check(layer, kdb.Region(lu.box(x0, y - w / 2, x1, y + w / 2)), touch):
                return y
        raise IpmargError(f"no free {layer} track for a horizontal wire {x0:.2f}..{x1:.2f} between y {y_from:.2f} "
                          f"and {y_to:.2f}")


def _bbox_um(reg: kdb.Region) -> tuple:
    b = reg.bbox()
    return (um(b.left), um(b.bottom), um(b.right), um(b.top))
