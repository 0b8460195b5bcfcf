"""The assist periphery's share of a rows x cols block, from the tiler's own floorplan (ipmarg/tile): the placed
parts' extents over the block's prBoundary.

Definition (spec row periphery_share, "Assist periphery, share of 16x16 tile"):
  assist periphery = the parts that exist only because of an assist (ipmarg/tile/figures.py ASSIST_PARTS):
      negbl      the negative-BL write drivers, counted whole with their boost capacitors (the data and
                 write-enable devices a plain write driver would need are not split off), and boost_timing
                 (drawn inside ctrl: its own prBoundary counts);
      sleep      the VDDc header with its retention clamp, and the bitline sleep clamps (bl_sleep);
      vddc_droop the VDDc droop circuit (one a column, above the array).
  base = the array, replica column, decoder with its word-line drivers, precharge, sense amplifiers, data latches,
      control, and the routing lanes: they count in the block, not in the numerator.
  share = assist periphery / block prBoundary area (decoder, control and routing included), in %: row
      periphery_area_share_pct (bench tile, both views: the extent is the same before and after extraction).
  periphery_area_all_share_pct = every placed part but the array / block area: information only.
The block is built with every assist (negbl, vddc_droop, sleep): the share the spec row judges.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import layout_util as lu
from .errors import IpmargError

ASSIST = ("write_driver", "boost_timing", "vddc_header", "bl_sleep", "vddc_droop")   # = tile.figures.ASSIST_PARTS
ARRAY_CELL = "bit6t"


@dataclass
class Share:
    rows: int
    cols: int
    array_um2: float
    cells: dict          # name -> (count, area of one um2, w, h)
    missing: list
    block_um2: float = 0.0   # the block's prBoundary (0: array + parts, the old estimate)
    block: str = ""

    @property
    def periphery_um2(self) -> float:
        return sum(n * a for n, a, _, _ in self.cells.values())

    @property
    def assist_um2(self) -> float:
        return sum(n * a for name, (n, a, _, _) in self.cells.items() if name in ASSIST)

    @property
    def tile_um2(self) -> float:
        return self.block_um2 or (self.array_um2 + self.periphery_um2)

    @property
    def share_pct(self) -> float:
        """Assist periphery / (array + all periphery): the spec row."""
        return 100.0 * self.assist_um2 / self.tile_um2

    @property
    def all_share_pct(self) -> float:
        """All drawn periphery / (array + all periphery): information."""
        return 100.0 * self.periphery_um2 / self.tile_um2

    def table(self) -> str:
        lines = [f"{'cell':16s} {'kind':6s} {'count':>5s} {'w x h (um)':>14s} {'one (um2)':>10s} {'total (um2)':>11s}"]
        for n, (k, a, w, h) in self.cells.items():
            kind = "assist" if n in ASSIST else "base"
            lines.append(f"{n:16s} {kind:6s} {k:5d} {f'{w:g} x {h:g}':>14s} {a:10.2f} {k * a:11.1f}")
        lines.append(f"{'assist periphery':23s} {'':5s} {'':14s} {'':10s} {self.assist_um2:11.1f}")
        lines.append(f"{'all periphery':23s} {'':5s} {'':14s} {'':10s} {self.periphery_um2:11.1f}")
        lines.append(f"{'array':23s} {self.rows * self.cols:5d} {'':14s} "
                     f"{self.array_um2 / (self.rows * self.cols):10.2f} {self.array_um2:11.1f}")
        lines.append(f"{'tile':23s} {'':5s} {'':14s} {'':10s} {self.tile_um2:11.1f}")
        lines.append(f"assist periphery share of the {self.rows}x{self.cols} tile: {self.share_pct:.1f} % "
                     f"(all periphery: {self.all_share_pct:.1f} %)"
                     + (f" (not yet drawn: {', '.join(self.missing)})" if self.missing else ""))
        return "\n".join(lines)


def periphery_share(rows: int = 16, cols: int = 16) -> Share:
    """The placed parts of a rows x cols block with every assist (ipmarg/tile) and the block's prBoundary."""
    from .tile import config, figures, tiler
    if rows < 1 or cols < 1:
        raise IpmargError(f"tile {rows}x{cols}: rows and cols must be >= 1")
    blk = tiler.build(config.make(rows, cols, "negbl,vddc_droop,sleep"))
    cells = {}
    for key, p in blk.parts.items():
        if key == "array":
            continue
        w, h = p.leaf.w, p.leaf.h
        cells[key] = (int(p.n), w * h, w, h)
    bt = figures.boost_in_ctrl(blk)
    if bt is not None:
        w, h = bt
        n, a, cw, ch = cells["ctrl"]
        cells["ctrl"] = (n, a - w * h, cw, ch)          # ctrl less the boost timing it holds
        cells["boost_timing"] = (1, w * h, w, h)
    x0, y0, x1, y1 = blk.boundary
    missing = [n for n in blk.notes if "not drawn" in n or "missing" in n]
    return Share(rows, cols, figures.part_area(blk.parts["array"]), cells, missing,
                 block_um2=(x1 - x0) * (y1 - y0), block=f"{blk.cfg.name} {x1 - x0:g} x {y1 - y0:g} um")


def rows_for(share: Share) -> list[dict]:
    """Result rows: each cell's drawn area (periph_area_um2, detail = cell), the assist share (spec row) and the
    all-periphery share (information)."""
    base = dict(corner="all", temp_c=math.nan, vdd_v=math.nan, view="post", bench="tile",
                assist="none", bias_v=0.0)
    out = [dict(base, figure="periph_area_um2", value=round(a, 4), unit="um2",
                detail=f"{n}: {w:g} x {h:g} um prBoundary, {k} in the {share.rows}x{share.cols} block")
           for n, (k, a, w, h) in share.cells.items()]
    note = f"; not yet drawn: {', '.join(share.missing)}" if share.missing else ""
    tile = (f"{share.tile_um2:.0f} um2 block {share.block} prBoundary (decoder, control, routing included)"
            if share.block_um2 else f"{share.tile_um2:.0f} um2 {share.rows}x{share.cols} tile (array + all periphery)")
    detail = (f"{share.assist_um2:.0f} um2 assist periphery ({', '.join(n for n in ASSIST if n in share.cells)}) / "
              f"{tile}, from the tile's own extents{note}")
    detail_all = f"{share.periphery_um2:.0f} um2 all periphery / {tile} (information){note}"
    # one row per view: the drawn extent is the same before and after extraction, and `ipmarg check` (pre) and
    # `ipmarg check --post-layout` each select their own view
    for view in ("pre", "post"):
        out.append(dict(base, view=view, figure="periphery_area_share_pct", value=round(share.share_pct, 3), unit="%",
                        detail=detail))
        out.append(dict(base, view=view, figure="periphery_area_all_share_pct", value=round(share.all_share_pct, 3),
                        unit="%", detail=detail_all))
    return out


def save(out: Path, rows: int = 16, cols: int = 16) -> tuple[Share, Path]:
    from . import results
    sh = periphery_share(rows, cols)
    folder = results.save(Path(out), "periph_area", rows_for(sh), meta=dict(tile=f"{rows}x{cols}", table=sh.table()))
    return sh, folder
