"""What `ipmarg tile` writes, all under <out>/tile/<block>/ (built in a temporary folder and renamed into place, so a
failed run leaves the previous result, never half of a new one):

  <block>.gds            the finished block: hierarchical layout, pins, net labels, fill (ipmarg/tile/fill.py)
  <block>.spice          schematic netlist (the LVS reference), <block>_rc.spice the RC-ladder form
  <block>.json           size, area, parts and their boxes, ports, assists, what is not drawn yet
  floorplan.png          the labelled floor plan;  results.csv / run.json: the figures (ipmarg/tile/figures.py)
"""
from __future__ import annotations

import shutil
import tempfile
import time
from pathlib import Path

from .. import atomic, layout_util as lu, results
from .config import TileConfig


def block_dir(out: Path, cfg: TileConfig) -> Path:
    return Path(out) / "tile" / cfg.tag


def write(cfg: TileConfig, out: Path, fill: bool = True, figures: bool = True) -> tuple[Path, object]:
    """Build the block and write its files; returns (folder, Block)."""
    from . import fill as fillmod, figures as figmod, rc, tiler
    t0 = time.monotonic()
    blk = tiler.build(cfg)
    if fill:
        fillmod.fill(blk)
    dest = block_dir(out, cfg)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{cfg.tag}.", dir=dest.parent))
    try:
        lu.write_gds(blk.ly, blk.top, tmp / f"{cfg.name}.gds")
        atomic.write_text(tmp / f"{cfg.name}.spice", blk.netlist.text())
        model = rc.derive(cfg.rows, cfg.cols, Path(out) / "tile" / "bitcell_rc")
        atomic.write_text(tmp / f"{cfg.name}_rc.spice", blk.netlist.text(rc=model))
        summary = figmod.summary(blk, model)
        summary["seconds"] = round(time.monotonic() - t0, 1)
        atomic.write_json(tmp / f"{cfg.name}.json", summary)
        rows = figmod.rows(blk)
        results.save(tmp.parent, tmp.name, rows, meta=dict(block=cfg.name, assists=list(cfg.assists)))
        # results.save writes <parent>/<name>/: our tmp folder itself
        if figures:
            figmod.floorplan_png(blk, tmp / "floorplan.png")
        if dest.exists():
            old = dest.with_name(dest.name + ".old")
            if old.exists():
                shutil.rmtree(old)
            dest.rename(old)
            tmp.rename(dest)
            shutil.rmtree(old)
        else:
            tmp.rename(dest)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    return dest, blk
