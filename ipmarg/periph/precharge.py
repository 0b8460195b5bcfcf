"""Bench of the precharge/equalize cell (`ipmarg periph --cell precharge`).

From the worst state a write leaves (the written bitline at -250 mV, the most negative level the spec allows, the
other at VDD; 16 real cells and the wire RC on each line, an idle write driver at row 0), PCB falls and the far
end of both bitlines must come back within restore_tolerance_mv of VDD, and of each other, inside the precharge
budget of the cycle (cells/precharge.yaml). precharge_restore_ps: PCB at 50 % to the last moment either far-end
bitline is outside the tolerance band; precharge_equalize_mv: |BL - BLB| at the end of the budget.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass

import numpy as np

from .. import pdk, spice
from ..cells import precharge as pre_cell
from .column import BenchContext, column_lines, row, settle_time, tfile, worst_text

CELL = "precharge"
BENCH = "periph_precharge"
N_ROWS = 16
START_BL_V = -0.25   # most negative bitline level the negative-BL window allows (spec row negbl_level)


@dataclass(frozen=True)
class Timing:
    edge: float = 0.03
    set_end: float = 0.1
    pre_on: float = 0.2
    stop: float = 2.2
    step: float = 0.002
    max_step: float = 0.005


TIMING = Timing()


def column_netlist(ctx: BenchContext) -> tuple[str, str, str]:
    v = ctx.views
    lines, far_bl, far_blb = column_lines(v.bitcell, N_ROWS, wl_of_row=lambda i: "wl_off",
                                          q_of_row=lambda i: f"q_{i}", qb_of_row=lambda i: f"qb_{i}")
    lines += ["Ssetbl bl_0 sbl setctl 0 swset", "Ssetblb blb_0 sblb setctl 0 swset"]
    for i in range(N_ROWS):
        one, zero = ("s1", "s0") if i % 2 == 0 else ("s0", "s1")
        lines += [f"Sq{i} q_{i} {one} setctl 0 swset", f"Sqb{i} qb_{i} {zero} setctl 0 swset"]
    lines.append(v.cells[CELL].inst("pre", dict(BL="bl_0", BLB="blb_0", PCB="pcb", VDD="vdd", VDDC="vdd")))
    lines.append(v.cells["write_driver"].inst("wd", dict(BL="bl_0", BLB="blb_0", D="d", DB="db", WE="we", BOOST="boost",
                                                        NBL="nbl", KICK="kick", VDD="vdd", VSS="vss")))
    return "\n".join(lines) + "\n", far_bl, far_blb


def _job(ctx: BenchContext, corner: str):
    col, far_bl, far_blb = column_netlist(ctx)
    runs = [dict(temp_c=t, vdd=v, file=tfile("pre", t, v)) for t, v in itertools.product(ctx.temps_for(corner), ctx.vdds)]
    deck = spice.render("periph_precharge.cir.j2", view=ctx.views.view, corner=corner, n_rows=N_ROWS,
                        mos_lib=pdk.mos_lib_line(corner), cap_lib=pdk.cap_lib_line("typ"), t=asdict(TIMING),
                        runs=runs, far_bl=far_bl, far_blb=far_blb, start_bl=START_BL_V)
    cells = ctx.views.netlist_text([CELL, "write_driver"])
    return spice.Job(f"pre_{ctx.views.view}_{corner}", deck, [r["file"] for r in runs],
                     extra_files={"cells.sp": cells, "column.sp": col}), runs


def analyse(d: dict, vdd: float, budget_ps: float, tol_mv: float) -> dict:
    t = d["time"] * 1e9
    bl, blb = d[f"v(bl_{N_ROWS})"], d[f"v(blb_{N_ROWS})"]
    t_pcb = TIMING.pre_on + TIMING.edge / 2
    tol = 1e-3 * tol_mv
    ends = [settle_time(t, x, vdd, tol, t_pcb) for x in (bl, blb)]
    ends.append(settle_time(t, bl - blb, 0.0, tol, t_pcb))
    restore_ps = math.nan if any(math.isnan(e) for e in ends) else 1e3 * (max(ends) - t_pcb)
    k = min(int(np.searchsorted(t, t_pcb + 1e-3 * budget_ps)), len(t) - 1)
    return dict(restore_ps=restore_ps, eq_mv=1e3 * abs(float(bl[k] - blb[k])),
                low_mv=1e3 * (vdd - min(float(bl[k]), float(blb[k]))))


def bench(ctx: BenchContext) -> list[dict]:
    p = pre_cell.default_params()
    jobs, metas = zip(*[_job(ctx, c) for c in ctx.corners])
    res = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows, view = [], ctx.views.view
    for corner, r_all, runs in zip(ctx.corners, res, metas):
        for r in runs:
            a = analyse(r_all[r["file"]], r["vdd"], p.precharge_budget_ps, p.restore_tolerance_mv)
            cond = (f"far end, from BL {1e3 * START_BL_V:.0f} mV / BLB VDD to within {p.restore_tolerance_mv:g} mV; "
                    f"budget {p.precharge_budget_ps:g} ps")
            rows.append(row("precharge_restore_ps", a["restore_ps"], "ps", corner, r["temp_c"], r["vdd"], cond, view, BENCH))
            rows.append(row("precharge_equalize_mv", a["eq_mv"], "mV", corner, r["temp_c"], r["vdd"],
                            f"|BL - BLB| at the far end, {p.precharge_budget_ps:g} ps after PCB", view, BENCH))
            rows.append(row("precharge_shortfall_mv", a["low_mv"], "mV", corner, r["temp_c"], r["vdd"],
                            f"VDD - min(BL, BLB) at the far end, {p.precharge_budget_ps:g} ps after PCB", view, BENCH))
        worst = max(r_["value"] for r_ in rows if r_["corner"] == corner and r_["figure"] == "precharge_restore_ps")
        spice.progress(f"  {corner}: precharge restore worst {worst:.0f} ps")
    return rows


def verdict(rows: list) -> tuple[bool, str]:
    """Both bitlines restored inside the precharge budget (cells/precharge.yaml) at every condition benched."""
    p = pre_cell.default_params()
    worst, where = worst_text(rows, "precharge_restore_ps", max)
    ok = not math.isnan(worst) and worst <= p.precharge_budget_ps
    return ok, f"precharge restore worst {worst:.0f} ps ({where}), budget {p.precharge_budget_ps:g} ps"
