"""Layout of the WL driver with underdrive: the wl_driver drawing (ipmarg/cells/wl_driver_layout.py, same x plan,
same row pitch, same pins WLB / WL / VDD / VSS at the same places) with the underdrive NMOS added right of the
NWell:

    x:  WLB pad | substrate tie | PD | NWell: PU, NWell tie, WL via stack | UD (W along x) | UDEN pad | edge
    UD's drain row joins the WL Metal1 bar; its source row reaches the substrate tie's VSS by a Metal2 bar on the
    bottom edge (shared with the mirrored row, both VSS); the WL Metal3 pin runs to the new right edge.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate, up
from .wl_driver_layout import ties_and_well, wl_output

TIE_LONG = up(R.act_area / LAND + 0.005)


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    _, h, _, _ = pl.bitcell_pitch()
    s = lu.Shapes()
    probe = pl.strip(lu.Shapes(), ["S", Gate("G", p.pd.w_um, p.pd.l_um), "D"], 0, 0)
    strip_h = probe.box[3] - probe.box[1]
    y0 = up((h - strip_h) / 2)
    if y0 < R.act_s / 2 + 0.05 - 1e-9:
        raise IpmargError(f"wl_driver_ud layout: a {strip_h:.2f} um device strip does not fit a {h:g} um row")
    if p.ud.w_um + 1e-9 < LAND:
        raise IpmargError(f"wl_driver_ud layout: UD W {p.ud.w_um} um below the contact landing {LAND} um")
    # ---- x plan of wl_driver (kept identical so the common pins stay where the decoder expects them)
    x_in = 0.25
    x_pt = x_in + HC + R.m1_s + HC + 0.10
    psd_pt_x1 = x_pt + TIE_LONG / 2 + R.psd_enc_pact_pw + 0.05
    xn = up(max(x_pt + TIE_LONG / 2 + R.act_s, psd_pt_x1 + R.psd_s_ngate))
    xn1 = xn + p.pd.w_um
    x_nw = xn1 + R.nw_s_nact
    xp = x_nw + R.nw_enc_pact
    xp1 = xp + p.pu.w_um
    psd_p = (xp - R.psd_enc_pgate, xp1 + R.psd_enc_pgate)
    x_nt = up(psd_p[1] + R.psd_s_nact_nw + TIE_LONG / 2 + 0.02)
    x_nw1 = x_nt + TIE_LONG / 2 + R.nw_enc_ntie
    # ---- underdrive device right of the NWell (NW.d), its UDEN pad right of it
    xu = up(x_nw1 + R.nw_s_nact)
    n = pl.strip(s, ["VSS", Gate("WLB", p.pd.w_um, p.pd.l_um), "WL"], xn, y0)
    pm = pl.strip(s, ["VDD", Gate("WLB", p.pu.w_um, p.pu.l_um), "WL"], xp, y0)
    ud = pl.strip(s, ["VSS", Gate("UDEN", p.ud.w_um, p.ud.l_um), "WL"], xu, y0)
    s.rect("pSD", psd_p[0], pm.box[1] - R.psd_enc_pact_nw, psd_p[1], max(pm.box[3] + R.psd_enc_pact_nw, h))
    _, (_, yg), _ = n.gates[0]
    _, _, (gx0, gy0, gx1, gy1) = n.gates[0]
    s.rect("GatPoly", x_in, gy0, pm.gates[0][2][0], gy1)
    s.add("GatPoly", lu.cbox(x_in, yg, LAND))
    s.add("Cont", lu.cbox(x_in, yg, R.cnt))
    pl.m1_pad(s, x_in, yg, "y", +1)
    lu.pin(s, "Metal1", "WLB", x_in - HC, yg - HC, x_in + HC, yg + HC, draw_metal=False)
    px, py = pl.gate_pad(s, ud, 0, "r")
    lu.pin(s, "Metal1", "UDEN", px - HC, py - HC, px + HC, py + HC, draw_metal=False)
    # UDEN also as a Metal2 column over the full row height: the rows (mirrored in Y, the pad at h/2 in both) abut
    # into one UDEN spine; it clears the VSS bar on the bottom edge (M2.b)
    xv = px + 0.08
    s.add("Metal1", lu.cbox(xv, py, R.via + 2 * R.via_endcap, R.via + 2 * R.via_enc_below))
    s.add("Via1", lu.cbox(xv, py, R.via))
    lu.pin(s, "Metal2", "UDEN", xv - R.mx_w / 2, 0.0, xv + R.mx_w / 2, h)
    w = up(px - HC - pl.M1_CAP + up(R.m1_area / R.cnt, 0.01) + R.m1_s / 2, 0.01)
    # ---- drains: one Metal1 bar over the three top rows, the WL via stack over the NWell tie
    yd = n.rows[1][1][1]
    x_out = x_nt
    pl.hwire(s, "Metal1", n.rows[1][2][0][0] - HC - pl.M1_CAP, ud.rows[1][2][-1][0] + HC + pl.M1_CAP, yd, R.cnt)
    wl_output(s, x_out, yd, w, h)
    # ---- ties straddling y = 0 (as wl_driver), sources to them; the NWell
    ties_and_well(s, n, pm, x_pt, x_nt, x_nw, x_nw1)
    ys = n.rows[0][1][1]       # the NMOS source row (the UD source joins VSS below)
    # UD source -> VSS: Via1 on the bottom edge under the tie and under UD's source contact (Metal1 0.21 um wide
    # down to the edge, no notch), a Metal2 bar along the bottom edge between them (shared with the mirrored row)
    xs_ud = ud.rows[0][2][0][0]
    m1h = R.via / 2 + R.via_endcap
    for x in (x_pt, xs_ud):
        s.rect("Metal1", x - R.via / 2 - R.via_enc_below, -m1h, x + R.via / 2 + R.via_enc_below, ys)
        s.add("Via1", lu.cbox(x, 0.0, R.via))
    pl.hwire(s, "Metal2", x_pt - R.via / 2 - R.via_endcap, xs_ud + R.via / 2 + R.via_endcap, 0.0)
    lu.boundary(s, w, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
