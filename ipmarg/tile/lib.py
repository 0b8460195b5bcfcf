"""The block's leaf cells in one klayout.db Layout: each cell's own layout copied in, with its prBoundary box and
its pins (pin-datatype shape + text) read back from the drawing, so the tiler never carries a cell's numbers.

  Lib.add(key, module, params)   copy a leaf cell in; returns a Leaf (cell, box, pins)
  Leaf.pin(name, layer=None)     the pin's boxes (um, in the cell's own frame)
  region(ly, cell, layer, trans) a layer's shapes of a placed cell (dbu Region), for clearance and routing
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError

DBU = lu.DBU_UM


def um(v: int) -> float:
    return round(v * DBU, 4)


def dbu(v: float) -> int:
    return int(round(lu.snap(v) / DBU))


@dataclass
class Pin:
    name: str
    layer: str            # drawing layer name, e.g. "Metal2"
    box: tuple            # (x0, y0, x1, y1) um, cell frame

    @property
    def cx(self) -> float:
        return round((self.box[0] + self.box[2]) / 2, 4)

    @property
    def cy(self) -> float:
        return round((self.box[1] + self.box[3]) / 2, 4)


@dataclass
class Leaf:
    key: str
    cell: kdb.Cell
    box: tuple                      # prBoundary (x0, y0, x1, y1) um
    pins: list = field(default_factory=list)
    mod: object = None
    params: object = None
    spice: str | None = None        # the subckt text when it is not mod.subckt(params) (a variant)

    @property
    def w(self) -> float:
        return round(self.box[2] - self.box[0], 4)

    @property
    def h(self) -> float:
        return round(self.box[3] - self.box[1], 4)

    def pin(self, name: str, layer: str | None = None) -> list[Pin]:
        out = [p for p in self.pins if p.name == name and (layer is None or p.layer == layer)]
        if not out:
            have = sorted({f"{p.name}/{p.layer}" for p in self.pins})
            raise IpmargError(f"cell {self.key} has no pin {name}{'/' + layer if layer else ''} (has {' '.join(have)})")
        return out

    def has_pin(self, name: str, layer: str | None = None) -> bool:
        return any(p.name == name and (layer is None or p.layer == layer) for p in self.pins)


def read_pins(ly: kdb.Layout, cell: kdb.Cell) -> list[Pin]:
    """Pins of a cell: every text on a <metal>.text layer paired with the <metal>.pin shape under it (or, with no
    pin shape, the drawn metal polygon under it)."""
    pins = []
    for name in lu.LAYERS:
        if not name.endswith(".text"):
            continue
        metal = name[:-5]
        li_t = ly.find_layer(*lu.LAYERS[name])
        if li_t is None:
            continue
        li_p = ly.find_layer(*lu.LAYERS[metal + ".pin"]) if metal + ".pin" in lu.LAYERS else None
        pin_reg = kdb.Region(cell.begin_shapes_rec(li_p)).merged() if li_p is not None else kdb.Region()
        it = cell.begin_shapes_rec(li_t)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                p = it.trans() * sh.text.trans.disp
                probe = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                hit = pin_reg.interacting(probe)
                if hit.is_empty():
                    b = kdb.Box(p.x, p.y, p.x, p.y)
                else:
                    b = hit.bbox()
                pins.append(Pin(sh.text.string, metal, (um(b.left), um(b.bottom), um(b.right), um(b.top))))
            it.next()
    return pins


class Lib:
    """One Layout holding every leaf cell the block uses (copied from each cell's own layout)."""

    def __init__(self):
        self.ly = lu.new_layout()
        self.leaves: dict[str, Leaf] = {}

    def add_cell(self, key: str, src_ly: kdb.Layout, src_top: kdb.Cell, mod=None, params=None) -> Leaf:
        if key in self.leaves:
            return self.leaves[key]
        if self.ly.has_cell(key):
            raise IpmargError(f"cell name {key} used twice in the block")
        cell = self.ly.create_cell(key)
        cell.copy_tree(src_top)
        box = lu.cell_bbox_um(cell, self.ly)
        leaf = Leaf(key, cell, tuple(round(v, 4) for v in box), read_pins(self.ly, cell), mod, params)
        strip_labels(self.ly, cell)
        self.leaves[key] = leaf
        return leaf

    def add(self, key: str, mod, params=None) -> Leaf:
        params = params if params is not None else mod.default_params()
        out = mod.layout(params)
        src_ly, src_top = out[0], out[1]
        return self.add_cell(key, src_ly, src_top, mod, params)

    def layer(self, name: str) -> int:
        return lu.layer(self.ly, name)


def strip_labels(ly: kdb.Layout, cell: kdb.Cell) -> None:
    """Remove pin shapes and texts from a leaf cell and its children: in the block only the top cell's pins are
    ports and only its labels name nets (a leaf's "BL" in 16 columns would otherwise name 16 different nets)."""
    idx = [cell.cell_index()] + list(cell.called_cells())
    for name, (l, d) in lu.LAYERS.items():
        if not (name.endswith(".pin") or name.endswith(".text")):
            continue
        li = ly.find_layer(l, d)
        if li is None:
            continue
        for ci in idx:
            ly.cell(ci).shapes(li).clear()


def region(ly: kdb.Layout, cell: kdb.Cell, layer: str, trans: kdb.Trans | None = None) -> kdb.Region:
    """The merged shapes of `layer` in cell (with its hierarchy), transformed by trans (dbu)."""
    li = ly.find_layer(*lu.LAYERS[layer])
    if li is None:
        return kdb.Region()
    reg = kdb.Region(cell.begin_shapes_rec(li))
    if trans is not None:
        reg.transform(trans)
    return reg.merged()


def leaf_regions(ly: kdb.Layout, cell: kdb.Cell, layers) -> dict:
    return {l: region(ly, cell, l) for l in layers}


def mirrored_neighbours(regs: dict, box: tuple, axis: str | None) -> dict:
    """The shapes of the cell's mirrored neighbours on both sides along axis (row cells: left/right, column
    cells: below/above), as the tiler will place them."""
    if axis is None:
        return {l: kdb.Region() for l in regs}
    x0, y0, x1, y1 = (dbu(v) for v in box)
    if axis == "x":
        ts = [kdb.Trans(kdb.Trans.M90, 2 * x0, 0), kdb.Trans(kdb.Trans.M90, 2 * x1, 0)]
    else:
        ts = [kdb.Trans(kdb.Trans.M0, 0, 2 * y0), kdb.Trans(kdb.Trans.M0, 0, 2 * y1)]
    return {l: (r.transformed(ts[0]) + r.transformed(ts[1])).merged() for l, r in regs.items()}


def wrap(lib: "Lib", leaf: Leaf, key: str) -> tuple[Leaf, kdb.Cell]:
    """A new cell `key` holding `leaf` (an instance) for the tile's additions (access stacks, pins); returns the
    new Leaf (same box, same pins) and the cell to draw into."""
    cell = lib.ly.create_cell(key)
    cell.insert(kdb.CellInstArray(leaf.cell.cell_index(), kdb.Trans()))
    new = Leaf(key, cell, leaf.box, list(leaf.pins), leaf.mod, leaf.params, leaf.spice)
    lib.leaves[key] = new
    return new, cell


def variant(lib: "Lib", leaf: Leaf, key: str, drop_layers: tuple) -> Leaf:
    """A flat copy `key` of a leaf with every shape of drop_layers removed (e.g. the write driver without its
    boost capacitor: MIM and Vmim gone, the plates stay as plain metal). Same box and pins."""
    cell = lib.ly.create_cell(key)
    cell.copy_tree(leaf.cell)
    cell.flatten(-1, True)
    for name in drop_layers:
        li = lib.ly.find_layer(*lu.LAYERS[name])
        if li is not None:
            cell.shapes(li).clear()
    new = Leaf(key, cell, leaf.box, list(leaf.pins), leaf.mod, leaf.params)
    lib.leaves[key] = new
    return new


def subckt_variant(text: str, name: str, drop_devices: tuple) -> str:
    """A leaf subckt renamed, without the device cards named in drop_devices (e.g. XCB, the boost cap)."""
    out = []
    old = None
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            old = f[1]
            line = line.replace(f" {old} ", f" {name} ", 1)
        elif f and f[0].lower() == ".ends":
            line = f".ends {name}"
        elif f and f[0] in drop_devices:
            continue
        out.append(line)
    return "\n".join(out) + "\n"
