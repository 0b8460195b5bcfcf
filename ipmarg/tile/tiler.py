"""The block's layout: leaf cells placed by the floorplan, joined by the tile's own wires, straps and pins.

Floorplan (docs/tile.md has the figure), x to the right, the array's corner at (0, 0):

    [ boost_timing ...   top strap (VSS, VDDC rails on the array's tracks; Metal5 pins)                        ]
    [                    vddc_droop x C (with the droop assist)                                                ]
    [ row decoder | lane | array R x C (columns mirrored in X, rows in Y)                  | lane | replica     ]
    [ ctrl        | lane | bl_sleep / precharge / write_driver / sense_amp / data_io x C   | lane | column     ]
    [                    VDD / VSS Metal5 stripes over the data registers (pins)               vddc_header     ]

The left lane carries the column periphery's power spines (VSS, VDD, VDDC on Metal4) and one Metal4 track a
control signal (ctrl's right-edge pins to the rows' bars); the right lane the replica's SE, SEI and PCB.
Every distance between two different cells is the smallest the kit's spacing rules allow between their drawn
shapes (ipmarg/tile/clear.py), so a cell that grows or shrinks moves its neighbours; pitches and pins are read
from the cells' layouts (ipmarg/tile/lib.py).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from . import clear
from .config import TileConfig
from .draw import Canvas
from .lib import Leaf, Lib, dbu, region
from .place import Placed, insert, make_row

GAP_LAYERS = tuple(clear.SAME)
FAULTS = ("wl_vddc_short", "poly_space", "swap_wl")
DECODER_CLEAR = 0.6  # um between a decoder that reaches below the array and the first row under the array
CTRL_CLEAR = 0.4     # um at least between the decoder and ctrl (the decoder's bottom row's wells overhang 0.39)
RISER_LANE = 2.2     # um between the rows and the replica column: three Metal4 tracks (SE, SEI, PCB)
SWAP_GAP = 2.5       # the word-line gap widened for the swap_wl fault's crossing
SPINE_W = 0.6        # the left lane's power spines
SPINE_GAP = 0.35     # ... keep this from column 0
TRACK_PITCH = 0.5    # the left lane's signal tracks (0.2 um Metal4, 0.3 um apart)
BITLINES = (("BL", "Metal2"), ("BLB", "Metal2"))


@dataclass
class Block:
    cfg: TileConfig
    lib: Lib
    top: kdb.Cell
    parts: dict = field(default_factory=dict)      # name -> Placed
    notes: list = field(default_factory=list)      # what is not drawn yet, and why
    strap: dict = field(default_factory=dict)
    netlist: object = None
    ports: list = field(default_factory=list)
    boundary: tuple = ()
    spines: dict = field(default_factory=dict)     # net -> x of the left lane's power spines
    tracks: dict = field(default_factory=dict)     # signal -> x of its left-lane track
    row_key: str = "wl_driver"
    stripes: dict = field(default_factory=dict)    # net -> y of the Metal5 power stripes
    density: dict = field(default_factory=dict)
    fill_cell: object = None
    leaves: object = None

    @property
    def ly(self) -> kdb.Layout:
        return self.lib.ly

    @property
    def has_ctrl(self) -> bool:
        return "ctrl" in self.parts

    def net(self, name: str) -> str:
        """The net of a control signal: an internal net (lower case) when ctrl drives it, else a block port."""
        return name if self.has_ctrl else name.upper()


def group(ly: kdb.Layout, placed: list[Placed], joins: tuple = ()) -> clear.Group:
    """The clearance group of placed parts (their block-frame shapes), joinable pins by (name, layer)."""
    regs: dict = {}
    js: dict = {}
    for p in placed:
        t = kdb.Trans(dbu(p.x), dbu(p.y))
        for layer in GAP_LAYERS:
            r = region(ly, p.cell, layer, t)
            if not r.is_empty():
                regs.setdefault(layer, kdb.Region()).insert(r)
        for name, layer in joins:
            if not p.leaf.has_pin(name, layer):
                continue
            r = js.setdefault(layer, {}).setdefault(name, kdb.Region())
            for _, _, b in p.pins(name, layer):
                r.insert(lu.box(*b))
    return clear.Group(regs, js)


def _gap(ly, a: list[Placed], b: list[Placed], axis: str, sign: int, joins=(), wells_apart: bool = False) -> float:
    """How far (um) parts b, placed abutting parts a, must move away from a (along sign * axis). wells_apart: the
    two parts' NWells are joined only by the tile's wiring (clear.conflicts)."""
    return clear.min_shift(group(ly, a, joins), group(ly, b, joins), axis, 0.0, sign=sign, wells_apart=wells_apart)


def _move(p: Placed, dx: float = 0.0, dy: float = 0.0) -> Placed:
    p.x = round(p.x + dx, 4)
    p.y = round(p.y + dy, 4)
    return p


def stack_below(ly, above: list[Placed], below: Placed, joins=BITLINES) -> float:
    """Put `below` under `above` (its top at the lowest bottom of `above`), moved down by the clearance."""
    y_edge = min(p.box()[1] for p in above)
    _move(below, dy=y_edge - below.box()[3])
    g = _gap(ly, above, [below], "y", -1, joins)
    _move(below, dy=-g)
    return g


def single(ly, leaf: Leaf, name: str) -> Placed:
    """One instance of leaf, its prBoundary corner at (0, 0) until moved."""
    return Placed(leaf, lu.tile(ly, leaf.cell, 1, 1, name=name), 0.0, 0.0, 1, None)


def lane_signals(blk: Block) -> list[str]:
    """The control signals that run in the left lane (ctrl's right-edge pins to the rows' bars, and the block's
    SLEEP to the bitline sleep clamps), in the order of their tracks from the spines outwards."""
    P = blk.parts
    out = []
    if blk.has_ctrl:
        out += ["PCB", "WEN", "SE"]
        if "data_io" in P:
            out += ["LT", "LE"]
        if "vddc_droop" in P:
            out += ["DROOP", "DROOPB"]
        out.append("RWLB")
        if P["ctrl"].leaf.has_pin("BOOST", "Metal3") and blk.cfg.has("negbl"):
            out.append("BOOST")             # ctrl holds boost_timing
    if "bl_sleep" in P:
        out.append("SLEEP")
    if "boost_timing" in P:
        out += ["BOOST", "NBLEN"]
    return out


def build(cfg: TileConfig, fault: str | None = None, params: dict | None = None) -> Block:
    """The block's layout and netlist. fault: a planted layout fault (FAULTS; the netlist stays the intended one):
      wl_vddc_short  a Via2 where a word line crosses a VDDC track inside the array          -> LVS
      poly_space     a pass-gate poly end cap 0.02 um longer inside the array (0.16 um space) -> DRC Gat.b
      swap_wl        two word lines crossed between the decoder/driver column and the array  -> LVS (text short)
    params: cell name -> parameters to use instead of the cell's defaults (variants, experiments)."""
    from . import blocknet, leaves, ports, strap, wiring
    from .space import Space
    if fault is not None and fault not in FAULTS:
        raise ValueError(f"unknown block fault {fault}")
    lib = Lib()
    ly = lib.ly
    L = leaves.load(lib, cfg, params)
    top = ly.create_cell(cfg.name)
    blk = Block(cfg, lib, top, leaves=L, row_key=L.row_key)
    blk.notes += [f"{m}: not in the cell registry yet" for m in L.missing]
    R, C = cfg.rows, cfg.cols
    bit = L.bit
    w, h = bit.w, bit.h

    arr = Placed(bit, lu.tile(ly, bit.cell, R, C, name="array"), 0.0, 0.0, C, "x", ny=R)
    blk.parts["array"] = arr

    # ---- the row decoder (its WL0 level with row 0), left of the array beyond the lane
    if L.row_key == "wl_driver":
        wlc = make_row(ly, L.rows, 0.0, 0.0, R, "y", "wl_driver_col")
    else:
        wlc = single(ly, L.rows, "decoder")
        wl0 = L.rows.pin("WL0", "Metal3")[0]
        row0 = bit.pin("WL", "Metal3")[0]
        wlc.y = round(row0.cy - (wl0.cy - L.rows.box[1]), 4)
        for r in range(R):
            want = r * h + (row0.cy if r % 2 == 0 else h - row0.cy)
            got = wlc.y + L.rows.pin(f"WL{r}", "Metal3")[0].cy - L.rows.box[1]
            if abs(got - want) > 1e-3:
                raise IpmargError(f"row_decoder: WL{r} at y = {got:.3f} um does not meet array row {r}'s word line "
                                  f"at {want:.3f} um (docs/block_interface.md: WL<r> at 1.19 r + 0.595)")
    blk.parts[L.row_key] = wlc

    # ---- the column periphery under the array
    rows = []
    above = [arr]
    for key, leaf in L.cols:
        p = make_row(ly, leaf, 0.0, 0.0, C, "x", key + "_row")
        stack_below(ly, above, p)
        if not rows and wlc.box()[1] < p.box()[3] - 1e-6:
            # a decoder taller than the array (4 rows) reaches below it: the rows' bars run out left under the
            # decoder to the lane, so they start below it
            _move(p, dy=wlc.box()[1] - p.box()[3] - DECODER_CLEAR)
        blk.parts[key] = p
        rows.append(p)
        above = [p]

    # ---- the left lane: spines, then one track a signal; the decoder (and ctrl under it) beyond it
    if L.ctrl is not None:
        blk.parts["ctrl"] = single(ly, L.ctrl, "ctrl")      # (placed below; it sets which signals need tracks)
    if L.boost is not None:
        blk.parts["boost_timing"] = single(ly, L.boost, "boost")
    if L.droop is not None:
        blk.parts["vddc_droop"] = make_row(ly, L.droop, 0.0, 0.0, C, "x", "vddc_droop_row")
    if "data_io" in blk.parts or any(k == "data_io" for k, _ in L.cols):
        pass
    names = lane_signals(blk)
    x = -SPINE_GAP - SPINE_W / 2
    for net in ("VDD", "VSS", "VDDC"):
        blk.spines[net] = round(x, 3)
        x -= SPINE_W + 0.3
    x += SPINE_W / 2 + 0.3 - 0.1 - 0.3
    for name in names:
        blk.tracks[name] = round(x, 3)
        x -= TRACK_PITCH
    lane_left = x + TRACK_PITCH - 0.1 - 0.3
    _move(wlc, dx=lane_left - wlc.box()[2])
    _move(wlc, dx=-_gap(ly, [arr, *rows], [wlc], "x", -1) - (SWAP_GAP if fault == "swap_wl" else 0))

    # ---- ctrl under the decoder, its AQ/WLEN pins straight under the decoder's A/WLEN
    if L.ctrl is not None:
        cp = blk.parts["ctrl"]
        a_dec = wlc.pins("A0", "Metal2", 0)[0][2]
        a_ctl = L.ctrl.pin("AQ0", "Metal2")[0]
        cp.x = round(a_dec[0] - (a_ctl.box[0] - L.ctrl.box[0]), 4)
        cp.y = round(wlc.box()[1] - CTRL_CLEAR - L.ctrl.h, 4)
        _move(cp, dy=-_gap(ly, [wlc], [cp], "y", -1))
        _move(cp, dx=-_gap(ly, rows, [cp], "x", -1))

    # ---- the replica column right of the array, its row 0 level with the array's row 0, beyond the right lane
    repl = Placed(L.replica, lu.tile(ly, L.replica.cell, 1, 1, name="replica"), round(C * w, 4), L.replica.box[1],
                  1, None)
    _move(repl, dx=_gap(ly, [arr, *rows], [repl], "x", 1) + RISER_LANE)
    blk.parts["replica"] = repl

    # ---- the VDDC droop row on the array's far edge
    if L.droop is not None:
        dp = blk.parts["vddc_droop"]
        _move(dp, dy=arr.box()[3] - dp.box()[1])
        _move(dp, dy=_gap(ly, [arr], [dp], "y", 1, joins=(("VDDC", "Metal2"), ("VDDCOL", "Metal2"))))

    # the replica column no higher than the top strap: its drivers (above its rows) would set the block's height
    # alone. Its rows need not be level with the array's (its word line, bitline and drivers are its own).
    y_cap = (blk.parts["vddc_droop"].box()[3] if L.droop is not None else arr.box()[3]) + strap.STRAP_TOP
    if repl.box()[3] > y_cap:
        _move(repl, dy=round(y_cap - repl.box()[3], 3))

    # ---- the VDDc header under the replica column
    hp = single(ly, L.header, "header")
    hp.x = round(repl.box()[0], 4)         # left-aligned: the replica's supply trunks (its right side) run past it
    hp.y = round(repl.box()[1] - L.header.h, 4)
    # its supply well and the replica column's dummy cells' are joined only by the tile's VDD wiring: as the cells
    # stand (the placement DRC of ipmarg/signoff/context.py) they are two nets and keep NW.b1
    _move(hp, dy=-_gap(ly, [repl], [hp], "y", -1, wells_apart=True))
    _move(hp, dx=_gap(ly, rows, [hp], "x", 1, wells_apart=True))
    blk.parts["vddc_header"] = hp

    for p in blk.parts.values():
        if p is not blk.parts.get("boost_timing"):
            insert(top, p)

    cv = Canvas(ly, top)
    chain = [arr, *rows]
    for upper, lower in zip(chain, chain[1:]):
        for name, layer in BITLINES:
            if upper.leaf.has_pin(name, layer) and lower.leaf.has_pin(name, layer):
                bridge_vertical(cv, upper, lower, name, layer)
    swap = (R // 2, R // 2 + 1) if fault == "swap_wl" else ()
    for r in range(R):
        b = wl_pin(blk, r)
        if r not in swap:
            cv.rect("Metal3", b[0], b[1], 0.01, b[3])
    if swap:
        _cross_wl(cv, blk, swap)
    if L.ctrl is not None:
        strap.decoder_inputs(cv, blk)
    strap.droop_row(cv, blk)
    strap.top_strap(cv, blk)
    if "boost_timing" in blk.parts:
        bp = blk.parts["boost_timing"]
        bp.x = 2.5          # room on its left (its WE and NBLEN pins) before the left lane
        bp.y = round(blk.strap["top"] + 0.5 - L.boost.box[1], 4)
        _move(bp, dy=_gap(ly, [arr], [bp], "y", 1))
        insert(top, bp)
    cv.flush()
    strap.heal_implants(ly, top)
    if fault in ("wl_vddc_short", "poly_space"):
        _plant(blk, fault)

    sp = Space(cv)
    wiring.power(blk, sp)
    wiring.header_links(blk, sp)
    wiring.control_links(blk, sp)
    wiring.vddc_rails(blk, sp)
    wiring.power_rails(blk, sp)
    wiring.replica_links(blk, sp)
    wiring.column_links(blk, sp)
    wiring.bottom_pins(blk, sp)
    strap.nbl_strap(blk, sp)
    ports.pins_and_labels(blk, sp)
    cv.flush()
    strap.outline(blk)
    blk.netlist = blocknet.netlist(blk)
    return blk


def bridge_vertical(cv: Canvas, upper: Placed, lower: Placed, name: str, layer: str) -> int:
    """Join pin `name` of each column of `lower` to the same pin of `upper` with a straight wire across the gap
    (both drawn on the same x: the cells share the bitcell's column tracks)."""
    ups = {i: b for i, _, b in upper.pins(name, layer)}
    n = 0
    for i, _, b in lower.pins(name, layer):
        ub = ups.get(i)
        if ub is None:
            continue
        x0, x1 = max(b[0], ub[0]), min(b[2], ub[2])
        if x1 - x0 < 0.2 - 1e-6:
            raise IpmargError(f"{name}: column {i} tracks of {lower.leaf.key} and {upper.leaf.key} do not line up")
        cv.rect(layer, x0, b[3] - 0.01, x1, ub[1] + 0.01)
        n += 1
    return n


def wl_pin(blk: Block, r: int) -> tuple:
    """Block box of row r's word-line output (Metal3) at the decoder / driver column's right edge."""
    p = blk.parts[blk.row_key]
    if blk.row_key == "wl_driver":
        return p.pins("WL", "Metal3", r)[0][2]
    return p.pins(f"WL{r}", "Metal3", 0)[0][2]


def _cross_wl(cv: Canvas, blk: Block, rows: tuple) -> None:
    """Planted fault swap_wl: the drivers of rows a and b = a + 1 drive each other's word line. Driver a: Metal3
    stub, Via2, Metal2 across the gap and up to row b, Via2, Metal3 into the array's row b. Driver b: Metal3
    along row b, down to row a on Metal3, into the array's row a."""
    a, b = rows
    pa, pb = wl_pin(blk, a), wl_pin(blk, b)
    xd = max(pa[2], pb[2])
    ya, yb = (pa[1] + pa[3]) / 2, (pb[1] + pb[3]) / 2
    w = pa[3] - pa[1]
    x1, x2 = xd + 0.9, xd + 1.6
    cv.hwire("Metal3", pb[0], x1 + w / 2, yb, w)
    cv.vwire("Metal3", x1, ya - w / 2, yb + w / 2, w)
    cv.hwire("Metal3", x1 - w / 2, 0.01, ya, w)
    cv.hwire("Metal3", pa[0], xd + 0.35, ya, w)
    cv.via("Metal3", xd + 0.2, ya, below_along_x=True, above_along_x=True)
    cv.hwire("Metal2", xd + 0.2, x2, ya, 0.2)
    cv.vwire("Metal2", x2, ya, yb, 0.2)
    cv.via("Metal3", x2, yb, below_along_x=False, above_along_x=True)
    cv.hwire("Metal3", x2 - 0.15, 0.01, yb, w)


def _plant(blk: Block, fault: str) -> None:
    """Planted faults inside the array (drawn in the top cell over the middle cell, an unmirrored one)."""
    from ..cells import bit6t
    R, C = blk.cfg.rows, blk.cfg.cols
    bit = blk.lib.leaves["bit6t"]
    r, c = R // 2, C // 2                     # even row and column: the cell is drawn unmirrored there
    x0, y0 = c * bit.w, r * bit.h
    s = lu.Shapes()
    if fault == "wl_vddc_short":
        vddc = bit.pin("VDDC", "Metal2")[0]
        wl = bit.pin("WL", "Metal3")[0]
        s.add("Via2", lu.cbox(x0 + vddc.cx, y0 + wl.cy, lu.R.via))
    else:
        from ..signoff.faults import POLY_CUT_UM
        g = bit6t.layout_geometry(bit.params)
        xe = g.xni + lu.R.gat_endcap
        s.rect("GatPoly", x0 + xe - 0.01, y0 + g.ypg[0], x0 + xe + POLY_CUT_UM, y0 + g.ypg[1])
    s.insert(blk.ly, blk.top)


def source_key() -> str:
    """sha256 of every source the tiler's result depends on: the package's Python, templates and data, the cells'
    YAML, the specification. Any edit gives a new key."""
    import hashlib
    from pathlib import Path
    root = Path(__file__).resolve().parents[2]
    h = hashlib.sha256()
    files = sorted(p for d in ("ipmarg", "cells", "spec") for p in (root / d).rglob("*")
                   if p.is_file() and p.suffix in (".py", ".j2", ".yaml", ".yml", ".json", ".tcl", ".spice"))
    for p in files:
        h.update(str(p.relative_to(root)).encode())
        h.update(p.read_bytes())
    return h.hexdigest()[:20]


def _cache_dir():
    import os
    import tempfile
    from pathlib import Path
    return Path(os.environ.get("IPMARG_CACHE") or Path(tempfile.gettempdir()) / f"ipmarg-cache-{os.getuid()}")


def netlist(cfg: TileConfig):
    """The block's schematic netlist object (the one build(cfg) makes, no fault, default parameters), built once
    per state of the sources: kept pickled under $IPMARG_CACHE (default <tmp>/ipmarg-cache-<uid>) by the config's
    name and source_key(). The pre-layout pattern runs only need the netlist; building the layout for it took
    18 s (8x8) and 32 s (16x16) a run."""
    import pickle
    from .. import atomic
    f = _cache_dir() / "netlists" / f"{cfg.tag}-{source_key()}.pickle"
    if f.is_file():
        try:
            return pickle.loads(f.read_bytes())
        except Exception:           # a damaged entry: build again and replace it
            pass
    nl = build(cfg).netlist
    atomic.write_via(f, lambda p: p.write_bytes(pickle.dumps(nl)))
    return nl


@dataclass
class Filled:
    """The finished block as sign-off and the views read it: its layout with the fill cell, and its netlist."""
    ly: kdb.Layout
    top: kdb.Cell
    fill_cell: object
    netlist: object


def filled(cfg: TileConfig) -> Filled:
    """build(cfg) and its fill (what `ipmarg tile` writes), kept per state of the sources like netlist(): the GDS
    and the pickled netlist under $IPMARG_CACHE. DRC, LVS and the extraction of a block each built it again
    (32 s for 16x16)."""
    import pickle
    from .. import atomic, layout_util as lu
    from . import fill as fillmod
    d = _cache_dir() / "blocks" / f"{cfg.tag}-{source_key()}"
    gds, nlf = d / f"{cfg.name}.gds", d / f"{cfg.name}.netlist.pickle"
    if gds.is_file() and nlf.is_file():
        try:
            ly = kdb.Layout()
            ly.read(str(gds))
            top = ly.cell(cfg.name)
            if top is not None:
                return Filled(ly, top, ly.cell(f"{cfg.name}_fill"), pickle.loads(nlf.read_bytes()))
        except Exception:           # a damaged entry: build again and replace it
            pass
    blk = build(cfg)
    fillmod.fill(blk)
    d.mkdir(parents=True, exist_ok=True)
    atomic.write_via(gds, lambda p: lu.write_gds(blk.ly, blk.top, p))
    atomic.write_via(nlf, lambda p: p.write_bytes(pickle.dumps(blk.netlist)))
    return Filled(blk.ly, blk.top, blk.fill_cell, blk.netlist)
