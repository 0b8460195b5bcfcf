"""Layout of the combined VDDc/VSSc read assist at the column pitch (one cell a column, at the top of the array,
its bottom edge toward the array):

    y (top)   NWell tie (VDDH)
              PMOS strip, gates horizontal: VDDH | RAB | VDDC | RA | VDD     (boost over header, one Activ)
              RAB / RA poly pads (M1 pins) in the N-P gap
    y (foot)  NMOS strip, gates horizontal: VSS  | RAB | VSSC | RA | VSSL    (footer under "under", one Activ)
              substrate tie (VSS)
The two RAB gates join by a poly line on the left, the two RA gates by one on the right (they cannot both pass
on one side). Metal2 columns over the full height carry every rail: VSSC on both edges (x = 0 and W, where the
bitcell has its VSS columns; shared with the X-mirrored neighbour), VDDC at the bitcell's two VDDC columns
(x = 1.85, 2.36), and VSS, VSSL, VDDH, VDD on the free tracks between them, off the BL/BLB tracks (x = 0.82, 3.39)
so that the array's bitlines can end under this cell.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate, up

X_N = 0.80          # NMOS strip left edge (room for the RAB poly line and the tie)
Y_N = 0.65          # NMOS strip bottom (room for the substrate tie below it)
X_P = 2.20          # PMOS strip left edge


def tracks(col_w: float) -> dict:
    """Metal2 column x of each net (um)."""
    _, _, xbl, xblb = pl.bitcell_pitch()
    t = {"VSSC": (0.0, col_w), "VSS": (0.41,), "VSSL": (1.23,), "VDDC": (1.85, 2.36), "VDDH": (2.87,),
         "VDD": (3.80,)}
    keep = R.mx_w + R.mx_s
    for net, xs in t.items():
        for x in xs:
            if min(abs(x - xbl), abs(x - xblb)) < keep - 1e-9:
                raise IpmargError(f"rd_assist layout: {net} column at x = {x} um on a bitline track")
    return t


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    col_w, _, _, _ = pl.bitcell_pitch()
    d = p.dev
    if abs(d["footer"].w_um - d["under"].w_um) > 1e-9 or abs(d["header"].w_um - d["boost"].w_um) > 1e-9:
        raise IpmargError("rd_assist layout: footer/under and header/boost share one Activ each: equal widths")
    wn, wp = d["footer"].w_um, d["header"].w_um
    if X_N + wn + R.gat_endcap > X_P + wp + 1e-9 or X_P + wp + R.nw_enc_pact > col_w - 0.2:
        raise IpmargError(f"rd_assist layout: devices ({wn:g}, {wp:g} um) do not fit the {col_w:g} um column")
    T = tracks(col_w)
    s = lu.Shapes()
    n = pl.strip(s, ["VSS", Gate("RAB", wn, d["footer"].l_um), "VSSC", Gate("RA", wn, d["under"].l_um), "VSSL"],
                 X_N, Y_N)
    _, ny0, nx1, ny1 = n.box
    y_nw = ny1 + R.nw_s_nact
    y_p = y_nw + R.nw_enc_pact
    pm = pl.strip(s, ["VDDH", Gate("RAB", wp, d["boost"].l_um), "VDDC", Gate("RA", wp, d["header"].l_um), "VDD"],
                  X_P, y_p, p_type=True)
    px0, py0, px1, py1 = pm.box
    # ---- gate lines: RAB joined on the left, RA on the right (each past the other gates' end caps, Gat.b)
    g = R.gat_l / 2
    x_l = X_N - R.gat_endcap - R.gat_s - g
    x_r = max(nx1, px1) + R.gat_endcap + R.gat_s + g
    y_pad = (ny1 + y_p) / 2
    for strip_, side in ((n, "n"), (pm, "p")):
        (_, _, (ax0, ay0, ax1, ay1)), (_, _, (bx0, by0, bx1, by1)) = strip_.gates
        s.rect("GatPoly", x_l - g, ay0, ax0, ay1)             # RAB to the left line
        s.rect("GatPoly", bx1, by0, x_r + g, by1)             # RA to the right line
    s.rect("GatPoly", x_l - g, n.gates[0][2][1], x_l + g, pm.gates[0][2][3])
    s.rect("GatPoly", x_r - g, n.gates[1][2][1], x_r + g, pm.gates[1][2][3])
    for x, net, direction in ((x_l, "RAB", +1), (x_r, "RA", -1)):
        s.add("GatPoly", lu.cbox(x, y_pad, LAND))
        s.add("Cont", lu.cbox(x, y_pad, R.cnt))
        pl.m1_pad(s, x, y_pad, "x", direction)
        lu.pin(s, "Metal1", net, x - HC, y_pad - HC, x + HC, y_pad + HC, draw_metal=False)
    # ---- substrate tie under the NMOS strip on the VSS column
    x_vss = T["VSS"][0]
    y_tie = ny0 - R.psd_s_nact_pw - 0.08 - LAND / 2
    if y_tie - LAND / 2 - 0.08 < -1e-9:
        raise IpmargError("rd_assist layout: no room for the substrate tie")
    pl.ptie(s, x_vss, y_tie, along_x=True)
    # ---- NWell tie (VDDH) above the PMOS strip on the VDDH column
    x_vddh = T["VDDH"][0]
    y_nt = py1 + R.psd_enc_pact_nw + R.psd_s_nact_nw + LAND / 2 + 0.02
    pl.ntie(s, x_vddh, y_nt, along_x=True)
    nw_top = y_nt + LAND / 2 + R.nw_enc_ntie
    s.rect("NWell", X_P - R.nw_enc_pact, y_nw, col_w + 0.01, nw_top)
    h = up(nw_top + R.nw_w / 2, 0.01)
    # ---- rows to their Metal2 columns (Via1 on each row's Metal1, widened to the via where needed)
    rows = {net: (c, pts) for net, c, pts in n.rows + pm.rows}
    vx = R.via / 2 + R.via_enc_below

    def tap(net, x, y):
        row_x = [q[0] for q in rows[net][1]]
        lo, hi = min(row_x + [x]), max(row_x + [x])
        s.rect("Metal1", lo - vx - R.via_endcap + R.via_enc_below, y - HC, hi + vx + R.via_endcap - R.via_enc_below,
               y + HC)
        s.add("Metal1", lu.cbox(x, y, R.via + 2 * R.via_endcap, R.via + 2 * R.via_enc_below))
        s.add("Via1", lu.cbox(x, y, R.via))

    tap("VSS", x_vss, rows["VSS"][0][1])
    for x in T["VSSC"]:
        tap("VSSC", x, rows["VSSC"][0][1])
    tap("VSSL", T["VSSL"][0], rows["VSSL"][0][1])
    tap("VDDH", x_vddh, rows["VDDH"][0][1])
    for x in T["VDDC"]:
        tap("VDDC", x, rows["VDDC"][0][1])
    tap("VDD", T["VDD"][0], rows["VDD"][0][1])
    # tie contacts to their columns
    s.rect("Metal1", x_vss - HC, y_tie, x_vss + HC, rows["VSS"][0][1])
    for x, y in ((x_vss, y_tie), (x_vddh, y_nt)):
        s.add("Metal1", lu.cbox(x, y, R.via + 2 * R.via_endcap, R.via + 2 * R.via_enc_below))
        s.add("Via1", lu.cbox(x, y, R.via))
    for net, xs in T.items():
        for x in xs:
            lu.pin(s, "Metal2", net, x - R.mx_w / 2, 0.0, x + R.mx_w / 2, h)
    lu.boundary(s, col_w, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
