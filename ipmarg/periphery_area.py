"""The assist periphery's share of a rows x cols tile, from the drawn layouts' prBoundary extents (a first estimate;
the tile issue makes it final with the real floorplan).

Floorplan assumed for a 16x16 tile (FLOORPLAN below; counts scale with rows/cols):
  bitcell        rows x cols                     the array
  wl_driver      one per row                     left of the array, row pitch
  precharge      one per column                  above/below the array, column pitch
  write_driver   one per column (no column mux)  column pitch, its cap_cmim boost over its own devices
  sense_amp      one per column (no column mux)  column pitch
  replica_column one per tile                    the self-timed sense enable's column
  vddc_header    one per tile                    shared VDDc header with retention clamp
Cells not yet in ipmarg.cells.REGISTRY (or without a layout) are left out and listed as missing. No routing
channel, decoder or I/O is counted (they are not assist periphery and are not drawn yet).
share = periphery / (array + periphery), in %; the spec row periphery_share reads periphery_area_share_pct.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import layout_util as lu
from .errors import IpmargError

# cell -> (count as a function of rows, cols; the floorplan rule in words)
FLOORPLAN = {
    "wl_driver": (lambda r, c: r, "one per row"),
    "precharge": (lambda r, c: c, "one per column"),
    "write_driver": (lambda r, c: c, "one per column (no column mux)"),
    "sense_amp": (lambda r, c: c, "one per column (no column mux)"),
    "replica_column": (lambda r, c: 1, "one per tile"),
    "vddc_header": (lambda r, c: 1, "one per tile"),
}
ARRAY_CELL = "bit6t"


@dataclass
class Share:
    rows: int
    cols: int
    array_um2: float
    cells: dict          # name -> (count, area of one um2, w, h)
    missing: list

    @property
    def periphery_um2(self) -> float:
        return sum(n * a for n, a, _, _ in self.cells.values())

    @property
    def share_pct(self) -> float:
        return 100.0 * self.periphery_um2 / (self.array_um2 + self.periphery_um2)

    def table(self) -> str:
        lines = [f"{'cell':16s} {'count':>5s} {'w x h (um)':>14s} {'one (um2)':>10s} {'total (um2)':>11s}"]
        for n, (k, a, w, h) in self.cells.items():
            lines.append(f"{n:16s} {k:5d} {f'{w:g} x {h:g}':>14s} {a:10.2f} {k * a:11.1f}")
        lines.append(f"{'periphery':16s} {'':5s} {'':14s} {'':10s} {self.periphery_um2:11.1f}")
        lines.append(f"{'array':16s} {self.rows * self.cols:5d} {'':14s} {self.array_um2 / (self.rows * self.cols):10.2f} "
                     f"{self.array_um2:11.1f}")
        lines.append(f"share of the {self.rows}x{self.cols} tile: {self.share_pct:.1f} %"
                     + (f" (not yet drawn: {', '.join(self.missing)})" if self.missing else ""))
        return "\n".join(lines)


def _extent(name: str) -> tuple[float, float]:
    from .cells import get
    mod = get(name)
    if not hasattr(mod, "layout"):
        raise IpmargError(f"{name} has no layout yet")
    got = mod.layout(mod.default_params())
    ly, top = got[0], got[1]
    return lu.pitch_um(top, ly)


def periphery_share(rows: int = 16, cols: int = 16) -> Share:
    """Areas of every periphery cell in the floorplan and of the array, from the layouts."""
    from .cells import REGISTRY
    if rows < 1 or cols < 1:
        raise IpmargError(f"tile {rows}x{cols}: rows and cols must be >= 1")
    bw, bh = _extent(ARRAY_CELL)
    cells, missing = {}, []
    for name, (count, _) in FLOORPLAN.items():
        if name not in REGISTRY:
            missing.append(name)
            continue
        try:
            w, h = _extent(name)
        except (IpmargError, ImportError, AttributeError) as exc:
            missing.append(f"{name} ({exc})")
            continue
        cells[name] = (int(count(rows, cols)), w * h, w, h)
    return Share(rows, cols, rows * cols * bw * bh, cells, missing)


def rows_for(share: Share) -> list[dict]:
    """Result rows: each cell's drawn area (periph_area_um2, detail = cell) and the share."""
    base = dict(corner="all", temp_c=math.nan, vdd_v=math.nan, view="post", bench="periphery_area",
                assist="none", bias_v=0.0)
    out = [dict(base, figure="periph_area_um2", value=round(a, 4), unit="um2",
                detail=f"{n}: {w:g} x {h:g} um prBoundary, {k} per {share.rows}x{share.cols} tile ({FLOORPLAN[n][1]})")
           for n, (k, a, w, h) in share.cells.items()]
    note = f"; not yet drawn: {', '.join(share.missing)}" if share.missing else ""
    detail = (f"{share.periphery_um2:.0f} um2 periphery / {share.array_um2 + share.periphery_um2:.0f} um2 "
              f"{share.rows}x{share.cols} tile, from prBoundary extents (first estimate){note}")
    # one row per view: the drawn extent is the same before and after extraction, and `ipmarg check` (pre) and
    # `ipmarg check --post-layout` each select their own view
    for view in ("pre", "post"):
        out.append(dict(base, view=view, figure="periphery_area_share_pct", value=round(share.share_pct, 3), unit="%",
                        detail=detail))
    return out


def save(out: Path, rows: int = 16, cols: int = 16) -> tuple[Share, Path]:
    from . import results
    sh = periphery_share(rows, cols)
    folder = results.save(Path(out), "periph_area", rows_for(sh), meta=dict(tile=f"{rows}x{cols}", table=sh.table()))
    return sh, folder
