"""ipmarg cell CELL.yaml --corners --temp --vdd: characterize the bitcell."""
from __future__ import annotations

import time
from pathlib import Path

from .. import characterize, plots, results, spice
from ..cells import bit6t
from ..config import parse_list
from .. import pdk


def run(args) -> int:
    from ..config import load_yaml
    if str(load_yaml(args.cell_yaml).get("cell", "")) == "bit8t":   # the 8T comparison cell (issue 14)
        from ..next import char8t
        return char8t.run(args)
    params = bit6t.load(args.cell_yaml)
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    vdds = [pdk.check_vdd(v) for v in parse_list(args.vdd, float, "supply list")]
    pdk.pdk_root()
    spice.ngspice_binary()  # fail before any output if the simulator is missing
    cell = None
    command = "cell"
    if args.post_layout:
        from ..signoff import pex
        cell = pex.probe_view(params, Path(args.out))
        command = "cell_post"
    spice.progress(params.describe())
    t0 = time.monotonic()
    from ..mc import cluster
    with cluster.Runner(args.jobs, getattr(args, "scheduler", None)) as runner:
        spice.progress(f"workers: {runner.kind}")
        rows, curves = characterize.characterize(params, corners, temps, vdds, cell=cell, keep_curves=not args.no_plots,
                                                 runner=runner)
    folder = results.save(Path(args.out), command, rows, meta=dict(
        cell_yaml=str(args.cell_yaml), corners=corners, temps=temps, vdds=vdds,
        view="post" if args.post_layout else "pre", cell=params.describe(), seconds=round(time.monotonic() - t0, 1)))
    if curves:
        plots.cell_plots(curves, folder / "plots")
    spice.progress(f"wrote {len(rows)} rows to {folder}/results.csv in {time.monotonic() - t0:.1f} s")
    return 0
