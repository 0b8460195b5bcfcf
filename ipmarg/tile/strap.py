"""Straps, bridges and finishing of the block: the top strap over the array, the VDDC droop row's links, the
decoder's inputs from ctrl, implant/well gap healing, the NBL strap and the block's outline."""
from __future__ import annotations

import math

import klayout.db as kdb

from .. import layout_util as lu
from .draw import Canvas
from .lib import dbu

STRAP_W = 0.6       # Metal3 rail width of the top strap
STRAP_S = 0.3       # space between the rails (wide-metal space is 0.24)
STRAP_TOP = round(0.35 + 2 * STRAP_W + STRAP_S, 3)   # the strap's top above the array / droop row


def _tracks(blk, name: str) -> list[float]:
    arr = blk.parts["array"]
    return sorted({round((b[0] + b[2]) / 2, 4) for _, _, b in arr.pins(name, "Metal2")})


def droop_row(cv: Canvas, blk) -> None:
    """With the vddc_droop assist: each column's two VDDC tracks run from the array's top edge into the droop
    cell's VDDCOL pins (Metal2, same x); the VSS tracks pass through the droop row's free column edges on Metal2."""
    dp = blk.parts.get("vddc_droop")
    if dp is None:
        return
    arr = blk.parts["array"]
    y0 = arr.box()[3]
    pins = dp.pins("VDDCOL", "Metal2")
    for _, _, b in pins:
        cv.rect("Metal2", b[0], y0 - 0.01, b[2], b[1] + 0.01)
    blk.droop_top = dp.box()[3]


def top_strap(cv: Canvas, blk) -> None:
    """Above the array (or the droop row): a VDDC rail and a VSS rail on Metal3, with Metal4 and Metal5 over them
    on via arrays (the Metal5 rails are the block's VDDC and VSS pins). The array's VSS tracks rise to the VSS rail
    on Via2; its VDDC tracks rise to the VDDC rail -- unless the droop row takes them (then the rail joins the
    droop row's VDDC bar through the left lane's VDDC spine)."""
    R, C = blk.cfg.rows, blk.cfg.cols
    arr = blk.parts["array"]
    droop = blk.parts.get("vddc_droop")
    y_t = round(droop.box()[3] if droop is not None else arr.box()[3], 4)
    y_vddc = y_t + 0.35 + STRAP_W / 2
    y_vss = y_vddc + STRAP_W + STRAP_S
    tracks = {"VDDC": _tracks(blk, "VDDC"), "VSS": _tracks(blk, "VSS")}
    ext = {}
    for name, y in (("VDDC", y_vddc), ("VSS", y_vss)):
        xs = tracks[name]
        strapped = not (name == "VDDC" and droop is not None)
        if strapped:
            y_from = arr.box()[3]
            for x in xs:
                cv.vwire("Metal2", x, y_from, y + 0.145)
                cv.via("Metal3", x, y, pad_above=False)
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        cv.rect("Metal3", x0, y - STRAP_W / 2, x1, y + STRAP_W / 2)
        # Metal4 / Metal5 stay over the array (x >= 0.1): the left lane's spines run up beside it
        x0 = max(x0, 0.1)
        for m in ("Metal4", "Metal5"):
            cv.rect(m, x0, y - STRAP_W / 2, x1, y + STRAP_W / 2)
        n = int((x1 - x0 - 0.6) // 2.0)
        for k in range(n + 1):
            x = lu.snap(x0 + 0.3 + k * (x1 - x0 - 0.6) / max(n, 1))
            for via in ("Via3", "Via4"):
                cv.s.add(via, lu.cbox(x, y, lu.R.via))
        cv.pin("Metal5", name, x0, y - STRAP_W / 2, x1, y + STRAP_W / 2, draw=False)
        ext[name] = (round(x0, 4), round(x1, 4))
    blk.strap = dict(y_vddc=y_vddc, y_vss=y_vss, top=y_vss + STRAP_W / 2, w=STRAP_W,
                     x0=ext["VSS"][0], x1=ext["VDDC"][1], vss=ext["VSS"], vddc=ext["VDDC"])


def decoder_inputs(cv: Canvas, blk) -> None:
    """ctrl's AQ<i> and WLEN (top edge, Metal2) straight up into the decoder's A<i> and WLEN (bottom edge)."""
    dec, cp = blk.parts[blk.row_key], blk.parts["ctrl"]
    names = [f"A{i}" for i in range(blk.cfg.addr_bits)] + ["WLEN"]
    for name in names:
        a = dec.pins(name, "Metal2", 0)[0][2]
        b = cp.pins("AQ" + name[1:] if name != "WLEN" else "WLEN", "Metal2", 0)[0][2]
        x0, x1 = max(a[0], b[0]), min(a[2], b[2])
        if x1 - x0 < 0.2 - 1e-6:
            from ..errors import IpmargError
            raise IpmargError(f"ctrl's {name} output and the decoder's {name} input do not line up "
                              f"(x {b[0]:.3f} vs {a[0]:.3f})")
        cv.rect("Metal2", x0, b[3] - 0.01, x1, a[1] + 0.01)


def heal_implants(ly: kdb.Layout, top: kdb.Cell) -> None:
    """Close the gaps narrower than the space rule that abutting cells leave in pSD (pSD.b 0.31) and NWell (NW.b
    0.62). pSD is an implant the mask merges anyway (wl_driver rows mirrored at an even row boundary leave 0.02 um);
    two NWells closer than 0.62 um must be one well, which the clearance only allows for wells of the same net
    (the precharge row's end and the replica foot, both VDD): a merged VDD/VDDC well would show in LVS."""
    from .lib import region as reg_of
    for layer, space in (("pSD", 0.31), ("NWell", 0.62)):
        li = lu.layer(ly, layer)
        reg = reg_of(ly, top, layer)
        d = dbu(space / 2) - 1     # a gap of exactly the rule is legal: leave it open
        patch = reg.sized(d).sized(-d) - reg
        if not patch.is_empty():
            top.shapes(li).insert(patch)


def nbl_strap(blk, sp) -> None:
    """The write drivers' NBL top plates (TopMetal1) join in pairs of mirrored columns at their shared edge; one
    TopMetal1 strap over the precharge row, touching every pair's plate where it meets the cell's top edge, makes
    NBL one net (all columns of a word are written together: their boost capacitors work in parallel)."""
    wd = blk.parts.get("write_driver")
    if wd is None or not wd.leaf.has_pin("NBL", "TopMetal1"):
        return
    y = wd.box()[3]
    x0, _, x1, _ = wd.box()
    sp.cv.rect("TopMetal1", x0, y - 0.5, x1, y - 0.5 + 1.64 + 0.5)
    sp.cv.label("TopMetal1", "nbl", (x0 + x1) / 2, y + 0.3)


def outline(blk) -> None:
    """The block's prBoundary: the bounding box of everything drawn, out to the 0.05 um grid (the macro's size
    in LEF; nothing of the block reaches outside it)."""
    b = blk.top.dbbox()
    g = 0.05
    box = (math.floor(b.left / g) * g, math.floor(b.bottom / g) * g, math.ceil(b.right / g) * g,
           math.ceil(b.top / g) * g)
    blk.boundary = tuple(round(v, 3) for v in box)
    blk.top.shapes(lu.layer(blk.ly, "prBoundary")).insert(lu.box(*blk.boundary))
