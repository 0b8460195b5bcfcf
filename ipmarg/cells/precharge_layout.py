"""Layout of the precharge / equalize / keeper cell, pitch-matched to the bitcell column (width = bitcell width,
BL and BLB on Metal2 at the bitcell's BL/BLB x, running through the cell top to bottom).

    y  top   Metal2 gate straps of the keepers (to BL and BLB)
           band B: keeper strips BL | g(BLB) | VDDC    VDDC | g(BL) | BLB   (horizontal Activ, W = keeper);
                   Metal3 VDDC rail (pin) over them
           Metal1 VDD rail (pin) with the NWell tie
           band A: precharge strip VDD | g(PCB) | BL | g(PCB, EQ) | BLB | g(PCB) | VDD
           poly bar joining the three PCB gates; its contact goes up to the Metal3 PCB rail (pin)
    y  0
All devices are PMOS in one NWell (on VDD). Pins: BL, BLB (Metal2), VDD (Metal1), PCB and VDDC (Metal3).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import Gate, HC, LAND, up

GATE_PAD_RAISE = 0.08  # keeper gate pads above the usual Cnt.e distance
KEEPER_X0 = 1.05       # left keeper strip's Activ edge: its BL row clear of the BL rail's Metal2 jog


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
    # ---- band B: the keepers as two strips mirrored about the cell centre, each with its own VDDC source row
    # (sourced from VDDC, not VDD: ipmarg/cells/precharge.py): L = BL | g(BLB) | VDDC, R = VDDC | g(BL) | BLB
    yb0 = up(y_vdd + vdd_h / 2 + R.m1_s + 0.07)
    items_l = ["BL", Gate("BLB", wk, p.keeper.l_um), "VDDC"]
    items_r = ["VDDC", Gate("BL", wk, p.keeper.l_um), "BLB"]
    probe = pl.strip(lu.Shapes(), items_l, 0, 0, vertical=False)
    len_k = probe.box[2] - probe.box[0]
    xl0 = KEEPER_X0
    xr0 = up(w_cell - xl0 - len_k)
    kl = pl.strip(s, items_l, xl0, yb0, vertical=False, p_type=True)
    kr = pl.strip(s, items_r, xr0, yb0, vertical=False, p_type=True)
    if xr0 - (xl0 + len_k) < R.act_s:
        raise IpmargError("precharge layout: the keeper strips overlap")
    _, _, _, yb1 = kl.box
    bx0, bx1 = kl.box[0], kr.box[2]
    # one pSD over both bands (two would sit closer than pSD.b); the NWell tie stays outside it
    s.rect("pSD", bx0 - R.psd_enc_pgate, ya1, bx1 + R.psd_enc_pgate, yb0)
    s.rect("pSD", kl.box[2], yb0 - R.psd_enc_pgate, kr.box[0], yb1 + R.psd_enc_pgate)   # between the strips
    ym_b = (yb0 + yb1) / 2
    # BL / BLB rows: Via1 on the contact, the Metal2 wire to the rail is its landing (towards the rail only)
    for (net, (x, _), _), xr in ((kl.rows[0], xbl), (kr.rows[1], xblb)):
        lu.via_pad(s, x, ym_b, "Metal2", below_along_x=True, pad_above=False)
        ext = R.via / 2 + R.via_endcap
        pl.hwire(s, "Metal2", xr, x + (ext if xr < x else -ext), ym_b)
    # VDDC rows: Via1 + Via2 on the contact up to the Metal3 VDDC rail (pin) across the cell
    for net, (x, _), _ in (kl.rows[1], kr.rows[0]):
        lu.via_pad(s, x, ym_b, "Metal2")
        lu.via_pad(s, x, ym_b, "Metal3", pad_above=False)
    lu.pin(s, "Metal3", "VDDC", 0, ym_b - R.mx_w / 2, w_cell, ym_b + R.mx_w / 2)
    # keeper gates: pads above the strips; g0 (BLB) strapped on Metal2 at y1, g1 (BL) on Metal3 at y2 > y1
    # (raised by GATE_PAD_RAISE: their Metal1 clears the VDDC rows' Via1 landings by M1.b)
    d_pad = R.cnt_gat_act_s + HC + 0.08 + GATE_PAD_RAISE
    pb0 = pl.gate_pad(s, kl, 0, "t", dist=d_pad)
    pb1 = pl.gate_pad(s, kr, 0, "t", dist=d_pad)
    # g0 (BLB) strapped on Metal2 to the BLB rail, g1 (BL) on Metal3 to the BL rail (Via2 down onto it)
    y1 = up(pb0[1] + 0.25)
    pl.vwire(s, "Metal1", pb0[0], pb0[1], y1)
    ext = R.via / 2 + R.via_endcap
    lu.via_pad(s, pb0[0], y1, "Metal2", pad_above=False)
    pl.hwire(s, "Metal2", pb0[0] - ext, xblb, y1)     # the strap is the landing (clear of the BL rail)
    # (its via stack sits above the Metal2 strap: the stack's Metal2 landing must not touch it)
    y2 = up(y1 + R.via + 2 * R.via_endcap + R.mx_s)
    pl.vwire(s, "Metal1", pb1[0], pb1[1], y2)
    # Via1 + Via2; the Metal2 landing grows towards BL only (clear of the BLB rail)
    lu.via_pad(s, pb1[0], y2, "Metal2", below_along_x=True, pad_above=False)
    m2_len = pl.up(R.mx_area / R.mx_w + 0.005)
    s.rect("Metal2", pb1[0] + ext - m2_len, y2 - R.mx_w / 2, pb1[0] + ext, y2 + R.mx_w / 2)
    lu.via_pad(s, pb1[0], y2, "Metal3", pad_below=False, above_along_x=True)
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
