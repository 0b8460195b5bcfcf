"""ipmarg periph --cell wl_driver|precharge|write_driver|...|all: the periphery leaf cells' benches.

Each cell's bench (ipmarg/periph_benches.py) runs one ngspice process per corner (every temperature and supply
inside), in parallel; rows go to <out>/periph_<cell>/results.csv (pre-layout) or <out>/periph_<cell>_post/
(--post-layout: the extracted netlists of the cells from `make pex CELL=<name>`'s flow).
"""
from __future__ import annotations

import time
from pathlib import Path

from .. import pdk, periph_benches, periphery_area, results, spice
from ..config import parse_list
from ..errors import IpmargError, SimulationError
from ..periph.column import SHORT_PAIRS, BenchContext, CellNetlist, schematic_views


def extracted(name: str, out: Path, params=None, tag: str = "pex_periph") -> CellNetlist:
    """Cell `name` drawn from params (default: its YAML) and extracted with R and C (or C only) by the sign-off flow's Magic
    step (ipmarg.signoff.pex), under <out>/signoff/<name>/<tag>/."""
    from ..cells import get
    from ..signoff import flow, pex
    mod = get(name)
    p = params if params is not None else mod.default_params()
    ly, top = mod.layout(p)
    d = flow.run_dir(out, name, tag)
    # R and C unless the cell says otherwise (replica_column: Magic links its pull-down sources to VSS through a
    # substrate resistor, docs/periphery.md; it is extracted with C only)
    spice_path = pex.extract_cell(ly, top, d, with_res=getattr(mod, "PEX_WITH_RES", True))
    # resistors of milliohms (Magic's contact splits) are merged as for the bitcell: nothing else is changed
    text, merged = pex.merge_small_resistors(spice_path.read_text(), top.name)
    n = pex.stats(text)
    spice.progress(f"{name}: extracted {n['X']} devices, {n['R']} R, {n['C']} C, {merged} R under "
                   f"{pex.R_MERGE_OHM:g} ohm merged ({spice_path})")
    return CellNetlist(top.name, text, "post")


def post_views(cell_names, out: Path, overrides: dict | None = None):
    """Views with every periphery cell (and the bitcell probe view where the bitcell issue provides it) taken
    from the extracted layout. overrides: cell name -> params (e.g. a planted-fault variant)."""
    from ..signoff import pex
    views = schematic_views(cell_names)
    views.view = "post"
    for n in cell_names:
        views.cells[n] = extracted(n, out, (overrides or {}).get(n))
    try:
        from ..cells import bit6t
        probe = pex.probe_view(bit6t.default_params(), out)
        views.bitcell = CellNetlist(probe.name, probe.netlist, "post")
    except (IpmargError, AttributeError, ImportError) as exc:
        spice.progress(f"bitcell: schematic probe view in the post-layout benches ({exc})")
    return views


def run(args) -> int:
    names = list(periph_benches.BENCHES) if args.cell == "all" else parse_list(args.cell, str, "cell list")
    benches = {n: periph_benches.get(n) for n in names}
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    pairs = None
    if getattr(args, "short", False):
        pairs = SHORT_PAIRS
        corners = list(pairs)
        temps = sorted({t for ts in pairs.values() for t in ts})
    vdd_arg = getattr(args, "vdd", None)
    pdk.pdk_root()
    out = Path(args.out)
    status = 0
    for n, fn in benches.items():
        needs = periph_benches.NEEDS.get(n, (n,))
        views = post_views(needs, out) if args.post_layout else schematic_views(needs)
        vdds = [pdk.check_vdd(v) for v in parse_list(vdd_arg or periph_benches.default_vdds(n), float, "supply list")]
        ctx = BenchContext(corners, temps, vdds, views, out, workers=args.jobs,
                           keep_dir=Path(args.keep) if args.keep else None, pairs=pairs)
        if pairs is not None and n == "write_driver":
            # the short form bisects the write margin only where `ipmarg check --short` asks for the row
            from ..periph import write_driver as wdb
            ctx.extra["level_only"] = wdb.short_level_only(pairs, views.view)
        t0 = time.monotonic()
        form = (f"short form {', '.join(f'{c}/{t:g}' for c, ts in pairs.items() for t in ts)}" if pairs else
                f"{len(corners)} corners x {len(temps)} temperatures")
        spice.progress(f"periph {n} ({views.view}-layout): {form} x {len(vdds)} supplies")
        try:
            rows = fn(ctx)
        except SimulationError as exc:
            # one cell's bench that cannot be simulated does not hide the other cells' verdicts; it fails the run
            print(f"periph {n} ({views.view}-layout): ERROR  {exc}", flush=True)
            status = exc.exit_code if status in (0, 1) else status
            continue
        command = f"periph_{n}" + ("_post" if args.post_layout else "")
        folder = results.save(out, command, rows, meta=dict(
            cell=n, view=views.view, corners=corners, temps=temps, vdds=vdds,
            seconds=round(time.monotonic() - t0, 1)))
        spice.progress(f"periph {n}: wrote {len(rows)} rows to {folder}/results.csv in {time.monotonic() - t0:.1f} s")
        judge = periph_benches.verdict(n)
        if judge is not None:
            ok, why = judge(rows)
            print(f"periph {n} ({views.view}-layout): {'PASS' if ok else 'FAIL'}  {why}", flush=True)
            status = status or (0 if ok else 1)
    # the drawn extents of every periphery cell and their share of the 16x16 tile (spec row periphery_share)
    share, folder = periphery_area.save(out)
    spice.progress(share.table())
    spice.progress(f"periphery area: wrote {folder}/results.csv")
    return status
