"""Layout of the replica column: `rows` replica cells stacked at the bitcell's pitch (rows mirrored in y as in
the array), with the RBL precharge and the SE driver at the column's foot, one column pitch wide.

Replica cell = the bitcell's own drawing (ipmarg/cells/bit6t_layout.py) with three changes, as in the schematic:
  * a Via1 from the right storage node's contact on PR (QB) to the VDDC column over it: QB = VDD, Q = 0;
  * a Metal2 strap from the BLB column to that VDDC column: BLB = VDD;
  * the word line (Metal3) kept inside the column (it must not join the array's word lines beside it); active
    rows join RWL (a Metal3 spine at the right), load rows tie their WL landing to the VSS column in Metal2.
Foot (below row 0), one PMOS strip in its NWell: RBL | PRE (gate PCB) | VDD | SEP.. (gate RBL) | SE | ... | VDD |
SEIP (gate RBL) | SEI, and NMOS strips SE | SEN | VSS and SEI | SEIN | VSS beside it. RBL runs down the bitline column and a Metal2 spine on the
left to the SE driver's gates; a Metal3 wire takes it to the NMOS gate.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import bit6t_layout
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate

def _bit_shapes(bp) -> tuple[lu.Shapes, object]:
    """The bitcell's drawn shapes (no pins, no texts, no word line) and its geometry."""
    ly, top, g = bit6t_layout.draw(bp, "bit_tmp")
    s = lu.Shapes()
    for name, (l, d) in lu.LAYERS.items():
        if name.endswith(".pin") or name.endswith(".text") or name in ("Metal3", "prBoundary"):
            continue
        li = ly.find_layer(l, d)
        if li is None:
            continue
        reg = kdb.Region()   # copied shape by shape: a Region over the iterator would die with `ly`
        for sh in top.shapes(li).each():
            reg.insert(sh.polygon)
        if not reg.is_empty():
            s.regions[name] = reg
    return s, g


def _replica_cell(bp, active: bool) -> tuple[lu.Shapes, object]:
    s, g = _bit_shapes(bp)
    w, h = g.w, g.h
    land = LAND
    xc_nl = g.xni - land / 2                      # BL column x; BLB column at w - xc_nl
    # QB (contact on PR at the image of PL's Q contact) to the VDDC column over PR
    xq, yq = w - g.cl, h - g.yqp
    s.add("Via1", lu.cbox(xq, yq, R.via))
    s.add("Metal1", lu.cbox(xq, yq, R.via + 2 * R.via_enc_below, R.via + 2 * R.via_endcap))
    # BLB to VDDC: Metal2 strap at mid-height between the two columns
    pl.hwire(s, "Metal2", xq, w - xc_nl, h / 2)
    # word line on Metal3, inside the column: between the two WL landings (their Via2 at xw and w - xw)
    ext = R.via / 2 + R.via_endcap
    pl.hwire(s, "Metal3", g.xw - ext, w - g.xw + ext, h / 2)
    if not active:
        # load row: the WL landing (Metal2 at xw) joined to the VSS column (x = 0)
        s.rect("Metal2", 0, h / 2 - R.mx_w / 2, g.xw, h / 2 + R.mx_w / 2)
    return s, g


def layout(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    act_cell, g = _replica_cell(p.bit, True)
    load_cell, _ = _replica_cell(p.bit, False)
    w, h = g.w, g.h
    dbu = lu.DBU_UM
    s = lu.Shapes()
    for r in range(p.rows):
        src = act_cell if r < p.active_cells else load_cell
        if r % 2:
            t = kdb.Trans(kdb.Trans.M0, 0, int(round((r + 1) * h / dbu)))
        else:
            t = kdb.Trans(0, int(round(r * h / dbu)))
        s.merge(src.transformed(t))
    # RWL spine (Metal3) across the active rows' word lines, right of the WL landing
    x_rwl = w - g.xw - 0.40
    y_wl = [r * h + h / 2 for r in range(p.active_cells)]
    pl.vwire(s, "Metal3", x_rwl, y_wl[0] - R.mx_w / 2, y_wl[-1] + R.mx_w / 2)
    lu.pin(s, "Metal3", "RWL", x_rwl - R.mx_w / 2, y_wl[0] - 0.1, x_rwl + R.mx_w / 2, y_wl[0] + 0.1, draw_metal=False)
    xc_nl = g.xni - LAND / 2
    # ---- foot: PMOS strip (NWell), NMOS strip beside it
    d = p.dev
    x_p = xc_nl - d["precharge"].w_um / 2
    if x_p + d["se_p"].w_um + R.nw_enc_pact + R.nw_s_nact + 0.3 + 0.6 > w:
        raise IpmargError("replica_column layout: SE driver finger too wide for the column pitch")
    items = ["SEI", Gate("RBL", d["sei_p"].w_um, d["sei_p"].l_um), "VDD"]
    for i in range(p.se_p_fingers):
        items += [Gate("RBL", d["se_p"].w_um, d["se_p"].l_um), "SE" if items[-1] == "VDD" else "VDD"]
    if items[-1] != "VDD":
        raise IpmargError("replica_column layout: se_p_fingers must be even (VDD on both ends of the strip)")
    items += [Gate("PCB", d["precharge"].w_um, d["precharge"].l_um), "RBL"]
    tmp = lu.Shapes()
    probe = pl.strip(tmp, items, 0, 0, vertical=True, p_type=True)
    height = probe.box[3]
    y_top = -(LAND / 2 + R.nw_s_nact + R.nw_enc_pact) - 0.15     # clear of row 0's N+ (NW.d) and pSD (pSD.b)
    ps = pl.strip(s, items, x_p, y_top - height, vertical=True, p_type=True)
    px0, py0, px1, py1 = ps.box
    rows = ps.rows
    # RBL: the bitline column continues down to the precharge drain
    x_rbl = rows[-1][1][0]
    pl.vwire(s, "Metal2", xc_nl, rows[-1][1][1] - 0.145, 0)
    lu.via_pad(s, x_rbl, rows[-1][1][1], "Metal2", below_along_x=True, pad_above=False)
    # SE driver gates: pads on the left, on an RBL Metal2 spine joined to the column above the strip
    x_sp = px0 - (R.cnt_gat_act_s + HC + 0.08)
    pads = [pl.gate_pad(s, ps, i, "l", m1_along="y") for i in range(p.se_p_fingers + 1)]   # SEI, SE fingers
    for x, y in pads:
        lu.via_pad(s, x, y, "Metal2", pad_above=False)
    pl.vwire(s, "Metal1", x_sp, min(y for _, y in pads) - 0.2, max(y for _, y in pads) + 0.2, w=R.via + 2 * R.via_enc_below)
    y_jog = py1 + 0.35
    pl.vwire(s, "Metal2", x_sp, min(y for _, y in pads) - 0.145, y_jog + R.mx_w / 2)
    pl.hwire(s, "Metal2", x_sp - R.mx_w / 2, xc_nl + R.mx_w / 2, y_jog)
    lu.pin(s, "Metal2", "RBL", xc_nl - R.mx_w / 2, y_jog - 0.1, xc_nl + R.mx_w / 2, y_jog + 0.1, draw_metal=False)
    # PCB pad on the right
    i_pcb = len(ps.gates) - 1
    xpc, ypc = pl.gate_pad(s, ps, i_pcb, "r", m1_along="y")
    lu.pin(s, "Metal1", "PCB", xpc - HC, ypc - 0.1, xpc + HC, ypc + 0.1, draw_metal=False)
    # VDD: a Metal2 column on the VDDC column of the array (x = w - cl) down through the strip's VDD rows
    x_vdd = w - g.cl
    vdd_ys = [c[1] for n, c, _ in rows if n == "VDD"]
    for y in vdd_ys:
        lu.via_pad(s, x_vdd, y, "Metal2", below_along_x=False, pad_above=False)
    # NWell tie under the strip on that column
    y_nt = py0 - R.psd_enc_pact_nw - R.psd_s_nact_nw - LAND / 2 - 0.02
    pl.ntie(s, x_vdd, y_nt, along_x=True)
    lu.via_pad(s, x_vdd, y_nt, "Metal2", below_along_x=True, pad_above=False)
    pl.vwire(s, "Metal2", x_vdd, y_nt - 0.145, 0)
    lu.pin(s, "Metal2", "VDD", x_vdd - R.mx_w / 2, y_nt - 0.1, x_vdd + R.mx_w / 2, y_nt + 0.1, draw_metal=False)
    nw_x1 = px1 + R.nw_enc_pact
    # up to row 0's NWell edge (same net, VDD), NW.d from row 0's N+ on the edge
    s.rect("NWell", px0 - R.nw_enc_pact, y_nt - LAND / 2 - R.nw_enc_ntie, nw_x1, -(LAND / 2 + R.nw_s_nact))
    # ---- NMOS of the SE and SEI drivers beside the NWell, horizontal strips on their PMOS rows' level:
    # SE | SEN | VSS and SEI | SEIN | VSS, gate pads above / below, reached by RBL on Metal3 from the left spine
    x_n = nw_x1 + R.nw_s_nact
    se_rows = [c for n, c, _ in rows if n == "SE"]
    y_se = se_rows[0][1]
    y_sei = rows[0][1][1]
    x_join = px1 + 0.25                      # SE rows joined right of the strip
    for x, y in se_rows:
        s.rect("Metal1", x, y - HC, x_join + HC, y + HC)
    s.rect("Metal1", x_join - HC, min(y for _, y in se_rows) - HC, x_join + HC, max(y for _, y in se_rows) + HC)
    ext = R.via / 2 + R.via_endcap
    low = []
    for net, y, key in (("SE", y_se, "se_n"), ("SEI", y_sei, "sei_n")):
        wn = d[key].w_um
        ns = pl.strip(s, [net, Gate("RBL", wn, d[key].l_um), "VSS"], x_n, y - wn / 2, vertical=False)
        (_, (xd, _), _), (_, (xvs, yvs), _) = ns.rows
        s.rect("Metal1", rows[0][1][0] if net == "SEI" else x_join, y - HC, xd, y + HC)
        lu.pin(s, "Metal1", net, xd - HC, y - HC, xd + HC, y + HC, draw_metal=False)
        xgn, ygn = pl.gate_pad(s, ns, 0, "t" if net == "SE" else "b", m1_along="x")   # apart from each other
        lu.via_pad(s, xgn, ygn, "Metal2", below_along_x=True, above_along_x=False)
        for x in (x_sp, xgn):
            s.add("Via2", lu.cbox(x, ygn, R.via))
        pl.hwire(s, "Metal3", x_sp - ext, xgn + ext, ygn)
        pl.vwire(s, "Metal2", x_sp, ygn - 0.145, y_jog)
        # VSS row to the array's VSS column on the right edge
        s.rect("Metal1", xvs - HC, yvs - HC, w, yvs + HC)
        lu.via_pad(s, w, yvs, "Metal2", below_along_x=True, pad_above=False)
        low.append(min(ns.box[1], ygn - LAND / 2))
    lu.pin(s, "Metal2", "VSS", w - R.mx_w / 2, y_se - 0.1, w, y_se + 0.1, draw_metal=False)
    # substrate tie below the lower strip, on the VSS column
    y_pt = min(low) - R.psd_enc_pact_pw - 0.05 - R.psd_s_nact_pw - LAND / 2
    x_pt = w - 0.30
    pl.ptie(s, x_pt, y_pt, along_x=True)
    s.rect("Metal1", x_pt, y_pt - HC, w, y_pt + HC)
    lu.via_pad(s, w, y_pt, "Metal2", below_along_x=True, pad_above=False)
    pl.vwire(s, "Metal2", w, y_pt - 0.145, 0)
    y_bot = min(y_nt - LAND / 2 - R.nw_enc_ntie - R.nw_w / 2, y_pt - 0.6)
    top_y = p.rows * h
    s.rect("prBoundary", 0, y_bot, w, top_y)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
