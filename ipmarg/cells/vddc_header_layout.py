"""Layout of the VDDc header with retention clamp: one column pitch of the bitcell wide (it sits at the foot of a
column of the array; the array's VDDC rails join its VDDC pin), drawn from the same parameters as the schematic.

    y (top)   NWell tie (VDD)
              PMOS strip, gates horizontal: VDD | SLEEP | VDDC | SLEEP | VDD  (one finger a gate), pads left
              ---- NWell edge ----
    y (foot)  NMOS clamp strip, gates vertical: VDD | CL1 (gate VDD) | M | CL2 (gate M) | VDDC ; substrate tie
Routing: Metal2 columns VDD (x = XVDD) and VDDC (x = XVDDC) from the clamp up through the header rows; SLEEP on a
Metal1 column joining the header's gate pads; the clamp gates join their drains in Metal1.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import periph_layout as pl
from .periph_layout import LAND, Gate

X_STRIP_P = 0.55       # PMOS strip left edge (room for the SLEEP pads and their Metal1 column)
X_CLAMP = 0.60         # clamp strip left edge
Y_CLAMP = 0.50         # clamp strip bottom (its gate pad below it)


def layout(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    col_w, _, _, _ = pl.bitcell_pitch()
    hw, cw = p.dev["header"].w_um, p.dev["clamp"].w_um
    if X_STRIP_P + hw + R.nw_enc_pact > col_w:
        raise IpmargError(f"vddc_header layout: header finger W {hw} um does not fit the column pitch {col_w} um")
    s = lu.Shapes()
    # ---- clamp: horizontal strip (gates vertical), u = width along y
    cl = pl.strip(s, ["VDD", Gate("VDD", cw, p.dev["clamp"].l_um), "M", Gate("M", cw, p.dev["clamp"].l_um), "VDDC"],
                  X_CLAMP, Y_CLAMP, vertical=False)
    (_, (x_vdd_c, yc), _), (_, (x_m, _), _), (_, (x_vddc_c, _), _) = cl.rows
    _, _, bx1, by1 = cl.box
    # CL1's gate to VDD: pad below, Metal1 left to the VDD row's column and up to it
    g1x, g1y = pl.gate_pad(s, cl, 0, "b", m1_along="x")
    s.rect("Metal1", x_vdd_c - R.m1_w / 2, g1y - R.cnt / 2, g1x, g1y + R.cnt / 2)
    s.rect("Metal1", x_vdd_c - R.m1_w / 2, g1y - R.cnt / 2, x_vdd_c + R.m1_w / 2, yc)
    # CL2's gate to M: pad above, Metal1 left to M's column and down to it
    g2x, g2y = pl.gate_pad(s, cl, 1, "t", m1_along="x")
    s.rect("Metal1", x_m - R.m1_w / 2, g2y - R.cnt / 2, g2x, g2y + R.cnt / 2)
    s.rect("Metal1", x_m - R.m1_w / 2, yc, x_m + R.m1_w / 2, g2y + R.cnt / 2)
    # substrate tie (VSS) right of the clamp
    x_tie = col_w - 0.45
    pl.ptie(s, x_tie, yc, along_x=False)
    lu.pin(s, "Metal1", "VSS", x_tie - R.cnt / 2, yc - 0.2, x_tie + R.cnt / 2, yc + 0.2, draw_metal=False)
    # ---- header: vertical strip (gates horizontal) in its NWell
    y_nw = by1 + R.nw_s_nact
    y_p = max(g2y + LAND / 2 + 0.2, y_nw + R.nw_enc_pact)
    items = ["VDD"]
    for _ in range(p.header_fingers):
        items += [Gate("SLEEP", hw, p.dev["header"].l_um), "VDDC" if items[-1] == "VDD" else "VDD"]
    hd = pl.strip(s, items, X_STRIP_P, y_p, vertical=True, p_type=True)
    hx0, hy0, hx1, hy1 = hd.box
    pads = [pl.gate_pad(s, hd, i, "l", m1_along="y") for i in range(len(hd.gates))]
    xs = pads[0][0]
    s.rect("Metal1", xs - R.cnt / 2, min(y for _, y in pads) - 0.2, xs + R.cnt / 2, max(y for _, y in pads) + 0.2)
    lu.pin(s, "Metal1", "SLEEP", xs - R.cnt / 2, pads[0][1] - 0.1, xs + R.cnt / 2, pads[0][1] + 0.1, draw_metal=False)
    # NWell tie (VDD) above the strip, clear of its pSD (pSD.d1)
    y_tie = hy1 + R.psd_enc_pact_nw + R.psd_s_nact_nw + LAND / 2 + 0.02
    pl.ntie(s, x_vdd_c, y_tie, along_x=True)
    s.rect("NWell", hx0 - R.nw_enc_pact, y_nw, hx1 + R.nw_enc_pact, y_tie + LAND / 2 + R.nw_enc_ntie)
    # ---- Metal2 columns: VDD (clamp VDD row, header VDD rows, NWell tie) and VDDC (clamp VDDC row, header VDDC rows)
    ext = R.via / 2 + R.via_endcap
    vdd_ys = [yc] + [c[1] for n, c, _ in hd.rows if n == "VDD"] + [y_tie]
    vddc_ys = [yc] + [c[1] for n, c, _ in hd.rows if n == "VDDC"]
    for x, ys, net in ((x_vdd_c, vdd_ys, "VDD"), (x_vddc_c, vddc_ys, "VDDC")):
        for y in ys:
            lu.via_pad(s, x, y, "Metal2", below_along_x=True, pad_above=False)
        lu.pin(s, "Metal2", net, x - R.mx_w / 2, min(ys) - ext, x + R.mx_w / 2, max(ys) + ext)
    h = pl.up(y_tie + LAND / 2 + R.nw_enc_ntie + R.nw_w / 2, 0.01)
    lu.boundary(s, col_w, h)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
