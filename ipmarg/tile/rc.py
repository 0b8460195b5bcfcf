"""Per-cell bitline and word-line RC from the extracted bitcell tile, for the netlister's RC form.

C: Magic extracts a mirrored tile of the bitcell (4 rows x 4 columns, the kit's nominal coefficients, coupling and
ground capacitance); every capacitor touching a bitline (word line) of the tile is summed and divided by the
number of cells on it: the capacitance one cell adds to its bitline (word line), coupling lumped to ground.
R: the kit's sheet resistance of the track's metal (Magic's extraction deck, ipmarg/periph/column.py) times the
track's squares over one cell pitch, the track width read from the drawn layout (Metal2 BL, Metal3 WL).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb

from .. import atomic, layout_util as lu
from ..cells import get as cell_module
from ..errors import IpmargError
from .netlist import RcModel

TILE = (4, 4)


def _track_width(ly, cell, layer: str, name: str, bit) -> float:
    """Width of a pin's track: the smaller side of its pin box."""
    p = bit.pin(name, layer)[0]
    return round(min(p.box[2] - p.box[0], p.box[3] - p.box[1]), 4)


def _caps_on(netlist: str, prefix: str) -> tuple[float, int]:
    """Total capacitance (F) of the C cards touching nets named <prefix>... and how many such nets."""
    total = 0.0
    nets = set()
    for line in netlist.splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][:1].upper() == "C":
            a, b = f[1], f[2]
            hit = [n for n in (a, b) if re.fullmatch(rf"{prefix}\d*(_\d+)?", n, re.I)]
            if hit:
                try:
                    v = _value(f[3])
                except ValueError:
                    continue
                total += v
                nets.update(hit)
    return total, len(nets)


def _value(s: str) -> float:
    m = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise ValueError(s)
    scale = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]] if m.group(2) else float(m.group(1))


def derive(rows: int, cols: int, out: Path) -> RcModel:
    """The RcModel of a rows x cols block, the per-cell values from a 4x4 extracted tile (cached in out)."""
    from ..periph.column import sheet_res_ohm
    from .lib import Lib
    d = Path(out)
    cache = d / "bitcell_rc.json"
    mod = cell_module("bit6t")
    p = mod.default_params()
    lib = Lib()
    bit = lib.add("bit6t", mod, p)
    w, h = bit.w, bit.h
    r_bl = sheet_res_ohm("metal2") * h / _track_width(lib.ly, bit.cell, "Metal2", "BL", bit)
    r_wl = sheet_res_ohm("metal3") * w / _track_width(lib.ly, bit.cell, "Metal3", "WL", bit)
    key = dict(cell=mod.subckt(p), tile=TILE)
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("key") == key:
            return RcModel(rows, cols, r_bl, data["c_bl"], r_wl, data["c_wl"], data["source"])
    # the tile, with labels: bl<c>, blb<c> on each column's Metal2, wl<r> on each row's Metal3
    ly = lib.ly                       # the block's copy: the cell's own pin texts removed
    tr, tc = TILE
    arr = lu.tile(ly, bit.cell, tr, tc, name="bit6t_rc_tile")
    s = lu.Shapes()
    for c in range(tc):
        for name, x in (("bl", bit.pin("BL", "Metal2")[0].cx), ("blb", bit.pin("BLB", "Metal2")[0].cx)):
            xg = c * w + (x if c % 2 == 0 else w - x)
            s.text("Metal2.text", f"{name}{c}", xg, h / 2)
    for r in range(tr):
        yg = r * h + h / 2
        s.text("Metal3.text", f"wl{r}", w / 2, yg)
    s.insert(ly, arr)
    d.mkdir(parents=True, exist_ok=True)
    from .signoff import flat_gds
    gds = flat_gds(ly, arr, d / "bit6t_rc_tile.gds")
    spice = _extract_c(gds, arr.name, d)
    text = spice.read_text()
    c_bl, n_bl = _caps_on(text, "bl")
    c_blb, n_blb = _caps_on(text, "blb")
    c_wl, n_wl = _caps_on(text, "wl")
    if not (n_wl and n_bl):
        raise IpmargError(f"bitcell RC tile: labelled nets not found in {spice}")
    c_bl_cell = (c_bl + c_blb) / (2 * tc * tr)
    c_wl_cell = c_wl / (tr * tc)
    src = f"Magic C of a {tr}x{tc} mirrored bitcell tile ({spice.name}); R from the kit sheet resistance"
    atomic.write_json(cache, dict(key=key, c_bl=c_bl_cell, c_wl=c_wl_cell, source=src, r_bl=r_bl, r_wl=r_wl))
    return RcModel(rows, cols, r_bl, c_bl_cell, r_wl, c_wl_cell, src)


def _extract_c(gds: Path, top: str, d: Path) -> Path:
    from ..signoff import lvs
    return lvs.extract(gds, top, d, "pex", with_res=False)
