"""Generic layout faults for any drawn cell: each function takes a finished (klayout.db.Layout, top cell), finds
what it needs in the geometry itself (no knowledge of the cell's drawing code) and adds shapes to the top cell.

  spacing_cut(ly, top)   two neighbouring shapes of one layer brought below the layer's minimum space by widening
                         one of them toward the other (GatPoly first: the brief's "poly spacing cut"; then Metal1,
                         Metal2, Metal3); a DRC fault whose marker is that layer's space rule (Gat.b, M1.b, ...)
  lengthen_gate(ly, top) one transistor's gate drawn longer than the schematic (L + 0.03 um over its full width):
                         an LVS property error (netgen compares W and L within 1 %)
  short_nets(ly, top)    two different nets joined where they already cross (a via between two metals) or where
                         they run side by side (a bridge on one metal); two ports when the cell has such a
                         place: LVS then fails pin matching

  edge_cut(ly, top, nbrs) a shape at the cell's edge grown toward a neighbour as the block places it (a mirrored
                         copy of the cell at its pitch first, the issue-21 case) until it is (space rule - 0.04 um)
                         from that neighbour's shape, while the lone cell keeps every space and width rule: only a
                         check of the cell in its placement can see it (Metal1, then Metal2, Metal3)

Each returns a Plant (what was done, where, and the signature its check must report) or raises NoPlace when the
cell offers no place for that fault (a cell module can then give its own, see ipmarg/signoff/faults.py).
Nets are traced with KLayout's LayoutToNetlist over diffusion, poly, contacts, metals and vias, named from the
pin texts, so a short is known to join two different nets before any tool runs.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from .. import layout_util as lu

# (layer, minimum space um, the kit deck's rule name) in the order a spacing cut is tried
SPACE_RULES = (("GatPoly", 0.18, "Gat.b"), ("Metal1", 0.18, "M1.b"), ("Metal2", 0.21, "M2.b"),
               ("Metal3", 0.21, "M3.b"))
MIN_WIDTH = {"GatPoly": 0.13, "Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20}   # Gat.a, M1.a, M2.a, M3.a
CUT_UM = 0.02             # the planted space is the rule minus this
GATE_LONGER_UM = 0.03     # lengthen_gate: L + 0.03 um (0.13 -> 0.16 um: 23 %, far beyond netgen's 1 %)
# metal stack for the net trace and the shorts: (lower metal, via, upper metal)
STACK = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"))


class NoPlace(Exception):
    """The layout has no place for this kind of fault (the cell must define its own)."""


@dataclass
class Plant:
    kind: str          # "drc", "mis_size", "short"
    what: str          # one line: what was changed, where
    expect: str        # DRC rule name, "property errors" or "pin matching" / "net mismatch"
    xy: tuple = ()     # (x, y) um of the change
    nets: tuple = ()   # short: the two nets joined
    shapes: tuple = () # edge_cut: ((layer, kdb.Box), ...) added in the cell's frame (dbu)


def _dbu(ly) -> float:
    return ly.dbu


def _region(ly, top, name: str) -> kdb.Region:
    l, d = lu.LAYERS[name]
    li = ly.find_layer(l, d)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _um(ly, v) -> float:
    return round(v * ly.dbu, 4)


def _add(ly, top, name: str, shape) -> None:
    top.shapes(lu.layer(ly, name)).insert(shape)


def _g(v: int, grid: int = 5) -> int:
    """Down to the kit's 5 nm grid (dbu 1 nm): an off-grid piece would add an Offgrid marker to the signature."""
    return (v // grid) * grid


def _edge_dir(e: kdb.Edge) -> str:
    return "h" if e.dy() == 0 else "v" if e.dx() == 0 else "d"


def _gap_box(ep: kdb.EdgePair) -> kdb.Box | None:
    """The rectangle between two facing, axis-parallel edges over their common projection (None otherwise)."""
    a, b = ep.first, ep.second
    if _edge_dir(a) != _edge_dir(b) or _edge_dir(a) == "d":
        return None
    if _edge_dir(a) == "h":
        x0 = max(min(a.p1.x, a.p2.x), min(b.p1.x, b.p2.x))
        x1 = min(max(a.p1.x, a.p2.x), max(b.p1.x, b.p2.x))
        if x1 <= x0:
            return None
        return kdb.Box(x0, min(a.p1.y, b.p1.y), x1, max(a.p1.y, b.p1.y))
    y0 = max(min(a.p1.y, a.p2.y), min(b.p1.y, b.p2.y))
    y1 = min(max(a.p1.y, a.p2.y), max(b.p1.y, b.p2.y))
    if y1 <= y0:
        return None
    return kdb.Box(min(a.p1.x, b.p1.x), y0, max(a.p1.x, b.p1.x), y1)


def _facing_pairs(reg: kdb.Region, d_max: int) -> list[tuple[kdb.Box, kdb.Edge, kdb.Edge]]:
    """(gap box, edge a, edge b) for every pair of facing axis-parallel edges of two different polygons of reg
    closer than d_max (dbu)."""
    out = []
    eps = reg.isolated_check(d_max, False, kdb.Metrics.Projection)
    for ep in eps.each():
        g = _gap_box(ep)
        if g is not None and g.width() > 0 and g.height() > 0:
            out.append((g, ep.first, ep.second))
    return out


def spacing_cut(ly, top, layers=None) -> Plant:
    """Two shapes of one layer brought to (minimum space - CUT_UM) apart: one of them grows toward the other over
    at most 0.3 um of their common run, away from anything else on the layer (and, for poly, away from Activ and
    contacts, so no device changes). The first layer of SPACE_RULES (or `layers`) with such a place is used."""
    dbu = ly.dbu
    for name, s_min, rule in SPACE_RULES:
        if layers and name not in layers:
            continue
        reg = _region(ly, top, name)
        if reg.count() < 2:
            continue
        keep_off = kdb.Region()
        if name == "GatPoly":
            keep_off = (_region(ly, top, "Activ") + _region(ly, top, "Cont")).sized(int(round(0.10 / dbu)))
        cands = []
        s_min_d = int(round(s_min / dbu))
        cut_d = s_min_d - int(round(CUT_UM / dbu))
        for g, a, b in _facing_pairs(reg, int(round(0.60 / dbu))):
            horiz = _edge_dir(a) == "h"     # horizontal edges: the gap runs along y
            gap = g.height() if horiz else g.width()
            run = g.width() if horiz else g.height()
            if gap < s_min_d or run < int(round(0.16 / dbu)):
                continue
            grow = gap - cut_d
            # keep at most 0.3 um of the run, centred
            half = _g(min(run, int(round(0.30 / dbu))) // 2 - 5)
            if horiz:
                cx = _g((g.left + g.right) // 2)
                lo, hi = (a.p1.y, b.p1.y)          # grow from edge a toward edge b
                y0, y1 = (lo, lo + grow) if hi > lo else (lo - grow, lo)
                fill = kdb.Box(cx - half, y0, cx + half, y1)
            else:
                cy = _g((g.bottom + g.top) // 2)
                lo, hi = (a.p1.x, b.p1.x)
                x0, x1 = (lo, lo + grow) if hi > lo else (lo - grow, lo)
                fill = kdb.Box(x0, cy - half, x1, cy + half)
            fr = kdb.Region(fill)
            # only the two shapes of the pair may be near the new piece
            near = reg.interacting(fr.sized(s_min_d + int(round(0.02 / dbu))))
            if near.count() != 2:
                continue
            if not keep_off.is_empty() and not keep_off.interacting(fr).is_empty():
                continue
            # the grown shape must break only the space rule: no width or notch marker near the new piece
            new = (reg + fr).merged()
            near_box = kdb.Region(fill.enlarged(int(round(0.4 / dbu)), int(round(0.4 / dbu))))
            w_d = int(round(MIN_WIDTH[name] / dbu))
            def marks(r):
                return (r.width_check(w_d).polygons().interacting(near_box).count(),
                        r.notch_check(s_min_d).polygons().interacting(near_box).count())
            if any(a > b for a, b in zip(marks(new), marks(reg))):
                continue
            cands.append((gap, fill.center().x, fill.center().y, fill))
        if cands:
            gap, _, _, fill = min(cands, key=lambda c: (c[0], c[1], c[2]))
            _add(ly, top, name, fill)
            c = fill.center()
            return Plant("drc", f"{name} space cut from {_um(ly, gap):g} to {_um(ly, cut_d):g} um "
                                f"(rule {s_min:g} um) at ({_um(ly, c.x):g}, {_um(ly, c.y):g}) um",
                         rule, (_um(ly, c.x), _um(ly, c.y)))
    raise NoPlace("no two shapes on GatPoly or Metal1-3 face each other with room for a spacing cut")


def lengthen_gate(ly, top, dl_um: float = GATE_LONGER_UM) -> Plant:
    """The widest transistor's gate (GatPoly over Activ) grows by dl_um in its length direction, over exactly its
    width, on the side with room (no contact or other poly within reach): L becomes L + dl_um."""
    dbu = ly.dbu
    poly, act = _region(ly, top, "GatPoly"), _region(ly, top, "Activ")
    cont = _region(ly, top, "Cont")
    gates = (poly & act).merged()
    dl = int(round(dl_um / dbu))
    found = []
    for g in gates.each():
        if not g.is_box():
            continue
        b = g.bbox()
        # the poly line runs across the Activ: it extends beyond the gate box in the width direction
        ext_x = not (poly & kdb.Region(kdb.Box(b.left - 5, b.bottom + 1, b.left, b.top - 1))).is_empty()
        w, l = (b.width(), b.height()) if ext_x else (b.height(), b.width())
        for side in (+1, -1):
            if ext_x:   # gate horizontal: L along y
                piece = kdb.Box(b.left, b.top, b.right, b.top + dl) if side > 0 else \
                    kdb.Box(b.left, b.bottom - dl, b.right, b.bottom)
            else:
                piece = kdb.Box(b.right, b.bottom, b.right + dl, b.top) if side > 0 else \
                    kdb.Box(b.left - dl, b.bottom, b.left, b.top)
            pr = kdb.Region(piece)
            halo = pr.sized(int(round(0.03 / dbu)))
            if not (cont & halo).is_empty():
                continue
            # no other poly near (the piece touches only its own gate line)
            if (poly.interacting(halo)).count() != 1:
                continue
            if (act & pr).area() != piece.area():   # stays over the channel's own Activ
                continue
            found.append((-w, b.left, b.bottom, side, piece, w, l))
            break
    if not found:
        raise NoPlace("no rectangular gate with room to lengthen")
    _, _, _, _, piece, w, l = min(found, key=lambda f: f[:4])
    _add(ly, top, "GatPoly", piece)
    c = piece.center()
    return Plant("mis_size", f"gate W {_um(ly, w):g} um: L {_um(ly, l):g} -> {_um(ly, l + dl):g} um "
                             f"at ({_um(ly, c.x):g}, {_um(ly, c.y):g}) um", "property errors",
                 (_um(ly, c.x), _um(ly, c.y)))


class Nets:
    """Electrical nets of a flat cell traced by KLayout (diffusion, poly, contacts, metals, vias, MIM plate),
    named by the pin texts on each metal's text datatype."""

    def __init__(self, ly, top):
        self.ly, self.top = ly, top
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
        self.layers = {}
        for name in ("Activ", "GatPoly", "Cont") + tuple(lu.METALS) + ("Via1", "Via2", "Via3", "Via4", "TopVia1",
                                                                     "Vmim", "MIM"):
            li = ly.find_layer(*lu.LAYERS[name])
            self.layers[name] = self.l2n.make_layer(li, name) if li is not None else self.l2n.make_layer(name)
        diff = self.layers["Activ"] - self.layers["GatPoly"]
        self.l2n.register(diff, "diff")
        c = self.l2n.connect
        for n in ("GatPoly", "Cont") + tuple(lu.METALS) + ("Via1", "Via2", "Via3", "Via4", "TopVia1", "Vmim"):
            c(self.layers[n])
        c(diff)
        c(diff, self.layers["Cont"])
        c(self.layers["GatPoly"], self.layers["Cont"])
        c(self.layers["Cont"], self.layers["Metal1"])
        for lo, via, hi in STACK:
            c(self.layers[lo], self.layers[via])
            c(self.layers[via], self.layers[hi])
        c(self.layers["Vmim"], self.layers["TopMetal1"])   # the MIM top plate's via (cap_cmim PLUS side)
        self.labels = {}
        for m in lu.METALS:
            tl = ly.find_layer(*lu.LAYERS[m + ".text"])
            if tl is None:
                continue
            t = self.l2n.make_text_layer(tl, m + "_text")
            c(self.layers[m], t)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def net_at(self, layer: str, x: int, y: int):
        """The net of `layer` at dbu point (x, y): (cluster id, name or '')."""
        n = self.l2n.probe_net(self.layers[layer], kdb.Point(x, y))
        if n is None:
            return None
        return n.cluster_id, n.name or ""


def short_nets(ly, top, ports: tuple = ()) -> Plant:
    """Join two different nets: a via where a shape of one net on metal N lies over a shape of another net on
    metal N+1, or a bridge across the gap between two nets running side by side on one metal. Two ports are
    preferred (in the order of `ports`, the schematic's); the change is the smallest available."""
    dbu = ly.dbu
    nets = Nets(ly, top)
    pref = {p: i for i, p in enumerate(ports)}
    cands = []

    def score(na, nb):
        a, b = na[1], nb[1]
        both = a in pref and b in pref
        return (0 if both else 1 if (a in pref or b in pref) else 2, min(pref.get(a, 99), pref.get(b, 99)),
                max(pref.get(a, 99), pref.get(b, 99)))

    via_d = int(round(lu.R.via / dbu)) + 1   # 0.19 um -> 2 x 95 nm
    for lo, via, hi in STACK:
        rl, rh = _region(ly, top, lo), _region(ly, top, hi)
        if rl.is_empty() or rh.is_empty():
            continue
        rv = _region(ly, top, via)
        room = (rl & rh) - rv.sized(int(round(lu.R.via_s / dbu)))
        room = room.sized(-(via_d // 2 + int(round(0.01 / dbu))))
        for p in room.each():
            b = p.bbox()
            pt = b.center() if p.inside(b.center()) else p.point_hull(0)
            pt = kdb.Point(_g(pt.x), _g(pt.y))
            if not p.inside(pt):
                continue
            na, nb = nets.net_at(lo, pt.x, pt.y), nets.net_at(hi, pt.x, pt.y)
            if na is None or nb is None or na[0] == nb[0] and na[1] == nb[1]:
                continue
            if na[1] and na[1] == nb[1]:
                continue
            box = kdb.Box(pt.x - via_d // 2, pt.y - via_d // 2, pt.x + via_d // 2, pt.y + via_d // 2)
            cands.append((score(na, nb), 0, pt.x, pt.y, (via, box),
                          f"{via} joining {na[1] or 'internal net'} ({lo}) and {nb[1] or 'internal net'} ({hi})",
                          (na[1], nb[1])))
    for m in lu.METALS:
        reg = _region(ly, top, m)
        if reg.count() < 2:
            continue
        for g, a, b in _facing_pairs(reg, int(round(0.60 / dbu))):
            horiz = _edge_dir(a) == "h"
            run = g.width() if horiz else g.height()
            w_min = int(round(0.20 / dbu))
            if run < w_min:
                continue
            if horiz:
                cx = _g((g.left + g.right) // 2)
                br = kdb.Box(cx - w_min // 2, g.bottom, cx + w_min // 2, g.top)
                pa, pb = kdb.Point(cx, a.p1.y + (1 if a.p1.y < b.p1.y else -1) * -2), \
                    kdb.Point(cx, b.p1.y + (1 if b.p1.y < a.p1.y else -1) * -2)
            else:
                cy = _g((g.bottom + g.top) // 2)
                br = kdb.Box(g.left, cy - w_min // 2, g.right, cy + w_min // 2)
                pa, pb = kdb.Point(a.p1.x + (1 if a.p1.x < b.p1.x else -1) * -2, cy), \
                    kdb.Point(b.p1.x + (1 if b.p1.x < a.p1.x else -1) * -2, cy)
            if reg.interacting(kdb.Region(br)).count() != 2:
                continue
            na, nb = nets.net_at(m, pa.x, pa.y), nets.net_at(m, pb.x, pb.y)
            if na is None or nb is None or na[0] == nb[0] or (na[1] and na[1] == nb[1]):
                continue
            cands.append((score(na, nb), 1, br.center().x, br.center().y, (m, br),
                          f"{m} bridge joining {na[1] or 'internal net'} and {nb[1] or 'internal net'}",
                          (na[1], nb[1])))
    if not cands:
        raise NoPlace("no two different nets cross or run side by side on the metals")
    best = min(cands, key=lambda c: c[:4])
    (layer, box), what, pair = best[4], best[5], best[6]
    _add(ly, top, layer, box)
    c = box.center()
    both_ports = all(n in pref for n in pair)
    return Plant("short", f"{what} at ({_um(ly, c.x):g}, {_um(ly, c.y):g}) um",
                 "pin matching" if both_ports else "net mismatch", (_um(ly, c.x), _um(ly, c.y)), pair)


def antenna_probe(plate_um: tuple = (5.0, 3.0)) -> tuple:
    """(layout, top) of one NMOS (W 0.30 / L 0.13 um) whose gate goes through a poly contact to a Metal1 plate of
    plate_um with no diode on the net: a Metal1/gate area ratio of 15 / 0.039 = 385, over the kit's 200 (Ant.b).
    Drawn to the logic rules otherwise; it shows that the antenna deck runs and can fail."""
    s = lu.Shapes()
    R = lu.R
    w, l = 0.30, R.gat_l
    s.rect("Activ", 0, 0, w, 0.9)                     # the device, W along x, channel along y
    yg = 0.45
    s.rect("GatPoly", -R.gat_endcap, yg - l / 2, w + R.gat_endcap, yg + l / 2)
    xc = w + R.cnt_gat_act_s + R.cnt / 2 + 0.01        # poly contact clear of the Activ (Cnt.e)
    s.rect("GatPoly", w + R.gat_endcap - 0.01, yg - l / 2, xc + R.cnt_land / 2, yg + l / 2)
    s.add("GatPoly", lu.cbox(xc, yg, R.cnt_land))
    s.add("Cont", lu.cbox(xc, yg, R.cnt))
    pw, ph = plate_um
    s.rect("Metal1", xc - R.cnt / 2 - 0.05, yg - ph / 2, xc - R.cnt / 2 - 0.05 + pw, yg + ph / 2)
    ly = lu.new_layout()
    top = ly.create_cell("antenna_probe")
    s.insert(ly, top)
    return ly, top


# edge_cut: (layer, space rule, wide-metal space, rule name, min width) in the order tried
EDGE_RULES = (("Metal1", 0.18, 0.22, "M1.b", 0.16), ("Metal2", 0.21, 0.24, "M2.b", 0.20),
              ("Metal3", 0.21, 0.24, "M3.b", 0.20))
EDGE_CUT_UM = 0.04        # edge_cut leaves (space rule - this) to the neighbour's shape
EDGE_REACH_UM = 2.5       # ... growing a shape by at most this much (the context halo)
EDGE_RUN_UM = 0.30        # ... over at most this much of its edge


def _outward(poly: kdb.Polygon, e: kdb.Edge) -> tuple[int, int] | None:
    """The unit normal (dx, dy) pointing out of poly across axis-parallel edge e (None for a slanted edge)."""
    if e.dx() != 0 and e.dy() != 0:
        return None
    m = kdb.Point((e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2)
    for n in ((0, 1), (0, -1)) if e.dy() == 0 else ((1, 0), (-1, 0)):
        if not poly.inside(kdb.Point(m.x + 2 * n[0], m.y + 2 * n[1])):
            return n
    return None


def edge_cut(ly, top, nbrs: list, layers=None, insert: bool = False) -> Plant:
    """Grow one shape of the cell toward a neighbour as placed: nbrs = [(layout, cell, trans into the cell's
    frame, kind, name)], kind "same" (another instance of this cell: it carries the grown piece too), "self" (a
    drawing that holds this very copy of the cell -- its parent, the tile's wrapper, the tile's shapes: that copy
    is no neighbour, the rest of it is) or "other". The piece ends (space - EDGE_CUT_UM) from the neighbour's
    nearest shape, keeps the wide-metal space from every other shape of the cell and adds no width or notch
    marker: the lone cell stays clean, the placement breaks the layer's space rule. A same-cell neighbour is
    tried first (the shape then faces its own mirrored image, the issue-21 case), then any other neighbour.
    With insert the piece is drawn into `top`; the Plant carries it in .shapes either way."""
    dbu = ly.dbu
    d = lambda v: int(round(v / dbu))   # noqa: E731
    same = [n for n in nbrs if n[3] == "same"]
    rest_nbrs = [n for n in nbrs if n[3] != "same"]
    for group, aim in ((same, "same"), (rest_nbrs, "other")):
        if not group:
            continue
        for name, s_min, s_wide, rule, w_min in EDGE_RULES:
            if layers and name not in layers:
                continue
            own = _region(ly, top, name)
            if own.is_empty():
                continue
            static, same_ts = kdb.Region(), []
            for nly, ncell, t, kind, _ in nbrs:        # everything around: what the piece must not touch
                r = _region(nly, ncell, name).transformed(t)
                if kind == "same":
                    same_ts.append(t)
                elif kind == "self":
                    static += (r - own)
                else:
                    static += r
            static.merge()

            def images(o):
                out = kdb.Region()
                for t in same_ts:
                    out += o.transformed(t)
                return out.merged()

            def around(o):
                return (static + images(o)).merged()

            # what the piece grows toward: the cell's own images (same) or the other neighbours' shapes
            target = images(own) if aim == "same" else static
            if target.is_empty():
                continue
            gap = d(s_min - EDGE_CUT_UM)
            cands = []
            for poly in own.each():
                for e in poly.each_edge():
                    n = _outward(poly, e)
                    if n is None or e.length() < d(w_min):
                        continue
                    run = min(e.length(), d(EDGE_RUN_UM))
                    if n[1] == 0:   # vertical edge: grow along x
                        c = _g((e.p1.y + e.p2.y) // 2)
                        a0, a1 = c - _g(run // 2), c + _g(run // 2)
                        x = e.p1.x
                        strip = kdb.Box(x, a0, x + n[0] * d(EDGE_REACH_UM + s_min), a1)
                    else:
                        c = _g((e.p1.x + e.p2.x) // 2)
                        a0, a1 = c - _g(run // 2), c + _g(run // 2)
                        y = e.p1.y
                        strip = kdb.Box(a0, y, a1, y + n[1] * d(EDGE_REACH_UM + s_min))
                    if a1 - a0 < d(w_min):
                        continue
                    hits = around(own) & kdb.Region(strip)
                    if hits.is_empty():
                        continue
                    hb = hits.bbox()
                    if n[1] == 0:
                        dist = (hb.left - x) if n[0] > 0 else (x - hb.right)
                    else:
                        dist = (hb.bottom - y) if n[1] > 0 else (y - hb.top)
                    if dist < d(s_min):
                        continue
                    for k in ((2, 1) if aim == "same" else (1,)):   # 2: the piece meets its own image halfway
                        grow = _g((dist - gap) // k)
                        if grow <= 0:
                            continue
                        if n[1] == 0:
                            piece = kdb.Box(min(x, x + n[0] * grow), a0, max(x, x + n[0] * grow), a1)
                        else:
                            piece = kdb.Box(a0, min(y, y + n[1] * grow), a1, max(y, y + n[1] * grow))
                        pr = kdb.Region(piece)
                        new = (own + pr).merged()
                        # the lone cell: nothing else of the layer within the wide-metal space of the piece
                        rest = own - kdb.Region(poly)
                        if not rest.interacting(pr.sized(d(s_wide) + d(0.01))).is_empty():
                            continue
                        near = kdb.Region(piece.enlarged(d(0.4), d(0.4)))

                        def marks(r):
                            return (r.width_check(d(w_min)).polygons().interacting(near).count(),
                                    r.notch_check(d(s_min)).polygons().interacting(near).count(),
                                    r.space_check(d(s_wide)).polygons().interacting(near).count())
                        if any(a > b for a, b in zip(marks(new), marks(own))):
                            continue
                        nb = around(new)
                        if not nb.interacting(pr).is_empty():
                            continue          # touching a neighbour: a short, not a space error
                        tg = images(new) if aim == "same" else static
                        sep = new.separation_check(tg, d(s_min)).polygons().interacting(pr)
                        if sep.is_empty():
                            continue
                        cands.append((grow, piece.center().x, piece.center().y, piece))
                        break
            if cands:
                grow, _, _, piece = min(cands, key=lambda c: c[:3])
                if insert:
                    _add(ly, top, name, piece)
                c = piece.center()
                who = ("the next instance of the cell" if aim == "same" else
                       "its neighbours (" + ", ".join(sorted({n[4] for n in group})) + ")")
                return Plant("drc", f"{name} grown {_um(ly, grow):g} um at ({_um(ly, c.x):g}, {_um(ly, c.y):g}) um "
                                    f"to {s_min - EDGE_CUT_UM:g} um from {who} as placed (rule {s_min:g} um)",
                             rule, (_um(ly, c.x), _um(ly, c.y)), shapes=((name, piece),))
    raise NoPlace("no Metal1-3 shape faces a placed neighbour with room to grow")
