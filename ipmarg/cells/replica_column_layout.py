"""Layout of the replica column (ipmarg/cells/replica_column.py), one column pitch wide where it meets the array.

    y  top    driver block: P strip (vertical, in its NWell) SEI | SEIP | VDD | SEP x n | VDD | RWLP | RWL and an
              NMOS column on its right: SEIN, SEN, the RWL gate capacitor, RWLN
    y  0..    `rows` replica cells at the bitcell's pitch, rows mirrored in y as in the array; the active ones (pass
              gates on RWL, a Metal3 spine) are the top rows, next to the driver block
    y  < 0    the dummy column periphery (dummy_stack, bottom to top), each cell drawn by its own layout code and
              flattened here, DX to the right of the rows (so the main column periphery beside the array keeps its
              clearance), its BL/BLB rails bridged to the rows' BL (RBL) and BLB (VDDC) on Metal2
    x  > DX+w Metal4 trunks VDD, VSS, VDDC (the column's power pins), which the dummies' rails and pins reach
              beyond the cells' right edges, through the gaps between them

Replica cell = the bitcell's drawing (bit6t_layout.draw) with three changes, as in the schematic: a Via1 from QB's
contact on PR to the VDDC column over it (QB = VDDC, Q = 0), a Metal2 strap BLB -> VDDC, and the word line (Metal3)
kept inside the column: active rows join RWL (the spine), load rows tie their WL landing to the VSS column.
Ties of the dummies (replica_column.DUMMY_NETS): full-width rails (Metal1/Metal3) are extended beyond the cell's
right edge to their trunk; point pins leave the cell on Metal1 into the gap above or below it; the write driver's
D/DB join on Metal1 and drop onto its WE bar (VSS here); the sense amplifier's SE/SEI join on Metal2 and drop onto
its VSS rail; the precharge's PCB bar is the column's PCB pin.
"""
from __future__ import annotations

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import bit6t_layout
from . import periph_layout as pl
from .periph_layout import HC, LAND, Gate

DX = 1.0              # the dummy stack's offset to the right of the rows
GAP = 0.8             # between the dummy cells' drawn extents, and between the stack and row 0
TRUNK_W = 0.40        # Metal4 trunks
TRUNK_PITCH = 0.80
TRUNK_X0 = 0.60       # first trunk's centre beyond the dummy stack's right edge
TRUNK_NETS = ("VSS", "VDD", "VDDC")   # rails of VSS (the most) stop at the first trunk
M1_W = R.m1_w
MX = R.mx_w


# ---------------------------------------------------------------------------------------------- replica rows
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
    xc_nl = g.xni - LAND / 2                      # BL column x; BLB column at w - xc_nl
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
        s.rect("Metal2", 0, h / 2 - MX / 2, g.xw, h / 2 + MX / 2)
    return s, g


def _rows(p, s: lu.Shapes):
    act_cell, g = _replica_cell(p.bit, True)
    load_cell, _ = _replica_cell(p.bit, False)
    h = g.h
    first_active = p.rows - p.active_cells
    for r in range(p.rows):
        src = act_cell if r >= first_active else load_cell
        if r % 2:
            t = kdb.Trans(kdb.Trans.M0, 0, int(round((r + 1) * h / lu.DBU_UM)))
        else:
            t = kdb.Trans(0, int(round(r * h / lu.DBU_UM)))
        s.merge(src.transformed(t))
    return g, first_active


# ---------------------------------------------------------------------------------------------- driver block
def _driver_block(p, g, y0: float, first_active: int, s: lu.Shapes) -> dict:
    """The RWL and SE/SEI drivers above the rows (y >= y0 = the rows' top edge). Returns the points the column
    wiring needs (x, y of the VDD and VSS connections, the top)."""
    w, h = g.w, g.h
    d = p.dev
    xbl = g.xni - LAND / 2
    nf = p.se_p_fingers
    if nf % 2:
        raise IpmargError("replica_column layout: se_p_fingers must be even (VDD on both ends of the fingers)")
    # ---- P strip, bottom (next to the rows) to top
    items = ["SEI", Gate("RBL", d["sei_p"].w_um, d["sei_p"].l_um), "VDD"]
    for i in range(nf):
        items += [Gate("RBL", d["se_p"].w_um, d["se_p"].l_um), "SE" if i % 2 == 0 else "VDD"]
    items += [Gate("RWLB", d["rwl_pu"].w_um, d["rwl_pu"].l_um), "RWL"]
    wmax = max(d["sei_p"].w_um, d["se_p"].w_um, d["rwl_pu"].w_um)
    x_p = xbl - 0.15
    # clear of the top row's NWell (VDDC, 0.46 beyond the row edge): NWell space, then NW.c to the P+ strip
    nw_row = LAND / 2 + max(R.nw_enc_ntie, R.nw_enc_pact)
    y_strip = pl.up(y0 + nw_row + 0.62 + R.nw_enc_pact + 0.40)
    ps = pl.strip(s, items, x_p, y_strip, vertical=True, p_type=True)
    px0, py0, px1, py1 = ps.box
    rows = ps.rows
    n_g = len(ps.gates)                     # gates: 0 = SEIP, 1..nf = SEP, nf + 1 = RWLP
    # RBL gates: pads on the left, on an RBL Metal2 spine that joins the RBL column below the strip
    x_sp = px0 - (R.cnt_gat_act_s + HC + 0.08)
    pads = [pl.gate_pad(s, ps, i, "l", m1_along="y") for i in range(nf + 1)]
    for x, y in pads:
        lu.via_pad(s, x, y, "Metal2", pad_above=False)
    pl.vwire(s, "Metal1", x_sp, min(y for _, y in pads) - 0.2, max(y for _, y in pads) + 0.2,
             w=R.via + 2 * R.via_enc_below)
    y_jog = pl.up(y0 + 0.55)
    pl.vwire(s, "Metal2", x_sp, y_jog - MX / 2, max(y for _, y in pads) + 0.145)
    pl.hwire(s, "Metal2", x_sp - MX / 2, xbl + MX / 2, y_jog)
    pl.vwire(s, "Metal2", xbl, y0 - 0.2, y_jog + MX / 2)
    lu.pin(s, "Metal2", "RBL", xbl - MX / 2, y_jog - 0.1, xbl + MX / 2, y_jog + 0.1, draw_metal=False)
    # RWLP gate (RWLB): pad on the right
    xpu, ypu = pl.gate_pad(s, ps, n_g - 1, "r", m1_along="y")
    lu.pin(s, "Metal1", "RWLB", xpu - HC, ypu - 0.1, xpu + HC, ypu + 0.1, draw_metal=False)
    # VDD rows: Metal2 column inside the strip on its left, NWell tie above the strip on it
    x_vdd = px0 + 0.30
    vdd_ys = [c[1] for n, c, _ in rows if n == "VDD"]
    for y in vdd_ys:
        lu.via_pad(s, x_vdd, y, "Metal2", below_along_x=True, pad_above=False)
    # (the NWell tie goes above the RWL wiring, see below)
    nw_x1 = px1 + R.nw_enc_pact
    # ---- NMOS column right of the NWell
    x_n = nw_x1 + R.nw_s_nact
    se_rows = [c for n, c, _ in rows if n == "SE"]
    y_sei = rows[0][1][1]
    x_join = px1 + 0.25                      # SE rows joined right of the strip
    for x, y in se_rows:
        s.rect("Metal1", x, y - HC, x_join + HC, y + HC)
    s.rect("Metal1", x_join - HC, min(y for _, y in se_rows) - HC, x_join + HC, max(y for _, y in se_rows) + HC)
    ext = R.via / 2 + R.via_endcap
    vss_pts = []
    # SEIN (at the SEI row) and SEN (at the first SE row): drain | gate (RBL) | VSS, gate pads below
    for net, y, key in (("SEI", y_sei, "sei_n"), ("SE", se_rows[0][1], "se_n")):
        wn = d[key].w_um
        ns = pl.strip(s, [net, Gate("RBL", wn, d[key].l_um), "VSS"], x_n, y - wn / 2, vertical=False)
        (_, (xd, _), _), (_, (xvs, yvs), _) = ns.rows
        s.rect("Metal1", rows[0][1][0] if net == "SEI" else x_join, y - HC, xd, y + HC)
        lu.pin(s, "Metal1", net, xd - HC, y - HC, xd + HC, y + HC, draw_metal=False)
        xgn, ygn = pl.gate_pad(s, ns, 0, "b" if net == "SEI" else "t", m1_along="x")
        lu.via_pad(s, xgn, ygn, "Metal2", below_along_x=True, above_along_x=True)
        for x in (x_sp, xgn):
            s.add("Via2", lu.cbox(x, ygn, R.via))
        pl.hwire(s, "Metal3", x_sp - ext, xgn + ext, ygn)
        vss_pts.append((xvs, yvs))
    # RWLN beside the RWL row (RWL | gate RWLB | VSS, gate pad above) and the RWL gate capacitor below it
    # (VSS | gate RWL | VSS, gate pad below)
    (_, (xr, yr), _) = rows[-1]
    wpd = d["rwl_pd"].w_um
    nd = pl.strip(s, ["RWL", Gate("RWLB", wpd, d["rwl_pd"].l_um), "VSS"], x_n, yr - wpd + 0.25, vertical=False)
    (_, (xrd, yrd), _), (_, (xvs, yvs), _) = nd.rows
    vss_pts.append((xvs, yvs))
    xg_pd, yg_pd = pl.gate_pad(s, nd, 0, "t", dist=0.42, m1_along="x")
    # RWLB: from the RWLP pad (right of the strip) up and across to the RWLN gate pad
    s.rect("Metal1", xpu - HC, ypu, xpu + HC, yg_pd + HC)
    s.rect("Metal1", xpu - HC, yg_pd - HC, xg_pd, yg_pd + HC)
    # RWL: the strip's RWL row and RWLN's drain joined on Metal2 at the row's height, on to the right-hand Metal3
    x_r3 = w - 0.20
    x_rr = px1 - 0.25
    for x in (x_rr, xrd):
        lu.via_pad(s, x, yr, "Metal2", below_along_x=False, above_along_x=True)
    pl.hwire(s, "Metal2", x_rr, x_r3, yr)
    lu.via_pad(s, x_r3, yr, "Metal3", below_along_x=True, pad_above=True)
    y_top_rwl = yg_pd + HC
    # NWell tie above the strip and the RWLB wire, on the VDD column
    y_nt = max(py1, y_top_rwl) + R.m1_s + LAND / 2 + 0.10
    pl.ntie(s, x_vdd, y_nt, along_x=True)
    lu.via_pad(s, x_vdd, y_nt, "Metal2", below_along_x=True, pad_above=False)
    pl.vwire(s, "Metal2", x_vdd, min(vdd_ys) - 0.145, y_nt + 0.145)
    nw_top = y_nt + LAND / 2 + R.nw_enc_ntie
    s.rect("NWell", px0 - R.nw_enc_pact, py0 - R.nw_enc_pact, nw_x1, nw_top)
    wc = d["rwl_cap"]
    # above SEN's gate pad (poly space), below RWLN (both gates' end caps and the poly space)
    y_cap = se_rows[0][1] + d["se_n"].w_um / 2 + 2 * (0.30 + LAND / 2) + R.gat_s
    cs = pl.strip(s, ["VSS", Gate("RWL", wc.w_um, wc.l_um), "VSS"], x_n, y_cap, vertical=False)
    (_, (xc0, yc0), _), (_, (xc1, yc1), _) = cs.rows
    xg_c, yg_c = pl.gate_pad(s, cs, 0, "b", m1_along="x")
    if cs.box[3] + 2 * R.gat_endcap + R.gat_s > nd.box[1] + 1e-6:
        raise IpmargError("replica_column layout: no room for the RWL capacitor between SEN and RWLN")
    lu.via_pad(s, xg_c, yg_c, "Metal2", below_along_x=True, above_along_x=True)
    pl.hwire(s, "Metal2", xg_c, x_r3, yg_c)
    lu.via_pad(s, x_r3, yg_c, "Metal3", below_along_x=True, pad_above=True)
    vss_pts += [(xc0, yc0), (xc1, yc1)]
    # the RWL spine: up the right side on Metal3 from the active rows (x_rwl) to the cap and RWLN
    x_rwl = w - g.xw - 0.40
    y_wl0 = first_active * h + h / 2
    pl.vwire(s, "Metal3", x_rwl, y_wl0 - MX / 2, y0 + 0.30)
    pl.hwire(s, "Metal3", x_rwl - MX / 2, x_r3 + MX / 2, y0 + 0.30)
    pl.vwire(s, "Metal3", x_r3, y0 + 0.20, yr + 0.145)
    lu.pin(s, "Metal3", "RWL", x_rwl - MX / 2, y_wl0 - 0.1, x_rwl + MX / 2, y_wl0 + 0.1, draw_metal=False)
    # VSS: every NMOS VSS row on Metal1 to a Metal1 column at the right edge
    x_vss = w + 0.10
    for x, y in vss_pts:
        s.rect("Metal1", x - HC, y - HC, x_vss + HC, y + HC)
    ys = [y for _, y in vss_pts]
    # substrate tie below the lowest NMOS strip, on the VSS column
    y_pt = y_sei - 0.9
    pl.ptie(s, x_vss - 0.25, y_pt, along_x=True)
    s.rect("Metal1", x_vss - HC, min(ys + [y_pt]) - HC, x_vss + HC, max(ys) + HC)
    top = nw_top
    return dict(x_vdd=x_vdd, y_vdd=y_nt, x_vss=x_vss, y_vss=max(ys), top=top)


# ---------------------------------------------------------------------------------------------- dummy cells
def _flat(mod, params) -> tuple[lu.Shapes, list, tuple, tuple]:
    """A cell's drawn shapes (all hierarchy levels, no pins, texts or boundary), its pins [(name, metal, box)],
    its shapes' extent and its prBoundary (um)."""
    ly, top = mod.layout(params)
    s = lu.Shapes()
    pin_boxes, texts = {}, []
    for name, (l, d) in lu.LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        if name.endswith(".text"):
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    texts.append((name[:-5], t.string, t.x * lu.DBU_UM, t.y * lu.DBU_UM))
                it.next()
            continue
        reg = kdb.Region()
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_box() or sh.is_polygon() or sh.is_path():
                reg.insert(sh.polygon.transformed(it.trans()))
            it.next()
        if reg.is_empty():
            continue
        if name.endswith(".pin"):
            pin_boxes[name[:-4]] = [(p.bbox().left * lu.DBU_UM, p.bbox().bottom * lu.DBU_UM,
                                     p.bbox().right * lu.DBU_UM, p.bbox().top * lu.DBU_UM) for p in reg.each()]
            continue
        if name == "prBoundary":
            continue
        s.regions[name] = reg
    pins = []
    for metal, text, x, y in texts:
        for b in pin_boxes.get(metal, []):
            if b[0] - 1e-6 <= x <= b[2] + 1e-6 and b[1] - 1e-6 <= y <= b[3] + 1e-6:
                pins.append((text, metal, b))
                break
    bb = top.bbox()
    ext = (bb.left * lu.DBU_UM, bb.bottom * lu.DBU_UM, bb.right * lu.DBU_UM, bb.top * lu.DBU_UM)
    return s, pins, ext, lu.cell_bbox_um(top, ly)


def _net_shape(s: lu.Shapes, metal: str, box: tuple) -> tuple:
    """Extent (um) of the drawn shape on `metal` under a pin box."""
    reg = s.regions.get(metal, kdb.Region()).merged().interacting(kdb.Region(lu.box(*box)))
    if reg.is_empty():
        raise IpmargError(f"replica_column layout: no {metal} under a pin at {box}")
    b = reg.bbox()
    return b.left * lu.DBU_UM, b.bottom * lu.DBU_UM, b.right * lu.DBU_UM, b.top * lu.DBU_UM


def _stack(s: lu.Shapes, x: float, y: float, bottom: str, top: str = "Metal4", along_x: bool = True) -> None:
    pl.via_stack(s, x, y, top, bottom, along_x=along_x)


def _free(s: lu.Shapes, layer: str, box: tuple, space: float) -> bool:
    reg = s.regions.get(layer)
    if reg is None or reg.is_empty():
        return True
    probe = kdb.Region(lu.box(box[0] - space, box[1] - space, box[2] + space, box[3] + space))
    return reg.interacting(probe).is_empty()


STACK_LAYERS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopMetal1", "MIM")


def _tie_point(s: lu.Shapes, cell: lu.Shapes, metal: str, box: tuple, ext: tuple, ox: float, oy: float,
               x_trunk: float, gaps: dict, first: bool) -> None:
    """A pin inside a dummy cell to its trunk: a via stack up to Metal4 where it fits in the cell (the block's
    pin-access search, ipmarg/tile/access.py), Metal4 straight out of the cell into the gap above or below it, and
    along the gap on Metal3 to the trunk."""
    from ..tile.access import find_stack
    from ..tile.adapt import connected
    regs = {l: cell.regions.get(l, kdb.Region()).merged() for l in STACK_LAYERS}
    net = connected(regs, metal, box)
    t = kdb.Trans(int(round(ox / lu.DBU_UM)), int(round(oy / lu.DBU_UM)))
    # obstacles: the cell's other nets, and whatever the column has drawn around it so far
    obst = {}
    for l in STACK_LAYERS:
        around = (s.regions.get(l, kdb.Region()).merged() - regs[l].transformed(t)).transformed(t.inverted())
        obst[l] = ((regs[l] - net.get(l, kdb.Region())) + around).merged()
    keep = (ext[0], ext[1] - GAP / 2 + 0.1, ext[2], ext[3] + GAP / 2 - 0.1)
    st = find_stack(obst, metal, box, "Metal4", own=net[metal], keep_in=keep)
    for layer, reg in st.shapes.items():
        s.add(layer, reg.transformed(t))
    m4 = obst["Metal4"]
    for up in ((ext[3] - st.y) < (st.y - ext[1]), (ext[3] - st.y) >= (st.y - ext[1])):
        edge = ext[3] if up else ext[1]
        line = kdb.Region(lu.box(st.x - 0.25 - MX / 2, min(st.y, edge), st.x + 0.25 + MX / 2, max(st.y, edge)))
        if m4.interacting(line).is_empty():
            break
    else:
        raise IpmargError(f"replica_column layout: no Metal4 way out of a dummy cell from ({st.x:.2f}, {st.y:.2f})")
    # one wire a gap and net: the ties of one net in one gap share it
    key = (round(edge + oy, 3), up, x_trunk)
    yg = gaps.setdefault(key, edge + oy + (0.35 if up else -0.35))
    x = st.x + ox
    m4 = kdb.Region(lu.box(x - 0.15, min(st.y + oy, yg), x + 0.15, max(st.y + oy, yg)))
    if first:
        # the first trunk: straight on Metal4 (no trunk in between); the stack's landing, the way out and the wire
        # closed into one shape (no notch narrower than the Metal4 space)
        m4.insert(lu.box(x - 0.15, yg - 0.15, x_trunk, yg + 0.15))
        m4 += st.shapes["Metal4"].transformed(t)
        c = int(round(0.13 / lu.DBU_UM))
        s.add("Metal4", m4.merged().sized(c).sized(-c))
    else:
        s.add("Metal4", m4)
        lu.via_pad(s, x, yg, "Metal4", below_along_x=True, above_along_x=False)
        pl.hwire(s, "Metal3", x, x_trunk + 0.2, yg)
        _stack(s, x_trunk, yg, "Metal3")


def _tie_sense_enables(s: lu.Shapes, cell: lu.Shapes, pins: dict, ox: float, oy: float) -> None:
    """The dummy sense amplifier's SE and SEI (Metal2 pads on its centre line) joined on Metal2 and dropped onto
    its VSS rail (Metal3) with a Via2."""
    se, sei = pins["SE"][1], pins["SEI"][1]
    vss = _net_shape(cell, "Metal3", pins["VSS"][1])
    x = (se[0] + se[2]) / 2
    y0, y1 = sorted(((se[1] + se[3]) / 2, (sei[1] + sei[3]) / 2))
    yv = (vss[1] + vss[3]) / 2
    if not (y0 < yv < y1):
        raise IpmargError("replica_column layout: the sense amplifier's VSS rail is not between SE and SEI")
    pl.vwire(s, "Metal2", x + ox, y0 - 0.145 + oy, y1 + 0.145 + oy)
    s.add("Via2", lu.cbox(x + ox, yv + oy, R.via))


# ---------------------------------------------------------------------------------------------- the column
def layout(p, name: str | None = None) -> tuple[kdb.Layout, kdb.Cell]:
    from .replica_column import DUMMY_NETS, dummy_module
    s = lu.Shapes()
    g, first_active = _rows(p, s)
    w, h = g.w, g.h
    xbl, xblb = g.xni - LAND / 2, w - (g.xni - LAND / 2)
    y_rows_top = p.rows * h
    blk = _driver_block(p, g, y_rows_top, first_active, s)
    # ---- dummy periphery below the rows, top cell first
    row_ext = s.regions["NWell"].bbox().bottom * lu.DBU_UM
    for name_ in ("pSD", "Activ", "Metal1", "Metal2"):
        if name_ in s.regions:
            row_ext = min(row_ext, s.regions[name_].bbox().bottom * lu.DBU_UM)
    x_trunk = {n: DX + w + TRUNK_X0 + i * TRUNK_PITCH for i, n in enumerate(TRUNK_NETS)}
    placed = []
    y_top = row_ext - GAP
    for name_ in reversed(p.dummy_stack):
        mod = dummy_module(name_)
        cs, pins, ext, bnd = _flat(mod, mod.default_params())
        oy = pl.up(y_top - ext[3]) - 0.0
        ox = DX
        s.merge(cs.transformed(kdb.Trans(int(round(ox / lu.DBU_UM)), int(round(oy / lu.DBU_UM)))))
        placed.append((name_, cs, {n: (m, b) for n, m, b in pins}, ext, ox, oy, bnd))
        y_top = oy + ext[1] - GAP
    y_bottom = y_top + GAP - 0.3
    # ---- BL / BLB bridges between the dummies (Metal2 at their rails), then up to the rows with a jog
    for (na, ca, pa, ea, oxa, oya, _), (nb, cb, pb, eb, oxb, oyb, _) in zip(placed, placed[1:]):
        # a is above b
        for net in ("BL", "BLB"):
            ba, bb = pa[net][1], pb[net][1]
            x = (ba[0] + ba[2]) / 2 + oxa
            pl.vwire(s, "Metal2", x, bb[3] + oyb - 0.01, ba[1] + oya + 0.01)
    tname, tcell, tpins, text_, tox, toy, _ = placed[0]
    y_jog = pl.up((row_ext + tox * 0 + toy + text_[3]) / 2)
    for net, xr in (("BL", xbl), ("BLB", xblb)):
        b = tpins[net][1]
        x = (b[0] + b[2]) / 2 + tox
        pl.vwire(s, "Metal2", x, b[3] + toy - 0.01, y_jog + MX / 2)
        pl.hwire(s, "Metal2", xr - MX / 2, x + MX / 2, y_jog)
        pl.vwire(s, "Metal2", xr, y_jog - MX / 2, 0.05)
    # BLB (VDDC) also to the VDDC trunk
    xv = x_trunk["VDDC"]
    pl.hwire(s, "Metal2", xblb + DX, xv + 0.15, y_jog)
    _stack(s, xv, y_jog, "Metal2")
    # the rows' VSS columns (x = 0 and x = w) to the VSS trunk on Metal4 at the rows' bottom edge, and x = 0 also at
    # their top edge: in a bitcell the two VSS columns meet only through the substrate, which a Magic R extraction
    # makes kilo-ohms (the "floating VSS" of the first replica column)
    def vss_tap(x, y):
        s.add("Via2", lu.cbox(x, y, R.via))
        s.add("Metal2", lu.cbox(x, y, MX, R.via + 2 * R.via_endcap))
        s.add("Via3", lu.cbox(x, y, R.via))
        s.add("Metal3", lu.cbox(x, y, pl.up(R.mx_area / MX + 0.005), MX))
    for x in (0.0, w):
        vss_tap(x, 0.0)
    vss_tap(0.0, y_rows_top)
    for yv in (0.0, y_rows_top):
        pl.hwire(s, "Metal4", -0.15, x_trunk["VSS"], yv, w=0.3)
    # ---- the dummies' ports
    pcb_pin = None
    gaps = {}
    for name_, cs, pins, ext, ox, oy, bnd in placed:
        nets = DUMMY_NETS[name_]
        x_edge = ext[2] + ox
        for port, (metal, box) in sorted(pins.items()):
            net = nets.get(port)
            if net is None or port in ("BL", "BLB"):
                continue
            if name_ == "sense_amp" and port in ("SE", "SEI"):
                continue
            shp = _net_shape(cs, metal, box)
            if net == "PCB":
                pcb_pin = (metal, shp[0] + ox, shp[1] + oy, shp[2] + ox, shp[3] + oy)
                continue
            xt = x_trunk[net]
            full = shp[0] <= bnd[0] + 0.05 and shp[2] >= bnd[2] - 0.05
            yc = (box[1] + box[3]) / 2 + oy          # on the rail, where its pin is
            if full and metal in ("Metal1", "Metal3"):
                wdt = min(box[3] - box[1], 0.3)
                s.rect(metal, shp[2] + ox - 0.05, yc - wdt / 2, xt + 0.2, yc + wdt / 2)
                _stack(s, xt, yc, metal)
            else:
                _tie_point(s, cs, metal, box, ext, ox, oy, xt, gaps, net == TRUNK_NETS[0])
        if name_ == "sense_amp":
            _tie_sense_enables(s, cs, pins, ox, oy)
    # ---- the driver block's VDD and VSS to their trunks (above the strip top, Metal4 / Metal1)
    y_t = blk["top"] + 0.3
    pl.vwire(s, "Metal2", blk["x_vdd"], blk["y_vdd"], y_t + 0.145)
    lu.via_pad(s, blk["x_vdd"], y_t, "Metal3", pad_below=True, above_along_x=True)
    pl.hwire(s, "Metal3", blk["x_vdd"], x_trunk["VDD"] + 0.2, y_t)
    _stack(s, x_trunk["VDD"], y_t, "Metal3")
    y_s = y_t + 0.8
    pl.vwire(s, "Metal1", blk["x_vss"], blk["y_vss"], y_s + M1_W / 2)
    pl.hwire(s, "Metal1", blk["x_vss"] - M1_W / 2, x_trunk["VSS"] + 0.2, y_s)
    _stack(s, x_trunk["VSS"], y_s, "Metal1")
    y_hi = y_s + 0.5
    # ---- trunks and pins
    for net, xt in x_trunk.items():
        s.rect("Metal4", xt - TRUNK_W / 2, y_bottom, xt + TRUNK_W / 2, y_hi)
        lu.pin(s, "Metal4", net, xt - TRUNK_W / 2, y_bottom, xt + TRUNK_W / 2, y_hi, draw_metal=False)
    if pcb_pin is None:
        raise IpmargError("replica_column layout: no precharge PCB bar in the dummy stack")
    m, x0, y0, x1, y1 = pcb_pin
    lu.pin(s, m, "PCB", x0, y0, x1, y1, draw_metal=False)
    x_right = x_trunk[TRUNK_NETS[-1]] + TRUNK_W / 2 + 0.2
    s.rect("prBoundary", 0, y_bottom, x_right, y_hi)
    ly = lu.new_layout()
    top = ly.create_cell(name or p.name)
    s.insert(ly, top)
    return ly, top
