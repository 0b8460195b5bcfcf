"""python -m ipmarg.tile.figures_cli: docs/tile_sram16x16.png (the layout) and docs/tile_floorplan.png (the labelled
floor plan) from a freshly built 16x16 block (`make tile-png`)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..signoff.flow import REPO


def main(argv=None) -> int:
    from . import config, figures, fill, tiler
    ap = argparse.ArgumentParser(prog="python -m ipmarg.tile.figures_cli", description=__doc__)
    ap.add_argument("--rows", default="16")
    ap.add_argument("--cols", default="16")
    ap.add_argument("--out", default=str(REPO / "docs"))
    args = ap.parse_args(argv)
    cfg = config.make(args.rows, args.cols)
    blk = tiler.build(cfg)
    fill.fill(blk)
    out = Path(args.out)
    figures.layout_png(blk, out / f"tile_{cfg.name}.png")
    figures.floorplan_png(blk, out / f"tile_{cfg.name}_floorplan.png")
    print(f"wrote {out / f'tile_{cfg.name}.png'} and {out / f'tile_{cfg.name}_floorplan.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
