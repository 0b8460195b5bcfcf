"""Layout of the latch sense amplifier at the bitcell's column pitch, drawn from the same parameters as the
schematic. The left half (BL side) is drawn; the right half is its mirror image (BLB side); the centre line
carries what both share (SE, SEI, TAIL, VDD, VSS, the NWell tie) and the two cross-couplings, which are not mirror
images of each other (A on Metal3 one row lower than B).

    left half, y up:  NMOS strip  SBL | LNL (gate SBLB) | TAIL | TAILL (SE) | VSS | ONL (gate SBL) | OUTB
                      PMOS strip  OUTB | OPL (gate SBL) | VDD | LPL (gate SBLB) | SBL | ISOL (SEI) | BL
Tracks (Metal2, vertical): SBL outer x = X_OUT (rows SBL and the SBL gate pads), SBLB inner x = X_IN (the SBLB
gate pads; the cross-coupling B brings SBLB over from the right), BL up to the array,
VSS x = X_VSS from the substrate tie to the VSS rail. Rails (Metal3, horizontal): TAIL, VSS, VDD. SE and SEI:
a pad each on the centre line (the tails' and the isolation devices' poly lines), pins on short Metal2 stubs.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate

X_N = 0.60          # NMOS strip left edge
X_OUT = 0.30        # SBL track (outer pads sit on it)
X_IN = 1.62         # SBLB track (inner pads)
X_VSS = 0.75        # VSS track from the substrate tie up to the VSS rail (on the VSS row's contact)
Y_N = 0.75          # NMOS strip bottom


def _m3_rail(s: lu.Shapes, x0: float, x1: float, y: float) -> None:
    pl.hwire(s, "Metal3", x0, x1, y)


def _to_rail(s: lu.Shapes, x: float, y: float) -> None:
    """Row contact (x, y) up to a Metal3 rail along x: Via1 with its Metal1 and Metal2 landings along y (clear of
    the gate pads and vertical tracks beside them), Via2 with its Metal3 landing along x (inside the rail)."""
    lu.via_pad(s, x, y, "Metal2", below_along_x=False, above_along_x=False)
    lu.via_pad(s, x, y, "Metal3", below_along_x=False, above_along_x=True)


def _via2(s: lu.Shapes, x: float, y: float) -> None:
    """A bare Via2 where a Metal2 track meets a Metal3 wire that both run past it by the end cap."""
    s.add("Via2", lu.cbox(x, y, R.via))


def layout(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    col_w, _, x_bl, _ = pl.bitcell_pitch()
    d = p.dev
    xc = col_w / 2
    if d["latch_n"].w_um > X_IN - X_N - 0.22 or max(d["iso"].w_um, d["latch_p"].w_um, d["out_p"].w_um) > 0.6:
        raise IpmargError("sense_amp layout: device widths do not fit the column pitch")
    h = lu.Shapes()   # the left half
    # ---- NMOS strip
    ns = pl.strip(h, ["SBL", Gate("SBLB", d["latch_n"].w_um, d["latch_n"].l_um), "TAIL",
                      Gate("SE", d["tail"].w_um, d["tail"].l_um), "VSS",
                      Gate("SBL", d["out_n"].w_um, d["out_n"].l_um), "OUTB"], X_N, Y_N, vertical=True)
    (_, (xs1, y1), c_sbl), (_, (_, y2), c_tail), (_, (_, y3), c_vss), (_, (_, y4), c_outb_n) = ns.rows
    nx0, ny0, nx1, ny1 = ns.box
    # ---- PMOS strip, in the NWell above (NW.d from the NMOS Activ, NW.c around the PMOS)
    x_p = x_bl - d["iso"].w_um / 2
    y_p = ny1 + R.nw_s_nact + R.nw_enc_pact
    ps = pl.strip(h, ["OUTB", Gate("SBL", d["out_p"].w_um, d["out_p"].l_um), "VDD",
                      Gate("SBLB", d["latch_p"].w_um, d["latch_p"].l_um), "SBL",
                      Gate("SEI", d["iso"].w_um, d["iso"].l_um), "BL"], x_p, y_p, vertical=True, p_type=True)
    (_, _, c_outb_p), (_, _, c_vdd), (_, _, c_sblp), (_, _, c_bl) = ps.rows
    px0, py0, px1, py1 = ps.box
    y5, y6, y7, y8 = c_outb_p[0][1], c_vdd[0][1], c_sblp[0][1], c_bl[0][1]
    # ---- gate pads: SBL gates outer (on the SBL track), SBLB gates inner (SBLB track), SE gates to the centre
    pads_out = [pl.gate_pad(h, ns, 2, "l", dist=nx0 - X_OUT, m1_along="y"),
                pl.gate_pad(h, ps, 0, "l", dist=px0 - X_OUT, m1_along="y")]
    pads_in = [pl.gate_pad(h, ns, 0, "r", dist=X_IN - nx1, m1_along="y"),
               pl.gate_pad(h, ps, 1, "r", dist=X_IN - px1, m1_along="y")]
    se_pads = [pl.gate_pad(h, ns, 1, "r", dist=xc - nx1, m1_along="y"),   # SE (tails), SEI (isolation)
               pl.gate_pad(h, ps, 2, "r", dist=xc - px1, m1_along="y")]
    # ---- SBL track: rows SBL (NMOS top of the latch, PMOS) join it in Metal1, the outer pads sit on it
    for (x, y) in (c_sbl[0], c_sblp[0]):
        h.rect("Metal1", X_OUT - HC, y - HC, x, y + HC)
    sbl_ys = [y1, y7] + [y for _, y in pads_out]
    for y in sbl_ys:
        lu.via_pad(h, X_OUT, y, "Metal2", pad_above=False)
    pl.vwire(h, "Metal2", X_OUT, min(sbl_ys) - 0.145, max(sbl_ys) + 0.145)
    # SBLB track (inner): the two inner pads
    for x, y in pads_in:
        lu.via_pad(h, x, y, "Metal2", pad_above=False)
    # OUTB: NMOS top row to PMOS bottom row
    xo = c_outb_n[0][0]
    h.rect("Metal1", xo - HC, y4, xo + HC, y5)
    lu.pin(h, "Metal1", "OUTB", xo - HC, (y4 + y5) / 2 - 0.1, xo + HC, (y4 + y5) / 2 + 0.1, draw_metal=False)
    # BL: the isolation device's outer row up to the array on Metal2
    lu.via_pad(h, c_bl[0][0], y8, "Metal2", pad_above=False)
    # ---- rails: via stacks from rows to Metal3
    x_tail = c_tail[-1][0]
    _to_rail(h, x_tail, y2)
    _to_rail(h, c_vss[0][0], y3)
    _to_rail(h, c_vdd[0][0], y6)
    # substrate tie below the strip, its Metal2 track up to the VSS rail
    y_pt = ny0 - R.psd_enc_pact_pw - 0.05 - R.psd_s_nact_pw - LAND / 2
    pl.ptie(h, X_VSS, y_pt, along_x=True)
    lu.via_pad(h, X_VSS, y_pt, "Metal2", pad_above=False)
    pl.vwire(h, "Metal2", X_VSS, y_pt - 0.145, y3 + 0.145)
    # ---- the right half: mirror image about the centre line
    mirror = kdb.Trans(kdb.Trans.M90, int(round(col_w / lu.DBU_UM)), 0)
    s = lu.Shapes().merge(h).merge(h.transformed(mirror, {"BL": "BLB", "OUTB": "OUT"}))
    # SBLB (left) and SBL (right) tracks: spans between their pads and the cross-coupling rows
    ys_in = [y for _, y in pads_in]
    pl.vwire(s, "Metal2", X_IN, min(ys_in) - 0.145, max(ys_in + [y5]) + 0.145)
    pl.vwire(s, "Metal2", col_w - X_IN, min(ys_in + [y4]) - 0.145, max(ys_in) + 0.145)
    pl.vwire(s, "Metal2", col_w - X_OUT, min(sbl_ys) - 0.145, max(sbl_ys + [y5]) + 0.145)
    # cross-coupling A (SBL -> right inner track) at y4, B (SBLB -> left inner track) at y5, on Metal3
    ext = R.via / 2 + R.via_endcap
    for x, y in ((X_OUT, y4), (col_w - X_IN, y4), (col_w - X_OUT, y5), (X_IN, y5)):
        _via2(s, x, y)
    _m3_rail(s, X_OUT - ext, col_w - X_IN + ext, y4)
    _m3_rail(s, X_IN - ext, col_w - X_OUT + ext, y5)
    # SE (tails) and SEI (isolation): a centre pad on each poly line, each with its own short Metal2 pin
    ys_se = [y for _, y in se_pads]
    for y, net in zip(ys_se, ("SE", "SEI")):
        lu.via_pad(s, xc, y, "Metal2")
        lu.pin(s, "Metal2", net, xc - R.mx_w / 2, y - 0.1, xc + R.mx_w / 2, y + 0.1, draw_metal=False)
    # rails
    _m3_rail(s, x_tail, col_w - x_tail, y2)
    _m3_rail(s, 0, col_w, y3)
    _m3_rail(s, 0, col_w, y6)
    lu.pin(s, "Metal3", "VSS", 0, y3 - R.mx_w / 2, 0.4, y3 + R.mx_w / 2, draw_metal=False)
    lu.pin(s, "Metal3", "VDD", 0, y6 - R.mx_w / 2, 0.4, y6 + R.mx_w / 2, draw_metal=False)
    # NWell tie on the centre line above the SE pad, Metal3 down to the VDD rail
    y_nt = max(ys_se) + 1.0
    pl.ntie(s, xc, y_nt, along_x=False)
    lu.via_pad(s, xc, y_nt, "Metal2")
    lu.via_pad(s, xc, y_nt, "Metal3", pad_below=False)
    pl.vwire(s, "Metal3", xc, y6, y_nt)
    nw_top = y_nt + pl.up(R.act_area / LAND + 0.005) / 2 + R.nw_enc_ntie
    s.rect("NWell", px0 - R.nw_enc_pact, py0 - R.nw_enc_pact, col_w - px0 + R.nw_enc_pact, nw_top)
    # BL / BLB to the top edge (the array above)
    top_y = pl.up(max(nw_top + R.nw_w / 2, y8 + 0.5), 0.01)
    for x, net in ((c_bl[0][0], "BL"), (col_w - c_bl[0][0], "BLB")):
        lu.pin(s, "Metal2", net, x - R.mx_w / 2, y8 - 0.145, x + R.mx_w / 2, top_y)
    lu.boundary(s, col_w, top_y)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
