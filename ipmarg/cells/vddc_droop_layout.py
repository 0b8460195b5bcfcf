"""Layout of the VDDc droop write assist, one column pitch wide; it sits on the array's far edge, where the column's
VDDC rails (Metal2 at the bitcell's x, here VDDCOL) end: the rails leave the cell's bottom edge.

    y  top   Metal3 VDDC bar (pin)                   <- the VDDC row's Metal1 column comes up to it
             Metal3 DROOPB bar (pin) over the poly bar joining the capacitor gates
             PMOS strip  VDDC | g(DROOP) | VDDCOL | g(DROOPB) | VDDCOL | g(DROOPB) | VDDCOL   (W along y)
             Metal1 strap over the strip joins the VDDCOL rows; Via1 onto the two VDDCOL rails
             DROOP gate pad; Metal3 DROOP bar (pin); NWell tie (VDDCOL)
    y  0     VDDCOL rails (Metal2, pins) at the bitcell's VDDC x
One NWell (VDDCOL, the column's own: it merges with the bitcell column's NWell) kept NW.b/2 inside the column, so
neighbouring columns' wells stay apart.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate, up

NW_S = 0.62          # NW.b: wells of different nets (the neighbour column's VDDCOL)
Y_DROOP = 0.25       # DROOP Metal3 bar centre


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    from .bit6t import default_params as bit_params
    from .bit6t_layout import geometry
    g = geometry(bit_params())
    w_cell = g.w
    x_rails = (g.cl, g.w - g.cl)             # the bitcell's VDDC Metal2 columns
    s = lu.Shapes()
    sw, cp = p.switch, p.cap
    items = ["VDDC", Gate("DROOP", sw.w_um, sw.l_um), "VDDCOL"]
    for _ in range(p.cap_fingers):
        items += [Gate("DROOPB", cp.w_um, cp.l_um), "VDDCOL"]
    probe = pl.strip(lu.Shapes(), items, 0, 0, vertical=False)
    length = probe.box[2] - probe.box[0]
    x0 = up((w_cell - length) / 2)
    nw_x0, nw_x1 = NW_S / 2, w_cell - NW_S / 2
    if x0 - R.nw_enc_pact < nw_x0 - 1e-9:
        raise IpmargError(f"vddc_droop layout: the strip ({length:.2f} um) does not fit the column's NWell")
    # DROOP pad below the strip, its via stack up to the DROOP bar beside it; strip above
    y_pad = up(Y_DROOP + R.mx_w / 2 + R.mx_s + 0.3)
    y0 = up(y_pad + HC + R.cnt_gat_act_s + 0.10)   # the pad's Metal1 M1.b below the rows' Metal1
    st = pl.strip(s, items, x0, y0, vertical=False, p_type=True)
    ax0, ay0, ax1, ay1 = st.box
    ym = (ay0 + ay1) / 2
    pad = pl.gate_pad(s, st, 0, "b", dist=y0 - y_pad, m1_along="y")
    pl.vwire(s, "Metal1", pad[0], Y_DROOP, pad[1])
    # Via1 + Via2; the Metal2 landing grows away from the VDDCOL rails only
    ext = R.via / 2 + R.via_endcap
    lu.via_pad(s, pad[0], Y_DROOP, "Metal2", below_along_x=True, pad_above=False)
    m2_len = up(R.mx_area / R.mx_w + 0.005)
    s.rect("Metal2", pad[0] + ext - m2_len, Y_DROOP - R.mx_w / 2, pad[0] + ext, Y_DROOP + R.mx_w / 2)
    lu.via_pad(s, pad[0], Y_DROOP, "Metal3", pad_below=False, above_along_x=True)
    lu.pin(s, "Metal3", "DROOP", 0, Y_DROOP - R.mx_w / 2, w_cell, Y_DROOP + R.mx_w / 2)
    # VDDCOL rows joined by a Metal1 strap across the strip (over the capacitor gates), Via1 onto the rails
    col_rows = [r for r in st.rows if r[0] == "VDDCOL"]
    xs = [r[1][0] for r in col_rows]
    hs = R.via / 2 + R.via_enc_below     # as tall as the Via1 landings on it: no notches
    s.rect("Metal1", min(xs) - R.m1_w / 2, ym - hs, max(xs) + R.m1_w / 2, ym + hs)
    for xr in x_rails:
        if not min(xs) - 1e-9 <= xr <= max(xs) + 1e-9:
            raise IpmargError("vddc_droop layout: the VDDCOL strap does not reach the bitcell's VDDC rails")
        lu.via_pad(s, xr, ym, "Metal2", below_along_x=True, pad_above=False)
        lu.pin(s, "Metal2", "VDDCOL", xr - R.mx_w / 2, 0, xr + R.mx_w / 2, ym + R.via / 2 + R.via_endcap)
    # DROOPB: poly bar above the capacitor gates, one contact in its middle, up to the DROOPB bar
    caps = [gt for gt in st.gates if gt[0] == "DROOPB"]
    y_bar = up(ay1 + R.cnt_gat_act_s + HC + 0.05)   # its Metal1 M1.b above the rows' Metal1
    if caps:
        cx0, cx1 = caps[0][2][0], caps[-1][2][2]
        s.rect("GatPoly", cx0, y_bar - LAND / 2, cx1, y_bar + LAND / 2)
        for _, _, (gx0, _, gx1, gy1) in caps:
            s.rect("GatPoly", gx0, gy1, gx1, y_bar)
        x_bar = xs[len(xs) // 2] if len(xs) > 2 else (cx0 + cx1) / 2
        s.add("Cont", lu.cbox(x_bar, y_bar, R.cnt))
        pl.m1_pad(s, x_bar, y_bar, "x")
        pl.via_stack(s, x_bar, y_bar, "Metal3", along_x=True)
    lu.pin(s, "Metal3", "DROOPB", 0, y_bar - R.mx_w / 2, w_cell, y_bar + R.mx_w / 2)
    # VDDC: the row's Metal1 column up to the VDDC bar above the DROOPB bar
    y_vddc = up(y_bar + R.mx_w + R.mx_s + 0.05)
    xv = st.rows[0][1][0]
    pl.vwire(s, "Metal1", xv, ym, y_vddc)
    pl.via_stack(s, xv, y_vddc, "Metal3", along_x=True)
    lu.pin(s, "Metal3", "VDDC", 0, y_vddc - R.mx_w / 2, w_cell, y_vddc + R.mx_w / 2)
    # NWell tie (VDDCOL) below the last VDDCOL row, outside the strip's pSD
    xt = col_rows[-1][1][0]
    y_tie = up(ay0 - R.psd_enc_pgate - R.psd_s_nact_nw - LAND / 2 - 0.02)   # below the strip's pSD
    pl.ntie(s, xt, y_tie, along_x=True)
    pl.vwire(s, "Metal1", xt, y_tie, ym)
    nw_y0 = min(ay0 - R.nw_enc_pact, y_tie - LAND / 2 - R.nw_enc_ntie)
    s.rect("NWell", nw_x0, nw_y0, nw_x1, ay1 + R.nw_enc_pact)
    h = up(y_vddc + R.mx_w / 2 + R.mx_s / 2 + 0.05, 0.01)
    lu.boundary(s, w_cell, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
