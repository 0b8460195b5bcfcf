"""Drawing on the block's top cell (um coordinates, 5 nm grid): wires, via stacks, pins and net labels.

A via stack from Metal<a> to Metal<b> puts each via with its landings sized by layout_util.via_pad (enclosure, end
cap, area); wires are plain rectangles. Pins are pin-datatype shapes with their text (block ports); net labels are
texts only (Magic names the net after them, they do not become ports).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..layout_util import R

ORDER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


class Canvas:
    """Shapes drawn on one cell of a Layout (merged per layer when flushed)."""

    def __init__(self, ly: kdb.Layout, cell: kdb.Cell):
        self.ly = ly
        self.cell = cell
        self.s = lu.Shapes()

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if abs(x1 - x0) < 1e-6 or abs(y1 - y0) < 1e-6:
            return
        self.s.rect(layer, x0, y0, x1, y1)

    def hwire(self, layer: str, x0: float, x1: float, y: float, w: float = R.mx_w) -> None:
        self.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)

    def vwire(self, layer: str, x: float, y0: float, y1: float, w: float = R.mx_w) -> None:
        self.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))

    def via(self, upper: str, x: float, y: float, below_along_x: bool = False, above_along_x: bool = False,
            pad_below: bool = True, pad_above: bool = True) -> None:
        lu.via_pad(self.s, x, y, upper, below_along_x=below_along_x, above_along_x=above_along_x,
                   pad_below=pad_below, pad_above=pad_above)

    def stack(self, lower: str, upper: str, x: float, y: float, along_x: bool = False,
              pad_lower: bool = True, pad_upper: bool = True, pad_w: float | None = None) -> None:
        """Vias from `lower` up to `upper` at (x, y), with landings on every metal in between; pad_lower/pad_upper
        False leave the end landings to wires the caller draws. pad_w: square landings of this size on the
        intermediate metals (area rule) instead of the minimal ones."""
        i0, i1 = ORDER.index(lower), ORDER.index(upper)
        for i in range(i0 + 1, i1 + 1):
            up = ORDER[i]
            self.via(up, x, y, below_along_x=along_x, above_along_x=along_x,
                     pad_below=pad_lower if i == i0 + 1 else pad_w is None,
                     pad_above=pad_upper if i == i1 else pad_w is None)
            if pad_w is not None and i < i1:
                self.rect(up, x - pad_w / 2, y - pad_w / 2, x + pad_w / 2, y + pad_w / 2)

    def pin(self, layer: str, name: str, x0: float, y0: float, x1: float, y1: float, draw: bool = True) -> None:
        lu.pin(self.s, layer, name, x0, y0, x1, y1, draw_metal=draw)

    def label(self, layer: str, name: str, x: float, y: float) -> None:
        self.s.text(layer + ".text", name, x, y)

    def flush(self) -> None:
        self.s.insert(self.ly, self.cell)
        self.s = lu.Shapes()
