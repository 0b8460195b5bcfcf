"""Layout of the word-line driver, pitch-matched to the bitcell row (height = bitcell height, WL on Metal3 at
half height like the bitcell's WL row), meant to be tiled mirrored in Y with the array rows.

    x:  WLB pad | substrate tie | NMOS (W along x) | NWell: PMOS (W along x) | NWell tie, WL via stack -> WL (Metal3)
    y:  sources (VSS / VDD) on the bottom contact row, the WLB gate line, drains (WL) on the top row
The two ties straddle the bottom edge (y = 0), shared with the mirrored row below, drawn whole so the lone cell
is DRC- and LVS-clean; their Metal1 joins the sources and carries the VSS / VDD pins.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import Gate, HC, LAND, up

TIE_LONG = up(R.act_area / LAND + 0.005)   # tie Activ length meeting Act.d


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    _, h, _, _ = pl.bitcell_pitch()
    s = lu.Shapes()
    probe = pl.strip(lu.Shapes(), ["S", Gate("G", p.pd.w_um, p.pd.l_um), "D"], 0, 0)
    strip_h = probe.box[3] - probe.box[1]
    y0 = up((h - strip_h) / 2)
    if y0 < R.act_s / 2 + 0.05 - 1e-9:   # the mirrored rows' strips face each other across both edges
        raise IpmargError(f"wl_driver layout: a {strip_h:.2f} um device strip does not fit a {h:g} um row")
    # ---- x plan (left to right), each step one rule
    x_in = 0.25                                               # WLB poly pad
    x_pt = x_in + HC + R.m1_s + HC + 0.10                      # substrate tie: its Metal1 clears the pad's
    psd_pt_x1 = x_pt + TIE_LONG / 2 + R.psd_enc_pact_pw + 0.05
    xn = up(max(x_pt + TIE_LONG / 2 + R.act_s, psd_pt_x1 + R.psd_s_ngate))   # NMOS Activ left (pSD.j)
    xn1 = xn + p.pd.w_um
    x_nw = xn1 + R.nw_s_nact                                   # NWell left edge (NW.d)
    xp = x_nw + R.nw_enc_pact                                  # PMOS Activ left (NW.c)
    xp1 = xp + p.pu.w_um
    psd_p = (xp - R.psd_enc_pgate, xp1 + R.psd_enc_pgate)     # pSD.i along the gate
    x_nt = up(psd_p[1] + R.psd_s_nact_nw + TIE_LONG / 2 + 0.02)  # NWell tie, clear of the pSD (pSD.d1)
    x_nw1 = x_nt + TIE_LONG / 2 + R.nw_enc_ntie
    w = up(x_nw1 + 0.05, 0.01)
    # ---- devices: bottom row = source, top row = drain (WL)
    n = pl.strip(s, ["VSS", Gate("WLB", p.pd.w_um, p.pd.l_um), "WL"], xn, y0)
    pm = pl.strip(s, ["VDD", Gate("WLB", p.pu.w_um, p.pu.l_um), "WL"], xp, y0)
    # pSD up to the top edge: it merges with the mirrored row's (pSD.b)
    s.rect("pSD", psd_p[0], pm.box[1] - R.psd_enc_pact_nw, psd_p[1], max(pm.box[3] + R.psd_enc_pact_nw, h))
    # gate line: NMOS gate -> PMOS gate, and left to the WLB pad
    _, (_, yg), (gx0, gy0, gx1, gy1) = n.gates[0]
    s.rect("GatPoly", x_in, gy0, pm.gates[0][2][0], gy1)
    s.add("GatPoly", lu.cbox(x_in, yg, LAND))
    s.add("Cont", lu.cbox(x_in, yg, R.cnt))
    pl.m1_pad(s, x_in, yg, "y", +1)
    lu.pin(s, "Metal1", "WLB", x_in - HC, yg - HC, x_in + HC, yg + HC, draw_metal=False)
    # drains: one Metal1 bar over both top rows to the WL via stack right of the PMOS
    yd = n.rows[1][1][1]
    x_out = x_nt
    pl.hwire(s, "Metal1", n.rows[1][2][0][0] - HC - pl.M1_CAP, x_out + HC, yd, R.cnt)
    wl_output(s, x_out, yd, w, h)
    # ---- ties straddling y = 0, their Metal1 up to the source rows; the NWell
    ties_and_well(s, n, pm, x_pt, x_nt, x_nw, x_nw1)
    lu.boundary(s, w, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top


def wl_output(s, x_out: float, yd: float, w: float, h: float) -> None:
    """The WL via stack from the drain bar (Metal1 at yd) up to the Metal3 WL pin across the row at h / 2 (Metal2
    kept off the top edge, where the mirrored row's WL runs). Shared with wl_driver_ud."""
    lu.via_pad(s, x_out, yd, "Metal2", above_along_x=True)
    y_wl = h / 2
    pl.vwire(s, "Metal2", x_out, y_wl - R.via / 2 - R.via_endcap, yd)
    lu.via_pad(s, x_out, y_wl, "Metal3", pad_below=False, above_along_x=True)
    lu.pin(s, "Metal3", "WL", x_out - 0.1, y_wl - R.mx_w / 2, w, y_wl + R.mx_w / 2)


def ties_and_well(s, n, pm, x_pt: float, x_nt: float, x_nw: float, x_nw1: float) -> None:
    """The substrate and NWell ties straddling y = 0 (shared with the mirrored row), their Metal1 up to the source
    rows of the NMOS strip n and the PMOS strip pm, the VSS / VDD pins on them, and the NWell over the PMOS and the
    N tie. Shared with wl_driver_ud."""
    ys = n.rows[0][1][1]
    pl.ptie(s, x_pt, 0.0, along_x=True)
    pl.vwire(s, "Metal1", x_pt, 0.0, ys, R.cnt)
    pl.hwire(s, "Metal1", x_pt - HC, n.rows[0][2][0][0], ys, R.cnt)
    lu.pin(s, "Metal1", "VSS", x_pt - HC, -HC, x_pt + HC, HC, draw_metal=False)
    pl.ntie(s, x_nt, 0.0, along_x=True)
    pl.vwire(s, "Metal1", x_nt, 0.0, ys, R.cnt)
    pl.hwire(s, "Metal1", pm.rows[0][2][-1][0], x_nt + HC, ys, R.cnt)
    lu.pin(s, "Metal1", "VDD", x_nt - HC, -HC, x_nt + HC, HC, draw_metal=False)
    s.rect("NWell", x_nw, min(-LAND / 2 - R.nw_enc_ntie, pm.box[1] - R.nw_enc_pact), x_nw1,
           pm.box[3] + R.nw_enc_pact)
