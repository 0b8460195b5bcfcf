"""A leaf cell's DRC context, derived from the block tiler (ipmarg/tile): the cell placed as the block places it.

`make drc CELL=<cell>` and the CI batch (ipmarg.signoff.faults.drc_batch) check every cell the block holds not only
alone but among its real neighbours: the tiler builds the block (`BLOCK`, the 16x16 block with every assist, as
`make tile` signs it off), and for cell X the check layout holds

  * every placed instance of X that has a neighbourhood of its own: the instances are grouped by what lies within
    HALO_UM of them (each neighbour's cell and its transform relative to the instance, so an X mirrored in X, an X
    at the end of its row, an X next to a different cell are different groups) and one instance of each group is
    kept -- at least two adjacent X instances where X repeats (rows of column cells, the array, the word-line
    drivers), each in its real transform (mirrored or not, at its pitch);
  * every leaf instance whose drawn box comes within HALO_UM of a kept X instance, whole (never clipped: a cut
    shape would give false width markers), in its real transform;
  * the implant / well patches the tiler draws where abutting cells leave a gap narrower than the rule
    (ipmarg.tile.strap.heal_implants, applied to the check layout as the tiler applies it to the block).

HALO_UM (2.5 um) is larger than every spacing rule between the drawing layers the cells use (NW.b1 1.8 um, TM2.b
2.0 um, TM1.b 1.64 um). Left out, and left to the whole-block DRC of tests/test_05_tile_signoff.py: the tile's own
wires (power spines, stripes, bridges, straps, pins), the access via stacks the tiler adds in `<cell>_t` wrappers
(ipmarg/tile/adapt.py) and fill.

Cells the tiler places inside another cell's drawing (wl_driver in row_decoder, boost_timing in ctrl: their
shapes are copied into the parent, not instanced) are found where they lie in the parent by their own geometry
(every drawing shape of the cell, in one of the 8 orientations, present in the parent) and checked inside their
parent's placement: the parent whole, its neighbours, and the cell's own layout overlaid on each found place.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import cells as cellreg, layout_util as lu
from ..errors import IpmargError

HALO_UM = 2.5
BLOCK = (16, 16)           # rows, cols of the block the contexts come from (every assist: `make tile`)
# drawing layers compared when a cell is looked for inside another cell's drawing
MATCH_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "NWell", "pSD")
DRAWING = tuple(n for n in lu.LAYERS if "." not in n and n != "prBoundary")
# via -> the two metals it joins (a tile via is kept where both are in the check layout)
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}


@dataclass
class Unit:
    """One placed leaf instance of the block: registry cell `name`, placed as `cell` (the tiler's wrapper
    `<cell>_t` with its access stacks, or the leaf itself) under `trans` (block frame, dbu); `raw` is the leaf's
    own drawing inside it, under `raw_trans`; `parent` is the unit whose drawing holds it (nested cells)."""

    name: str
    cell: kdb.Cell
    trans: kdb.Trans
    box: kdb.Box              # drawn bounding box in the block frame (dbu)
    raw: kdb.Cell = None
    raw_trans: kdb.Trans = None
    parent: int | None = None


@dataclass
class Placement:
    """Every leaf instance of a block as the tiler placed it, and the tile's own shapes."""

    name: str                 # the block, e.g. sram16x16
    ly: kdb.Layout
    units: list = field(default_factory=list)
    blk: object = None
    lone: dict = field(default_factory=dict)   # registry name -> overlay cell of a nested cell's own layout
    tile: dict = field(default_factory=dict)   # drawing layer -> Region of the block top cell's own shapes

    def names(self) -> list[str]:
        return sorted({u.name for u in self.units})

    def instances(self, name: str) -> list[int]:
        return [i for i, u in enumerate(self.units) if u.name == name]

    def near(self, i: int) -> list[int]:
        """Units whose drawn box comes within HALO_UM of unit i's (touching or overlapping included)."""
        h = int(round(HALO_UM / self.ly.dbu))
        b = self.units[i].box.enlarged(h, h)
        return [j for j, u in enumerate(self.units) if j != i and u.box.touches(b)]

    def signature(self, i: int) -> tuple:
        """What unit i sees around it: each neighbour's cell and transform relative to unit i."""
        ti = self.units[i].trans.inverted()
        return tuple(sorted((u.name, u.cell.cell_index(), str(ti * u.trans))
                            for u in (self.units[j] for j in self.near(i))))

    def kept(self, name: str) -> list[int]:
        """One instance of `name` per distinct neighbourhood (its same-cell neighbours come with it)."""
        seen, keep = set(), []
        for i in self.instances(name):
            s = self.signature(i)
            if s not in seen:
                seen.add(s)
                keep.append(i)
        return keep

    def context(self, name: str) -> tuple[list[int], list[int]]:
        """(kept instances of `name`, every unit of its check layout): the kept instances, their neighbours
        within the halo, and, for a neighbour drawn inside a parent, the parent instead (unless it is `name`)."""
        keep = self.kept(name)
        if not keep:
            raise IpmargError(f"{name} is not placed in {self.name}")
        units: dict = {}
        for i in keep:
            for j in [i, *self.near(i)]:
                while self.units[j].parent is not None and self.units[j].name != name:
                    j = self.units[j].parent
                units[j] = True
            if self.units[i].parent is not None:
                units[self.units[i].parent] = True
        return keep, sorted(units)


def _registry_name(mod) -> str | None:
    if mod is None:
        return None
    for k, path in cellreg.REGISTRY.items():
        if path == mod.__name__:
            return k
    return None


def _leaf_cells(blk) -> tuple[dict, dict]:
    """({raw cell index: name}, {placed cell index: (name, raw cell, trans raw -> placed cell)}): the block's
    leaf cells by registry name; a placed cell is the tiler's wrapper `<cell>_t` (it holds the leaf and its
    access stacks) or, with no wrapper, the leaf itself."""
    lib = blk.lib
    by_mod: dict = {}
    for leaf in lib.leaves.values():
        n = _registry_name(leaf.mod)
        if n is not None:
            by_mod.setdefault(n, []).append(leaf.cell.cell_index())
    raw, placed = {}, {}
    for n, idx in by_mod.items():
        for ci in idx:
            if not set(lib.ly.cell(ci).called_cells()) & set(idx):
                raw[ci] = n
        for ci in idx:
            c = lib.ly.cell(ci)
            if ci in raw:
                placed.setdefault(ci, (n, c, kdb.Trans()))
                continue
            inner = [i for i in c.each_inst() if i.cell_index in raw]
            if len(inner) != 1:
                continue
            placed[ci] = (n, lib.ly.cell(inner[0].cell_index), inner[0].cell_inst.trans)
    # a raw leaf held by a wrapper is placed through the wrapper
    for ci, (n, c, _) in list(placed.items()):
        if c.cell_index() != ci:
            placed.pop(c.cell_index(), None)
    return raw, placed


def _region(ly, cell, name: str, trans=None) -> kdb.Region:
    li = ly.find_layer(*lu.LAYERS[name])
    if li is None:
        return kdb.Region()
    r = kdb.Region(cell.begin_shapes_rec(li))
    if trans is not None:
        r.transform(trans)
    return r.merged()


def _drawn_box(ly, cell) -> kdb.Box:
    b = kdb.Box()
    for name in DRAWING + ("prBoundary",):
        li = ly.find_layer(*lu.LAYERS[name])
        if li is not None:
            b += cell.bbox(li)
    return b


def find_inside(ly: kdb.Layout, parent: kdb.Cell, sly: kdb.Layout, cell: kdb.Cell) -> list[kdb.Trans]:
    """Every transform (of the 8 orientations) under which every drawing shape of `cell` (in layout sly) lies on
    the same layer's shapes of `parent` (in layout ly): where the parent's drawing holds a copy of the cell."""
    own = {n: _region(sly, cell, n) for n in MATCH_LAYERS}
    own = {n: r for n, r in own.items() if not r.is_empty()}
    if "Cont" not in own or own["Cont"].count() < 2:
        return []
    par = {n: _region(ly, parent, n) for n in own}
    if any(par[n].is_empty() for n in own):
        return []
    q = {(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in par["Cont"].each())}
    found = []
    for rot in range(8):
        t0 = kdb.Trans(rot, False, 0, 0) if rot < 4 else kdb.Trans(rot - 4, True, 0, 0)
        pts = sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in own["Cont"].transformed(t0).each()))
        a = pts[0]
        for c in q:
            dx, dy = c[0] - a[0], c[1] - a[1]
            if c[2] - c[0] != a[2] - a[0] or c[3] - c[1] != a[3] - a[1]:
                continue
            if not all((p[0] + dx, p[1] + dy, p[2] + dx, p[3] + dy) in q for p in pts):
                continue
            t = kdb.Trans(dx, dy) * t0
            if all((r.transformed(t) - par[n]).is_empty() for n, r in own.items()):
                found.append(t)
    # a symmetric cell matches the same place in two orientations: keep one per place
    out, boxes = [], set()
    cb = _drawn_box(sly, cell)
    for t in found:
        b = cb.transformed(t)
        k = (b.left, b.bottom, b.right, b.top)
        if k not in boxes:
            boxes.add(k)
            out.append(t)
    return out


def build_placement(rows: int = BLOCK[0], cols: int = BLOCK[1], assists=None, params=None) -> Placement:
    """The block built by the tiler, every leaf instance in it (nested cells found in their parents) and the
    tile's own shapes."""
    from ..tile import config, tiler
    from . import flow
    cfg = config.make(rows, cols, assists)
    blk = tiler.build(cfg, params=params)
    ly = blk.ly
    raw_of, placed_as = _leaf_cells(blk)
    pl = Placement(cfg.name, ly, blk=blk)

    def walk(cell, t):
        for inst in cell.each_inst():
            ca = inst.cell_inst
            ts = list(ca.each_trans()) if ca.is_regular_array() else [ca.trans]
            if ca.is_complex():
                raise IpmargError(f"{cfg.name}: {ly.cell(inst.cell_index).name} placed with a magnification")
            for ti in ts:
                tt = t * ti
                ci = inst.cell_index
                if ci in placed_as:
                    name, raw, rt = placed_as[ci]
                    rtt = tt * rt
                    pc = ly.cell(ci)       # the wrapper <cell>_t with its access stacks (or the leaf itself)
                    pl.units.append(Unit(name, pc, tt, _drawn_box(ly, pc).transformed(tt), raw, rtt))
                else:
                    walk(ly.cell(ci), tt)
    walk(blk.top, kdb.Trans())
    for name in DRAWING:
        li = ly.find_layer(*lu.LAYERS[name])
        if li is None:
            continue
        reg = kdb.Region(blk.top.shapes(li)).merged()
        if not reg.is_empty():
            pl.tile[name] = reg
    # cells drawn inside another leaf's drawing (copied shapes, not instances)
    placed = {u.name for u in pl.units}
    top_units = list(range(len(pl.units)))
    for n in [n for n in cellreg.REGISTRY if n not in placed and _drawable(n)]:
        sly, scell = flow.CellSource.get(n).layout()
        for pi in _distinct_parents(pl, top_units, sly, scell):
            for t_in in find_inside(ly, pl.units[pi].raw, sly, scell):
                if n not in pl.lone:
                    lone = ly.create_cell(f"{n}_lone")
                    lone.copy_tree(scell)
                    _strip_labels(ly, lone)
                    pl.lone[n] = lone
                lone = pl.lone[n]
                for j in top_units:
                    if pl.units[j].raw.cell_index() != pl.units[pi].raw.cell_index():
                        continue
                    t = pl.units[j].raw_trans * t_in
                    pl.units.append(Unit(n, lone, t, _drawn_box(ly, lone).transformed(t), lone, t, parent=j))
    return pl


def _drawable(name: str) -> bool:
    mod = cellreg.get(name)
    return all(hasattr(mod, a) for a in ("default_params", "subckt", "layout"))


def _distinct_parents(pl: Placement, idx: list[int], sly, scell) -> list[int]:
    """One unit per distinct cell among idx, large enough to hold `scell`."""
    b = _drawn_box(sly, scell)
    out, seen = [], set()
    for i in idx:
        u = pl.units[i]
        ci = u.cell.cell_index()
        if ci in seen:
            continue
        seen.add(ci)
        pb = _drawn_box(pl.ly, u.cell)
        if pb.width() >= min(b.width(), b.height()) and pb.height() >= min(b.width(), b.height()):
            out.append(i)
    return out


def _strip_labels(ly, cell) -> None:
    from ..tile.lib import strip_labels
    strip_labels(ly, cell)


@functools.lru_cache(maxsize=2)
def placement(rows: int = BLOCK[0], cols: int = BLOCK[1]) -> Placement:
    """The default block's placement, built once a process."""
    return build_placement(rows, cols)


# ---------------------------------------------------------------- the check layout
@dataclass
class Context:
    """The check layout of one cell: `top` in `ly` holds the kept instances of the cell and their neighbours."""

    cell: str
    block: str
    ly: kdb.Layout
    top: kdb.Cell
    kept: int                 # instances of the cell kept (one per distinct neighbourhood)
    placed: int               # instances of the cell in the block
    units: int                # leaf instances in the check layout (the cell's included)
    neighbours: dict          # registry name -> instances of it in the check layout (other than the cell)
    nested_in: str | None     # the parent whose drawing holds the cell (wl_driver: row_decoder)
    focus: list = field(default_factory=list)   # (x0, y0, x1, y1) um: the kept instances' boxes grown by HALO_UM;
    #                           markers outside them lie at the far edges of neighbours (cells left out meet there)

    def scope(self) -> str:
        where = f" inside {self.nested_in}" if self.nested_in else ""
        nb = ", ".join(f"{k} {v}" for k, v in sorted(self.neighbours.items()))
        return (f"placed{where} among its neighbours in {self.block}: {self.kept} of its {self.placed} instances, "
                f"{self.units} cells ({nb})")


def _copy(ly: kdb.Layout, src: kdb.Cell, memo: dict, prefix: str) -> kdb.Cell:
    """A copy of src (and its hierarchy) in ly, each source cell copied once (memo: source index -> copy)."""
    ci = src.cell_index()
    if ci in memo:
        return memo[ci]
    c = ly.create_cell(f"{prefix}{src.name}")
    c.copy_shapes(src)
    for inst in src.each_inst():
        child = _copy(ly, src.layout().cell(inst.cell_index), memo, prefix)
        ca = inst.cell_inst.dup()
        ca.cell_index = child.cell_index()
        c.insert(ca)
    memo[ci] = c
    return c


def check_layout(pl: Placement, name: str, extra: tuple = ()) -> Context:
    """A new layout holding the kept instances of `name` and every leaf within HALO_UM of them, whole, in their
    block transforms (as placed: with the tile's access stacks); every wiring polygon of the block (metal or via,
    tile wires and leaf shapes merged as the block draws them) and every implant/well patch of the tile that
    touches one of them, whole; `extra` ((layer, kdb.Box) in the cell's
    own frame) is added to the cell's drawing wherever it is placed (a planted fault)."""
    keep, idx = pl.context(name)
    ly = lu.new_layout()
    top = ly.create_cell(f"{name}_in_{pl.name}")
    memo: dict = {}
    raws = {pl.units[i].raw.cell_index() for i in pl.instances(name)}
    for ri in raws:           # the cell's own drawing first: the planted shapes go into its copy
        c = _copy(ly, pl.ly.cell(ri), memo, "")
        for layer, b in extra:
            c.shapes(lu.layer(ly, layer)).insert(b)
    area = kdb.Region()
    for j in idx:
        u = pl.units[j]
        top.insert(kdb.CellInstArray(_copy(ly, u.cell, memo, "").cell_index(), u.trans))
        area.insert(u.box)
    area.merge()
    for layer, reg in tile_shapes(pl, idx, area).items():
        top.shapes(lu.layer(ly, layer)).insert(reg)
    nb: dict = {}
    for j in idx:
        if pl.units[j].name != name:
            nb[pl.units[j].name] = nb.get(pl.units[j].name, 0) + 1
    parent = pl.units[keep[0]].parent
    h = int(round(HALO_UM / pl.ly.dbu))
    focus = [pl.units[i].box.enlarged(h, h) for i in keep]
    focus = [(b.left * pl.ly.dbu, b.bottom * pl.ly.dbu, b.right * pl.ly.dbu, b.top * pl.ly.dbu) for b in focus]
    return Context(name, pl.name, ly, top, len(keep), len(pl.instances(name)), len(idx), nb,
                   pl.units[parent].name if parent is not None else None, focus)


def tile_shapes(pl: Placement, idx: list[int], area: kdb.Region) -> dict:
    """The tile's own polygons (wires, straps, implant/well patches: the block top cell's shapes) that belong to the
    check layout of units idx: each one that touches a unit of idx and no shape (of its layer) of a unit left
    out, whole -- a wire between two kept cells joins their nets as in the block (NW.b / NW.b1 judge wells by
    net), a wire or patch that also reaches a cell left out would be a stub; then each tile via whose two metals
    are both there."""
    inc = set(idx)
    out_units = [j for j, u in enumerate(pl.units) if j not in inc and u.parent is None]
    mine: dict = {}

    def units_region(js, layer, near: kdb.Box) -> kdb.Region:
        r = kdb.Region()
        for j in js:
            u = pl.units[j]
            if u.box.touches(near):
                r += _region(pl.ly, u.cell, layer, u.trans)
        return r

    out: dict = {}
    for layer, reg in pl.tile.items():
        if layer in VIAS:
            continue
        cand = reg.interacting(area)
        if cand.is_empty():
            continue
        keep = cand.not_interacting(units_region(out_units, layer, cand.bbox()))
        if not keep.is_empty():
            out[layer] = keep
    for via, (lo, hi) in VIAS.items():
        cand = pl.tile.get(via, kdb.Region()).interacting(area)
        if cand.is_empty():
            continue
        b = area.bbox()
        for m in (lo, hi):
            if m not in mine:
                mine[m] = (units_region(idx, m, b) + out.get(m, kdb.Region())).merged()
        keep = cand.inside(mine[lo]).inside(mine[hi])
        if not keep.is_empty():
            out[via] = keep
    return out


def neighbours_of(pl: Placement, name: str) -> tuple:
    """For the edge-fault generator (ipmarg.signoff.plant.edge_cut): ((layout, the cell's drawing), neighbours)
    around one kept instance, neighbours [(layout, cell, transform into the drawing's frame, kind, name)]; kind
    "same" (another instance of the cell: it carries the planted change too), "self" (a drawing that holds this
    instance's own copy: its parent, its access-stack wrapper, the tile's shapes) or "other". The instance with a
    same-cell neighbour comes first (the issue-21 case), else the first kept one."""
    keep = pl.kept(name)
    ranked = sorted(keep, key=lambda i: (not any(pl.units[j].name == name for j in pl.near(i)), i))
    i = ranked[0]
    ui = pl.units[i]
    ti = ui.raw_trans.inverted()
    out = [(pl.ly, ui.cell, ti * ui.trans, "self", name)]
    for j in pl.near(i):
        u = pl.units[j]
        if u.parent is not None and u.name != name:
            continue                      # drawn inside a parent: the parent stands for it
        if u.name == name:
            out.append((pl.ly, u.raw, ti * u.raw_trans, "same", name))
            if u.cell.cell_index() != u.raw.cell_index():
                out.append((pl.ly, u.cell, ti * u.trans, "other", name))   # its access stacks
        else:
            out.append((pl.ly, u.cell, ti * u.trans, "self" if j == ui.parent else "other", u.name))
    if pl.tile:
        tc = pl.ly.create_cell(f"_tile_near_{name}")
        h = int(round(HALO_UM / pl.ly.dbu))
        near = kdb.Region(ui.box.enlarged(h, h))
        for layer, reg in pl.tile.items():
            got = reg.interacting(near)
            if not got.is_empty():
                tc.shapes(lu.layer(pl.ly, layer)).insert(got)
        out.append((pl.ly, tc, ti, "self", "tile"))
    return (pl.ly, ui.raw), out


def in_block(name: str) -> bool:
    """Whether the block places `name` (directly or inside another cell's drawing)."""
    return name in placement().names()
