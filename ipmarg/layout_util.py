"""Shared klayout.db drawing helpers for every ipmarg leaf cell and tile.

Coordinates are in um (floats) everywhere in this module; they are snapped to the kit's 5 nm grid when a shape is
inserted. What is here:

  LAYERS / layer(ly, name)      GDS layer/datatype of the SG13G2 drawing, pin and text layers (TOOLFLOW.md,
                                $PDK_ROOT/.../klayout/tech/drc/rule_decks/layers_def.drc)
  R                             the logic design rules a leaf cell is drawn to (um, um2), kit rule names in comments
  Shapes                        a per-layer bag of rectangles/polygons; .reflected() (point symmetry, used by the
                                bitcell), .insert(cell) merges each layer and writes it
  contact_pad / via_pad         a Cont / Via1 / Via2 with the metal landing sized for enclosure, end cap and area
  pin(...)                      a pin shape on the metal's pin datatype plus its text on the text datatype
  boundary(...)                 prBoundary 189/0: the cell's pitch box (area, abutment)
  tile(...)                     mirrored tiling: columns mirrored in X, rows mirrored in Y (shared edges)
  write_gds / render_png        output to build/ (GDS) and docs/ (PNG)

Never draw SRAM (25/0): it switches off rules; ipmarg cells are drawn under logic rules. Never draw nSD or
Substrate over a device: the kit's LVS then does not see the transistor.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import klayout.db as kdb

DBU_UM = 0.001
GRID_UM = 0.005

# name: (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "Activ.pin": (1, 2),
    "GatPoly": (5, 0), "GatPoly.pin": (5, 2),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "NWell.pin": (31, 2),
    "MIM": (36, 0),
    "PWell": (46, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}


@dataclass(frozen=True)
class Rules:
    """Logic rules (um; areas um2) from the kit's DRC deck; names as in the deck."""

    act_w: float = 0.15          # Act.a
    act_s: float = 0.21          # Act.b
    act_sd_ext: float = 0.23     # Act.c  Activ extension beyond a gate (source/drain)
    act_area: float = 0.122      # Act.d
    gat_l: float = 0.13          # Gat.a
    gat_s: float = 0.18          # Gat.b
    gat_endcap: float = 0.18     # Gat.c  (extra deck)
    gat_act_s: float = 0.07      # Gat.d  poly space to Activ
    gat_area: float = 0.09       # Gat.e
    cnt: float = 0.16            # Cnt.a
    cnt_s: float = 0.18          # Cnt.b
    cnt_act_enc: float = 0.07    # Cnt.c
    cnt_gat_enc: float = 0.07    # Cnt.d
    cnt_gat_act_s: float = 0.14  # Cnt.e  contact on poly to Activ
    cnt_act_gate_s: float = 0.11 # Cnt.f  contact on Activ to gate
    cnt_psd_s: float = 0.09      # Cnt.g1/g2 pSD edge to a contact on Activ
    m1_w: float = 0.16           # M1.a
    m1_s: float = 0.18           # M1.b
    m1_endcap: float = 0.05      # M1.c1
    m1_area: float = 0.09        # M1.d
    mx_w: float = 0.20           # M2.a .. M5.a
    mx_s: float = 0.21           # M2.b ..
    mx_area: float = 0.144       # M2.d ..
    via: float = 0.19            # V1.a, V2.a ..
    via_s: float = 0.22          # V1.b ..
    via_enc_below: float = 0.01  # V1.c (Metal1); Metal2..4 below Via2..4: 0.005
    via_enc_above: float = 0.005 # M2.c ..
    via_endcap: float = 0.05     # V1.c1, M2.c1 ..
    nw_enc_pact: float = 0.31    # NW.c
    nw_s_nact: float = 0.31      # NW.d
    nw_enc_ntie: float = 0.24    # NW.e
    nw_s_ptie: float = 0.24      # NW.f
    nw_w: float = 0.62           # NW.a
    psd_w: float = 0.31          # pSD.a
    psd_area: float = 0.25       # pSD.k
    psd_enc_pact_nw: float = 0.18  # pSD.c
    psd_enc_pact_pw: float = 0.03  # pSD.c1
    psd_s_nact_pw: float = 0.18  # pSD.d
    psd_s_nact_nw: float = 0.03  # pSD.d1
    psd_enc_pgate: float = 0.30  # pSD.i
    psd_s_ngate: float = 0.30    # pSD.j

    @property
    def cnt_land(self) -> float:
        """Activ or GatPoly width that lands one contact: 0.16 + 2 x 0.07 = 0.30."""
        return self.cnt + 2 * self.cnt_act_enc

    def cnt_to_gate(self, device_w: float) -> float:
        """Contact-centre-free distance from a gate to the contact on its source/drain. A device narrower than the
        contact landing needs a wider Activ ('dog bone') at the contact; that step must keep Gat.d from the gate,
        so the contact moves out to 0.07 + 0.07 = 0.14 instead of Cnt.f 0.11."""
        if device_w + 1e-9 >= self.cnt_land:
            return self.cnt_act_gate_s
        return max(self.cnt_act_gate_s, self.gat_act_s + self.cnt_act_enc)


R = Rules()


def layer(ly: kdb.Layout, name: str) -> int:
    """Layer index of `name` (see LAYERS) in layout ly, created on first use."""
    if name not in LAYERS:
        raise KeyError(f"unknown layer {name}")
    l, d = LAYERS[name]
    return ly.layer(l, d)


def snap(v: float) -> float:
    return round(round(v / GRID_UM) * GRID_UM, 6)


def _dbu(v: float) -> int:
    return int(round(snap(v) / DBU_UM))


def box(x0: float, y0: float, x1: float, y1: float) -> kdb.Box:
    """A Box in database units from um corners (any order), on the 5 nm grid."""
    return kdb.Box(_dbu(min(x0, x1)), _dbu(min(y0, y1)), _dbu(max(x0, x1)), _dbu(max(y0, y1)))


def cbox(cx: float, cy: float, w: float, h: float | None = None) -> kdb.Box:
    """A Box of w x h um centred on (cx, cy)."""
    h = w if h is None else h
    return box(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)


@dataclass
class Shapes:
    """Shapes per layer name (Regions in dbu) plus texts, built up and then inserted into a cell merged."""

    regions: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)  # (layer name, text, x_um, y_um)

    def add(self, name: str, shape) -> "Shapes":
        """Add a kdb.Box / Polygon / Region on layer `name`."""
        reg = self.regions.setdefault(name, kdb.Region())
        reg.insert(shape)
        return self

    def rect(self, name: str, x0: float, y0: float, x1: float, y1: float) -> "Shapes":
        return self.add(name, box(x0, y0, x1, y1))

    def poly(self, name: str, pts_um: Iterable[tuple[float, float]]) -> "Shapes":
        return self.add(name, kdb.Polygon([kdb.Point(_dbu(x), _dbu(y)) for x, y in pts_um]))

    def text(self, name: str, text: str, x: float, y: float) -> "Shapes":
        self.texts.append((name, text, x, y))
        return self

    def merge(self, other: "Shapes") -> "Shapes":
        for name, reg in other.regions.items():
            self.regions.setdefault(name, kdb.Region()).insert(reg)
        self.texts.extend(other.texts)
        return self

    def transformed(self, t: kdb.Trans, text_map: dict | None = None) -> "Shapes":
        """A copy under transformation t (dbu); texts renamed through text_map (e.g. BL -> BLB)."""
        out = Shapes()
        for name, reg in self.regions.items():
            out.regions[name] = reg.transformed(t)
        for name, text, x, y in self.texts:
            p = t * kdb.Point(_dbu(x), _dbu(y))
            out.texts.append((name, (text_map or {}).get(text, text), p.x * DBU_UM, p.y * DBU_UM))
        return out

    def reflected(self, cx: float, cy: float, text_map: dict | None = None) -> "Shapes":
        """Point reflection through (cx, cy): the 180-degree rotation a point-symmetric cell is built from."""
        t = kdb.Trans(kdb.Trans.R180, _dbu(2 * cx), _dbu(2 * cy))
        return self.transformed(t, text_map)

    def insert(self, ly: kdb.Layout, cell: kdb.Cell) -> None:
        for name, reg in self.regions.items():
            cell.shapes(layer(ly, name)).insert(reg.merged())
        for name, text, x, y in self.texts:
            cell.shapes(layer(ly, name)).insert(kdb.Text(text, kdb.Trans(_dbu(x), _dbu(y))))


def _encl_box(cx: float, cy: float, cut: float, side: float, endcap: float, along_x: bool,
              min_area: float, min_w: float) -> tuple[float, float]:
    """Landing (w, h) around a square cut: `side` enclosure on two sides, `endcap` on the other two, grown along
    the end-cap direction until the area rule holds."""
    w_across = max(cut + 2 * side, min_w)
    w_along = cut + 2 * endcap
    if w_across * w_along < min_area:
        w_along = snap(min_area / w_across + GRID_UM)
    return (w_along, w_across) if along_x else (w_across, w_along)


def contact_pad(s: Shapes, cx: float, cy: float, on: str = "Activ", m1_along_x: bool = True,
                land: bool = True, m1: bool = True, m1_area: bool = True) -> None:
    """One Cont at (cx, cy) with its Metal1 landing (end caps along x or y; grown to the area rule unless
    m1_area=False, for a landing that is part of a wire) and, when land=True, the Activ or GatPoly landing of
    0.30 x 0.30 (the caller draws it when it is part of a larger shape)."""
    s.add("Cont", cbox(cx, cy, R.cnt))
    if land:
        s.add(on, cbox(cx, cy, R.cnt_land))
    if m1:
        w, h = _encl_box(cx, cy, R.cnt, 0.0, R.m1_endcap, m1_along_x, R.m1_area if m1_area else 0.0, R.m1_w)
        s.add("Metal1", cbox(cx, cy, w, h))


def via_pad(s: Shapes, cx: float, cy: float, upper: str = "Metal2", below_along_x: bool = False,
            above_along_x: bool = False, pad_below: bool = True, pad_above: bool = True) -> None:
    """A via (Via1 for upper=Metal2, Via2 for Metal3, ...) with landings on both metals sized for enclosure,
    end cap and minimum area. pad_below/pad_above=False leaves that landing to a wire the caller draws."""
    via = VIA_BELOW[upper]
    lower = METALS[METALS.index(upper) - 1]
    s.add(via, cbox(cx, cy, R.via))
    if pad_below:
        is_m1 = lower == "Metal1"
        w, h = _encl_box(cx, cy, R.via, R.via_enc_below if is_m1 else R.via_enc_above, R.via_endcap,
                         below_along_x, R.m1_area if is_m1 else R.mx_area, R.m1_w if is_m1 else R.mx_w)
        s.add(lower, cbox(cx, cy, w, h))
    if pad_above:
        w, h = _encl_box(cx, cy, R.via, R.via_enc_above, R.via_endcap, above_along_x, R.mx_area, R.mx_w)
        s.add(upper, cbox(cx, cy, w, h))


def pin(s: Shapes, metal: str, name: str, x0: float, y0: float, x1: float, y1: float,
        draw_metal: bool = True) -> None:
    """A port: the pin shape on <metal>.pin and its name on <metal>.text at the pin's centre (Magic and KLayout
    take port names from these); the drawn metal too unless the caller has it already."""
    if draw_metal:
        s.rect(metal, x0, y0, x1, y1)
    s.rect(metal + ".pin", x0, y0, x1, y1)
    s.text(metal + ".text", name, (x0 + x1) / 2, (y0 + y1) / 2)


def boundary(s: Shapes, w: float, h: float) -> None:
    """prBoundary: the cell's pitch, from (0, 0) to (w, h); tiling abuts these boxes."""
    s.rect("prBoundary", 0, 0, w, h)


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = DBU_UM
    return ly


def cell_bbox_um(cell: kdb.Cell, ly: kdb.Layout) -> tuple[float, float, float, float]:
    """The prBoundary extent of a cell (um), or its full bounding box when it has none."""
    li = ly.find_layer(*LAYERS["prBoundary"])
    b = cell.bbox_per_layer(li) if li is not None else kdb.Box()
    if b.empty():
        b = cell.bbox()
    return b.left * DBU_UM, b.bottom * DBU_UM, b.right * DBU_UM, b.top * DBU_UM


def pitch_um(cell: kdb.Cell, ly: kdb.Layout) -> tuple[float, float]:
    x0, y0, x1, y1 = cell_bbox_um(cell, ly)
    return round(x1 - x0, 4), round(y1 - y0, 4)


def tile(ly: kdb.Layout, cell: kdb.Cell, rows: int, cols: int, name: str | None = None,
         pitch: tuple[float, float] | None = None, mirror_x: bool = True, mirror_y: bool = True) -> kdb.Cell:
    """A rows x cols array of `cell` on its prBoundary pitch. With mirror_x every odd column is mirrored about
    its vertical axis, with mirror_y every odd row about its horizontal axis, so neighbours share the edge
    shapes (contacts, wells, rails) drawn across the boundary. Returns the new top cell."""
    if rows < 1 or cols < 1:
        raise ValueError("tile needs rows, cols >= 1")
    w, h = pitch or pitch_um(cell, ly)
    x0, y0, _, _ = cell_bbox_um(cell, ly)
    top = ly.create_cell(name or f"{cell.name}_{rows}x{cols}")
    for r in range(rows):
        for c in range(cols):
            fx = mirror_x and c % 2 == 1
            fy = mirror_y and r % 2 == 1
            # place the cell's pitch box at column c, row r; mirrored copies are flipped inside that box
            if fx and fy:
                t = kdb.Trans(kdb.Trans.R180, _dbu((c + 1) * w + x0), _dbu((r + 1) * h + y0))
            elif fx:
                t = kdb.Trans(kdb.Trans.M90, _dbu((c + 1) * w + x0), _dbu(r * h - y0))
            elif fy:
                t = kdb.Trans(kdb.Trans.M0, _dbu(c * w - x0), _dbu((r + 1) * h + y0))
            else:
                t = kdb.Trans(_dbu(c * w - x0), _dbu(r * h - y0))
            top.insert(kdb.CellInstArray(cell.cell_index(), t))
    return top


def write_gds(ly: kdb.Layout, cell: kdb.Cell, path: Path) -> Path:
    """Write `cell` and its hierarchy to path (under build/, never committed)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(cell.cell_index())
    tmp = path.with_suffix(".tmp.gds")
    ly.write(str(tmp), opt)
    tmp.replace(path)
    return path


# Colours for the PNG render (drawing layers only; pins/texts are shown as labels)
_PNG_STYLE = [
    ("NWell", "#c8e6c9", 0.5, None), ("pSD", "#fff59d", 0.35, None), ("Activ", "#66bb6a", 0.8, None),
    ("GatPoly", "#e53935", 0.7, None), ("Cont", "#212121", 1.0, None), ("Metal1", "#1e88e5", 0.45, None),
    ("Via1", "#4a148c", 0.9, None), ("Metal2", "#ab47bc", 0.3, "//"), ("Via2", "#ff6f00", 0.9, None),
    ("Metal3", "#ffb300", 0.25, "\\\\"), ("prBoundary", "none", 1.0, None),
]


def render_png(ly: kdb.Layout, cell: kdb.Cell, path: Path, title: str = "", style=None,
               texts=("Metal1.text", "Metal2.text", "Metal3.text"), figsize=None) -> Path:
    """A matplotlib picture of the flattened layout (drawing layers, pin labels, prBoundary dashed).
    style: (layer, colour, alpha, hatch) rows, default the front-end layers; figsize: default (9, 4.2)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon as MplPolygon

    from . import atomic

    from matplotlib.patches import Patch

    fig, ax = plt.subplots(figsize=figsize or (9, 4.2))
    handles = []
    for name, colour, alpha, hatch in (style or _PNG_STYLE):
        li = ly.find_layer(*LAYERS[name])
        if li is None:
            continue
        reg = kdb.Region(cell.begin_shapes_rec(li)).merged()
        if not reg.is_empty() and name != "prBoundary":
            handles.append(Patch(fc=colour, ec=colour, alpha=alpha, hatch=hatch, label=name))
        for poly in reg.each():
            pts = [(p.x * DBU_UM, p.y * DBU_UM) for p in poly.to_simple_polygon().each_point()]
            if name == "prBoundary":
                ax.add_patch(MplPolygon(pts, closed=True, fill=False, ec="k", ls="--", lw=1.2))
            else:
                ax.add_patch(MplPolygon(pts, closed=True, fc=colour, ec=colour, alpha=alpha, hatch=hatch, lw=0.6))
    for tname in texts:
        li = ly.find_layer(*LAYERS[tname])
        if li is None:
            continue
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                p = it.trans() * sh.text.trans.disp
                ax.annotate(sh.text.string, (p.x * DBU_UM, p.y * DBU_UM), fontsize=7, ha="center",
                            va="center", weight="bold", bbox=dict(boxstyle="round,pad=0.1", fc="w", alpha=0.7))
            it.next()
    b = cell.bbox()
    ax.set_xlim(b.left * DBU_UM - 0.1, b.right * DBU_UM + 0.1)
    ax.set_ylim(b.bottom * DBU_UM - 0.1, b.top * DBU_UM + 0.1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    if title:
        ax.set_title(title, fontsize=9)
    ax.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    fig.tight_layout()
    atomic.save_figure(Path(path), fig)
    plt.close(fig)
    return Path(path)
