"""python -m ipmarg.signoff drc|lvs|pex --cell NAME [--out build]: one verdict line on stdout, exit 1 on a failed
check, 2 on bad input or a tool error. `python -m ipmarg.signoff fault NAME` plants a bitcell layout fault
(wl_vddc_short, poly_space, pd_width) and exits 0 only if its check catches it. `python -m ipmarg.signoff png
--cell NAME` draws docs/NAME_layout.png (the cell and, with DRC_TILE, its mirrored tile)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..errors import IpmargError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.signoff", description=__doc__)
    ap.add_argument("step", choices=("drc", "lvs", "pex", "fault", "png"))
    ap.add_argument("fault", nargs="?", help="fault: wl_vddc_short, poly_space or pd_width")
    ap.add_argument("--cell", default="bit6t", help="a cell of ipmarg.cells.REGISTRY (default bit6t)")
    ap.add_argument("--out", default="build", help="build folder (default build/)")
    ap.add_argument("--no-benches", action="store_true", help="pex: extraction only, no post-layout commands")
    args = ap.parse_args(argv)
    try:
        if args.step == "drc":
            from .drc import drc_cell
            res, verdict = drc_cell(args.cell, Path(args.out))
            ok = res.clean
            if not ok:
                print(res.table(), file=sys.stderr)
        elif args.step == "lvs":
            from .lvs import lvs_cell
            res, verdict = lvs_cell(args.cell, Path(args.out))
            ok = res.clean
        elif args.step == "png":
            ok, verdict = _png(args.cell)
        elif args.step == "fault":
            from .faults import FAULTS, run
            if args.fault not in FAULTS:
                raise IpmargError(f"unknown fault '{args.fault}': choose from {', '.join(FAULTS)}")
            ok, verdict = run(args.fault, Path(args.out))
        else:
            from .pex import pex_cell
            ok, verdict = pex_cell(args.cell, Path(args.out), run_benches=not args.no_benches)
    except IpmargError as exc:
        print(f"{args.step.upper()} {args.cell}: ERROR  {exc}")
        return exc.exit_code
    print(verdict, flush=True)
    return 0 if ok else 1


def _png(name: str) -> tuple[bool, str]:
    from .. import layout_util as lu
    from . import flow
    src = flow.CellSource.get(name)
    ly, top = src.layout()
    w, h = lu.pitch_um(top, ly)
    path = flow.REPO / "docs" / f"{name}_layout.png"
    title = f"{name}: {w:g} x {h:g} um = {w * h:.3f} um2 (prBoundary dashed)"
    lu.render_png(ly, top, path, title)
    tile = getattr(src.mod, "DRC_TILE", None)
    if tile:
        arr = lu.tile(ly, top, *tile)
        lu.render_png(ly, arr, path.with_name(f"{name}_tile_{tile[0]}x{tile[1]}.png"),
                      f"{name}: {tile[0]}x{tile[1]} tile, columns mirrored in X, rows in Y")
    return True, f"PNG {name}: wrote {path.relative_to(flow.REPO)}"


if __name__ == "__main__":
    sys.exit(main())
