"""Placement and assembly of a logic cell from gates of the template (logic_gates.py): rows mirrored in y, taps,
rails, wells, power straps, routing (logic_route.py), ports, and the flat schematic netlist that is the cell's LVS
reference.

A BlockSpec lists rows of gate instances (left to right). Neighbouring gates whose touching diffusion slots are
both rail columns share that column (placed one slot pitch closer). Everything is drawn flat into one cell, so
the extracted netlist and the schematic are both flat lists of kit devices.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import layout_util as lu
from ..errors import IpmargError
from ..layout_util import R
from . import logic_gates as lg
from . import logic_route as lr

YM = 0.25            # margin between the outer rails' centres and the cell boundary (rail half + half M1.b)
TAP_W = 4 * lg.PITCH


@dataclass
class Inst:
    gate: str
    name: str
    conn: dict
    flip: bool = False          # slots mirrored in x (to share a rail column with the neighbour)
    x: float | None = None      # fixed x of the gate's left edge (multiple of the pitch); None = next free


@dataclass
class Port:
    net: str
    side: str                   # 'l', 'r', 'b', 't'; 'lr' = a Metal3 bar across the whole width (abuts)
    pos: float                  # coordinate along that edge (snapped to the nearest grid line)
    layer: int = -1             # router layer; default Metal3 on l/r, Metal2 on b/t
    exact: bool = False         # b/t: this column even if pins sit near the edge (only its own edge node must be free)


@dataclass
class ExtraPin:
    """An access point the builder draws itself (Metal1 under it), e.g. the input of a wl_driver beside the rows;
    via1=False: the builder's own Metal2 is there (no Via1 drawn)."""
    net: str
    x: float
    y: float
    via1: bool = True


@dataclass
class BlockSpec:
    name: str
    rows: list                               # list of lists of Inst or "tap"
    ports: list                              # list of Port; subckt order = ports order (+ VDD VSS)
    width: float | None = None               # None: the longest row
    rail_inset: float = 0.105                # rails stop this far from the x edges (0: they reach it, to abut)
    straps: bool = True                      # VSS/VDD Metal2 straps over the taps at the left end of the rows
    left_tap: bool = True
    extra_xs: tuple = ()
    extra_ys: tuple = ()
    extra_pins: list = field(default_factory=list)
    obstacles: list = field(default_factory=list)    # (router layer, box[, net])
    x_offset: float = 0.0                    # the rows start this far right of x = 0 (something else drawn left)
    y_offset: float = 0.0
    n_layers: int = 2
    power_pins: str = "b"                    # where the VDD/VSS strap pins sit ('b' or 't')
    height: float | None = None              # None: the rows and their margins
    rail_x1: float | None = None             # rails end here (None: width - rail_inset)
    strap_top: float | None = None           # power straps end here (None: the cell's top)
    strap_xs: dict | None = None             # {"VSS": x, "VDD": x}: power straps at these columns instead
    tap_xs: tuple = ()                       # taps centred at these x in every row (may straddle the edge)
    nwell_overhang: float = 0.0              # NWell drawn this far beyond the x edges (shared with a mirrored neighbour)
    top_channel: bool = False                # 0.5 um more at the top with a routing level: top ports leave via it
    tap_every: float = 0.0                   # a further tap when a row runs this far from its last one (LU.a)
    row_limits: dict = field(default_factory=dict)   # row -> x: that row (gates, rails, wells) ends there (a macro
                                                     # drawn by the caller sits beyond)


@dataclass
class Built:
    ly: kdb.Layout
    top: kdb.Cell
    devices: list
    ports: list
    width: float
    height: float
    shapes: lu.Shapes
    port_xy: dict                            # port -> (layer name, x, y) of its pin
    routed: dict


def _place_row(items, x_start, tap_every: float = 0.0):
    """Left edges of the row's gates (and taps) with shared rail columns; with tap_every, a further tap before any
    gate that would end more than that far from the last tap (LU.a: 20 um from P+ Activ to an NWell tie)."""
    out, x, prev, last_tap = [], x_start, None, None
    for it in items:
        if it != "tap" and tap_every and last_tap is not None and \
                x + lg.gate(it.gate).width - last_tap > tap_every:
            out.append(("tap", x, None))
            last_tap = x
            x += TAP_W
            prev = None
        if it == "tap":
            out.append(("tap", x, None))
            last_tap = x
            x += TAP_W
            prev = None
            continue
        g = lg.gate(it.gate)
        slots = g.reversed().slots if it.flip else g.slots
        if it.x is not None:
            x0 = it.x
        elif prev is not None and prev == lg.Diff("VSS", "VDD") == slots[0]:
            x0 = x - 2 * lg.PITCH
        else:
            x0 = x
        out.append((it, round(x0, 4), slots))
        x = x0 + g.width
        prev = slots[-1]
    return out, x


def build(spec: BlockSpec) -> Built:
    rows = spec.rows
    placed, widths = [], []
    x_start = spec.x_offset
    for items in rows:
        items = (["tap"] if spec.left_tap else []) + list(items)
        p, xe = _place_row(items, x_start, spec.tap_every)
        placed.append(p)
        widths.append(xe)
    width = spec.width or lu.snap(max(widths) + lg.PITCH)   # NW.c: the last P Activ 0.31 inside the NWell
    for r, xe in enumerate(widths):
        lim = spec.row_limits.get(r, width)
        if xe > lim + 1e-6:
            raise IpmargError(f"{spec.name}: row {r} needs {xe:.2f} um, it has {lim:.2f} um")
    height = round(spec.height or (2 * YM + len(rows) * lg.H + spec.y_offset + (0.5 if spec.top_channel else 0)), 4)
    if height < 2 * YM + len(rows) * lg.H + spec.y_offset - 1e-6:
        raise IpmargError(f"{spec.name}: {len(rows)} rows do not fit {height:g} um")
    s = lu.Shapes()
    access = []          # (inst name, group, gate-local net, block net, x, y)
    devices = []
    ys = set()
    for r, prow in enumerate(placed):
        base = spec.y_offset + YM + r * lg.H
        mir = r % 2 == 1
        t = kdb.Trans(kdb.Trans.M0, 0, lu._dbu(base + lg.H)) if mir else kdb.Trans(0, lu._dbu(base))
        rs = lu.Shapes()
        rw = spec.row_limits.get(r, width)
        x0r, x1r = spec.rail_inset, (spec.rail_x1 if spec.rail_x1 is not None else width - spec.rail_inset)
        x1r = min(x1r, rw)
        # a rail shared with a full-width neighbour row keeps the neighbour's length
        x1_bot = x1r if spec.row_limits.get(r - 1, width) == rw or r == 0 else max(x1r, min(
            spec.row_limits.get(r - 1, width), width - spec.rail_inset))
        x1_top = x1r if spec.row_limits.get(r + 1, width) == rw or r == len(rows) - 1 else max(x1r, min(
            spec.row_limits.get(r + 1, width), width - spec.rail_inset))
        # (in the row frame the bottom rail is y = 0 unless the row is mirrored)
        yb, yt = (lg.H, 0.0) if mir else (0.0, lg.H)
        rs.rect("Metal1", x0r, yb - lg.RAIL_HALF, x1_bot, yb + lg.RAIL_HALF)
        rs.rect("Metal1", x0r, yt - lg.RAIL_HALF, x1_top, yt + lg.RAIL_HALF)
        rs.rect("NWell", -spec.nwell_overhang, lg.NWELL_Y0, min(width + spec.nwell_overhang, rw), lg.H)
        psd = kdb.Region(lu.box(0, lg.PSD_Y0, width if rw >= width else rw - 0.2, lg.H))
        for it, x0, slots in prow:
            if it == "tap":
                lg.draw_tap(rs, x0)
                psd -= kdb.Region(lu.box(x0, lg.PSD_Y0, x0 + TAP_W, lg.H))
                continue
            g = lg.gate(it.gate)
            gg = g.reversed() if it.flip else g
            d = lg.draw(gg, rs, x0)
            for a in d.access:
                net = it.conn.get(a.net, a.net if a.net in lg.RAILS else f"{it.name}_{a.net}")
                grp = a.group if a.group >= 0 else f"pad{a.x:.3f}{a.y:.3f}"
                access.append((it.name, grp, a.net, net, a.x, a.y, mir, base))
            devices += lg.devices(gg, it.name, it.conn)
        for xt in spec.tap_xs:
            _edge_tap(rs, xt)
            psd -= kdb.Region(lu.box(xt - 0.18, lg.PSD_Y0, xt + 0.18, lg.H))
        rs.add("pSD", psd)
        for lvl in (0.0, lg.Y_N, lg.Y_LO, lg.Y_HI, lg.Y_P, lg.H):
            ys.add(round(base + (lg.H - lvl if mir else lvl), 4))
        s.merge(rs.transformed(t))
    _heal_psd_corners(s)
    # grid
    xs = [round(spec.x_offset + lg.PITCH * k, 4) for k in range(-int(spec.x_offset / lg.PITCH), int(width / lg.PITCH) + 1)
          if 0.205 <= spec.x_offset + lg.PITCH * k <= width - 0.205]
    xs = sorted(set(xs) | {round(x, 4) for x in spec.extra_xs})
    ys = sorted(ys | {round(y, 4) for y in spec.extra_ys})
    if spec.top_channel:
        ys.append(round(spec.y_offset + YM + len(rows) * lg.H + 0.5, 4))
    xi = {x: i for i, x in enumerate(xs)}
    yi = {y: j for j, y in enumerate(ys)}
    router = lr.Router(xs, ys, spec.n_layers)
    strap_x = {}
    if spec.strap_xs:
        strap_x = {k: round(v, 4) for k, v in spec.strap_xs.items()}
    elif spec.straps and spec.left_tap:
        strap_x = {"VSS": round(spec.x_offset + lg.PITCH, 4), "VDD": round(spec.x_offset + 3 * lg.PITCH, 4)}
    if strap_x:
        for net, x in strap_x.items():
            router.add_obstacle(0, (x - 0.10, 0, x + 0.10, spec.strap_top or height), net)
    for o in spec.obstacles:          # (layer, box) or (layer, box, net): a net's own shape blocks only the others
        router.add_obstacle(o[0], o[1], o[2] if len(o) > 2 else "#obs")
    # pins: one per (instance, group); a crossing strap offers two access points
    pins_by_net: dict = {}
    groups: dict = {}
    for inst, grp, lnet, net, x, y, mir, base in access:
        yy = round(base + (lg.H - y if mir else y), 4)
        groups.setdefault((inst, grp, net), []).append((x, yy))
    for (inst, grp, net), pts in groups.items():
        if net in lg.RAILS:
            continue
        nodes = [(xi[round(x, 4)], yi[round(y, 4)]) for x, y in pts]
        pins_by_net.setdefault(net, []).append(lr.Pin(nodes, 0, inst))
    for ep in spec.extra_pins:
        pins_by_net.setdefault(ep.net, []).append(lr.Pin([(xi[round(ep.x, 4)], yi[round(ep.y, 4)])], 0,
                                                         "extra" if ep.via1 else "extra_m2"))
    port_node = {}
    taken = {n for pins in pins_by_net.values() for p in pins for n in p.nodes}
    taken |= {(xi[x], j) for x in strap_x.values() if x in xi for j in range(len(ys))}
    bars = {}
    for p in spec.ports:
        layer = p.layer if p.layer >= 0 else (1 if p.side in ("l", "r", "lr") else 0)
        if p.side == "lr":
            j = min(range(len(ys)), key=lambda j: abs(ys[j] - p.pos))
            bars[p.net] = j
            pins_by_net.setdefault(p.net, []).insert(0, lr.Pin([(i, j) for i in range(len(xs))], 1, "bar"))
            continue
        if p.side in "lr":
            i = 0 if p.side == "l" else len(xs) - 1
            j = min(range(len(ys)), key=lambda j: abs(ys[j] - p.pos))
        else:
            # the nearest column whose first two nodes from the edge hold no pin: the port's wire must leave on Metal2
            j = 0 if p.side == "b" else len(ys) - 1
            near = [1, 2] if p.side == "b" else [len(ys) - 2, len(ys) - 3]
            cand = sorted(range(len(xs)), key=lambda i: abs(xs[i] - p.pos))
            if p.exact and (cand[0], j) not in taken and (cand[0], near[0]) not in taken:
                i = cand[0]
            else:
                i = next((i for i in cand if (i, j) not in taken and not any((i, k) in taken for k in near)), cand[0])
        taken.add((i, j))
        port_node[p.net] = (layer, i, j, p.side)
        pins_by_net.setdefault(p.net, []).insert(0, lr.Pin([(i, j)], layer, "port"))
    # a crossing strap's two access points: keep the one nearer the rest of the net
    for net, pins in pins_by_net.items():
        cy = sum(ys[p.nodes[0][1]] for p in pins) / len(pins)
        for p in pins:
            p.nodes.sort(key=lambda n: abs(ys[n[1]] - cy))
    nets = [lr.Net(n, p) for n, p in pins_by_net.items() if len(p) > 1]
    routed = router.route_all(nets)
    # draw the routes, Via1 at the used access points, ports
    names = [l[0] for l in lr.LAYERS]
    for net, res in routed.items():
        for l, x0, y0, x1, y1 in res.runs:
            _, d, w = lr.LAYERS[l]
            if d == "v":
                s.rect(names[l], x0 - w / 2, y0 - lr.END, x0 + w / 2, y1 + lr.END)
            else:
                s.rect(names[l], x0 - lr.END, y0 - w / 2, x1 + lr.END, y0 + w / 2)
        for v, x, y in res.vias:
            s.add(lr.VIA_NAMES[v], lu.cbox(x, y, lr.VIA))
            for l in (v, v + 1):
                _, d, w = lr.LAYERS[l]
                s.add(names[l], lu.cbox(x, y, w, 2 * lr.END) if d == "v" else lu.cbox(x, y, 2 * lr.END, w))
        for pin, (i, j) in res.used:
            if pin.layer == 0 and pin.name not in ("port", "extra_m2"):
                s.add("Via1", lu.cbox(xs[i], ys[j], lr.VIA))
                s.add("Metal2", lu.cbox(xs[i], ys[j], 0.20, 2 * lr.END))
    port_xy = {}
    for net, j in bars.items():
        w = lr.LAYERS[1][2]
        s.rect("Metal3", 0, ys[j] - w / 2, width, ys[j] + w / 2)
        for x0 in (0.0, width - 0.3):
            lu.pin(s, "Metal3", net, x0, ys[j] - w / 2, x0 + 0.3, ys[j] + w / 2, draw_metal=False)
        port_xy[net] = ("Metal3", 0.0, ys[j])
    for net, (layer, i, j, side) in port_node.items():
        name = names[layer]
        _, d, w = lr.LAYERS[layer]
        x, y = xs[i], ys[j]
        if side == "l":
            b = (0, y - w / 2, x + lr.END, y + w / 2)
        elif side == "r":
            b = (x - lr.END, y - w / 2, width, y + w / 2)
        elif side == "b":
            b = (x - w / 2, 0, x + w / 2, y + lr.END)
        else:
            b = (x - w / 2, y - lr.END, x + w / 2, height)
        lu.pin(s, name, net, *b)
        port_xy[net] = (name, round((b[0] + b[2]) / 2, 4), round((b[1] + b[3]) / 2, 4))
    # power straps: Metal2 over the left taps, Via1 on every rail of their net
    rail_ys = sorted({round(spec.y_offset + YM + r * lg.H, 4) for r in range(len(rows) + 1)})
    for net, x in strap_x.items():
        s.rect("Metal2", x - 0.10, 0.0, x + 0.10, spec.strap_top or height)
        for k, y in enumerate(rail_ys):
            if (k % 2 == 0) == (net == "VSS"):
                s.add("Via1", lu.cbox(x, y, lr.VIA))
                # the rail's landing drawn whole: a strap on the cell edge is shared with the mirrored neighbour
                s.add("Metal1", lu.cbox(x, y, 0.29, 2 * lg.RAIL_HALF))
        yb = 0.0 if spec.power_pins == "b" else height - 0.4
        lu.pin(s, "Metal2", net, x - 0.10, yb, x + 0.10, yb + 0.4, draw_metal=False)
        port_xy[net] = ("Metal2", x, yb + 0.2)
    lu.boundary(s, width, height)
    ly = lu.new_layout()
    top = ly.create_cell(spec.name)
    s.insert(ly, top)
    ports = [p.net for p in spec.ports] + ["VDD", "VSS"]
    return Built(ly, top, devices, ports, width, height, s, port_xy, routed)


def _heal_psd_corners(s: lu.Shapes) -> None:
    """Rows mirrored about a shared VDD rail each cut their P-band pSD out of their taps' width up to the rail; when
    the tap of one row ends where the other row's begins, the two rows' pSD meet at one corner on the rail line
    (pSD.a / pSD.b at a point). Each such point gets a pSD square of pSD.a in the quadrants left empty, so the two
    pieces join solidly: the squares lie in the taps' cut-outs at the rail, pSD.d1 and more from the taps' N+
    Activ (which stays below the P band's edge)."""
    reg = s.regions.get("pSD")
    if reg is None or reg.is_empty():
        return
    merged = reg.merged()
    seen: dict = {}
    for poly in merged.each():
        pts = list(poly.each_point_hull())
        for h in range(poly.holes()):
            pts += list(poly.each_point_hole(h))
        for pt in pts:
            seen[(pt.x, pt.y)] = seen.get((pt.x, pt.y), 0) + 1
    d = lu._dbu(R.psd_w)
    eps = 2
    for (x, y), n in seen.items():
        if n < 2:          # a vertex met twice: two pieces (or one piece's two arms) touching at a point
            continue
        for sx in (-1, 1):
            for sy in (-1, 1):
                probe = kdb.Region(kdb.Box(x + sx * eps - 1, y + sy * eps - 1, x + sx * eps + 1, y + sy * eps + 1))
                if (probe & merged).is_empty():
                    s.add("pSD", kdb.Box(min(x, x + sx * d), min(y, y + sy * d), max(x, x + sx * d),
                                         max(y, y + sy * d)))


def _edge_tap(s: lu.Shapes, xc: float) -> None:
    """A tap centred at xc, drawn whole (it may straddle the cell edge: mirrored neighbours draw the same one).
    The P+ tie's pSD is narrow (pSD.d to the neighbours' N Activ) and tall (pSD.k area)."""
    s.rect("Activ", xc - 0.15, lg.N_BAND[0], xc + 0.15, lg.N_BAND[1])
    s.rect("pSD", xc - 0.19, lg.N_BAND[0] - 0.13, xc + 0.19, lg.N_BAND[1] + 0.13)
    s.add("Cont", lu.cbox(xc, lg.N_CONT_Y[0], R.cnt))
    s.rect("Metal1", xc - 0.08, -lg.RAIL_HALF, xc + 0.08, lg.N_CONT_Y[0] + 0.13)
    s.rect("Activ", xc - 0.15, lg.P_BAND[0], xc + 0.15, lg.P_BAND[1])
    for yc in lg.P_CONT_Y:
        s.add("Cont", lu.cbox(xc, yc, R.cnt))
    s.rect("Metal1", xc - 0.08, lg.P_CONT_Y[0] - 0.13, xc + 0.08, lg.H + lg.RAIL_HALF)
    s.rect("NWell", xc - 0.40, lg.NWELL_Y0, xc + 0.40, lg.H)     # NW.e around the N+ tie, in a lone cell too


def subckt_text(b: Built, comment: str = "") -> str:
    lines = [lg.device_line(d) for d in b.devices]
    head = (f"* {comment}\n" if comment else "") + f".subckt {b.top.name} {' '.join(b.ports)}\n"
    return head + "\n".join(lines) + f"\n.ends {b.top.name}\n"


def copy_cell(b: Built, name: str | None = None):
    """A fresh (Layout, Cell) copy of a built cell (callers may add cells to the layout they get)."""
    ly = lu.new_layout()
    top = ly.create_cell(name or b.top.name)
    top.copy_tree(b.top)
    return ly, top


def schematic(name: str, insts: list, ports: list, comment: str = "") -> str:
    """The flat subckt of a list of gate instances (no layout): the same devices build() would list."""
    devs = []
    for it in insts:
        if it == "tap":
            continue
        devs += lg.devices(lg.gate(it.gate), it.name, it.conn)
    head = (f"* {comment}\n" if comment else "") + f".subckt {name} {' '.join(ports)}\n"
    return head + "\n".join(lg.device_line(d) for d in devs) + f"\n.ends {name}\n"


# ---------------------------------------------------------------- build cache
# Routing a cell takes seconds to tens of seconds; every process that needs a cell (sign-off, benches, the tiler)
# would route it again. The result is deterministic, so it is kept on disk, keyed by the parameters and the
# contents of every cell source and YAML (any change there builds afresh). IPMARG_NO_CELL_CACHE=1 turns it off.
CACHE_DIR = Path(__file__).resolve().parents[2] / "build" / "cache" / "logic_cells"
_KEEP = ("devices", "ports", "width", "height", "port_xy", "word_y0", "route_layers")


def _sources_digest() -> str:
    import hashlib
    root = Path(__file__).resolve().parents[2]
    h = hashlib.sha256()
    files = list((root / "ipmarg" / "cells").glob("*.py")) + list((root / "cells").glob("*.yaml"))
    for f in sorted(files + [root / "ipmarg" / "layout_util.py"]):
        h.update(f.name.encode())
        h.update(f.read_bytes())
    return h.hexdigest()


def cached(kind: str, params, builder) -> Built:
    import hashlib
    import os
    import pickle
    import tempfile
    if os.environ.get("IPMARG_NO_CELL_CACHE"):
        return builder()
    key = hashlib.sha256((kind + repr(params) + _sources_digest()).encode()).hexdigest()[:20]
    path = CACHE_DIR / f"{kind}_{key}.pkl"
    if path.is_file():
        try:
            data = pickle.loads(path.read_bytes())
            ly = lu.new_layout()
            with tempfile.TemporaryDirectory() as d:
                g = Path(d) / "c.gds"
                g.write_bytes(data["gds"])
                ly.read(str(g))
            top = ly.cell(data["top"])
            b = Built(ly, top, data["devices"], data["ports"], data["width"], data["height"], lu.Shapes(),
                      data["port_xy"], {})
            for k in ("word_y0", "route_layers"):
                if k in data:
                    setattr(b, k, data[k])
            return b
        except Exception:        # a stale or broken entry: build afresh
            pass
    b = builder()
    try:
        CACHE_DIR.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory() as d:
            g = write_gds_tmp(b, Path(d) / "c.gds")
            data = {k: getattr(b, k) for k in _KEEP if hasattr(b, k)}
            data.update(gds=g.read_bytes(), top=b.top.name)
        tmp = path.with_suffix(".tmp")
        tmp.write_bytes(pickle.dumps(data))
        tmp.replace(path)
    except OSError:
        pass
    return b


def write_gds_tmp(b: Built, path: Path) -> Path:
    return lu.write_gds(b.ly, b.top, path)
