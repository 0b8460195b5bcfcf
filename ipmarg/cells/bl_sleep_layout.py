"""Layout of the bitline sleep clamp, pitch-matched to the bitcell column (width = bitcell width, BL and BLB on
Metal2 at the bitcell's BL/BLB x, running through the cell top to bottom).

    y  top   Metal3 VDDC rail (pin) over the strip
             NMOS strip  BL | g(SLEEP) | VDDC | g(SLEEP) | BLB   (horizontal Activ, W = clamp, gates vertical)
             substrate tie (VSS, Metal1 pin) right of the strip
             poly bar joining the two gates; its contact goes up to the Metal3 SLEEP rail (pin)
    y  0
BL/BLB rows reach their rails on Metal2, the shared VDDC row goes up to the VDDC rail through Via1 + Via2.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import LAND, Gate, up

Y_BAR = 0.24   # SLEEP poly bar centre (its contact under the SLEEP rail): the land 0.09 from the cell edge (Gat.b/2)
BAR_TO_ACT = 0.30   # bar contact centre to the strip's Activ: Cnt.e 0.14 + half a contact, and the bar contact's
                    # Metal1 0.18 (M1.b) from the VDDC row's Metal1 above it


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    w_cell, _, xbl, xblb = pl.bitcell_pitch()
    c = p.clamp
    if c.w_um + 1e-9 < LAND:
        raise IpmargError(f"bl_sleep layout: clamp W {c.w_um} um below the {LAND} um contact landing")
    s = lu.Shapes()
    items = ["BL", Gate("SLEEP", c.w_um, c.l_um), "VDDC", Gate("SLEEP", c.w_um, c.l_um), "BLB"]
    probe = pl.strip(lu.Shapes(), items, 0, 0, vertical=False)
    length = probe.box[2] - probe.box[0]
    x0 = up((w_cell - length) / 2)
    y0 = up(Y_BAR + BAR_TO_ACT)
    st = pl.strip(s, items, x0, y0, vertical=False)
    ax0, _, ax1, ay1 = st.box
    ym = (y0 + ay1) / 2
    # poly bar under the strip joining both gates, one contact in its middle (under the VDDC row)
    g0, g1 = st.gates[0][2], st.gates[1][2]
    s.rect("GatPoly", g0[0], Y_BAR - LAND / 2, g1[2], Y_BAR + LAND / 2)
    for _, _, (gx0, gy0, gx1, _) in st.gates:
        s.rect("GatPoly", gx0, Y_BAR, gx1, gy0)
    x_sl = st.rows[1][1][0]
    s.add("Cont", lu.cbox(x_sl, Y_BAR, R.cnt))
    pl.m1_pad(s, x_sl, Y_BAR, "x")
    pl.via_stack(s, x_sl, Y_BAR, "Metal3", along_x=True)
    lu.pin(s, "Metal3", "SLEEP", 0, Y_BAR - R.mx_w / 2, w_cell, Y_BAR + R.mx_w / 2)
    # BL / BLB rows: Via1 on the contact; the Metal2 wire to the rail is the landing (grown towards the rail only)
    ext = R.via / 2 + R.via_endcap
    for (_, (x, _), _), xr in ((st.rows[0], xbl), (st.rows[2], xblb)):
        lu.via_pad(s, x, ym, "Metal2", below_along_x=True, pad_above=False)
        pl.hwire(s, "Metal2", xr, x + (ext if xr < x else -ext), ym)
    # VDDC row: Via1 + Via2 up to the Metal3 VDDC rail (pin); landings along x (the SLEEP stack sits below)
    lu.via_pad(s, x_sl, ym, "Metal2", below_along_x=True, above_along_x=True)
    lu.via_pad(s, x_sl, ym, "Metal3", below_along_x=True, pad_above=False)
    lu.pin(s, "Metal3", "VDDC", 0, ym - R.mx_w / 2, w_cell, ym + R.mx_w / 2)
    # substrate tie (VSS) right of the strip, beyond the BLB rail
    x_tie = w_cell - 0.45
    if x_tie - LAND / 2 - R.psd_enc_pact_pw - 0.05 - ax1 < R.psd_s_nact_pw:
        raise IpmargError("bl_sleep layout: no room for the substrate tie beside the strip")
    pl.ptie(s, x_tie, ym, along_x=False)
    lu.pin(s, "Metal1", "VSS", x_tie - R.cnt / 2, ym - 0.1, x_tie + R.cnt / 2, ym + 0.1, draw_metal=False)
    tie_top = ym + up(R.act_area / LAND + 0.005) / 2
    m1_top = ym + max(R.cnt + 2 * pl.M1_CAP, up(R.m1_area / R.cnt, 0.01)) / 2
    h = up(max(ay1 + R.gat_endcap + R.gat_s / 2, tie_top + R.act_s / 2, m1_top + R.m1_s / 2, ym + R.mx_w / 2 + R.mx_s / 2), 0.01)
    lu.pin(s, "Metal2", "BL", xbl - R.mx_w / 2, 0, xbl + R.mx_w / 2, h)
    lu.pin(s, "Metal2", "BLB", xblb - R.mx_w / 2, 0, xblb + R.mx_w / 2, h)
    lu.boundary(s, w_cell, h)
    if ax0 < 0.2 or ax1 > w_cell - 0.2:
        raise IpmargError(f"bl_sleep layout: the strip ({length:.2f} um) does not fit the {w_cell:g} um column")
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
