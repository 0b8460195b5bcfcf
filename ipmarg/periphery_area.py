"""The assist periphery's share of a rows x cols tile, from the drawn layouts' prBoundary extents (a first estimate;
the tile issue makes it final with the real floorplan).

Definition (spec row periphery_share, "Assist periphery, share of 16x16 tile"):
  assist periphery = the circuits that exist only because of the assists: the negative-BL write drivers with their
      boost capacitors (counted whole, conservatively: boost cap, kick inverter and clamp dominate them; the data
      and write-enable devices a plain write driver would need are not split off) and the VDDc header with its
      retention clamp (and a WL-boost circuit, were one drawn).
  base periphery = what every SRAM has: WL drivers, precharge, sense amplifiers, the replica bitline and its
      self-timed sense enable. It counts in the tile, not in the numerator.
  share = assist periphery / (array + all drawn periphery), in %: row periphery_area_share_pct (the spec row).
  periphery_area_all_share_pct = all drawn periphery / (array + all drawn periphery): information only.

Floorplan assumed for a 16x16 tile (FLOORPLAN below; counts scale with rows/cols):
  bitcell        rows x cols                     the array
  wl_driver      one per row                     left of the array, row pitch                          base
  precharge      one per column                  above/below the array, column pitch                   base
  write_driver   one per column (no column mux)  column pitch, its cap_cmim boost over its own devices  assist
  sense_amp      one per column (no column mux)  column pitch                                          base
  replica_column one per tile                    the self-timed sense enable's column                  base
  vddc_header    one per tile                    shared VDDc header with retention clamp               assist
Cells not yet in ipmarg.cells.REGISTRY (or without a layout) are left out and listed as missing. No routing
channel, decoder or I/O is counted (they are not assist periphery and are not drawn yet; leaving them out of the
denominator makes the share pessimistic).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from . import layout_util as lu
from .errors import IpmargError

# cell -> (count as a function of rows, cols; the floorplan rule in words; assist periphery or base periphery)
FLOORPLAN = {
    "wl_driver": (lambda r, c: r, "one per row", False),
    "precharge": (lambda r, c: c, "one per column", False),
    "write_driver": (lambda r, c: c, "one per column (no column mux)", True),
    "sense_amp": (lambda r, c: c, "one per column (no column mux)", False),
    "replica_column": (lambda r, c: 1, "one per tile", False),
    "vddc_header": (lambda r, c: 1, "one per tile", True),
}
ASSIST = tuple(n for n, (_, _, assist) in FLOORPLAN.items() if assist)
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
    def assist_um2(self) -> float:
        return sum(n * a for name, (n, a, _, _) in self.cells.items() if name in ASSIST)

    @property
    def tile_um2(self) -> float:
        return self.array_um2 + self.periphery_um2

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
    for name, (count, _, _) in FLOORPLAN.items():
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
    """Result rows: each cell's drawn area (periph_area_um2, detail = cell), the assist share (spec row) and the
    all-periphery share (information)."""
    base = dict(corner="all", temp_c=math.nan, vdd_v=math.nan, view="post", bench="periphery_area",
                assist="none", bias_v=0.0)
    out = [dict(base, figure="periph_area_um2", value=round(a, 4), unit="um2",
                detail=f"{n}: {w:g} x {h:g} um prBoundary, {k} per {share.rows}x{share.cols} tile ({FLOORPLAN[n][1]})")
           for n, (k, a, w, h) in share.cells.items()]
    note = f"; not yet drawn: {', '.join(share.missing)}" if share.missing else ""
    tile = f"{share.tile_um2:.0f} um2 {share.rows}x{share.cols} tile (array + all periphery)"
    detail = (f"{share.assist_um2:.0f} um2 assist periphery ({', '.join(n for n in ASSIST if n in share.cells)}) / "
              f"{tile}, from prBoundary extents (first estimate){note}")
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
