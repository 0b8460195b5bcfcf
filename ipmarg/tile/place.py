"""Placed rows and columns of leaf cells: a leaf repeated along x (a row of column cells, odd ones mirrored in X) or
along y (a column of row cells, odd ones mirrored in Y), and where each instance's pins land in the block."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import layout_util as lu
from .lib import Leaf, Pin, dbu


@dataclass
class Placed:
    """`n` instances of `leaf` from (x, y) along `axis` ("x", "y" or None for one instance), each on the leaf's
    prBoundary pitch; odd instances mirrored when `mirror`. (x, y) is where instance 0's prBoundary corner lands."""

    leaf: Leaf
    cell: kdb.Cell          # the cell holding the instances (placed in the top at (x, y))
    x: float
    y: float
    n: int = 1
    axis: str | None = None
    mirror: bool = True
    ny: int = 1             # rows of a 2-D array placed as one part (the bit array): its box only

    @property
    def pitch(self) -> float:
        return self.leaf.w if self.axis == "x" else self.leaf.h

    def box(self) -> tuple:
        w = self.leaf.w * (self.n if self.axis == "x" else 1)
        h = self.leaf.h * (self.n if self.axis == "y" else self.ny)
        return (self.x, self.y, round(self.x + w, 4), round(self.y + h, 4))

    def inst_box(self, i: int) -> tuple:
        x = self.x + (i * self.leaf.w if self.axis == "x" else 0)
        y = self.y + (i * self.leaf.h if self.axis == "y" else 0)
        return (round(x, 4), round(y, 4), round(x + self.leaf.w, 4), round(y + self.leaf.h, 4))

    def flipped(self, i: int) -> bool:
        return self.mirror and self.axis is not None and i % 2 == 1

    def map(self, i: int, xl: float, yl: float) -> tuple:
        """A point of the leaf's own frame in instance i, in block coordinates."""
        bx0, by0, bx1, by1 = self.leaf.box
        x0, y0, x1, y1 = self.inst_box(i)
        fx = self.flipped(i) and self.axis == "x"
        fy = self.flipped(i) and self.axis == "y"
        gx = x1 - (xl - bx0) if fx else x0 + (xl - bx0)
        gy = y1 - (yl - by0) if fy else y0 + (yl - by0)
        return round(gx, 4), round(gy, 4)

    def map_box(self, i: int, b: tuple) -> tuple:
        xa, ya = self.map(i, b[0], b[1])
        xb, yb = self.map(i, b[2], b[3])
        return (min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    def pins(self, name: str, layer: str | None = None, i: int | None = None) -> list[tuple[int, Pin, tuple]]:
        """(instance, pin, block box) of every instance's pin `name`."""
        idx = range(self.n) if i is None else [i]
        return [(k, p, self.map_box(k, p.box)) for k in idx for p in self.leaf.pin(name, layer)]


def make_row(ly: kdb.Layout, leaf: Leaf, x: float, y: float, n: int, axis: str | None, name: str,
             mirror: bool = True) -> Placed:
    """n instances of leaf along axis in a new cell (not yet placed in the top: see insert)."""
    if axis is None:
        n = 1
    rows, cols = (n, 1) if axis == "y" else (1, n)
    arr = lu.tile(ly, leaf.cell, rows, cols, name=name, mirror_x=mirror, mirror_y=mirror)
    return Placed(leaf, arr, round(x, 4), round(y, 4), n, axis, mirror)


def insert(top: kdb.Cell, p: Placed) -> Placed:
    top.insert(kdb.CellInstArray(p.cell.cell_index(), kdb.Trans(dbu(p.x), dbu(p.y))))
    return p
