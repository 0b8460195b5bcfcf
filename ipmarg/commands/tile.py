"""ipmarg tile --rows R --cols C --assist negbl,vddc_droop,sleep: the block laid out whole by the project's own
klayout.db tiler, its netlists (schematic = LVS reference, and RC ladders), its figures and floor plan.

Valid: rows and cols powers of two from 4 to 32; assists any subset of negbl, vddc_droop, sleep (or none).
Everything goes to <out>/tile/<block>/ (ipmarg/tile/output.py); sign-off: make drc lvs pex CELL=sram<R>x<C>.
"""
from __future__ import annotations

from pathlib import Path


def run(args) -> int:
    from ..tile import config, output
    cfg = config.make(args.rows, args.cols, args.assist)
    dest, blk = output.write(cfg, Path(args.out))
    x0, y0, x1, y1 = blk.boundary
    w, h = x1 - x0, y1 - y0
    print(f"tile {cfg.name}: {w:.2f} x {h:.2f} um = {w * h:.0f} um2, {cfg.rows * cfg.cols / (w * h):.4f} bits/um2 "
          f"({w * h / (cfg.rows * cfg.cols):.2f} um2/bit); assists {','.join(cfg.assists) or 'none'}; wrote {dest}")
    for n in blk.notes:
        print(f"  not yet: {n}")
    return 0
