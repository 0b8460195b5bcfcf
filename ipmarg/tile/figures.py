"""Figures of the built block, from its own extents: block area, bits/um2, the assist periphery's share (spec row
periphery_share), the parts' boxes, and the labelled floor plan.

Which parts count as assist periphery (they exist only because of an assist): the negative-BL write drivers
(counted whole, with their boost capacitors) and the boost timing (negbl); the VDDc header with its retention
clamp and the bitline sleep clamps (sleep); the VDDc droop circuit (vddc_droop). Everything else -- array, replica
column, word-line drivers and decoder, precharge, sense amplifiers, data latches, control -- is base.
The share is the assist parts' placed extents (their rows' prBoundary spans) over the block's prBoundary.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import layout_util as lu

ASSIST_PARTS = {"write_driver": "negbl", "boost_timing": "negbl", "vddc_header": "sleep", "bl_sleep": "sleep",
                "vddc_droop": "vddc_droop"}
PEERS = {
    "openram_sky130_16x16_um2": 27680.0,         # OpenRAM 16x16 sky130 macro, 181.5 x 152.5 um (issue 10)
    "kit_sram_64x64_um2_per_bit": 12.3,          # the kit's smallest SRAM macro, 784.5 x 64.4 um for 4096 bits
}


def part_area(p) -> float:
    x0, y0, x1, y1 = p.box()
    return (x1 - x0) * (y1 - y0)


def block_box(blk) -> tuple:
    return blk.boundary


def boost_in_ctrl(blk) -> tuple | None:
    """(w, h) of the boost timing cell when ctrl holds it (and the block has negbl), else None."""
    ct = blk.parts.get("ctrl")
    if ct is None or "boost_timing" in blk.parts or not blk.cfg.has("negbl") or not ct.leaf.has_pin("BOOST"):
        return None
    from ..cells import get
    mod = get("boost_timing")
    ly, top = mod.layout(mod.default_params())[:2]
    return lu.pitch_um(top, ly)


def summary(blk, model=None) -> dict:
    cfg = blk.cfg
    x0, y0, x1, y1 = block_box(blk)
    w, h = x1 - x0, y1 - y0
    area = w * h
    parts = {k: dict(box=[round(v, 3) for v in p.box()], cell=p.leaf.key, count=p.n,
                     area_um2=round(part_area(p), 2), assist=ASSIST_PARTS.get(k, ""))
             for k, p in blk.parts.items()}
    assist = sum(d["area_um2"] for d in parts.values() if d["assist"])
    bt = boost_in_ctrl(blk)
    if bt is not None:      # ctrl's boost timing is assist periphery (its own prBoundary)
        assist += bt[0] * bt[1]
        parts["ctrl"]["holds"] = dict(boost_timing=dict(w_um=bt[0], h_um=bt[1], assist="negbl"))
    bits = cfg.rows * cfg.cols
    return dict(block=cfg.name, rows=cfg.rows, cols=cfg.cols, assists=list(cfg.assists),
                width_um=round(w, 3), height_um=round(h, 3), area_um2=round(area, 1),
                bits_per_um2=round(bits / area, 5), um2_per_bit=round(area / bits, 3),
                assist_area_um2=round(assist, 1), periphery_share_pct=round(100 * assist / area, 2),
                array_um2=round(part_area(blk.parts["array"]), 1),
                peers=dict(PEERS, openram_ratio=round(PEERS["openram_sky130_16x16_um2"] / area, 2)
                           if (cfg.rows, cfg.cols) == (16, 16) else None),
                ports=list(blk.ports), parts=parts, notes=list(blk.notes),
                rc=None if model is None else dict(r_bl_ohm=model.r_bl, c_bl_f=model.c_bl, r_wl_ohm=model.r_wl,
                                                   c_wl_f=model.c_wl, source=model.source))


def rows(blk) -> list[dict]:
    s = summary(blk)
    base = dict(corner="all", temp_c=math.nan, vdd_v=math.nan, view="post", bench="tile", assist="none", bias_v=0.0)
    cfg = blk.cfg
    tile = f"{cfg.name} {s['width_um']:g} x {s['height_um']:g} um"
    which = ", ".join(f"{k} ({v})" for k, v in ASSIST_PARTS.items()
                      if k in blk.parts or (k == "boost_timing" and boost_in_ctrl(blk) is not None))
    out = [
        dict(base, figure="block_area_um2", value=s["area_um2"], unit="um2", detail=f"{tile} prBoundary"),
        dict(base, figure="bits_per_um2", value=s["bits_per_um2"], unit="1/um2",
             detail=f"{cfg.rows * cfg.cols} bits / {s['area_um2']:.0f} um2 ({s['um2_per_bit']:.2f} um2/bit)"),
        dict(base, figure="periphery_area_share_pct", value=s["periphery_share_pct"], unit="%",
             detail=f"{s['assist_area_um2']:.0f} um2 assist periphery ({which}) / {s['area_um2']:.0f} um2 block "
                    f"({tile}, decoder and control included), from the tile's own extents"),
    ]
    return out


COLOURS = {"array": "#90caf9", "replica": "#ce93d8", "wl_driver": "#a5d6a7", "row_decoder": "#a5d6a7",
           "precharge": "#fff59d", "bl_sleep": "#ffcc80", "write_driver": "#ef9a9a", "sense_amp": "#80cbc4",
           "data_io": "#b0bec5", "vddc_header": "#ffab91", "ctrl": "#bcaaa4", "vddc_droop": "#f48fb1",
           "boost_timing": "#e6ee9c"}


def floorplan_png(blk, path: Path, title: str = "") -> Path:
    """The floor plan: every part's placed extent, labelled, assist parts hatched, the block outline dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    from .. import atomic
    s = summary(blk)
    x0, y0, x1, y1 = block_box(blk)
    fig, ax = plt.subplots(figsize=(9, 9 * (y1 - y0) / (x1 - x0) + 1.2))
    ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, ls="--", lw=1.2, ec="k"))
    for k, p in blk.parts.items():
        a, b, c, d = p.box()
        assist = k in ASSIST_PARTS
        ax.add_patch(Rectangle((a, b), c - a, d - b, fc=COLOURS.get(k, "#e0e0e0"), ec="k", lw=0.6,
                               hatch="//" if assist else None, alpha=0.9))
        n = f" x{p.n}" if p.n > 1 else ""
        label = f"{k}{n}\n{(c - a):.1f} x {(d - b):.1f}"
        small = (c - a) < 8 or (d - b) < 3
        ax.text((a + c) / 2, (b + d) / 2, label, ha="center", va="center", fontsize=6 if small else 8,
                rotation=90 if (c - a) < (d - b) and small else 0)
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title or (f"{s['block']}: {s['width_um']:.1f} x {s['height_um']:.1f} um = {s['area_um2']:.0f} um2, "
                           f"{s['um2_per_bit']:.2f} um2/bit; assist periphery (hatched) {s['periphery_share_pct']:.1f} %"),
                 fontsize=9)
    fig.tight_layout()
    atomic.save_figure(Path(path), fig)
    plt.close(fig)
    return Path(path)


LAYOUT_STYLE = [
    ("NWell", "#c8e6c9", 0.5, None), ("pSD", "#fff59d", 0.3, None), ("Activ", "#66bb6a", 0.8, None),
    ("GatPoly", "#e53935", 0.7, None), ("Metal1", "#1e88e5", 0.35, None), ("Metal2", "#ab47bc", 0.3, None),
    ("Metal3", "#ffb300", 0.25, None), ("Metal4", "#00acc1", 0.25, None), ("Metal5", "#8d6e63", 0.2, None),
    ("MIM", "#f06292", 0.4, None), ("TopMetal1", "#616161", 0.15, None), ("prBoundary", "none", 1.0, None),
]


def layout_png(blk, path: Path, title: str = "") -> Path:
    """The block's drawn layout (fill left out, so the cells stay readable), pins labelled."""
    import klayout.db as kdb
    ly, top = blk.ly, blk.top
    view = ly.create_cell(top.name + "_png")
    view.copy_shapes(top)
    for inst in top.each_inst():
        if blk.fill_cell is None or inst.cell_index != blk.fill_cell.cell_index():
            view.insert(inst.cell_inst)
    s = summary(blk)
    x0, y0, x1, y1 = blk.boundary
    figsize = (14, 14 * (y1 - y0) / (x1 - x0) + 1.0)
    lu.render_png(ly, view, Path(path), title or f"{s['block']}: {s['width_um']:.1f} x {s['height_um']:.1f} um "
                  f"(fill not shown)", style=LAYOUT_STYLE, texts=("Metal4.text", "Metal5.text"), figsize=figsize)
    ly.delete_cell(view.cell_index())
    return Path(path)
