"""ipmarg periph --cell wl_driver|precharge|write_driver|...|all: the periphery leaf cells' benches.

Each cell's bench (ipmarg/periph_benches.py) runs one ngspice process per corner (every temperature and supply
inside), in parallel; rows go to <out>/periph_<cell>/results.csv (pre-layout) or <out>/periph_<cell>_post/
(--post-layout: the extracted netlists of the cells from `make pex CELL=<name>`'s flow).
"""
from __future__ import annotations

import time
from pathlib import Path

from .. import pdk, periph_benches, results, spice
from ..config import parse_list
from ..errors import IpmargError
from ..periph.column import BenchContext, CellNetlist, schematic_views


def post_views(cell_names, out: Path):
    """Views with every periphery cell (and the bitcell probe view) taken from its extracted layout."""
    from ..signoff import pex
    views = schematic_views(cell_names)
    views.view = "post"
    for n in cell_names:
        name, text = pex.extracted_subckt(n, out)
        views.cells[n] = CellNetlist(name, text, "post")
    try:
        from ..cells import bit6t
        probe = pex.probe_view(bit6t.default_params(), out)
        views.bitcell = CellNetlist(probe.name, probe.netlist, "post")
    except IpmargError as exc:  # the bitcell's own post-layout view is the bitcell issue's; say which is used
        spice.progress(f"bitcell: schematic probe view in the post-layout column ({exc})")
    return views


def run(args) -> int:
    names = list(periph_benches.BENCHES) if args.cell == "all" else parse_list(args.cell, str, "cell list")
    benches = {n: periph_benches.get(n) for n in names}
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    vdds = [pdk.check_vdd(v) for v in parse_list(args.vdd, float, "supply list")]
    pdk.pdk_root()
    out = Path(args.out)
    status = 0
    for n, fn in benches.items():
        needs = periph_benches.NEEDS.get(n, (n,))
        views = post_views(needs, out) if args.post_layout else schematic_views(needs)
        ctx = BenchContext(corners, temps, vdds, views, out, workers=args.jobs,
                           keep_dir=Path(args.keep) if args.keep else None)
        t0 = time.monotonic()
        spice.progress(f"periph {n} ({views.view}-layout): {len(corners)} corners x {len(temps)} temperatures x "
                       f"{len(vdds)} supplies")
        rows = fn(ctx)
        command = f"periph_{n}" + ("_post" if args.post_layout else "")
        folder = results.save(out, command, rows, meta=dict(
            cell=n, view=views.view, corners=corners, temps=temps, vdds=vdds,
            seconds=round(time.monotonic() - t0, 1)))
        spice.progress(f"periph {n}: wrote {len(rows)} rows to {folder}/results.csv in {time.monotonic() - t0:.1f} s")
    return status
