"""Layout of the 6T bitcell under logic rules, drawn from the same parameters as the schematic.

Topology: a thin, point-symmetric cell (the right half is the left half turned 180 degrees about the cell centre).
Diffusions run vertically, all gates horizontally:

    x:  0 | NL (PG over PD, N+) |  NWell: PL  PR  | NR (PD over PG, N+) | W
    y=H   VSS      PD                VDD(PL) ntie      BLB
          ...      PDL=PUL gate (QB) ------------>[QB pad]  PGR (WL)
    H/2   Q  ----------------- Q          QB ------------- QB           <- Metal1 bars; WL on Metal3
          PGL (WL) [Q pad]<------------- PUR=PDR gate (Q)
    y=0   BL        ntie VDD(PR)                               VSS

* Edges are shared: the cell is meant to be tiled mirrored in X and Y (layout_util.tile). The shapes on an edge
  (contacts, ties, wells, rails) are drawn whole, straddling the boundary, so the lone cell is DRC-clean too.
* Taps are inside the cell: a P+ substrate tie on the corners (0, 0) and (W, H) (shared by four cells) beside the
  pass gates, and an N+ NWell tie under PL / above PR on the supply edges (shared by two cells). So the lone
  cell's bodies are tied to VSS and VDDC and it passes LVS on its own; a tiled array needs no tap rows
  (latch-up rule LU.b asks a tie within 20 um).
* Routing: Metal2 columns VSS (x = 0 and W, shared), BL, VDDC (two columns, over PL and PR), BLB; Metal3 row WL;
  Metal1 for the cross-coupled nodes Q/QB (no shared contact in the logic rules: poly pad + Metal1).
* Pins on the pin datatypes with their names; Q and QB carry Metal1 text only (they name the nets for
  the bench extraction; ipmarg.signoff.pex makes them ports there).

Every coordinate below is derived from the device sizes and the rules in layout_util.R; `geometry()` checks the
rules it relies on and raises IpmargError when the sizes leave this topology.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R


def _up(v: float, step: float = 0.01) -> float:
    return round(math.ceil(round(v / step, 6)) * step, 6)


@dataclass(frozen=True)
class Geometry:
    w: float          # cell pitch in x (um)
    h: float          # cell pitch in y (um)
    # NMOS column (left; the right one is its point image)
    n0: float         # NL outer edge
    xni: float        # NL inner edge (PG and the contact column are aligned to it)
    ypg: tuple        # PG gate y0, y1
    yqn: float        # Q contact on NL
    ypd: tuple        # PD gate y0, y1
    # PMOS column PL (top half); PR is its image
    cl: float         # PL centre x
    cr: float         # PR centre x
    yqp: float        # Q contact on PL
    ypu: tuple        # PUR gate y0, y1 (bottom row); PUL is its image
    # pads and ties
    xw: float         # WL poly contact x (y = PG centre)
    xq: float         # Q poly pad contact x
    yq: float         # Q poly pad contact y
    xnw: float        # NWell left edge
    ntie_w: float     # NWell tie Activ length along x (area rule)
    ptie_h: float     # substrate tie Activ height (area rule)

    @property
    def area_um2(self) -> float:
        return round(self.w * self.h, 4)


def geometry(p) -> Geometry:
    """All coordinates of the cell from Bit6tParams p (um)."""
    pd, pg, pu = p.pull_down, p.pass_gate, p.pull_up
    land, hc = R.cnt_land, R.cnt / 2
    if pd.w_um + 1e-9 < land or pd.w_um + 1e-9 < pg.w_um:
        raise IpmargError(f"bit6t layout: pull-down W {pd.w_um} um must be >= 0.30 um and >= the pass-gate W")
    if pu.w_um > land + 1e-9:
        raise IpmargError(f"bit6t layout: pull-up W {pu.w_um} um above 0.30 um does not fit this cell")
    # -- NMOS column, bottom (BL contact on y = 0) to top (VSS contact on y = H)
    ypg0 = hc + R.cnt_to_gate(pg.w_um)
    ypg1 = ypg0 + pg.l_um
    yqn = ypg1 + R.cnt_to_gate(pg.w_um) + hc
    ypd0 = yqn + hc + R.cnt_to_gate(pd.w_um)
    ypd1 = ypd0 + pd.l_um
    h_nmos = ypd1 + R.cnt_to_gate(pd.w_um) + hc
    # -- PMOS column PR, bottom (VDD on y = 0), gate, QB contact; PL is its image (Q at H - yqbp)
    # NWell tie under PL on the bottom edge: land x ntie_w (area rule), the Q gate line runs above it, under PL
    ntie_w = lu.snap(R.act_area / land + lu.GRID_UM)
    poly_under_pl = (land / 2 + R.gat_act_s, land / 2 + R.gat_act_s + R.gat_l)
    ypu0 = max(hc + R.cnt_to_gate(pu.w_um), poly_under_pl[0])
    ypu1 = ypu0 + pu.l_um
    yqbp = ypu1 + R.cnt_to_gate(pu.w_um) + hc
    h_poly = yqbp + land / 2 + poly_under_pl[1] + R.gat_act_s          # PL bottom clears that line by Gat.d
    h_tie = yqbp + land / 2 + R.psd_enc_pact_nw + R.psd_s_nact_nw + land / 2   # PL's pSD clears the tie (pSD.d1)
    h = _up(max(h_nmos, h_poly, h_tie))
    yqp = h - yqbp
    # -- x: NL outer edge leaves the PD gate end cap and poly space to the X-mirrored neighbour
    n0 = R.gat_s / 2 + R.gat_endcap
    xni = n0 + pd.w_um
    # substrate tie on (0, 0): Activ land x ptie_h, pSD around it
    ptie_h = lu.snap(R.act_area / land + lu.GRID_UM)
    # WL contact between the tie and the contact column, Cnt.e from both
    lo, hi = land / 2 + R.cnt_gat_act_s + hc, xni - land - R.cnt_gat_act_s - hc
    if lo > hi + 1e-9:
        raise IpmargError("bit6t layout: no room for the WL contact between the tie and the pass gate")
    xw = lu.snap((lo + hi) / 2)
    # Q poly pad right of the PG end cap (Gat.b), PL clears pad (Gat.d) and its contact (Cnt.e)
    pad_left = xni + R.gat_endcap + R.gat_s
    xq = pad_left + land / 2
    yq = land / 2 + R.gat_act_s + land / 2                                # pad clears the NWell tie (Gat.d)
    pl_left = max(xni + R.nw_s_nact + R.nw_enc_pact, pad_left + land + R.gat_act_s, xq + hc + R.cnt_gat_act_s)
    cl = pl_left + land / 2
    cr = cl + land + R.act_s
    w = cl + cr                            # point symmetry: the centre lies midway between PL and PR
    xnw = xni + R.nw_s_nact
    g = Geometry(w=lu.snap(w), h=h, n0=n0, xni=xni, ypg=(ypg0, ypg1), yqn=yqn, ypd=(ypd0, ypd1), cl=cl, cr=cr,
                 yqp=yqp, ypu=(ypu0, ypu0 + pu.l_um), xw=xw, xq=xq, yq=yq, xnw=xnw, ntie_w=ntie_w, ptie_h=ptie_h)
    _check(g, p)
    return g


def _check(g: Geometry, p) -> None:
    """The rules the derivation above does not satisfy by construction."""
    land = R.cnt_land
    errs = []
    tie_right = g.cr - land / 2 - R.psd_enc_pact_nw - R.psd_s_nact_nw   # image of the top tie's left edge
    if tie_right - g.ntie_w - R.nw_enc_ntie < g.xnw - 1e-9:
        errs.append("NWell tie enclosure (NW.e)")
    if land / 2 + R.psd_enc_pact_pw + R.psd_s_ngate > g.xni - p.pass_gate.w_um + 1e-9:
        errs.append("substrate tie pSD to pass gate (pSD.j)")
    if g.h - g.ypd[1] > g.ypu[1] - 0.01 or g.h - g.ypd[0] < g.ypu[0]:  # PDR row (image of PD) meets PUR's line
        errs.append("PUR and PDR gate rows too far apart for one poly line")
    if g.yqp - land / 2 < g.ypu[0] + R.gat_l + R.gat_act_s - 1e-9:
        errs.append("PL over the Q gate line (Gat.d)")
    if errs:
        raise IpmargError("bit6t layout: sizes break " + ", ".join(errs))


def _half(g: Geometry, p) -> lu.Shapes:
    """The primary half of the cell; the other half is its point image."""
    s = lu.Shapes()
    land, hc = R.cnt_land, R.cnt / 2
    v2, enc1, cap = R.via / 2, R.via_enc_below, R.via_endcap
    w, h = g.w, g.h
    pg, pu = p.pass_gate, p.pull_up
    dog = g.xni - land                       # contact column of NL (aligned to the inner edge)
    xc_nl = g.xni - land / 2
    ypg0, ypg1 = g.ypg
    ypd0, _ = g.ypd
    # ---- NL: BL land, PG channel, Q land, PD (wide) up to the shared VSS land on y = H
    s.rect("Activ", dog, -land / 2, g.xni, land / 2)
    s.rect("Activ", g.xni - pg.w_um, 0, g.xni, g.yqn)
    y_wide = ypd0 - R.act_sd_ext             # the PD drain runs Act.c beyond its gate over its full width
    s.rect("Activ", dog, g.yqn - land / 2, g.xni, max(y_wide, g.yqn))
    s.rect("Activ", g.n0, y_wide, g.xni, h + land / 2)
    # BL: contact + Via1 on the shared bottom edge; the Metal1 land meets the area rule in the lone cell
    s.rect("Cont", *_c(xc_nl, 0))
    s.add("Via1", lu.cbox(xc_nl, 0, R.via))
    m1_w = R.via + 2 * enc1
    s.add("Metal1", lu.cbox(xc_nl, 0, m1_w, _area_h(m1_w)))
    # Q on NL: contact with its end caps along y (keeps the WL landing clear), joined by the Q bar
    s.rect("Cont", *_c(xc_nl, g.yqn))
    s.rect("Metal1", xc_nl - hc, g.yqn - hc - R.m1_endcap, xc_nl + hc, g.yqn + hc + R.m1_endcap)
    # VSS on NL (top edge): contact, Metal1 to the Via1 on the shared VSS column x = 0
    s.rect("Cont", *_c(g.n0 + land / 2, h))
    s.rect("Metal1", -v2 - cap, h - v2 - enc1, g.n0 + land / 2 + hc + R.m1_endcap, h + v2 + enc1)
    s.add("Via1", lu.cbox(0, h, R.via))
    # ---- PG poly: WL pad (Cont + Via1 stacked -> Metal2 landing -> Via2 -> Metal3 row) and the gate + end cap
    yw = (ypg0 + ypg1) / 2
    s.add("GatPoly", lu.cbox(g.xw, yw, land))
    s.rect("GatPoly", g.xw, ypg0, g.xni + R.gat_endcap, ypg1)
    s.rect("Cont", *_c(g.xw, yw))
    s.add("Via1", lu.cbox(g.xw, yw, R.via))
    # WL Metal1 land: between the tie and BL lands (M1.b), above the mirrored row's land (M1.b), area rule
    wl_x0 = R.via / 2 + enc1 + R.m1_s
    wl_x1 = xc_nl - m1_w / 2 - R.m1_s
    wl_y0 = R.m1_s / 2
    s.rect("Metal1", wl_x0, wl_y0, wl_x1, max(yw + v2 + cap, wl_y0 + _up(R.m1_area / (wl_x1 - wl_x0), 0.005)))
    yv2 = h / 2
    m2_y0 = yw - v2 - cap
    s.rect("Metal2", g.xw - R.mx_w / 2, m2_y0, g.xw + R.mx_w / 2,
           max(yv2 + v2 + cap, m2_y0 + _up(R.mx_area / R.mx_w, 0.005)))
    s.add("Via2", lu.cbox(g.xw, yv2, R.via))
    # ---- substrate tie on the corner (0, 0), shared by four cells
    s.add("Activ", lu.cbox(0, 0, land, g.ptie_h))
    psd_w = land + 2 * R.psd_enc_pact_pw
    psd_h = max(_up(R.psd_area / psd_w, 0.01), g.ptie_h + 2 * R.psd_enc_pact_pw)
    s.add("pSD", lu.cbox(0, 0, psd_w, psd_h))
    s.rect("Cont", *_c(0, 0))
    s.add("Via1", lu.cbox(0, 0, R.via))
    s.add("Metal1", lu.cbox(0, 0, m1_w, _area_h(m1_w)))
    # ---- Q poly pad and the Q gate line: pad -> under PL -> PUR gate (Lpu) -> PDR gate (Lpd, image of PD row)
    xq, yq = g.xq, g.yq
    s.add("GatPoly", lu.cbox(xq, yq, land))
    y0 = g.ypu[0]
    s.rect("GatPoly", xq, y0, g.cr - pu.w_um / 2, y0 + R.gat_l)                     # under PL
    s.rect("GatPoly", g.cr - pu.w_um / 2 - R.gat_endcap, y0, g.cr + pu.w_um / 2 + R.gat_endcap,
           g.ypu[1])                                                                 # PUR gate, full-L end caps
    nr_in = w - g.xni                                                                # NR inner edge
    s.rect("GatPoly", g.cr + pu.w_um / 2, y0, nr_in - R.gat_act_s, g.ypu[1])
    yr0, yr1 = h - g.ypd[1], h - g.ypd[0]                                            # PDR gate row
    x_jog = g.cr + land / 2 + R.gat_act_s
    s.rect("GatPoly", x_jog, min(yr0, g.ypu[1] - 0.01), w - g.n0 + R.gat_endcap, yr1)
    s.rect("Cont", *_c(xq, yq))
    s.rect("Metal1", xq - hc, yq - hc - R.m1_endcap, xq + hc, g.yqn)
    # ---- Q bar on Metal1 from NL's Q to PL's Q (its image is the QB bar)
    s.rect("Metal1", xc_nl - hc, g.yqn - hc, g.cl + hc + R.m1_endcap, g.yqn + hc)
    if abs(g.yqp - g.yqn) > 1e-9:
        s.rect("Metal1", g.cl - hc, min(g.yqn, g.yqp) - hc, g.cl + hc, max(g.yqn, g.yqp) + hc)
    s.text("Metal1.text", "Q", (g.xni + g.cl) / 2, g.yqn)
    # ---- PL: Q land, channel (Wpu), VDD land on y = H; NWell tie above PR (its image lies under PL)
    s.add("Activ", lu.cbox(g.cl, g.yqp, land))
    s.rect("Activ", g.cl - pu.w_um / 2, g.yqp, g.cl + pu.w_um / 2, h)
    s.add("Activ", lu.cbox(g.cl, h, land))
    s.rect("Cont", *_c(g.cl, g.yqp))
    s.rect("Cont", *_c(g.cl, h))
    tie_l = g.cr - land / 2
    s.rect("Activ", tie_l, h - land / 2, tie_l + g.ntie_w, h + land / 2)
    xtc = tie_l + g.ntie_w / 2
    s.rect("Cont", *_c(xtc, h))
    # VDD bar on the top edge: PL's VDD contact, the tie, Via1 to both VDDC columns
    s.rect("Metal1", g.cl - v2 - enc1, h - v2 - cap, xtc + hc, h + v2 + cap)
    s.add("Via1", lu.cbox(g.cl, h, R.via))
    s.add("Via1", lu.cbox(g.cr, h, R.via))
    # pSD of PL: encloses its P+ (pSD.c) and gate (pSD.i); steps back from the tie on the top edge (pSD.d1)
    gate_ext = pu.w_um / 2 + R.psd_enc_pgate
    psd_bot = land / 2 + R.psd_s_nact_nw                 # above the image tie under PL
    step = h - land / 2 - R.psd_s_nact_nw
    s.rect("pSD", g.cl - gate_ext, psd_bot, g.cl + gate_ext, step)
    s.rect("pSD", g.cl - gate_ext, step, tie_l - R.psd_s_nact_nw, h + land / 2 + R.psd_enc_pact_nw)
    # ---- Metal2 columns (drawn whole height, shared on the edges) with their pins
    ext = v2 + cap
    lu.pin(s, "Metal2", "VSS", -R.mx_w / 2, -ext, R.mx_w / 2, h + ext)
    lu.pin(s, "Metal2", "BL", xc_nl - R.mx_w / 2, -ext, xc_nl + R.mx_w / 2, h + ext)
    lu.pin(s, "Metal2", "VDDC", g.cl - R.mx_w / 2, -ext, g.cl + R.mx_w / 2, h + ext)
    return s


def _area_h(w: float) -> float:
    """Height of a Metal1 land of width w that meets the area rule."""
    return _up(R.m1_area / w, 0.01)


def _c(x: float, y: float) -> tuple:
    hc = R.cnt / 2
    return (x - hc, y - hc, x + hc, y + hc)


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell, Geometry]:
    """(layout, top cell, geometry) of the bitcell."""
    g = geometry(p)
    half = _half(g, p)
    s = lu.Shapes().merge(half).merge(half.reflected(g.w / 2, g.h / 2, {"BL": "BLB", "Q": "QB"}))
    land = R.cnt_land
    nw_ext = land / 2 + max(R.nw_enc_ntie, R.nw_enc_pact)
    s.rect("NWell", g.xnw, -nw_ext, g.w - g.xnw, g.h + nw_ext)
    lu.pin(s, "Metal3", "WL", 0, g.h / 2 - R.mx_w / 2, g.w, g.h / 2 + R.mx_w / 2)
    lu.boundary(s, g.w, g.h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top, g
