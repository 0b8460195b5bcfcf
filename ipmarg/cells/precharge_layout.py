"""Layout of the precharge / equalize / keeper cell, pitch-matched to the bitcell column (width = bitcell width,
BL and BLB on Metal2 at the bitcell's BL/BLB x, running through the cell top to bottom).

    y  top   Metal2 gate straps of the keepers (to BL and BLB)
           band B: keeper strip  BL | g(BLB) | VDD | g(BL) | BLB   (horizontal Activ, W = keeper)
           Metal1 VDD rail (pin) with the NWell tie
           band A: precharge strip VDD | g(PCB) | BL | g(PCB, EQ) | BLB | g(PCB) | VDD
           poly bar joining the three PCB gates; its contact goes up to the Metal3 PCB rail (pin)
    y  0
All devices are PMOS in one NWell. Pins: BL, BLB (Metal2), VDD (Metal1), PCB (Metal3).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import Gate, HC, LAND, up


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    w_cell, _, xbl, xblb = pl.bitcell_pitch()
    s = lu.Shapes()
    wpre, weq, wk = p.pre.w_um, p.eq.w_um, p.keeper.w_um
    # ---- band A: the precharge strip, centred; rows 0..3 = VDD, BL, BLB, VDD
    y_bar = 0.40                                   # PCB poly bar centre (its contact, under the PCB rail)
    ya0 = up(y_bar + HC + R.cnt_gat_act_s + 0.09)  # Activ bottom: Cnt.e from the bar contact, M1 clear
    items_a = ["VDD", Gate("PCB", wpre, p.pre.l_um), "BL", Gate("PCB", weq, p.eq.l_um), "BLB",
               Gate("PCB", wpre, p.pre.l_um), "VDD"]
    probe = pl.strip(lu.Shapes(), items_a, 0, 0, vertical=False)
    len_a = probe.box[2] - probe.box[0]
    xa0 = up((w_cell - len_a) / 2)
    a = pl.strip(s, items_a, xa0, ya0, vertical=False, p_type=True)
    ax0, _, ax1, ya1 = a.box
    # poly bar under the strip joining the three gates, one contact in its middle
    g_x = [g[1][0] for g in a.gates]
    bar_y0, bar_y1 = y_bar - LAND / 2, y_bar + LAND / 2
    s.rect("GatPoly", g_x[0] - 0.065, bar_y0, g_x[-1] + 0.065, bar_y1)
    for _, _, (x0, y0, x1, y1) in a.gates:
        s.rect("GatPoly", x0, bar_y0, x1, y0)
    x_pcb = g_x[1]
    s.add("Cont", lu.cbox(x_pcb, y_bar, R.cnt))
    pl.m1_pad(s, x_pcb, y_bar, "y", -1)
    # PCB straight up to the Metal3 rail over the bar (pin)
    y_pcb_rail = y_bar
    pl.via_stack(s, x_pcb, y_pcb_rail, "Metal3", along_x=True)
    lu.pin(s, "Metal3", "PCB", 0, y_pcb_rail - 0.15, w_cell, y_pcb_rail + 0.15)
    # BL and BLB rows of band A to the bitline rails on Metal2 (one via each, at the row's middle)
    ym_a = (ya0 + ya1) / 2
    for (net, (x, _), _), xr in zip(a.rows[1:3], (xbl, xblb)):
        lu.via_pad(s, x, ym_a, "Metal2")
        pl.hwire(s, "Metal2", x, xr, ym_a)
    # ---- VDD rail on Metal1 above band A; the outer VDD rows reach it
    y_vdd = up(ya1 + R.m1_s + 0.15 + 0.02)
    vdd_h = 0.30
    lu.pin(s, "Metal1", "VDD", 0, y_vdd - vdd_h / 2, w_cell, y_vdd + vdd_h / 2)
    for net, (x, _), cents in (a.rows[0], a.rows[3]):
        pl.vwire(s, "Metal1", x, cents[0][1], y_vdd)
    # ---- band B: keepers, centred; rows 0..2 = BL, VDD, BLB; gates 0 (BLB) and 1 (BL)
    yb0 = up(y_vdd + vdd_h / 2 + R.m1_s + 0.07)
    items_b = ["BL", Gate("BLB", wk, p.keeper.l_um), "VDD", Gate("BL", wk, p.keeper.l_um), "BLB"]
    probe = pl.strip(lu.Shapes(), items_b, 0, 0, vertical=False)
    len_b = probe.box[2] - probe.box[0]
    xb0 = up((w_cell - len_b) / 2)
    b = pl.strip(s, items_b, xb0, yb0, vertical=False, p_type=True)
    bx0, _, bx1, yb1 = b.box
    # one pSD over both bands (two would sit closer than pSD.b); the NWell tie stays outside it
    s.rect("pSD", bx0 - R.psd_enc_pgate, ya1, bx1 + R.psd_enc_pgate, yb0)
    pl.vwire(s, "Metal1", b.rows[1][1][0], y_vdd, b.rows[1][2][-1][1])
    ym_b = (yb0 + yb1) / 2
    for (net, (x, _), _), xr in zip((b.rows[0], b.rows[2]), (xbl, xblb)):
        lu.via_pad(s, x, ym_b, "Metal2", below_along_x=True, above_along_x=True)
        pl.hwire(s, "Metal2", x, xr, ym_b)
    # keeper gates: pads above the strip; g0 (BLB) strapped on Metal2 at y1, g1 (BL) on Metal2 at y2 > y1
    pb0 = pl.gate_pad(s, b, 0, "t")
    pb1 = pl.gate_pad(s, b, 1, "t")
    # g0 (BLB) strapped on Metal2 to the BLB rail, g1 (BL) on Metal3 to the BL rail (Via2 down onto it)
    y1 = up(pb0[1] + 0.25)
    pl.vwire(s, "Metal1", pb0[0], pb0[1], y1)
    lu.via_pad(s, pb0[0], y1, "Metal2", above_along_x=True)
    pl.hwire(s, "Metal2", pb0[0], xblb, y1)
    # (its via stack sits above the Metal2 strap: the stack's Metal2 landing must not touch it)
    y2 = up(y1 + R.via + 2 * R.via_endcap + R.mx_s)
    pl.vwire(s, "Metal1", pb1[0], pb1[1], y2)
    pl.via_stack(s, pb1[0], y2, "Metal3", along_x=True)
    pl.hwire(s, "Metal3", pb1[0], xbl, y2)
    lu.via_pad(s, xbl, y2, "Metal3", pad_below=False, above_along_x=True)
    h = up(y2 + R.via / 2 + R.via_endcap + R.mx_s / 2 + 0.1, 0.01)
    # ---- NWell tie on the VDD rail, right of the band-B VDD column
    x_tie = w_cell - 0.45
    pl.ntie(s, x_tie, y_vdd)
    # ---- wells and the bitline rails through the cell
    nw_lo = ya0 - R.nw_enc_pact
    s.rect("NWell", 0, nw_lo, w_cell, max(yb1 + R.nw_enc_pact, y_vdd + 0.5))
    lu.pin(s, "Metal2", "BL", xbl - R.mx_w / 2, 0, xbl + R.mx_w / 2, h)
    lu.pin(s, "Metal2", "BLB", xblb - R.mx_w / 2, 0, xblb + R.mx_w / 2, h)
    lu.boundary(s, w_cell, h)
    if ax0 < 0.2 or ax1 > w_cell - 0.2:
        raise IpmargError(f"precharge layout: the precharge strip ({len_a:.2f} um) does not fit the {w_cell:g} um column")
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
