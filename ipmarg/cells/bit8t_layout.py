"""Layout of the 8T comparison cell under logic rules: the 6T core of bit6t_layout (same drawing code, the 8T's
core sizes) and one read column on its right.

    x:  0 | 6T core (bit6t_layout, point-symmetric) | Wc: VSS column | read Activ (RPD, RPG) | RBL | E = W
    y=H           tie (Wc, H)                        RBL contact (shared with the row above)
                                                     RPG gate (RWL) -> poly pad on the right edge x = W
    H/2  WL (Metal3)  ...................................................................
                                                     RPD gate = the PDR poly row (gate Q) extended
    y=0           VSS via (Wc, 0) <--- Metal1 --->   VSS contact (shared with the row below)

* The read pull-down's gate is the core's PDR/PUR gate line (net Q) carried on across the read column: no contact.
* RWL: Metal3 row at H/2 + 0.41 (Metal3 space 0.21 to WL and to the RWL of the Y-mirrored row): that sets the
  cell height H = max(6T core height, H_RWL). Its poly pad, Via1, Metal2 landing and Via2 sit on the right edge
  and are shared with the X-mirrored neighbour (same row, same RWL).
* The read column keeps pSD.j (0.30 um) from the core's corner substrate tie at (Wc, H): that sets its x.
Every coordinate derives from the sizes and layout_util.R; geometry() raises IpmargError when they do not fit.
"""
from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import bit6t_layout as b6
from .periph_layout import up


@dataclass(frozen=True)
class Geometry8:
    core: b6.Geometry       # the 6T core (its h is the 8T's)
    w: float                # 8T pitch x
    h: float                # 8T pitch y
    xa: float               # read Activ left edge
    wr: float               # read Activ width
    y_rpd: tuple            # RPD gate (the PDR row)
    y_rpg: tuple            # RPG gate
    y_pad: float            # RWL poly pad / contact centre (x = w)
    y_rwl: float            # RWL Metal3 row centre

    @property
    def area_um2(self) -> float:
        return round(self.w * self.h, 4)

    @property
    def x_rbl(self) -> float:
        return self.xa + self.wr / 2


def _rwl_height(h6: float) -> float:
    """Smallest height with the RWL Metal3 row 0.41 above WL (= H/2) and 0.21 from its Y-mirror image."""
    # y_rwl = H/2 + mx_w + mx_s, and 2 * (H - y_rwl - mx_w/2) >= mx_s
    h_min = 2 * (R.mx_w + R.mx_s) + R.mx_w + R.mx_s
    return max(h6, up(h_min, 0.01))


def geometry(p) -> Geometry8:
    g6 = b6.geometry(p.core)
    h = _rwl_height(g6.h)
    yqbp = g6.h - g6.yqp
    g = replace(g6, h=h, yqp=h - yqbp)
    b6._check(g, p.core)
    land, hc = R.cnt_land, R.cnt / 2
    wc = g.w
    wr = max(p.read_pd.w_um, p.read_pg.w_um, land)
    if abs(p.read_pd.w_um - p.read_pg.w_um) > 1e-9 or p.read_pd.w_um + 1e-9 < land:
        raise IpmargError("bit8t layout: the read column takes RPD and RPG of one width >= 0.30 um")
    # substrate tie on (Wc, H): Activ land x ptie_h, pSD around it (as bit6t_layout._half draws its image)
    psd_half_w = land / 2 + R.psd_enc_pact_pw
    xa = up(max(wc + land / 2 + R.act_s, wc + psd_half_w + R.psd_s_ngate, wc + R.mx_w / 2 + R.mx_s + R.mx_w / 2
                - wr / 2 + 0.0), 0.01)
    # gates: RPD on the PDR row (image of PD), RPG as high as the shared RBL contact on y = H allows
    y_rpd = (h - g.ypd[1], h - g.ypd[0])
    rpg1 = h - hc - R.cnt_act_gate_s
    y_rpg = (rpg1 - p.read_pg.l_um, rpg1)
    if y_rpg[0] - y_rpd[1] < R.gat_s - 1e-9 or y_rpd[0] - hc < R.cnt_act_gate_s - 1e-9:
        raise IpmargError("bit8t layout: the read stack does not fit the cell height")
    y_pad = (y_rpg[0] + y_rpg[1]) / 2
    y_rwl = h / 2 + R.mx_w + R.mx_s
    # right edge: RPD end cap clears the mirrored RPD (Gat.b), the pad clears the read Activ (Gat.d, Cnt.e),
    # the RWL Metal2 landing clears RBL (M2.b)
    x_rbl = xa + wr / 2
    w = up(max(xa + wr + R.gat_endcap + R.gat_s / 2,
               xa + wr + R.cnt_gat_act_s + hc,
               xa + wr + R.gat_act_s + land / 2,
               x_rbl + R.mx_w / 2 + R.mx_s + R.via / 2 + R.via_endcap), 0.01)
    return Geometry8(core=g, w=w, h=h, xa=xa, wr=wr, y_rpd=y_rpd, y_rpg=y_rpg, y_pad=y_pad, y_rwl=y_rwl)


def draw(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell, Geometry8]:
    G = geometry(p)
    g = G.core
    half = b6._half(g, p.core)
    if abs(g.yqp - g.yqn) > 1e-9:      # the taller cell moves PL's Q contact off the Q bar: its Metal1 end caps
        half.rect("Metal1", g.cl - R.cnt / 2, g.yqp - R.cnt / 2 - R.m1_endcap, g.cl + R.cnt / 2,
                  g.yqp + R.cnt / 2 + R.m1_endcap)
    s = lu.Shapes().merge(half).merge(half.reflected(g.w / 2, g.h / 2, {"BL": "BLB", "Q": "QB"}))
    land, hc = R.cnt_land, R.cnt / 2
    nw_ext = land / 2 + max(R.nw_enc_ntie, R.nw_enc_pact)
    s.rect("NWell", g.xnw, -nw_ext, g.w - g.xnw, g.h + nw_ext)
    w, h, xa, wr = G.w, G.h, G.xa, G.wr
    xc = G.x_rbl
    v2, enc1, cap = R.via / 2, R.via_enc_below, R.via_endcap
    # ---- read Activ: VSS land on y = 0, channel, RBL land on y = H (both lands shared with the Y-mirrored rows)
    s.rect("Activ", xa, -land / 2, xa + wr, h + land / 2)
    # RPD: the PDR poly row (net Q) carried across the read column, end cap toward the right edge
    x_row_end = g.w - g.n0 + R.gat_endcap
    s.rect("GatPoly", x_row_end - 0.01, G.y_rpd[0], xa + wr + R.gat_endcap, G.y_rpd[1])
    # RPG: gate from an end cap on the left to the RWL pad on the right edge (shared with the X-mirrored cell)
    s.rect("GatPoly", xa - R.gat_endcap, G.y_rpg[0], w, G.y_rpg[1])
    s.add("GatPoly", lu.cbox(w, G.y_pad, land))
    s.add("Cont", lu.cbox(w, G.y_pad, R.cnt))
    s.add("Via1", lu.cbox(w, G.y_pad, R.via))
    m1w = R.via + 2 * enc1
    m1_top = G.y_pad + max(hc + R.m1_endcap, v2 + cap)
    s.rect("Metal1", w - m1w / 2, m1_top - max(b6._area_h(m1w), 2 * (hc + R.m1_endcap)), w + m1w / 2, m1_top)
    # Metal2 landing of the RWL via stack: kept below the Y-mirror's (M2.b) and long enough for M2.d
    # (Via2 end caps along x: its landing is 0.29 um wide there and reaches 0.005 um above the via)
    m2_top = h - R.mx_s / 2
    m2_len = max(up(R.mx_area / R.mx_w, 0.005), m2_top - (G.y_pad - v2 - cap))
    s.rect("Metal2", w - R.mx_w / 2, m2_top - m2_len, w + R.mx_w / 2, m2_top)
    s.rect("Metal2", w - v2 - cap, G.y_rwl - v2 - R.via_enc_above, w + v2 + cap, m2_top)
    if G.y_rwl + v2 + R.via_enc_above > m2_top + 1e-9 or G.y_pad - v2 - cap < m2_top - m2_len - 1e-9:
        raise IpmargError("bit8t layout: RWL via stack does not fit its Metal2 landing")
    s.add("Via2", lu.cbox(w, G.y_rwl, R.via))
    lu.pin(s, "Metal3", "RWL", 0, G.y_rwl - R.mx_w / 2, w, G.y_rwl + R.mx_w / 2)
    s.rect("Metal3", w - 0.01, G.y_rwl - R.mx_w / 2, w + v2 + cap, G.y_rwl + R.mx_w / 2)   # Via2 end cap (M3.c1)
    # ---- RBL: contact + Via1 on y = H, Metal2 column over the full height
    s.add("Cont", lu.cbox(xc, h, R.cnt))
    s.add("Via1", lu.cbox(xc, h, R.via))
    s.add("Metal1", lu.cbox(xc, h, m1w, b6._area_h(m1w)))
    ext = v2 + cap
    lu.pin(s, "Metal2", "RBL", xc - R.mx_w / 2, -ext, xc + R.mx_w / 2, h + ext)
    # ---- VSS: contact on y = 0, Metal1 to the core's VSS via at (Wc, 0)
    s.add("Cont", lu.cbox(xc, 0, R.cnt))
    s.rect("Metal1", g.w, -v2 - enc1, xc + hc + R.m1_endcap, v2 + enc1)
    # ---- WL row over the full width; prBoundary
    lu.pin(s, "Metal3", "WL", 0, h / 2 - R.mx_w / 2, w, h / 2 + R.mx_w / 2)
    lu.boundary(s, w, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top, G
