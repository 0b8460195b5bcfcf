"""LEF of the block, read off its layout (klayout.db), never typed: SIZE from prBoundary, each port's geometry from its
pin shapes (<metal>.pin under a <metal>.text label of the port's name), obstructions from every metal shape the
layout holds -- the circuit and the fill (drawing and filler datatypes) -- less a clearance around the pins. Gaps
between shapes too narrow for a wire of the layer (width + 2 x spacing of sg13g2_tech.lef) are closed, which keeps
the OBS short without hiding a track a router could use. `coverage()` checks the written LEF against the GDS.

Names: the layout's pin texts are A0, D0, Q0 ... (docs/block_interface.md); the LEF writes A[0], D[0], Q[0].
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..errors import IpmargError
from .render import render

# GDS layer/datatype of the routing metals: drawing, pin, text (layers_def.drc of the kit; LEF names of sg13g2_tech.lef)
METAL_LAYERS = {
    "Metal1": (8, 0, 2, 25),
    "Metal2": (10, 0, 2, 25),
    "Metal3": (30, 0, 2, 25),
    "Metal4": (50, 0, 2, 25),
    "Metal5": (67, 0, 2, 25),
    "TopMetal1": (126, 0, 2, 25),
    "TopMetal2": (134, 0, 2, 25),
}
FILLER_DATATYPE = 22   # <metal>.filler (the kit's fill datatype; the block's TopMetal fill uses it)
PR_BOUNDARY = (189, 0)
GRID_UM = 0.005
# spacing kept free of obstruction around a pin (the widest minimum spacing of the layer, sg13g2_tech.lef)
PIN_CLEARANCE_UM = {"Metal1": 0.22, "Metal2": 0.22, "Metal3": 0.22, "Metal4": 0.22, "Metal5": 0.22,
                    "TopMetal1": 1.64, "TopMetal2": 2.0}
# the narrowest gap that holds a wire of the layer: minimum width + 2 x minimum spacing (sg13g2_tech.lef: Metal1 WIDTH
# 0.16, Metal2-5 0.20 with spacing 0.18 / 0.21, TopMetal1 1.64 / 1.64, TopMetal2 2.0 / 2.0); narrower gaps are
# obstructed with their neighbours (nothing routable is lost, the OBS list shrinks by the fill's thousands of islands)
WIRE_GAP_UM = {"Metal1": 0.52, "Metal2": 0.62, "Metal3": 0.62, "Metal4": 0.62, "Metal5": 0.62,
               "TopMetal1": 4.92, "TopMetal2": 6.0}
MAX_OBS_POLYGONS = 4000  # a layer with more merged shapes than this is obstructed whole (its bounding box)


@dataclass
class Port:
    name: str            # SPICE / layout name (A0)
    direction: str       # INPUT OUTPUT INOUT
    use: str             # SIGNAL CLOCK POWER GROUND

    @property
    def lef_name(self) -> str:
        m = re.fullmatch(r"([ADQ])(\d+)", self.name)
        return f"{m.group(1)}[{m.group(2)}]" if m else self.name


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)    # lef name -> (Port, [(layer, [x0 y0 x1 y1] | polygon points)])
    obs: dict = field(default_factory=dict)     # layer -> list of shapes


def block_ports(rows: int, cols: int) -> list[Port]:
    """The block's ports in SPICE order (docs/block_interface.md)."""
    abits = rows.bit_length() - 1
    ports = [Port("CLK", "INPUT", "CLOCK"), Port("CS", "INPUT", "SIGNAL"), Port("WE", "INPUT", "SIGNAL"),
             Port("SLEEP", "INPUT", "SIGNAL"), Port("NBLEN", "INPUT", "SIGNAL")]
    ports += [Port(f"A{i}", "INPUT", "SIGNAL") for i in range(abits)]
    ports += [Port(f"D{i}", "INPUT", "SIGNAL") for i in range(cols)]
    ports += [Port(f"Q{i}", "OUTPUT", "SIGNAL") for i in range(cols)]
    ports += [Port("VDD", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND"), Port("VDDC", "INOUT", "POWER")]
    return ports


def _shape_list(region: kdb.Region, dbu: float, ox: int, oy: int) -> list:
    """RECT / POLYGON statements of a region. LEF polygons have no holes: a polygon with holes (a pin's keep-out
    inside an obstruction) is cut into hole-free trapezoids first, so that the hole stays open."""
    out = []
    holed = kdb.Region([p for p in region.each() if p.holes()])
    simple = kdb.Region([p for p in region.each() if not p.holes()])
    if not holed.is_empty():
        simple += holed.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    for poly in simple.each():
        poly = poly.moved(-ox, -oy)
        if poly.is_box():
            b = poly.bbox()
            out.append(("RECT", [b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu]))
        else:
            pts = [c for p in poly.each_point_hull() for c in (p.x * dbu, p.y * dbu)]
            out.append(("POLYGON", pts))
    return out


def from_layout(ly: kdb.Layout, top: kdb.Cell, ports: list[Port], name: str | None = None,
                allow_missing: bool = False) -> Macro:
    """Read the macro's abstract off the layout. A port without a pin shape under its label is an error unless
    allow_missing (then it is left without geometry, which the LEF check must catch)."""
    dbu = ly.dbu
    bl = ly.find_layer(*PR_BOUNDARY)
    if bl is None:
        raise IpmargError(f"{top.name}: no prBoundary (189/0): the LEF SIZE comes from it")
    bnd = kdb.Region(top.begin_shapes_rec(bl)).merged()
    if bnd.is_empty():
        raise IpmargError(f"{top.name}: prBoundary is empty")
    bb = bnd.bbox()
    if bnd.count() != 1 or not list(bnd.each())[0].is_box():
        raise IpmargError(f"{top.name}: prBoundary is not one rectangle")
    grid = round(GRID_UM / dbu)
    if bb.left % grid or bb.bottom % grid or bb.right % grid or bb.top % grid:
        raise IpmargError(f"{top.name}: prBoundary {bb} is off the {GRID_UM} um grid")
    macro = Macro(name or top.name, bb.width() * dbu, bb.height() * dbu)
    by_name = {p.name: p for p in ports}
    found: dict[str, list] = {p.name: [] for p in ports}
    pin_regions: dict[str, kdb.Region] = {}
    for metal, (ln, dt, pdt, tdt) in METAL_LAYERS.items():
        li_t = ly.find_layer(ln, tdt)
        li_p = ly.find_layer(ln, pdt)
        pins_here = kdb.Region(top.begin_shapes_rec(li_p)).merged() if li_p is not None else kdb.Region()
        pin_regions[metal] = kdb.Region()
        if li_t is None:
            continue
        labels: dict[str, list] = {}
        it = top.begin_shapes_rec(li_t)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                labels.setdefault(t.string, []).append(kdb.Point(t.x, t.y))
            it.next()
        for label, points in labels.items():
            if label not in by_name:
                continue
            probe = kdb.Region([kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1) for p in points])
            hit = pins_here.interacting(probe)
            if hit.is_empty():
                continue
            found[label].append((metal, _shape_list(hit, dbu, bb.left, bb.bottom)))
            pin_regions[metal] += hit
    missing = [n for n, g in found.items() if not g]
    if missing and not allow_missing:
        raise IpmargError(f"{top.name}: no pin shape under the label of {', '.join(missing[:8])}"
                          f"{' ...' if len(missing) > 8 else ''} (pin = <metal>.pin shape + <metal>.text label)")
    for p in ports:
        macro.pins[p.lef_name] = (p, found[p.name])
    for metal in METAL_LAYERS:
        drawn = metal_region(ly, top, metal) & kdb.Region(bb)
        if drawn.is_empty():
            continue
        clear = round(PIN_CLEARANCE_UM[metal] / dbu)
        keep_out = pin_regions[metal].sized(clear)
        half = round(WIRE_GAP_UM[metal] / 2 / dbu) - 1        # closes gaps narrower than WIRE_GAP_UM only
        closed = (drawn.sized(half).sized(-half) + drawn).merged() & kdb.Region(bb)
        obs = (closed - keep_out).merged()
        if obs.count() > MAX_OBS_POLYGONS:
            obs = (kdb.Region(obs.bbox()) - keep_out).merged()
        if not obs.is_empty():
            macro.obs[metal] = _shape_list(obs, dbu, bb.left, bb.bottom)
    return macro


def metal_region(ly: kdb.Layout, top: kdb.Cell, metal: str) -> kdb.Region:
    """Every shape on `metal` under `top` (all cells, the fill cell included), drawing and filler datatype, merged."""
    ln, dt = METAL_LAYERS[metal][:2]
    reg = kdb.Region()
    for d in (dt, FILLER_DATATYPE):
        li = ly.find_layer(ln, d)
        if li is not None:
            reg.insert(kdb.Region(top.begin_shapes_rec(li)))
    return reg.merged()


def read_lef_geometry(text: str) -> dict:
    """{layer: {"pin": [boxes/polygons], "obs": [...]}} in um, read from LEF text by a parser of its own (not the
    writer's data), for coverage(). RECT x0 y0 x1 y1 and POLYGON x y ... statements under LAYER, in PORT or OBS."""
    toks = " ".join(ln.split("#")[0] for ln in text.splitlines()).replace(";", " ; ").split()
    out: dict = {}
    section, layer, i = None, None, 0
    while i < len(toks):
        t = toks[i]
        if t == "PORT":
            section, layer = "pin", None
        elif t == "OBS":
            section, layer = "obs", None
        elif t == "END":
            section, layer = None, None
        elif t == "LAYER" and section:
            layer = toks[i + 1]
            i += 1
        elif t in ("RECT", "POLYGON") and section:
            j = toks.index(";", i)
            nums = [float(v) for v in toks[i + 1:j] if v != "MASK"]
            if layer is None:
                raise IpmargError(f"LEF: {t} outside a LAYER")
            out.setdefault(layer, {"pin": [], "obs": []})[section].append((t, nums))
            i = j
        i += 1
    return out


@dataclass
class Coverage:
    ok: bool
    by_layer: dict      # layer -> dict(metal_um2, uncovered_um2, pieces, allowed_um2)
    fails: list


def coverage(ly: kdb.Layout, top: kdb.Cell, lef_text_: str, pin_clearance: dict | None = None) -> Coverage:
    """Every metal shape of the layout (fill included) lies under a PIN or OBS shape of the LEF, but for the
    clearance ring kept free around each pin (PIN_CLEARANCE_UM, the LEF's stated rule). A piece of metal outside
    both is one a router would not see: a fail, named with its layer, area and place. And no OBS lies on a pin
    shape (the pin must stay reachable)."""
    dbu = ly.dbu
    bb = kdb.Region(top.begin_shapes_rec(ly.find_layer(*PR_BOUNDARY))).bbox()
    geo = read_lef_geometry(lef_text_)
    clear_um = pin_clearance or PIN_CLEARANCE_UM

    def reg(shapes) -> kdb.Region:
        r = kdb.Region()
        for kind, c in shapes:
            pts = [kdb.Point(round(c[i] / dbu) + bb.left, round(c[i + 1] / dbu) + bb.bottom)
                   for i in range(0, len(c), 2)]
            if kind == "RECT":
                r.insert(kdb.Box(pts[0], pts[1]))
            else:
                r.insert(kdb.Polygon(pts))
        return r.merged()

    by_layer, fails = {}, []
    for metal in METAL_LAYERS:
        m = metal_region(ly, top, metal)
        if m.is_empty():
            continue
        g = geo.get(metal, {"pin": [], "obs": []})
        pins, obs = reg(g["pin"]), reg(g["obs"])
        allowed = pins.sized(round(clear_um[metal] / dbu))
        left = (m - pins - obs).merged()
        beyond = (left - allowed).merged()
        on_pins = (obs & pins).merged()
        by_layer[metal] = dict(metal_um2=m.area() * dbu * dbu, uncovered_um2=left.area() * dbu * dbu,
                               pieces=beyond.count(), beyond_um2=beyond.area() * dbu * dbu,
                               obs_on_pins_um2=on_pins.area() * dbu * dbu)
        if not on_pins.is_empty():
            fails.append(f"{metal}: OBS covers {on_pins.area() * dbu * dbu:.3f} um2 of pin shapes (a router could "
                         f"not reach the pin)")
        if not beyond.is_empty():
            b = list(beyond.each())[0].bbox()
            fails.append(f"{metal}: {beyond.count()} piece(s), {beyond.area() * dbu * dbu:.3f} um2 of metal under no "
                         f"PIN or OBS shape beyond the {clear_um[metal]} um pin clearance (first at "
                         f"{(b.left - bb.left) * dbu:.3f},{(b.bottom - bb.bottom) * dbu:.3f} um in the macro)")
    return Coverage(not fails, by_layer, fails)


def lef_text(m: Macro) -> str:
    return render("lef_macro.lef.j2", m=m)


def from_gds(gds: Path, top_name: str, ports: list[Port], **kw) -> Macro:
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name)
    if top is None:
        raise IpmargError(f"{gds}: no cell {top_name}")
    return from_layout(ly, top, ports, **kw)
