"""The leaf cells of a block, loaded into one Layout with the tile's adapters (ipmarg/tile/adapt.py) and the
assist variants: which cells a `TileConfig` gets, sized to it.

  column stack (array down): bl_sleep (sleep) | precharge | write_driver (negbl: with its boost capacitor) |
                             sense_amp | data_io
  row decoder (with its wl_drivers) or, without it, wl_drivers alone; ctrl under the decoder
  replica_column (rows = the block's), vddc_header (width scaled to the bits), vddc_droop row (vddc_droop),
  boost_timing (negbl, unless ctrl holds it)
A cell not yet in the registry is left out (the block's notes say what is missing).
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from .. import cells as cellreg
from ..cells import get as cell_module
from .adapt import Access, adapt
from .config import TileConfig
from .lib import Leaf, Lib, subckt_variant, variant

# what the tile needs from each column cell (pins brought up to its routing layers; bars across the width)
COLUMN = [
    # bl_sleep's VSS is its substrate tie: tied through the substrate to the array's and the rows' ties (Magic
    # extracts one substrate node, VSS); its drawn cell leaves no room for a via stack to a VSS line
    ("bl_sleep", []),
    ("precharge", [Access("VDD", "Metal1", "Metal5", bar=1.0)]),
    ("write_driver", [Access("D", "Metal1", "Metal4", along="y"), Access("DB", "Metal1", "Metal4", along="y"),
                      Access("VSS", "Metal1", "Metal3", bar=0.3)]),
    ("sense_amp", [Access("SE", "Metal2", "Metal3", bar=0.2), Access("SEI", "Metal2", "Metal5", bar=0.3),
                   Access("OUT", "Metal1", "Metal4", along="y"), Access("OUTB", "Metal1", "Metal4", along="y")]),
    # the data register: its top and bottom Metal2 pins up to Metal4 for the column's tracks; its power straps
    # (Metal2 on the column edges) up to two Metal5 bars across the row: the block's VDD / VSS stripes
    ("data_io", [Access("VSS", "Metal2", "Metal5", bar=1.2, dirs="n", reach=9.0),
                 Access("VDD", "Metal2", "Metal5", bar=1.2, dirs="n", reach=9.0),
                 Access("DW", "Metal2", "Metal4", dirs="ns", beyond=1.2, along="y"),
                 Access("DWB", "Metal2", "Metal4", dirs="ns", beyond=1.2, along="y"),
                 Access("SAO", "Metal2", "Metal4", dirs="ns", beyond=1.2, along="y"),
                 Access("SAOB", "Metal2", "Metal4", dirs="ns", beyond=1.2, along="y"),
                 Access("D", "Metal2", "Metal4", dirs="ns", beyond=1.2, along="y"),
                 Access("Q", "Metal2", "Metal4", dirs="ns", beyond=1.2, along="y")]),
]
WL_DRIVER = [Access("VSS", "Metal1", "Metal4", vbar=0.6), Access("VDD", "Metal1", "Metal4", vbar=0.6)]
ROW_DECODER = [Access("VSS", "Metal2", "Metal4", vbar=0.4, dirs="n", reach=40.0),
               Access("VDD", "Metal2", "Metal4", vbar=0.4, dirs="n", reach=40.0)]
CTRL = [Access("VSS", "Metal2", "Metal4", vbar=0.4, dirs="n", reach=40.0),
        Access("VDD", "Metal2", "Metal4", vbar=0.4, dirs="n", reach=40.0)]
HEADER = [Access("VDDC", "Metal2", "Metal4")]


@dataclass
class Leaves:
    bit: Leaf
    rows: Leaf                 # row decoder (or wl_driver column cell)
    row_key: str
    ctrl: Leaf | None
    cols: list                 # (key, leaf) from the array down
    replica: Leaf
    header: Leaf
    droop: Leaf | None
    boost: Leaf | None
    missing: list = field(default_factory=list)


def has(name: str) -> bool:
    return name in cellreg.REGISTRY


def load(lib: Lib, cfg: TileConfig, params: dict | None = None) -> Leaves:
    params = params or {}
    missing = []
    bit = lib.add("bit6t", cell_module("bit6t"), params.get("bit6t"))
    if has("row_decoder"):
        mod = cell_module("row_decoder")
        rows = adapt(lib, lib.add("row_decoder", mod, params.get("row_decoder") or mod.params(cfg.rows)),
                     ROW_DECODER, None)
        row_key = "row_decoder"
    else:
        rows = adapt(lib, lib.add("wl_driver", cell_module("wl_driver")), WL_DRIVER, "y")
        row_key = "wl_driver"
        missing.append("row_decoder (the word-line drivers' inputs WLB<r> are ports)")
    ctrl = None
    if has("ctrl") and row_key == "row_decoder":
        mod = cell_module("ctrl")
        ctrl = adapt(lib, lib.add("ctrl", mod, params.get("ctrl") or mod.for_bits(cfg.addr_bits)), CTRL, None)
    else:
        missing.append("ctrl (its signals are ports)")
    cols = []
    for key, specs in COLUMN:
        if key == "bl_sleep" and not cfg.has("sleep"):
            continue
        if not has(key):
            missing.append(key)
            continue
        leaf = lib.add(key, cell_module(key), params.get(key))
        if key == "write_driver" and not cfg.has("negbl"):
            leaf = no_boost(lib, leaf)
        cols.append((key, adapt(lib, leaf, specs, "x")))
    rmod, rpar = replica_params(cfg, params.get("replica_column"))
    replica = lib.add("replica_column", rmod, rpar)
    hmod, hpar = header_params(cfg, params.get("vddc_header"))
    header = adapt(lib, lib.add("vddc_header", hmod, hpar), HEADER, None)
    droop = None
    if cfg.has("vddc_droop"):
        if has("vddc_droop"):
            droop = lib.add("vddc_droop", cell_module("vddc_droop"), params.get("vddc_droop"))
        else:
            missing.append("vddc_droop")
    boost = None
    if cfg.has("negbl") and not (ctrl is not None and ctrl.has_pin("BOOST")):
        if has("boost_timing"):
            boost = lib.add("boost_timing", cell_module("boost_timing"), params.get("boost_timing"))
        else:
            missing.append("boost_timing (BOOST is a port)")
    return Leaves(bit, rows, row_key, ctrl, cols, replica, header, droop, boost, missing)


def replica_params(cfg: TileConfig, p=None):
    """The replica column sized to the block: one replica cell a row, the same share of them active as the cell's
    own parameters."""
    mod = cell_module("replica_column")
    p = p or mod.default_params()
    active = max(1, round(p.active_cells * cfg.rows / p.rows))
    return mod, replace(p, rows=cfg.rows, active_cells=active)


def header_params(cfg: TileConfig, p=None):
    """The VDDc header sized to the array: the cell's header width (fingers) for 256 bits, scaled with the bits
    (the wake time is the array's capacitance over the header's current), at most the cell's 8 fingers."""
    mod = cell_module("vddc_header")
    p = p or mod.default_params()
    fingers = min(8, max(p.header_fingers, round(p.header_fingers * cfg.rows * cfg.cols / 256)))
    return mod, replace(p, header_fingers=fingers)


def no_boost(lib: Lib, leaf: Leaf) -> Leaf:
    """The write driver of a block without the negbl assist: no boost capacitor (MIM and its via gone, the plates
    left as plain metal), its BOOST input tied to VSS by the tile (KICK stays high: the clamp holds NBL at VSS,
    a plain write driver)."""
    v = variant(lib, leaf, leaf.key + "_nb", ("MIM", "Vmim"))
    v.spice = subckt_variant(leaf.mod.subckt(leaf.params), "write_driver_nb", ("XCB",))
    return v
