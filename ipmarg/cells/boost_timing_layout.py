"""Layout of the boost timing cell (one per block): four blocks of horizontal strips (gates vertical), NMOS at the
bottom, PMOS above in one NWell, a Metal1 VSS rail (substrate ties under it) at the bottom and a VDD rail (NWell
ties under it) at the top.

    block 1  replica   N: RB | WE | R1 | NBLEN | R2 | NBLEN | VSS | RB (load) | VSS      P: RB | WE | VDD
    block 2  detector  N: VSS | RB | DLY                                                  P: VDD | RB | DLY
    block 3  buffer    N: VSS | DLY | B1 | DLY | VSS                                      P: VDD | DLY | B1 | DLY | VDD
    block 4  driver    N: VSS | B1 | BOOST | B1 | VSS ...                                 P: VDD | B1 | BOOST | ...

A gate shared by both bands is one poly line across the gap between them. In the gap (y = Y_PAD) a poly bar joins
a block's gates and runs left to its input pad over the block's first (rail) column; the previous
block's output (a Metal1 strap from the N row to the P row) reaches that pad in Metal1. The replica's WE and NBLEN
gates have their pads below the N strip (their neighbours there are internal rows), with Metal2 to the left edge
(pins WE, NBLEN); BOOST's straps are joined in Metal1 above the bar and leave on Metal2 at the right edge (pin).
Pins: WE, NBLEN, BOOST (Metal2), VDD, VSS (Metal1 rails).
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate, up

EDGE = 0.35                  # Activ from the left/right edge (the NWell, drawn to the edges, encloses P+ by NW.c)
RAIL_H = 0.30                # Metal1 rails
Y_VSS = 0.25                 # VSS rail / substrate-tie centre
Y_N = 1.02                   # replica NMOS Activ bottom (its WE/NBLEN pads sit below it, above the VSS rail)
Y_N2 = 0.60                  # the other blocks' NMOS Activ bottom (their rail rows reach down to the VSS rail)
BLOCK_GAP = 0.51             # contact-row centre to contact-row centre between blocks (Activ space Act.b)
PAD_M1 = LAND                # Metal1 on a poly contact: a 0.30 x 0.30 square (area M1.d)


def _square(s: lu.Shapes, layer: str, x: float, y: float, a: float = PAD_M1) -> None:
    s.add(layer, lu.cbox(x, y, a))


def _pad(s: lu.Shapes, x: float, y: float) -> None:
    """Poly contact pad with its Metal1 square."""
    s.add("GatPoly", lu.cbox(x, y, LAND))
    s.add("Cont", lu.cbox(x, y, R.cnt))
    _square(s, "Metal1", x, y)


def _row_x(st, i: int) -> float:
    return st.rows[i][1][0]


def _row_ys(st, i: int) -> tuple[float, float]:
    ys = [c[1] for c in st.rows[i][2]]
    return min(ys), max(ys)


def _gate_x(st, i: int) -> tuple[float, float, float]:
    _, (cx, _), (x0, _, x1, _) = st.gates[i]
    return cx, x0, x1


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    d = p.dev
    s = lu.Shapes()
    g = lambda net, key: Gate(net, d[key].w_um, d[key].l_um)
    p_max = max(d[k].w_um for k in ("rep_pre", "det_p", "buf_p", "drv_p"))
    n_top = max(Y_N + max(d[k].w_um for k in ("rep_we", "rep_sel", "rep_cl", "rep_cap")),
                Y_N2 + max(d[k].w_um for k in ("det_n", "buf_n", "drv_n")))
    # bars and input pads: contacts Cnt.e from Activ, pad Metal1 0.18 above the rows' Metal1 (M1.b)
    y_pad = up(n_top - R.cnt_act_enc + pl.M1_CAP + R.m1_s + PAD_M1 / 2)
    y_p = up(max(y_pad + PAD_M1 / 2 + R.m1_s - (R.cnt_act_enc - pl.M1_CAP),   # P rows' Metal1 clear of the pads
                 n_top + R.nw_s_nact + R.nw_enc_pact))
    p_top = y_p + p_max
    # ---------------- block 1: replica ------------------------------------------------------------------------
    x = EDGE
    items = ["RB", g("WE", "rep_we"), "R1", g("NBLEN", "rep_sel"), "R2", g("NBLEN", "rep_cl"), "VSS"]
    for _ in range(p.rep_cap_fingers):
        items += [g("RB", "rep_cap"), "VSS"]
    n1 = pl.strip(s, items, x, Y_N, vertical=False)
    p1 = pl.strip(s, ["RB", g("WE", "rep_pre"), "VDD"], x, y_p, vertical=False, p_type=True)
    if abs(_gate_x(p1, 0)[0] - _gate_x(n1, 0)[0]) > 1e-6:
        raise IpmargError("boost_timing layout: replica WE gates of the two bands do not line up")
    cx, gx0, gx1 = _gate_x(n1, 0)
    s.rect("GatPoly", gx0, n1.gates[0][2][3], gx1, p1.gates[0][2][1])
    blocks = [(n1, p1)]
    # ---------------- blocks 2..4 --------------------------------------------------------------------------
    x_next = _row_x(n1, len(n1.rows) - 1) + BLOCK_GAP
    pads = []
    for key_n, key_p, net_in, net_out, nf in (("det_n", "det_p", "RB", "DLY", 1),
                                              ("buf_n", "buf_p", "DLY", "B1", p.buf_fingers),
                                              ("drv_n", "drv_p", "B1", "BOOST", p.drv_fingers)):
        if nf == 1:
            it_n, it_p = ["VSS", g(net_in, key_n), net_out], ["VDD", g(net_in, key_p), net_out]
        else:
            it_n, it_p = ["VSS"], ["VDD"]
            for k in range(nf):
                it_n += [g(net_in, key_n), net_out if k % 2 == 0 else "VSS"]
                it_p += [g(net_in, key_p), net_out if k % 2 == 0 else "VDD"]
        # the strip's first contact row centre lands at x_next
        x0 = x_next - (R.cnt_act_enc + HC)
        sn = pl.strip(s, it_n, x0, Y_N2, vertical=False)
        sp = pl.strip(s, it_p, x0, y_p, vertical=False, p_type=True)
        for i in range(len(sn.gates)):
            cx, gx0, gx1 = _gate_x(sn, i)
            if abs(cx - _gate_x(sp, i)[0]) > 1e-6:
                raise IpmargError(f"boost_timing layout: gates of the {net_in} block do not line up")
            s.rect("GatPoly", gx0, sn.gates[i][2][3], gx1, sp.gates[i][2][1])   # one poly line across the gap
        # bar joining the gates and its run left over the rail column to the input pad
        x_pad = x_next                   # over the block's own rail column, in the gap (nothing else there)
        s.rect("GatPoly", x_pad, y_pad - R.gat_l / 2, _gate_x(sn, len(sn.gates) - 1)[2], y_pad + R.gat_l / 2)
        _pad(s, x_pad, y_pad)
        s.rect("GatPoly", x_pad, y_pad - LAND / 2, _gate_x(sn, 0)[2], y_pad + LAND / 2)   # pad joins the gate solid
        pads.append((net_in, x_pad))
        blocks.append((sn, sp))
        x_next = _row_x(sn, len(sn.rows) - 1) + BLOCK_GAP
    width = up(x_next - BLOCK_GAP + HC + R.cnt_act_enc + EDGE)
    # ---------------- rows: rails, straps ------------------------------------------------------------------
    y_vdd = up(p_top + R.psd_enc_pgate + R.psd_s_nact_nw + 0.02 + LAND / 2)     # NWell-tie / VDD rail centre
    height = up(y_vdd + LAND / 2 + R.nw_enc_ntie)
    for i, (net, (xr, _), cents) in enumerate(n1.rows):
        if net in ("R1", "R2"):
            for (cxr, cyr) in cents:
                _square(s, "Metal1", cxr, cyr)
    straps = {}
    for sn, sp in blocks:
        for st, rail, y_rail, down in ((sn, "VSS", Y_VSS, True), (sp, "VDD", y_vdd, False)):
            for i, (net, (xr, _), _) in enumerate(st.rows):
                lo, hi = _row_ys(st, i)
                if net == rail:
                    pl.vwire(s, "Metal1", xr, y_rail, lo if down else hi, R.cnt)
                elif st is sn and net in ("RB", "DLY", "B1", "BOOST"):
                    straps.setdefault(net, []).append(xr)
    for sn, sp in blocks:          # N row to the P row of the same net and column
        for i, (net, (xr, _), _) in enumerate(sn.rows):
            if net in ("RB", "DLY", "B1", "BOOST") and i < len(sp.rows) and sp.rows[i][0] == net:
                pl.vwire(s, "Metal1", xr, _row_ys(sn, i)[1], _row_ys(sp, i)[0], R.cnt)
    # outputs to the next block's input pad, in Metal1 at the bar's height
    for net, x_pad in pads:
        xs = straps[net]
        pl.hwire(s, "Metal1", min(xs) - HC, x_pad, y_pad, R.m1_w)
    # the replica's load gate(s): pad on the gate line in the gap, on the RB wire
    for i, (net, _, _) in enumerate(n1.gates):
        if net == "RB":
            cx, gx0, gx1 = _gate_x(n1, i)
            s.rect("GatPoly", cx - LAND / 2, n1.gates[i][2][3], cx + LAND / 2, y_pad)
            _pad(s, cx, y_pad)
    # BOOST straps joined in Metal2 over the P strip (Via1 on each BOOST row), out at the right edge
    xb = straps["BOOST"]
    sp4 = blocks[-1][1]
    y_bst = up(sum(_row_ys(sp4, 0)) / 2)
    for xr in xb:
        lu.via_pad(s, xr, y_bst, "Metal2", above_along_x=True)
    pl.hwire(s, "Metal2", min(xb), width, y_bst)
    lu.pin(s, "Metal2", "BOOST", width - 0.3, y_bst - R.mx_w / 2, width, y_bst + R.mx_w / 2, draw_metal=False)
    # replica inputs: WE and NBLEN pads below the N strip, Metal2 to the left edge
    y_pl = up(Y_VSS + RAIL_H / 2 + R.m1_s + PAD_M1 / 2)
    if y_pl + HC + R.cnt_gat_act_s > Y_N + 1e-6:
        raise IpmargError("boost_timing layout: no room for the replica's input pads under the N strip")
    x_we = _gate_x(n1, 0)[0]
    s.rect("GatPoly", x_we - R.gat_l / 2, y_pl, x_we + R.gat_l / 2, Y_N)
    _pad(s, x_we, y_pl)
    x_nb0, x_nb1 = _gate_x(n1, 1)[0], _gate_x(n1, 2)[0]
    for xg in (x_nb0, x_nb1):
        s.rect("GatPoly", xg - R.gat_l / 2, y_pl - R.gat_l / 2, xg + R.gat_l / 2, Y_N)
    s.rect("GatPoly", x_nb0 - R.gat_l / 2, y_pl - R.gat_l / 2, x_nb1 + R.gat_l / 2, y_pl + R.gat_l / 2)
    _pad(s, x_nb0, y_pl)
    lu.via_pad(s, x_we, y_pl, "Metal2", pad_below=False, pad_above=False)
    pl.hwire(s, "Metal2", 0, x_we + R.via / 2 + R.via_endcap, y_pl)
    lu.pin(s, "Metal2", "WE", 0, y_pl - R.mx_w / 2, 0.3, y_pl + R.mx_w / 2, draw_metal=False)
    lu.via_pad(s, x_nb0, y_pl, "Metal2", pad_below=False)                      # Metal2 landing along y
    y_nbw = Y_VSS
    pl.vwire(s, "Metal2", x_nb0, y_nbw, y_pl)
    pl.hwire(s, "Metal2", 0, x_nb0 + R.mx_w / 2, y_nbw)
    lu.pin(s, "Metal2", "NBLEN", 0, y_nbw - R.mx_w / 2, 0.3, y_nbw + R.mx_w / 2, draw_metal=False)
    # ---------------- rails, ties, wells --------------------------------------------------------------------
    lu.pin(s, "Metal1", "VSS", 0, Y_VSS - RAIL_H / 2, width, Y_VSS + RAIL_H / 2)
    lu.pin(s, "Metal1", "VDD", 0, y_vdd - RAIL_H / 2, width, y_vdd + RAIL_H / 2)
    # substrate ties under the replica's load gate(s): the one stretch of the VSS rail with no NMOS close above
    for i, (net, _, _) in enumerate(n1.gates):
        if net == "RB":
            pl.ptie(s, _gate_x(n1, i)[0], Y_VSS, along_x=True)
    n_ties = max(2, int(width // 2.5))
    for k in range(n_ties):
        pl.ntie(s, up(0.6 + k * (width - 1.2) / (n_ties - 1)), y_vdd, along_x=True)
    s.rect("NWell", 0, y_p - R.nw_enc_pact, width, height)
    lu.boundary(s, width, height)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
