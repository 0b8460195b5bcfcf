"""KLayout DRC with the kit's full deck: the main rule tables, the extra deck (Gat.c, NW.c/d, pSD.i/j live only
there) and the antenna deck (`--antenna`: Ant.a-f, gate-area ratios of poly, contact, each metal and via), density
off (it only applies to a finished, filled tile). The kit's run_drc.py merges both into
<run_dir>/*_full.lyrdb; the verdict and the per-rule counts are read from that database."""
from __future__ import annotations

import collections
import os
import re
import sys
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import layout_util as lu, pdk
from ..errors import IpmargError
from . import flow

TILE_GAP_UM = 10.0  # the tile sits this far right of the lone cell in the combined check layout


@dataclass
class DrcResult:
    counts: dict                       # rule -> number of markers
    seconds: float
    lyrdb: Path
    regions: dict = field(default_factory=dict)  # rule -> Counter of region names ("cell", "tile")

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def table(self) -> str:
        rows = [f"  {rule:<14s} {n:>5d}  " + ", ".join(f"{k} {v}" for k, v in sorted(self.regions.get(rule, {}).items()))
                for rule, n in sorted(self.counts.items(), key=lambda kv: (-kv[1], kv[0]))]
        return "\n".join(rows)


def deck() -> Path:
    f = pdk.tech_dir() / "klayout" / "tech" / "drc" / "run_drc.py"
    if not f.is_file():
        raise IpmargError(f"PDK incomplete: {f} missing")
    return f


_XY = re.compile(r"(-?\d+(?:\.\d+)?),(-?\d+(?:\.\d+)?)")


def read_lyrdb(path: Path, split_x: float | None = None, bands: list | None = None) -> tuple[dict, dict]:
    """Per-rule marker counts from a KLayout report database; with split_x, also which side of x = split_x
    (the lone cell left, the tile right) each marker lies on; with bands [(name, x0, x1), ...] (um), which band
    (a cell placed side by side with others in one run) each marker's first point lies in ("?" outside all);
    a band (name, x0, x1, zones) with zones [(x0, y0, x1, y1), ...] counts only the markers inside a zone, the
    others go to "<name> (beyond its focus)"."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise IpmargError(f"DRC report {path} unreadable: {exc}") from None
    counts: collections.Counter = collections.Counter()
    regions: dict = collections.defaultdict(collections.Counter)
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        rule = (it.findtext("category") or "?").strip().strip("'")
        counts[rule] += 1
        if split_x is not None:
            text = " ".join(v.text or "" for v in it.iter("value"))
            m = _XY.search(text)
            where = "?" if not m else ("cell" if float(m.group(1)) < split_x else "tile")
            regions[rule][where] += 1
        elif bands:
            text = " ".join(v.text or "" for v in it.iter("value"))
            m = _XY.search(text)
            x, y = (float(m.group(1)), float(m.group(2))) if m else (None, None)
            where = "?"
            for n, x0, x1, *zones in bands:
                if x is not None and x0 <= x < x1:
                    z = zones[0] if zones else None
                    inside = not z or any(a <= x <= c and b <= y <= d for a, b, c, d in z)
                    where = n if inside else f"{n} (beyond its focus)"
                    break
            regions[rule][where] += 1
    return dict(counts), {k: dict(v) for k, v in regions.items()}


def rules_checked(path: Path) -> list[str]:
    """Every rule (category) the report database lists, violated or not: shows which decks ran."""
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as exc:
        raise IpmargError(f"DRC report {path} unreadable: {exc}") from None
    return sorted({(c.findtext("name") or "").strip().strip("'") for c in root.iter("category")} - {""})


def run_drc(gds: Path, top: str, run_dir: Path, split_x: float | None = None, jobs: int | None = None,
            bands: list | None = None) -> DrcResult:
    """The kit's full deck (main + extra + antenna rules, no density) on `top` in `gds`."""
    t = flow.Timer()
    jobs = jobs or max(1, min(4, len(os.sched_getaffinity(0)), int(os.environ.get("IPMARG_JOBS", "4"))))
    cmd = [sys.executable, deck(), f"--path={Path(gds).resolve()}", f"--topcell={top}",
           f"--run_dir={Path(run_dir).resolve()}", "--no_density", "--antenna", f"--mp={jobs}"]
    proc = flow.run_tool(cmd, run_dir, Path(run_dir) / "drc.log", what="KLayout DRC")
    dbs = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if not dbs:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
        raise IpmargError(f"KLayout DRC produced no report (exit {proc.returncode}): {' | '.join(tail)}")
    counts, regions = read_lyrdb(dbs[0], split_x, bands)
    if proc.returncode not in (0, 1):  # run_drc.py: 0 clean, 1 violations; anything else is a crash
        raise IpmargError(f"KLayout DRC failed (exit {proc.returncode}); log {Path(run_dir) / 'drc.log'}")
    if proc.returncode == 1 and not counts:
        raise IpmargError(f"KLayout DRC reported violations but the report {dbs[0]} lists none")
    return DrcResult(counts, t.s, dbs[0], regions)


def check_layout(ly: kdb.Layout, top: kdb.Cell, name: str, run_dir: Path,
                 tile: tuple[int, int] | None = None) -> DrcResult:
    """DRC of a cell and, with tile=(rows, cols), of its mirrored tile in the same run (one GDS, one top cell:
    the lone cell at the origin and the tile TILE_GAP_UM to its right)."""
    split = None
    check = top
    if tile:
        _, _, x1, _ = lu.cell_bbox_um(top, ly)
        arr = lu.tile(ly, top, tile[0], tile[1], name=f"{name}_{tile[0]}x{tile[1]}")
        check = ly.create_cell(f"{name}_drc")
        check.insert(kdb.CellInstArray(top.cell_index(), kdb.Trans()))
        split = top.dbbox().right + TILE_GAP_UM / 2
        dx = int(round((top.dbbox().right + TILE_GAP_UM - arr.dbbox().left) / ly.dbu))
        check.insert(kdb.CellInstArray(arr.cell_index(), kdb.Trans(dx, 0)))
    gds = flow.write_gds(ly, check, Path(run_dir) / f"{check.name}.gds")
    return run_drc(gds, check.name, run_dir, split_x=split)


def drc_cell(name: str, out: Path) -> tuple[DrcResult, str]:
    """`make drc CELL=name`: the cell alone, its mirrored tile (DRC_TILE) and, for a cell the block places, the
    cell among its real neighbours as the tiler places it (ipmarg.signoff.context), in one run of the kit's deck.
    Returns the result and its one-line verdict (per-part marker counts when it fails)."""
    from . import faults
    src = flow.CellSource.get(name)
    parts = faults.clean_parts(name)
    cly, ctop = parts[0][2], parts[0][1]
    ly, top, bands = faults.combined_layout(parts)
    d = flow.run_dir(out, name, "drc")
    gds = flow.write_gds(ly, top, d / f"{name}_drc.gds")
    res = run_drc(gds, top.name, d, bands=bands)
    w, h = flow.save_area(out, src, cly, ctop)
    scope = "; ".join([f"cell {w:g} x {h:g} um"] + [p[3] if len(p) > 3 else p[0] for p in parts[1:]])
    per_part = {b[0]: {r: reg[b[0]] for r, reg in res.regions.items() if reg.get(b[0])} for b in bands}
    bad = {k: v for k, v in per_part.items() if v}
    stray = {r: reg["?"] for r, reg in res.regions.items() if reg.get("?")}
    if stray:
        bad["?"] = stray
    counted: dict = {}
    for v in bad.values():
        for r, k in v.items():
            counted[r] = counted.get(r, 0) + k
    res = DrcResult(counted, res.seconds, res.lyrdb, res.regions)   # the markers that count (focus applied)
    if not bad:
        verdict = (f"DRC {name}: PASS  0 errors ({scope}; kit deck main + extra + antenna rules, no density) "
                   f"[{res.seconds:.0f} s]")
    else:
        n = sum(sum(v.values()) for v in bad.values())
        where = "; ".join(f"{b}: " + ", ".join(f"{r} {k}" for r, k in sorted(v.items())) for b, v in bad.items())
        verdict = f"DRC {name}: FAIL  {n} errors: {where} ({scope}) report {res.lyrdb}"
    return res, verdict
