"""python -m ipmarg.signoff drc|lvs|pex --cell NAME [--out build]: one verdict line on stdout, exit 1 on a failed
check, 2 on bad input or a tool error. `python -m ipmarg.signoff fault NAME` plants a bitcell layout fault
(wl_vddc_short, poly_space, pd_width), `fault drc|mis_size|short --cell NAME` a fault of any cell, and exits 0
only if its check catches it with the expected signature. `python -m ipmarg.signoff faults [--cell a,b|all]`
plants every cell's DRC, mis-size and short faults (one DRC run for all, netgen for each) and prints the table;
exit 0 only if every fault is caught with its signature. `python -m ipmarg.signoff png
--cell NAME` draws docs/NAME_layout.png (the cell and, with DRC_TILE, its mirrored tile)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from ..errors import IpmargError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.signoff", description=__doc__)
    ap.add_argument("step", choices=("drc", "lvs", "pex", "fault", "faults", "png"))
    ap.add_argument("fault", nargs="?", help="fault: wl_vddc_short, poly_space, pd_width (bitcell), or a kind: "
                                             "drc, mis_size, short (with --cell)")
    ap.add_argument("--cell", default=None, help="a cell of ipmarg.cells.REGISTRY (default bit6t; faults: all)")
    ap.add_argument("--out", default="build", help="build folder (default build/)")
    ap.add_argument("--no-benches", action="store_true", help="pex: extraction only, no post-layout commands")
    args = ap.parse_args(argv)
    if args.step == "faults":
        return _faults(args)
    args.cell = args.cell or "bit6t"
    if args.step in ("drc", "lvs", "pex") and args.cell.startswith("sram"):   # a whole block (ipmarg/tile)
        from ..tile.signoff import main as block_main
        return block_main(args.step, args.cell, Path(args.out))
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
            from .faults import FAULTS, KINDS, run, run_one
            if args.fault in KINDS:
                ok, verdict = run_one(args.cell, args.fault, Path(args.out))
            elif args.fault in FAULTS:
                ok, verdict = run(args.fault, Path(args.out))
            else:
                raise IpmargError(f"unknown fault '{args.fault}': choose from {', '.join(FAULTS + KINDS)}")
        else:
            from .pex import pex_cell
            ok, verdict = pex_cell(args.cell, Path(args.out), run_benches=not args.no_benches)
    except IpmargError as exc:
        print(f"{args.step.upper()} {args.cell}: ERROR  {exc}")
        return exc.exit_code
    print(verdict, flush=True)
    return 0 if ok else 1


def _faults(args) -> int:
    from . import faults
    try:
        names = faults.signed_off_cells() if args.cell in (None, "all") else args.cell.split(",")
        batch = faults.drc_batch(names, Path(args.out), edge=True)
        outs = batch.outcomes + faults.lvs_batch(names, Path(args.out))
    except IpmargError as exc:
        print(f"FAULTS: ERROR  {exc}")
        return exc.exit_code
    outs.sort(key=lambda o: (names.index(o.cell), faults.REPORT_KINDS.index(o.kind)))
    print(faults.table(outs))
    bad = [f"{o.cell}/{o.kind}" for o in outs if not (o.caught and o.exact)]
    print(f"faults: {'PASS' if not bad else 'FAIL'}  {len(outs) - len(bad)}/{len(outs)} caught with their signature"
          + (f"; not: {', '.join(bad)}" if bad else "") + f" (DRC run {batch.result.seconds:.0f} s)", flush=True)
    return 0 if not bad else 1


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
