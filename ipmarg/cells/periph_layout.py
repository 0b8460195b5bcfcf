"""Drawing primitives of the periphery leaf cells (klayout.db through ipmarg.layout_util), and the shared
floorplan facts they are pitch-matched to.

A device strip (`strip`) is one Activ run with its gates across it: contact rows and gates alternate along the
strip, each gate with its own width W, each contact row as wide as its widest neighbour. It is drawn in a local
frame (u across the strip = device width, v along it) and placed either vertical (v along y, gates horizontal)
or horizontal (v along x, gates vertical); the returned StripInfo holds every contact row's and gate's centre in
cell coordinates for the routing that follows. Gates whose widths differ from a neighbouring contact row keep the
contacts Cnt.e-like 0.14 um from the gate (Cnt.c enclosure at the jog), otherwise Cnt.f 0.11 um.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .. import layout_util as lu
from ..layout_util import R

HC = R.cnt / 2
LAND = R.cnt_land
CNT_PITCH = R.cnt + R.cnt_s            # 0.34 um
M1_CAP = R.m1_endcap
VIA_HALF = R.via / 2
# MIM and top-metal rules (kit deck beol/6_11_mim.drc, 5_21_topvia1.drc, 5_22_topmetal1.drc)
MIM_M5_ENC = 0.60      # MIM.c
MIM_TV_ENC = 0.36      # MIM.d: MIM enclosure of the top-plate via (Vmim, as the kit's cmim PCell draws it)
TV1 = 0.42             # TV1.a (TopVia1 and Vmim size)
TV1_M5_ENC = 0.10      # TV1.c
TV1_TM1_ENC = 0.42     # TV1.d
TM1_W = 1.64           # TM1.a
MX_S_WIDE = 0.24       # Mn.e: spacing next to a line wider than 0.39 um


def up(v: float, step: float = 0.005) -> float:
    return round(math.ceil(round(v / step, 6)) * step, 6)


@dataclass(frozen=True)
class Gate:
    net: str
    w: float
    l: float = 0.13


@dataclass
class StripInfo:
    rows: list = field(default_factory=list)    # (net, (x, y) centre, [contact centres]) per contact row
    gates: list = field(default_factory=list)   # (net, (x, y) centre, (x0, y0, x1, y1) channel box)
    box: tuple = ()                              # Activ bounding box (x0, y0, x1, y1)

    def row(self, i: int):
        return self.rows[i]

    def gate(self, i: int):
        return self.gates[i]


def _n_contacts(w: float) -> int:
    return max(1, int((w - 2 * R.cnt_act_enc + R.cnt_s + 1e-9) // CNT_PITCH))


def strip(s: lu.Shapes, items: list, x: float, y: float, vertical: bool = True, p_type: bool = False) -> StripInfo:
    """Draw one Activ strip. items alternate contact rows (net name) and Gates, starting and ending with a row.
    (x, y): the strip's origin = its left/bottom Activ corner (the strip extends in +u and +v). p_type adds the
    pSD (the caller draws the NWell). Returns every row's and gate's position in cell coordinates."""
    if not items or isinstance(items[0], Gate) or isinstance(items[-1], Gate):
        raise ValueError("a strip starts and ends with a contact row")
    for a, b in zip(items, items[1:]):
        if isinstance(a, Gate) == isinstance(b, Gate):
            raise ValueError("contact rows and gates must alternate")
    to_xy = (lambda u, v: (x + u, y + v)) if vertical else (lambda u, v: (x + v, y + u))

    def rect(layer, u0, v0, u1, v1):
        (ax, ay), (bx, by) = to_xy(u0, v0), to_xy(u1, v1)
        s.rect(layer, ax, ay, bx, by)

    info = StripInfo()
    widths = []
    for i, it in enumerate(items):
        if isinstance(it, Gate):
            widths.append(it.w)
        else:
            nb = [items[j].w for j in (i - 1, i + 1) if 0 <= j < len(items)]
            widths.append(max(nb))
    v = 0.0
    act = []          # (u1, v0, v1) pieces of Activ
    for i, it in enumerate(items):
        if isinstance(it, Gate):
            continue
        w = widths[i]
        # distance from this row's contact edge to each neighbouring gate
        gaps = []
        for j in (i - 1, i + 1):
            if 0 <= j < len(items):
                gaps.append(R.cnt_act_gate_s if abs(items[j].w - w) < 1e-9 else R.gat_act_s + R.cnt_act_enc)
        g_before = gaps[0] if i > 0 else R.cnt_act_enc
        vc = v + g_before + HC
        n = _n_contacts(w)
        span = (n - 1) * CNT_PITCH
        u0 = (w - span) / 2
        cents = []
        for k in range(n):
            uc = u0 + k * CNT_PITCH
            rect("Cont", uc - HC, vc - HC, uc + HC, vc + HC)
            cents.append(to_xy(uc, vc))
        # Metal1 over the row: end caps along the row
        rect("Metal1", u0 - HC - M1_CAP, vc - HC, u0 + span + HC + M1_CAP, vc + HC)
        info.rows.append((it, to_xy(w / 2, vc), cents))
        lo = vc - HC - R.cnt_act_enc
        hi = vc + HC + R.cnt_act_enc
        act.append((w, lo, hi))
        v = vc + HC
        if i + 1 < len(items):
            g = items[i + 1]
            nxt_w = widths[i + 2]
            v += R.cnt_act_gate_s if abs(g.w - w) < 1e-9 else R.gat_act_s + R.cnt_act_enc
            v0, v1 = v, v + g.l
            # channel Activ of the gate's own width, from this row's Activ to the next row's
            act.append((g.w, lo, v1 + (R.cnt_act_gate_s if abs(g.w - nxt_w) < 1e-9 else R.gat_act_s + R.cnt_act_enc) + R.cnt + R.cnt_act_enc))
            rect("GatPoly", -R.gat_endcap, v0, g.w + R.gat_endcap, v1)
            info.gates.append((g.net, to_xy(g.w / 2, (v0 + v1) / 2), (*to_xy(0, v0), *to_xy(g.w, v1))))
            v = v1
    for w, lo, hi in act:
        rect("Activ", 0, max(lo, 0.0), w, hi)
    vmax = max(hi for _, _, hi in act)
    wmax = max(widths)
    if p_type:
        rect("pSD", -R.psd_enc_pgate, -R.psd_enc_pact_nw, wmax + R.psd_enc_pgate, vmax + R.psd_enc_pact_nw)
    info.box = (*to_xy(0, 0), *to_xy(wmax, vmax))
    x0, y0, x1, y1 = info.box
    info.box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    return info


def gate_pad(s: lu.Shapes, info: StripInfo, i: int, side: str, dist: float | None = None,
             m1_along: str | None = None) -> tuple:
    """A poly contact pad beyond the strip's Activ on `side` ('l', 'r', 'b', 't') for gate i, its poly joined to
    the gate. The contact sits `dist` beyond the strip's outer Activ edge (default Cnt.e 0.14 um plus a margin
    that keeps its Metal1 clear of the contact rows' Metal1). The pad's Metal1 meets the area rule, long along
    m1_along ('x' or 'y'; default: along the gate). Returns the contact centre."""
    _, (cx, cy), (x0, y0, x1, y1) = info.gates[i]
    bx0, by0, bx1, by1 = info.box
    d = dist if dist is not None else R.cnt_gat_act_s + HC + 0.08
    if side in ("l", "r"):
        px = bx0 - d if side == "l" else bx1 + d
        py = cy
        s.rect("GatPoly", min(px, x0), y0, max(px, x1), y1)
        along = m1_along or "x"
    else:
        px = cx
        py = by0 - d if side == "b" else by1 + d
        s.rect("GatPoly", x0, min(py, y0), x1, max(py, y1))
        along = m1_along or "y"
    s.add("GatPoly", lu.cbox(px, py, LAND))
    s.add("Cont", lu.cbox(px, py, R.cnt))
    m1_pad(s, px, py, along, {"l": -1, "r": 1, "b": -1, "t": 1}[side])
    return (px, py)


def m1_pad(s: lu.Shapes, x: float, y: float, along: str = "x", direction: int = 0) -> None:
    """Metal1 on a contact at (x, y) meeting the area rule: long along 'x' or 'y', grown towards `direction`
    (+1, -1) from the contact (end cap on the other side), or centred (0)."""
    long = max(R.cnt + 2 * M1_CAP, up(R.m1_area / R.cnt, 0.01))
    if direction == 0:
        a0, a1 = -long / 2, long / 2
    elif direction > 0:
        a0, a1 = -HC - M1_CAP, -HC - M1_CAP + long
    else:
        a0, a1 = HC + M1_CAP - long, HC + M1_CAP
    if along == "x":
        s.rect("Metal1", x + a0, y - HC, x + a1, y + HC)
    else:
        s.rect("Metal1", x - HC, y + a0, x + HC, y + a1)


def via_stack(s: lu.Shapes, x: float, y: float, top: str, bottom: str = "Metal1", along_x: bool = False) -> None:
    """Vias from `bottom` to `top` metal at (x, y), each landing meeting enclosure, end cap and area."""
    names = list(lu.METALS[:5])
    i0, i1 = names.index(bottom), names.index(top)
    for k in range(i0 + 1, i1 + 1):
        lu.via_pad(s, x, y, upper=names[k], below_along_x=along_x, above_along_x=along_x)


def hwire(s: lu.Shapes, layer: str, x0: float, x1: float, y: float, w: float | None = None) -> None:
    w = w or (R.m1_w if layer == "Metal1" else R.mx_w)
    s.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vwire(s: lu.Shapes, layer: str, x: float, y0: float, y1: float, w: float | None = None) -> None:
    w = w or (R.m1_w if layer == "Metal1" else R.mx_w)
    s.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


def ntie(s: lu.Shapes, x: float, y: float, along_x: bool = True) -> None:
    """An NWell tie (N+ Activ without pSD) with one contact and its Metal1; area rule met along x or y."""
    long = up(R.act_area / LAND + 0.005)
    w, h = (long, LAND) if along_x else (LAND, long)
    s.add("Activ", lu.cbox(x, y, w, h))
    s.add("Cont", lu.cbox(x, y, R.cnt))
    m1_pad(s, x, y, "x" if along_x else "y")


def ptie(s: lu.Shapes, x: float, y: float, along_x: bool = True) -> None:
    """A substrate tie (P+ Activ in pSD) with one contact and its Metal1."""
    long = up(R.act_area / LAND + 0.005)
    w, h = (long, LAND) if along_x else (LAND, long)
    s.add("Activ", lu.cbox(x, y, w, h))
    s.add("pSD", lu.cbox(x, y, w + 2 * R.psd_enc_pact_pw + 0.1, h + 2 * R.psd_enc_pact_pw + 0.1))
    s.add("Cont", lu.cbox(x, y, R.cnt))
    m1_pad(s, x, y, "x" if along_x else "y")


def bitcell_pitch():
    """(column pitch, row pitch, BL x, BLB x) of the drawn bitcell (ipmarg/cells/bit6t_layout.py)."""
    from . import bit6t, bit6t_layout
    g = bit6t_layout.geometry(bit6t.default_params())
    xbl = g.xni - LAND / 2
    return g.w, g.h, xbl, g.w - xbl


# PNG colours: the front-end layers as in layout_util's render, plus the upper metals and the MIM stack that the
# write driver's boost capacitor uses (drawn on top, translucent, so the devices stay visible beneath).
PNG_STYLE = [
    ("NWell", "#c8e6c9", 0.5, None), ("pSD", "#fff59d", 0.35, None), ("Activ", "#66bb6a", 0.8, None),
    ("GatPoly", "#e53935", 0.7, None), ("Cont", "#212121", 1.0, None), ("Metal1", "#1e88e5", 0.45, None),
    ("Via1", "#4a148c", 0.9, None), ("Metal2", "#ab47bc", 0.3, "//"), ("Via2", "#ff6f00", 0.9, None),
    ("Metal3", "#ffb300", 0.25, "\\\\"), ("Metal4", "#00897b", 0.2, "||"), ("Metal5", "#8d6e63", 0.15, None),
    ("MIM", "#d81b60", 0.25, "xx"), ("Vmim", "#880e4f", 0.9, None), ("TopVia1", "#3e2723", 0.9, None),
    ("TopMetal1", "#546e7a", 0.15, "--"), ("prBoundary", "none", 1.0, None),
]
PIN_TEXTS = ("Metal1.text", "Metal2.text", "Metal3.text", "Metal5.text", "TopMetal1.text")


def render_png(ly, cell, path, title: str = ""):
    """layout_util.render_png with the upper metals and the MIM stack (PNG_STYLE), sized to the cell."""
    b = cell.bbox()
    wd, ht = b.width() * lu.DBU_UM, b.height() * lu.DBU_UM
    return lu.render_png(ly, cell, path, title, style=PNG_STYLE, texts=PIN_TEXTS,
                         figsize=(min(11, 2.2 + 1.3 * wd), min(9, 1.2 + 1.2 * ht)))


def write_pngs(out_dir="docs", cells=("wl_driver", "precharge", "write_driver")) -> list:
    """docs/periph_<cell>.png for each cell, drawn from its default parameters."""
    from pathlib import Path

    from . import get
    done = []
    for name in cells:
        mod = get(name)
        ly, top = mod.layout(mod.default_params())
        w, h = lu.pitch_um(top, ly)
        done.append(render_png(ly, top, Path(out_dir) / f"periph_{name}.png",
                               f"{name}: {w:g} x {h:g} um ({w * h:.2f} um2)"))
    return done
