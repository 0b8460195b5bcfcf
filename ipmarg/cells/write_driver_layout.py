"""Layout of the write driver with its cap_cmim boost, pitch-matched to the bitcell column (width = bitcell width,
BL and BLB on Metal2 at the bitcell's BL/BLB x through the cell).

Devices sit on one grid of contact rows (pitch 0.51 um, row 0 on the BL rail), gates vertical:
    band N2 (top)    X(1) | D | BLB(2)                                   SELR
    band N1          BL(0) | DB | X(1) | WE | NBL(2) | KICK | VSS(3) | BOOST | KICK(4)   SELL WEN CLAMP KIN
    band P (NWell)                           VDD(3) | BOOST | KICK(4)    KIP (its gate the same poly as KIN's)
    Metal1 VDD rail (pin), Metal3 BOOST and WE rails (pins)
The boost capacitor lies over the devices: Metal5 bottom plate = KICK (a via stack from row 4), MIM, its top
plate contacted by Vmim to TopMetal1 = NBL, which comes down through TopVia1 onto a Metal5 island right of the
plate and a Metal4 strap from row 2. `open_boost_cap` (planted fault) leaves the Vmim out: the top plate floats.
Pins: BL, BLB (Metal2), D, DB, VSS, VDD (Metal1), WE, BOOST (Metal3), KICK (Metal5), NBL (TopMetal1).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import Gate, HC, LAND, up

PITCH = R.cnt + 2 * R.cnt_act_gate_s + R.gat_l         # contact row + gate: 0.51 um


def _poly_pad(s: lu.Shapes, x: float, y: float) -> None:
    s.add("GatPoly", lu.cbox(x, y, LAND))
    s.add("Cont", lu.cbox(x, y, R.cnt))


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    w_cell, _, xbl, xblb = pl.bitcell_pitch()
    d = p.dev
    xr = [xbl + PITCH * i for i in range(5)]                 # contact-row x of the grid
    xg = [x + PITCH / 2 for x in xr]                         # gate x between row i and i+1
    if xr[4] + LAND / 2 + 0.05 > xblb - R.mx_w / 2:
        raise IpmargError("write_driver layout: the device grid runs into the BLB rail; the bitcell is too narrow")
    s = lu.Shapes()
    # ---------------- band P: KIP = VDD(3) | BOOST | KICK(4), in an NWell -------------------------------------
    y_vdd = 0.25
    lu.pin(s, "Metal1", "VDD", 0, y_vdd - 0.15, w_cell, y_vdd + 0.15)
    yp0 = 1.00
    kp = pl.strip(s, ["VDD", Gate("BOOST", d["kick_inv_p"].w_um, d["kick_inv_p"].l_um), "KICK"],
                  xr[3] - LAND / 2, yp0, vertical=False, p_type=True)
    yp1 = kp.box[3]
    pl.vwire(s, "Metal1", xr[3], y_vdd, kp.rows[0][2][0][1])
    # NWell tie under the strip on the VDD column, clear of the PMOS pSD (pSD.i 0.30 + pSD.d1 0.03)
    y_nt = y_vdd                                              # on the VDD rail, well below the pSD
    x_nt = xr[3] - 0.15
    pl.ntie(s, x_nt, y_nt, along_x=True)
    # ---------------- band N1 -----------------------------------------------------------------------------
    yn0 = up(yp1 + R.nw_enc_pact + R.nw_s_nact + 0.02)
    n1 = pl.strip(s, ["BL", Gate("DB", d["sel"].w_um, d["sel"].l_um), "X", Gate("WE", d["we"].w_um, d["we"].l_um),
                      "NBL", Gate("KICK", d["clamp"].w_um, d["clamp"].l_um), "VSS",
                      Gate("BOOST", d["kick_inv_n"].w_um, d["kick_inv_n"].l_um), "KICK"],
                  xr[0] - LAND / 2, yn0, vertical=False)
    yn1 = n1.box[3]
    # BOOST: one poly from KIN's gate down to KIP's; its contact right of the P strip, below it
    gx = xg[3]
    s.rect("GatPoly", gx - 0.065, yp1, gx + 0.065, yn0)
    y_bp = yp0 - 0.30
    x_bp = xr[4] + 0.30
    s.rect("GatPoly", gx - 0.065, y_bp - 0.065, gx + 0.065, yp0)
    s.rect("GatPoly", gx - 0.065, y_bp - 0.065, x_bp, y_bp + 0.065)
    _poly_pad(s, x_bp, y_bp)
    x_bs = xblb + R.mx_w / 2 + R.mx_s + 0.05 + R.mx_w / 2    # BOOST via stack right of the BLB rail
    pl.hwire(s, "Metal1", x_bp - HC - pl.M1_CAP, x_bs + HC + pl.M1_CAP, y_bp, R.cnt)
    y_boost = y_bp
    lu.via_pad(s, x_bs, y_boost, "Metal2", below_along_x=True)          # Metal2 landing upright, off the rail
    lu.via_pad(s, x_bs, y_boost, "Metal3", pad_below=False, pad_above=False)   # the Metal3 rail lands it
    lu.pin(s, "Metal3", "BOOST", 0, y_boost - 0.1, w_cell, y_boost + 0.1)
    # N1 gate contacts below the strip: DB (pin), WE (to the Metal3 WE rail), KICK (clamp gate, to row 4)
    y_pad = yn0 - 0.30
    for k in (0, 1, 2):
        _poly_pad(s, xg[k], y_pad)
        s.rect("GatPoly", xg[k] - 0.065, y_pad, xg[k] + 0.065, yn0)
    s.add("Metal1", lu.cbox(xg[0], y_pad, R.cnt, R.cnt + 2 * pl.M1_CAP))
    pl.vwire(s, "Metal1", xg[0], y_pad - 0.45, y_pad + HC + pl.M1_CAP, R.cnt)
    lu.pin(s, "Metal1", "DB", xg[0] - HC, y_pad - 0.45, xg[0] + HC, y_pad, draw_metal=False)
    y_we = up((y_boost + yp1) / 2 + 0.2)
    pl.vwire(s, "Metal1", xg[1], y_we - HC, y_pad + HC + pl.M1_CAP, R.cnt)
    pl.via_stack(s, xg[1], y_we, "Metal3", along_x=True)
    lu.pin(s, "Metal3", "WE", 0, y_we - 0.1, w_cell, y_we + 0.1)
    pl.hwire(s, "Metal1", xg[2] - HC - pl.M1_CAP, xr[4] + HC, y_pad, R.cnt)
    pl.vwire(s, "Metal1", xr[4], kp.rows[1][2][-1][1], n1.rows[4][2][0][1], R.cnt)
    # BL row onto the BL rail
    ym1 = (yn0 + yn1) / 2
    lu.via_pad(s, xr[0], ym1, "Metal2", pad_above=False)
    # VSS: row 3 up to a substrate tie above the strip (pSD.j keeps it 0.30 from the gates)
    y_pt = yn1 + R.psd_s_ngate + R.psd_enc_pact_pw + 0.05 + LAND / 2 + 0.02   # ptie() pSD margin 0.08
    x_pt = xr[3] + 0.25
    pl.ptie(s, x_pt, y_pt, along_x=True)
    pl.vwire(s, "Metal1", xr[3], n1.rows[3][2][-1][1], y_pt + HC, R.cnt)
    pl.hwire(s, "Metal1", xr[3], x_pt, y_pt, R.cnt)
    lu.pin(s, "Metal1", "VSS", x_pt - HC, y_pt - HC, x_pt + HC, y_pt + HC, draw_metal=False)
    # ---------------- band N2: SELR = X(1) | D | BLB(2) ----------------------------------------------------
    yq0 = up(yn1 + 2 * R.gat_endcap + R.gat_s + 0.02)
    n2 = pl.strip(s, ["X", Gate("D", d["sel"].w_um, d["sel"].l_um), "BLB"], xr[1] - LAND / 2, yq0, vertical=False)
    yq1 = n2.box[3]
    pl.vwire(s, "Metal1", xr[1], n1.rows[1][2][-1][1], n2.rows[0][2][0][1], R.cnt)
    ym2 = (yq0 + yq1) / 2
    lu.via_pad(s, xr[2], ym2, "Metal2", above_along_x=True)
    pl.hwire(s, "Metal2", xr[2], xblb, ym2)
    pdd = pl.gate_pad(s, n2, 0, "t", m1_along="x")
    lu.pin(s, "Metal1", "D", pdd[0] - HC, pdd[1] - HC, pdd[0] + HC, pdd[1] + HC, draw_metal=False)
    y_top_dev = pdd[1] + HC + 0.1
    # ---------------- NWell around band P and its tie ------------------------------------------------------
    nw_x0 = min(kp.box[0] - R.nw_enc_pact, x_nt - pl.up(R.act_area / LAND + 0.005) / 2 - R.nw_enc_ntie)
    s.rect("NWell", nw_x0, y_nt - LAND / 2 - R.nw_enc_ntie, kp.box[2] + R.nw_enc_pact, yp1 + R.nw_enc_pact)
    # ---------------- boost capacitor ----------------------------------------------------------------------
    cap = p.boost_cap
    # room right of the plate for the NBL island and its TopMetal1 enclosure (TV1.d), inside the column
    plate_x1 = w_cell - (pl.MX_S_WIDE + (pl.TV1 + 2 * pl.TV1_M5_ENC) / 2 + pl.TV1 / 2 + pl.TV1_TM1_ENC)
    mim_x0 = pl.MIM_M5_ENC
    if mim_x0 + cap.w_um + pl.MIM_M5_ENC > plate_x1 + 1e-6:
        raise IpmargError(f"write_driver layout: MIM width {cap.w_um:g} um does not fit the "
                          f"{w_cell:g} um column (max {plate_x1 - 2 * pl.MIM_M5_ENC:.2f} um)")
    plate_x1 = mim_x0 + cap.w_um + pl.MIM_M5_ENC
    plate_y0 = 0.05
    mim_y0 = plate_y0 + pl.MIM_M5_ENC
    mim_y1 = mim_y0 + cap.l_um
    plate_y1 = mim_y1 + pl.MIM_M5_ENC
    s.rect("Metal5", 0, plate_y0, plate_x1, plate_y1)
    lu.pin(s, "Metal5", "KICK", 0.1, plate_y0 + 0.1, 0.5, plate_y0 + 0.5, draw_metal=False)
    s.rect("MIM", mim_x0, mim_y0, mim_x0 + cap.w_um, mim_y1)
    yc = (mim_y0 + mim_y1) / 2
    xc = mim_x0 + cap.w_um / 2
    if not p.open_boost_cap:
        s.add("Vmim", lu.cbox(xc, yc, pl.TV1))
    # KICK: via stack from row 4 up to the plate
    y_ks = yn0 + 0.15                  # low in the row: its landings clear the NBL strap above
    pl.via_stack(s, xr[4], y_ks, "Metal5")
    s.rect("Metal1", xr[4] - 0.105, y_pad - HC, xr[4] + 0.105, y_ks)   # no notch between the strap and the stack
    # NBL: row 2 -> Metal4 strap -> Via4 -> Metal5 island -> TopVia1 -> TopMetal1 (-> Vmim -> MIM top plate)
    y_ns = yn1 - 0.10
    x_is = plate_x1 + pl.MX_S_WIDE + (pl.TV1 + 2 * pl.TV1_M5_ENC) / 2
    pl.via_stack(s, xr[2], y_ns, "Metal4", along_x=True)
    pl.hwire(s, "Metal4", xr[2], x_is + R.via / 2 + R.via_endcap, y_ns)
    lu.via_pad(s, x_is, y_ns, "Metal5", pad_below=False, pad_above=False)
    y_tv = y_ns
    isl = pl.TV1 + 2 * pl.TV1_M5_ENC
    s.add("Metal5", lu.cbox(x_is, (y_ns + y_tv) / 2, isl, isl + abs(y_tv - y_ns)))
    s.add("TopVia1", lu.cbox(x_is, y_tv, pl.TV1))
    tm_y0 = min(yc, y_tv) - pl.TM1_W / 2
    tm_y1 = max(yc, y_tv) + pl.TM1_W / 2
    tm_x1 = w_cell          # to the edge: merges with the mirrored column's NBL plate (TM1.b 1.64 um otherwise)
    if x_is + pl.TV1 / 2 + pl.TV1_TM1_ENC > w_cell + 1e-6:
        raise IpmargError("write_driver layout: no room for the NBL TopVia1 enclosure inside the column")
    s.rect("TopMetal1", xc - pl.TV1 / 2 - pl.TV1_TM1_ENC, tm_y0, tm_x1, tm_y1)
    lu.pin(s, "TopMetal1", "NBL", xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3, draw_metal=False)
    # ---------------- rails through the cell, boundary ------------------------------------------------------
    h = up(max(y_top_dev, plate_y1, tm_y1) + 0.1, 0.01)
    lu.pin(s, "Metal2", "BL", xbl - R.mx_w / 2, 0, xbl + R.mx_w / 2, h)
    lu.pin(s, "Metal2", "BLB", xblb - R.mx_w / 2, 0, xblb + R.mx_w / 2, h)
    lu.boundary(s, w_cell, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
