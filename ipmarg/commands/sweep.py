"""ipmarg sweep --assist negbl,vddc_droop,wl_boost,vddc_raise --bias 0:0.3:0.05: every assist as a bias sweep.

Writes under <out>/sweep/: results.csv (every measured row and the sensitivity rows), sensitivity.csv/json,
margin_delay_read.csv/json, margin_delay_write.csv/json (+ _worst), paper_trends.md/csv, window.json and
plots/ (margin_delay_read.png, margin_delay_write.png, sensitivity.png).
"""
from __future__ import annotations

import itertools
import math
import time
from pathlib import Path

import pandas as pd

from .. import atomic, bitline, pdk, results, spice
from ..assist import bench, defs, fast, fit, paths, trends
from ..mc import cluster, tasks
from ..cells import bit6t
from ..characterize import CellView
from ..config import parse_list, parse_range
from ..errors import IpmargError

METHODS = ("fast", "reference")


def parse_assists(text: str) -> list[defs.Assist]:
    names = parse_list(text.replace("|", ","), str, "assist list")
    seen = list(dict.fromkeys(names))
    return [defs.get(n) for n in seen]


def parse_biases(text: str) -> list[float]:
    """The bias grid, with 0 always included so every margin/delay path starts at the unassisted cell."""
    biases = parse_range(text, "bias range")
    return sorted({0.0, *[round(b, 9) for b in biases]})


def _finite(frame: pd.DataFrame) -> list[dict]:
    recs = frame.to_dict(orient="records")
    return [{k: (None if isinstance(v, float) and not math.isfinite(v) else v) for k, v in r.items()} for r in recs]


def _write_table(folder: Path, name: str, frame: pd.DataFrame) -> None:
    atomic.write_csv(folder / f"{name}.csv", frame)
    atomic.write_json(folder / f"{name}.json", _finite(frame))


def _deck_job(args) -> list[dict]:
    """The batch deck of one (assist, corner, supply) (the reference method): one ngspice process."""
    cell, a, corner, temps, vdd, biases, pg = args
    job, groups = bench.build_job(cell, a, corner, list(temps), vdd, biases, pg[0], pg[1])
    return bench.analyse(spice.run_job(job), a, corner, groups, vdd, cell.view)


def _fast_job(args) -> list[dict]:
    cell, a, corner, temps, vdd, biases, pg = args
    return fast.run_job(cell, a, corner, list(temps), vdd, biases, pg[0], pg[1])[0]   # (drawn assists: their own)


def run_sweep(params: bit6t.Bit6tParams, assists, biases, conditions, vdds, workers=None,
              cell: CellView | None = None, method: str = "fast", runner=None, scheduler=None) -> list[dict]:
    """Simulate every (assist, corner, supply) as one job, all its temperatures and biases inside;
    conditions: [(corner, [temps])]. method "fast" (ipmarg/assist/fast.py, default) or "reference" (the batch
    deck benches/sweep_assist.cir.j2). Jobs run on `runner` (a cluster.Runner), or on one started here.
    Returns the measured rows."""
    if method not in METHODS:
        raise IpmargError(f"unknown --method '{method}': choose from {', '.join(METHODS)}")
    cell = cell or CellView.schematic(params)
    pg = (params.pass_gate.w_um, params.pass_gate.l_um)
    # corner-major order: a worker that takes the next job is then likely to have its circuits loaded already
    items = [(cell, a, corner, tuple(temps), vdd, list(biases), pg)
             for (corner, temps), vdd, a in itertools.product(conditions, vdds, assists)]
    if runner is None:
        with cluster.Runner(workers, scheduler, quiet=True,
                            warm=tasks.warm if method == "fast" else None) as r:
            return run_sweep(params, assists, biases, conditions, vdds, cell=cell, method=method, runner=r)
    n = len(items)
    done = [0]
    t0 = time.monotonic()
    rows: list[dict] = []

    def on_result(i, new):
        done[0] += 1
        a, corner, vdd = items[i][1], items[i][2], items[i][4]
        fig = "read_snm_mv" if a.kind == "read" else "wl_write_margin_mv"
        vals = [r["value"] for r in new if r["figure"] == fig]
        spice.progress(f"[{done[0]:>2}/{n}] {a.name:<13} {corner} VDD {vdd:g} V: {len(items[i][3])} temps x "
                       f"{len(biases)} biases  {fig} {min(vals):6.1f} .. {max(vals):6.1f} mV  "
                       f"({time.monotonic() - t0:5.1f} s)")

    got = runner.map(_fast_job if method == "fast" else _deck_job, items, label="sweep jobs", progress=False,
                     on_result=on_result)
    for g in got:
        rows.extend(g)
    order = {(a.name, corner, vdd): i for i, (a, (corner, _), vdd) in
             enumerate(itertools.product(assists, conditions, vdds))}     # rows in assist-major order, as before
    rows.sort(key=lambda r: (order[(r["assist"], r["corner"], r["vdd_v"])], r["temp_c"], r["bias_v"], r["figure"]))
    return rows


def _lumped_loads(pg_w_um: float, pg_l_um: float, vdd: float) -> dict:
    return bitline.measure_lumped_cap(pg_w_um, pg_l_um, "tt", 27.0, vdd)


def write_outputs(folder: Path, rows: list[dict], sens: list[dict], params: bit6t.Bit6tParams, spec: Path,
                  vdds: list[float], plots: bool = True, loads: dict | None = None) -> dict:
    """Tables, trends and plots beside results.csv; returns the functional window used. loads: the lumped
    bitline/word-line capacitances when already measured (a job run beside the sweep)."""
    if loads is None:
        loads = _lumped_loads(params.pass_gate.w_um, params.pass_gate.l_um, vdds[0])
    tau_wl_ns = 1e9 * math.log(2) * bitline.R_WL_DRIVER * loads["wordline_f"]
    window = paths.functional_window(spec, loads["bitline_f"], tau_wl_ns)
    atomic.write_json(folder / "window.json", dict(
        read_margin_mv=window.read_margin_mv, write_margin_mv=window.write_margin_mv,
        delay_budget_ns=window.delay_budget_ns, iread_min_ua=window.iread_min_ua, c_bl_ff=window.c_bl_ff,
        c_wl_ff=1e15 * loads["wordline_f"], tau_wl_ns=tau_wl_ns, loads=bitline.describe(), spec=str(spec)))
    if sens:
        _write_table(folder, "sensitivity", pd.DataFrame(sens))
    tables = paths.path_tables(rows)
    for kind, table in tables.items():
        _write_table(folder, f"margin_delay_{kind}", table)
        _write_table(folder, f"margin_delay_{kind}_worst", paths.worst_envelope(table))
    found = trends.evaluate(sens)
    if found:
        atomic.write_csv(folder / "paper_trends.csv", pd.DataFrame(found))
        atomic.write_text(folder / "paper_trends.md", trends.markdown(found))
    if plots and tables:
        paths.plot_paths(tables, window, folder / "plots", vdds[0])
        paths.plot_sensitivity(rows, folder / "plots")
    return window


def run(args) -> int:
    params = bit6t.load(args.cell)
    assists = parse_assists(args.assist)
    biases = parse_biases(args.bias)
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    vdds = [pdk.check_vdd(v) for v in parse_list(args.vdd, float, "supply list")]
    for a, v, b in itertools.product(assists, vdds, biases):
        defs.check_bias(a, v, b)  # refuse the whole run before anything is simulated
    spec = Path(getattr(args, "spec", None) or paths.SPEC_DEFAULT)
    if not spec.is_file():
        raise IpmargError(f"spec file not found: {spec} (needed for the functional window)")
    pdk.pdk_root()
    spice.progress(params.describe())
    spice.progress(f"assists {','.join(a.name for a in assists)}; biases {','.join(f'{b:g}' for b in biases)} V; "
                   f"{len(corners)} corners x {len(temps)} temps x {len(vdds)} supplies; {bitline.describe()}")
    cell, command = None, "sweep"
    if getattr(args, "post_layout", False):
        from ..signoff import pex
        cell, command = pex.probe_view(params, Path(args.out)), "sweep_post"
    t0 = time.monotonic()
    method = getattr(args, "method", "fast") or "fast"
    with cluster.Runner(args.jobs, getattr(args, "scheduler", None),
                        warm=tasks.warm if method == "fast" else None) as runner:
        spice.progress(f"workers: {runner.kind}; method {method}")
        loads_fut = runner.submit(_lumped_loads, params.pass_gate.w_um, params.pass_gate.l_um, vdds[0],
                                  label="lumped loads", priority=-10)
        rows = run_sweep(params, assists, biases, [(c, temps) for c in corners], vdds, cell=cell, method=method,
                         runner=runner)
        loads = runner.result(loads_fut, "lumped loads")
    sim_s = time.monotonic() - t0
    sens = fit.sensitivity_rows(rows)
    folder = results.save(Path(args.out), command, rows + sens, meta=dict(
        cell_yaml=str(args.cell), assists=[a.name for a in assists], biases=biases, corners=corners, temps=temps,
        vdds=vdds, view="post" if cell else "pre", cell=params.describe(), loads=bitline.describe(),
        method=method, seconds=round(sim_s, 1)))
    window = write_outputs(folder, rows, sens, params, spec, vdds, plots=not getattr(args, "no_plots", False),
                           loads=loads)
    spice.progress(f"functional window: read SNM >= {window.read_margin_mv:g} mV, write margin >= "
                   f"{window.write_margin_mv:g} mV, delay <= {window.delay_budget_ns:.3f} ns")
    spice.progress(f"wrote {len(rows)} rows and {len(sens)} sensitivity rows to {folder}/results.csv "
                   f"(simulation {sim_s:.1f} s, total {time.monotonic() - t0:.1f} s)")
    return 0
