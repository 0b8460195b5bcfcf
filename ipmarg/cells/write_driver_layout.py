"""Layout of the write driver with its cap_cmim boost, pitch-matched to the bitcell column (width = bitcell width,
BL and BLB on Metal2 at the bitcell's BL/BLB x through the cell).

The boost capacitor sits on top of the devices, not beside them: the MIM stack (Metal5 bottom plate, MIM, Vmim,
TopMetal1) only needs Metal5 and above, so the transistors and their Metal1-Metal4 wiring lie under it. The
MIM is as wide as the column allows (Metal5 enclosure MIM.c on both sides, the Metal5 plate spans the column and
merges with the mirrored neighbour's, both KICK); its height follows from the capacitance. Above the plate, a
Metal5 island carries NBL up through TopVia1 to the TopMetal1 top plate; TopMetal1's TopVia1 enclosure (TV1.d)
sets the cell's top edge.

Devices, gates vertical, all widths along y (contact rows on a 0.51 um grid along x):
    band N (top)   strip A  BL | DB | X | D | BLB               SELL, SELR (share the X row)
                   strip B  X | WE | NBL | KICK | VSS | BOOST | KICK   WEN, CLAMP, KIN
    band P (NWell)                        VDD | BOOST | KICK     KIP under KIN, one BOOST poly for both
    Metal1 VDD rail (pin) at the bottom, Metal3 BOOST and WE rails (pins), substrate tie (VSS pin) above strip B,
    X joined by Metal1 above the strips, BL/BLB rows to their Metal2 rails by Metal2 stubs, KICK and BOOST via
    stacks right of the BLB rail, NBL by a Metal4 strap up to the island.
`open_boost_cap` (planted fault) leaves the Vmim out: the top plate floats.
Pins: BL, BLB (Metal2), D, DB, VSS, VDD (Metal1), WE, BOOST (Metal3), KICK (Metal5), NBL (TopMetal1).
"""
from __future__ import annotations

import math

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import Gate, HC, LAND, up

PITCH = R.cnt + 2 * R.cnt_act_gate_s + R.gat_l         # contact row + gate: 0.51 um
EDGE_ACT = up(R.act_s / 2 + 0.01)                        # Activ to the column edge (mirrored neighbour: Act.b)
M5_S_ISLAND = pl.MX_S_WIDE                               # island to the wide Metal5 plate
MIM_TM1_S = 0.60                                         # MIM.e: TopMetal1 space to MIM


def _poly_pad(s: lu.Shapes, x: float, y: float) -> None:
    s.add("GatPoly", lu.cbox(x, y, LAND))
    s.add("Cont", lu.cbox(x, y, R.cnt))


def _gate_pad_bare(s: lu.Shapes, info, i: int, y: float) -> tuple:
    """A poly contact for gate i of a horizontal strip at height y below it, without Metal1 (the caller's wire
    lands it)."""
    _, (cx, _), (x0, y0, x1, _) = info.gates[i]
    s.rect("GatPoly", x0, y, x1, y0)
    _poly_pad(s, cx, y)
    return cx, y


def _cap_frame(w_cell: float, cap) -> dict:
    """Boost capacitor geometry (um): plate from y = 0, MIM centred in x, the NBL island above the plate and the
    TopMetal1 enclosure of its TopVia1 ending at the cell's top edge."""
    if cap.w_um + 2 * pl.MIM_M5_ENC > w_cell + 1e-6:
        raise IpmargError(f"write_driver layout: MIM width {cap.w_um:g} um does not fit the {w_cell:g} um column "
                          f"(max {w_cell - 2 * pl.MIM_M5_ENC:.2f} um with the Metal5 enclosure MIM.c)")
    mim_x0 = (w_cell - cap.w_um) / 2
    mim_y0 = pl.MIM_M5_ENC
    mim_y1 = mim_y0 + cap.l_um
    plate_y1 = mim_y1 + pl.MIM_M5_ENC
    isl = pl.TV1 + 2 * pl.TV1_M5_ENC
    y_is = plate_y1 + M5_S_ISLAND + isl / 2
    top = up(y_is + pl.TV1 / 2 + pl.TV1_TM1_ENC, 0.01)
    return dict(mim=(mim_x0, mim_y0, mim_x0 + cap.w_um, mim_y1), plate_y1=plate_y1, y_is=y_is, isl=isl, top=top)


def _m1_square(s: lu.Shapes, x: float, y: float, w: float = LAND, h: float = LAND) -> None:
    """Metal1 on a contact/Via1 as a near-square w x h (area M1.d without a long end in either direction)."""
    s.add("Metal1", lu.cbox(x, y, w, h))


def _kick_cap(s: lu.Shapes, p, x_nw: float, y_vdd: float, pwe: tuple):
    """The NMOS kick capacitor (gate KICK, source/drain NBL) in the free band left of the NWell, under the DB/D
    gate pads: one horizontal strip NBL | KICK | NBL | ... The gates are joined by a poly strap under the strip and
    a poly riser right of it to a contact, a via stack up to the KICK plate (Metal5); the NBL rows by a Metal1 bar,
    then Metal2 to a riser (Via2, Via3) whose Metal4 joins the NBL strap. Returns the riser's (x, y), or None when
    the cell has no kick capacitor."""
    nf = p.fingers.get("kick_mos", 0)
    if not nf:
        return None
    dev = p.dev["kick_mos"]
    items = ["NBL"]
    for _ in range(nf):
        items += [Gate("KICK", dev.w_um, dev.l_um), "NBL"]
    # Activ top: the gates' end caps a poly space below the DB/D/WE gate pads
    y0 = round(pwe[1] - LAND / 2 - R.gat_s - R.gat_endcap - dev.w_um, 3)
    y0 = math.floor(y0 / 0.005 + 1e-6) * 0.005
    if y0 - R.gat_endcap - R.gat_l < 0.05:
        raise IpmargError("write_driver layout: the kick capacitor is too wide for the band under the gate pads")
    ck = pl.strip(s, items, EDGE_ACT, y0, vertical=False)
    bx0, by0, bx1, by1 = ck.box
    if bx1 + R.nw_s_nact > x_nw + 1e-6:
        raise IpmargError(f"write_driver layout: the kick capacitor ({bx1:.2f} um) runs into the NWell ({x_nw:.2f} um)")
    if ck.rows[0][2][0][1] - HC - pl.M1_CAP < y_vdd + 0.12 + R.m1_s - 1e-6:
        raise IpmargError("write_driver layout: the kick capacitor's contact rows run into the VDD rail")
    # poly: strap under the strip joining the gates' end caps, riser right of the strip to the contact pad
    y_st = by0 - R.gat_endcap
    s.rect("GatPoly", ck.gates[0][2][0], y_st - R.gat_l, ck.gates[-1][2][2], y_st)
    rows = [r[1][0] for r in ck.rows]
    x_pad = up(rows[-1] + HC + R.m1_s + LAND / 2)                           # its Metal1 square clear of the last row
    y_pad = up(pwe[1] - LAND / 2 - R.gat_s - LAND / 2 - 0.005)
    s.rect("GatPoly", ck.gates[-1][2][0], y_st - R.gat_l, x_pad + R.gat_l / 2, y_st)
    s.rect("GatPoly", x_pad - R.gat_l / 2, y_st - R.gat_l, x_pad + R.gat_l / 2, y_pad)
    _poly_pad(s, x_pad, y_pad)
    _m1_square(s, x_pad, y_pad)
    lu.via_pad(s, x_pad, y_pad, "Metal2", pad_below=False, above_along_x=True)
    lu.via_pad(s, x_pad, y_pad, "Metal3", pad_below=False, above_along_x=True)
    lu.via_pad(s, x_pad, y_pad, "Metal4", pad_below=False)                  # Metal4 landing along y
    lu.via_pad(s, x_pad, y_pad, "Metal5", pad_below=False, pad_above=False)  # onto the KICK plate
    # NBL: Metal1 bar across the rows' feet, Metal2 to the riser right of the KICK stack
    y_bar = up(y_vdd + 0.12 + R.m1_s + R.m1_w / 2)
    pl.hwire(s, "Metal1", rows[0] - HC, rows[-1] + HC, y_bar, R.m1_w)
    for xr in rows:
        pl.vwire(s, "Metal1", xr, y_bar, ck.rows[0][2][0][1], R.cnt)
    y_nm2 = up(y_vdd + 0.12 + R.m1_s + R.via / 2 + R.via_enc_below)       # its Metal1 landing clear of VDD
    x_r = up(x_pad + R.via / 2 + R.via_endcap + R.mx_s + R.mx_w / 2 + 0.05)
    lu.via_pad(s, rows[-1], y_nm2, "Metal2", below_along_x=True, above_along_x=True)
    pl.hwire(s, "Metal2", rows[-1], x_r + R.via / 2 + R.via_endcap, y_nm2)
    lu.via_pad(s, x_r, y_nm2, "Metal3", pad_below=False, above_along_x=True)
    lu.via_pad(s, x_r, y_nm2, "Metal4", pad_below=False)
    return x_r, y_nm2


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    w_cell, _, xbl, xblb = pl.bitcell_pitch()
    d = p.dev
    cap = _cap_frame(w_cell, p.boost_cap)
    s = lu.Shapes()
    # ---------------- x grid --------------------------------------------------------------------------------
    xa = [EDGE_ACT + LAND / 2 + PITCH * i for i in range(3)]          # strip A rows: BL, X, BLB
    xb0 = xa[2] + LAND / 2 + R.act_s + LAND / 2                         # strip B first row (X)
    xb = [xb0 + PITCH * i for i in range(4)]                            # strip B rows: X, NBL, VSS, KICK
    g_kin = xb[2] + PITCH / 2                                           # KIN / KIP gate (BOOST)
    if xb[3] + LAND / 2 + EDGE_ACT > w_cell + 1e-6:
        raise IpmargError("write_driver layout: the device strips do not fit the bitcell column")
    m2_half = R.mx_w / 2
    x_stack = up(xblb + m2_half + R.mx_s + R.via / 2 + R.via_endcap + 0.01)   # KICK / BOOST stacks, right of BLB
    if x_stack + R.via / 2 + R.via_endcap + R.mx_s / 2 > w_cell + 1e-6:
        raise IpmargError("write_driver layout: no room for the KICK/BOOST via stacks right of the BLB rail")
    # ---------------- bottom: VDD rail, NWell tie, band P (KIP = VDD | BOOST | KICK) --------------------------
    y_vdd = 0.18
    lu.pin(s, "Metal1", "VDD", 0, y_vdd - 0.12, w_cell, y_vdd + 0.12)
    y_bp = up(y_vdd + 0.12 + R.m1_s + (R.via + 2 * R.via_enc_below) / 2)   # BOOST contact + Via1, above VDD
    yp0 = up(y_bp + HC + R.cnt_gat_act_s)
    kp = pl.strip(s, ["VDD", Gate("BOOST", d["kick_inv_p"].w_um, d["kick_inv_p"].l_um), "KICK"],
                  xb[2] - LAND / 2, yp0, vertical=False, p_type=True)
    yp1 = kp.box[3]
    pl.vwire(s, "Metal1", xb[2], y_vdd, kp.rows[0][2][0][1], R.cnt)
    x_nt = xb[2] - 0.15
    if yp0 - R.psd_enc_pgate - (y_vdd + LAND / 2) < R.psd_s_nact_nw:
        raise IpmargError("write_driver layout: the NWell tie runs into the KIP pSD")
    pl.ntie(s, x_nt, y_vdd, along_x=True)
    nt_half = up(R.act_area / LAND + 0.005) / 2
    x_nw = min(kp.box[0] - R.nw_enc_pact, x_nt - nt_half - R.nw_enc_ntie)
    s.rect("NWell", x_nw,
           y_vdd - LAND / 2 - R.nw_enc_ntie, kp.box[2] + R.nw_enc_pact, yp1 + R.nw_enc_pact)
    # BOOST: its gate poly runs down past KIP to a contact right of the P strip, then Metal1 to the stack
    x_bp = up(kp.box[2] + R.cnt_gat_act_s + HC + 0.05)
    s.rect("GatPoly", g_kin - 0.065, y_bp - 0.065, g_kin + 0.065, yp0)
    s.rect("GatPoly", g_kin - 0.065, y_bp - 0.065, x_bp, y_bp + 0.065)
    _poly_pad(s, x_bp, y_bp)
    pl.hwire(s, "Metal1", x_bp - HC - pl.M1_CAP, x_stack + HC + pl.M1_CAP, y_bp, R.cnt)
    lu.via_pad(s, x_stack, y_bp, "Metal2", below_along_x=True)
    lu.via_pad(s, x_stack, y_bp, "Metal3", pad_below=False)                # Metal3 landing along y
    lu.via_pad(s, x_stack, y_bp, "Metal4", pad_below=False)                # Metal4 riser to the BOOST rail
    # ---------------- band N: strips A and B ---------------------------------------------------------------
    yn0 = up(yp1 + R.nw_enc_pact + R.nw_s_nact)
    sa = pl.strip(s, ["BL", Gate("DB", d["sel"].w_um, d["sel"].l_um), "X", Gate("D", d["sel"].w_um, d["sel"].l_um),
                      "BLB"], xa[0] - LAND / 2, yn0, vertical=False)
    sb = pl.strip(s, ["X", Gate("WE", d["we"].w_um, d["we"].l_um), "NBL",
                      Gate("KICK", d["clamp"].w_um, d["clamp"].l_um), "VSS",
                      Gate("BOOST", d["kick_inv_n"].w_um, d["kick_inv_n"].l_um), "KICK"],
                  xb[0] - LAND / 2, yn0, vertical=False)
    yn1 = max(sa.box[3], sb.box[3])
    s.rect("GatPoly", g_kin - 0.065, yp1, g_kin + 0.065, yn0)           # one BOOST poly for KIN and KIP
    row_lo = lambda st, i: st.rows[i][2][0][1]       # lowest / highest contact of a row
    row_hi = lambda st, i: st.rows[i][2][-1][1]
    # gate contacts below the strips: DB, D (pins), WE (to the Metal3 rail), clamp gate (KICK)
    pdb = pl.gate_pad(s, sa, 0, "b")
    pd = pl.gate_pad(s, sa, 1, "b")
    pwe = _gate_pad_bare(s, sb, 0, yn0 - (R.cnt_gat_act_s + HC + 0.08))
    _m1_square(s, *pwe, 0.33, 0.28)                 # 0.18 below strip B's rows, 0.18 left of the KICK wire
    pcl = _gate_pad_bare(s, sb, 1, pwe[1])          # its Metal1 is the KICK wire below
    for net, (px, py) in (("DB", pdb), ("D", pd)):
        lu.pin(s, "Metal1", net, px - HC, py - 0.3, px + HC, py, draw_metal=False)
    # WE and BOOST rails (Metal3, across the cell) over the N strips: the band below the strips stays free of
    # Metal3 for the kick capacitor's via stacks
    y_we = up(yn0 + 0.16)
    y_bst = up(y_we + 0.2 + R.mx_s)
    lu.via_pad(s, pwe[0], pwe[1], "Metal2", pad_below=False, above_along_x=True)
    lu.via_pad(s, pwe[0], pwe[1], "Metal3", pad_below=False, above_along_x=True)
    pl.vwire(s, "Metal3", pwe[0], pwe[1], y_we)
    lu.pin(s, "Metal3", "WE", 0, y_we - 0.1, w_cell, y_we + 0.1)
    pl.vwire(s, "Metal4", x_stack, y_bp, y_bst)
    lu.via_pad(s, x_stack, y_bst, "Metal4", pad_below=False)
    lu.pin(s, "Metal3", "BOOST", 0, y_bst - 0.1, w_cell, y_bst + 0.1)
    # KICK in Metal1: KIP drain up to the KIN drain, the clamp gate across to it
    pl.vwire(s, "Metal1", xb[3], kp.rows[1][2][0][1], row_lo(sb, 3), R.cnt)
    pl.hwire(s, "Metal1", pcl[0] - HC - pl.M1_CAP, xb[3], pcl[1], R.cnt)
    # KICK up to the Metal5 plate: a stub right of the BLB rail and a via stack
    # above the BOOST rail's Metal4 landing (both landings along y, R.mx_area / R.mx_w long)
    y_ks = up(y_bst + R.mx_area / R.mx_w + R.mx_s + 0.01)
    pl.hwire(s, "Metal1", xb[3], x_stack + HC + pl.M1_CAP, y_ks, R.cnt)
    pl.via_stack(s, x_stack, y_ks, "Metal5")
    kc = _kick_cap(s, p, x_nw, y_vdd, pwe)
    # BL and BLB rows onto their rails (Metal2 stubs low in the band, clear of the NBL stack's landing)
    y_bl = up(yn0 + 0.45)
    lu.via_pad(s, xa[0], y_bl, "Metal2", pad_above=False)
    pl.hwire(s, "Metal2", xa[0] - R.via / 2 - R.via_endcap, xbl, y_bl)
    lu.via_pad(s, xa[2], y_bl, "Metal2", pad_above=False)
    pl.hwire(s, "Metal2", xa[2] - R.via / 2 - R.via_endcap, xblb, y_bl)
    # X: strip A's middle row to strip B's first row, in Metal1 above the strips
    y_x = up(yn1 - 0.02 + R.m1_s + HC)
    for x in (xa[1], xb[0]):
        pl.vwire(s, "Metal1", x, row_hi(sa if x == xa[1] else sb, 1 if x == xa[1] else 0), y_x + HC, R.cnt)
    pl.hwire(s, "Metal1", xa[1] - HC, xb[0] + HC, y_x, R.cnt)
    # VSS: strip B's VSS row up to a substrate tie above the strip (pSD.j keeps it 0.30 from the gates)
    y_pt = up(yn1 + R.psd_s_ngate + R.psd_enc_pact_pw + 0.05 + LAND / 2 + 0.02)
    pl.ptie(s, xb[2], y_pt, along_x=True)
    pl.vwire(s, "Metal1", xb[2], row_hi(sb, 2), y_pt, R.cnt)
    lu.pin(s, "Metal1", "VSS", xb[2] - HC, y_pt - HC, xb[2] + HC, y_pt + HC, draw_metal=False)
    # ---------------- boost capacitor over the devices -------------------------------------------------------
    mx0, my0, mx1, my1 = cap["mim"]
    s.rect("Metal5", 0, 0, w_cell, cap["plate_y1"])
    lu.pin(s, "Metal5", "KICK", 0.1, 0.1, 0.5, 0.5, draw_metal=False)
    s.rect("MIM", mx0, my0, mx1, my1)
    xc, yc = (mx0 + mx1) / 2, (my0 + my1) / 2
    if not p.open_boost_cap:
        s.add("Vmim", lu.cbox(xc, yc, pl.TV1))
    # NBL: row -> via stack to Metal4 -> strap up -> Via4 -> Metal5 island -> TopVia1 -> TopMetal1 (-> Vmim)
    y_is = cap["y_is"]
    x_is = xb[1]
    y_ns = up(yn1 - 0.45)
    pl.via_stack(s, x_is, y_ns, "Metal4")
    pl.vwire(s, "Metal4", x_is, y_ns, y_is + R.via / 2 + R.via_endcap)
    if kc is not None:                    # the kick capacitor's NBL riser joins the strap below the stack
        x_r, y_r = kc
        pl.vwire(s, "Metal4", x_r, y_r, y_ns)
        land = (R.mx_area / R.mx_w) / 2          # the strap's Metal4 landing half-length: join it without a notch
        s.rect("Metal4", x_is - R.mx_w / 2, y_ns - land - 0.01, x_r + R.mx_w / 2, y_ns + R.mx_w / 2)
    lu.via_pad(s, x_is, y_is, "Metal5", pad_below=False, pad_above=False)
    s.add("Metal5", lu.cbox(x_is, y_is, cap["isl"]))
    s.add("TopVia1", lu.cbox(x_is, y_is, pl.TV1))
    tm_x0 = min(xc - pl.TV1 / 2 - pl.TV1_TM1_ENC, x_is - pl.TV1 / 2 - pl.TV1_TM1_ENC)
    tm_x1 = max(xc + pl.TV1 / 2 + pl.TV1_TM1_ENC, x_is + pl.TV1 / 2 + pl.TV1_TM1_ENC)
    if tm_x1 - tm_x0 < pl.TM1_W:                       # TM1.a: grow to the minimum width around its centre
        mid = (tm_x0 + tm_x1) / 2
        tm_x0, tm_x1 = mid - pl.TM1_W / 2, mid + pl.TM1_W / 2
    if tm_x0 < -1e-6 or tm_x1 > w_cell + 1e-6:
        raise IpmargError("write_driver layout: the NBL TopMetal1 does not fit the column")
    # to the right edge: merges with the mirrored neighbour's NBL plate (as far from its MIM as MIM.e allows)
    if w_cell - mx1 >= MIM_TM1_S - 1e-6:          # the neighbour's MIM lies w_cell - mx1 beyond the edge
        tm_x1 = w_cell
    s.rect("TopMetal1", tm_x0, yc - pl.TM1_W / 2, tm_x1, cap["top"])
    lu.pin(s, "TopMetal1", "NBL", xc - 0.3, yc - 0.3, xc + 0.3, yc + 0.3, draw_metal=False)
    # ---------------- rails through the cell, boundary ------------------------------------------------------
    h = cap["top"]
    if y_pt + LAND / 2 + 0.1 > h or y_x + HC > h:
        raise IpmargError(f"write_driver layout: the devices ({y_pt + LAND / 2:.2f} um) are taller than the "
                          f"capacitor stack ({h:.2f} um)")
    lu.pin(s, "Metal2", "BL", xbl - m2_half, 0, xbl + m2_half, h)
    lu.pin(s, "Metal2", "BLB", xblb - m2_half, 0, xblb + m2_half, h)
    lu.boundary(s, w_cell, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
