"""Bench of the word-line driver (`ipmarg periph --cell wl_driver`).

The driver at column 0 drives the word line of one 16-cell row: the 32 pass-gate gates of real cells and the
wire RC between them (ipmarg/periph/column.py). Figures at the far end of the line (column 15), every corner,
temperature and supply: wl_rise_ps and wl_fall_ps (10-90 %), wl_delay_ps (decoder WLB at 50 % to the far-end WL at
50 %, the slower of both edges) and wl_high_mv (the level the far end settles at; it must reach VDD: no assist
level is applied in this cell).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass

from .. import pdk, spice
from ..cells import wl_driver as wl_cell
from .column import BenchContext, edge_time, row, row_lines, tfile, worst_text

CELL = "wl_driver"
BENCH = "periph_wl_driver"
N_COLS = 16


@dataclass(frozen=True)
class Timing:
    in_edge: float = 0.05
    in_fall: float = 0.2
    in_rise: float = 1.2
    stop: float = 2.2
    step: float = 0.001
    max_step: float = 0.003


TIMING = Timing()


def _job(ctx: BenchContext, corner: str):
    v = ctx.views
    lines, far = row_lines(v.bitcell, N_COLS)
    runs = [dict(temp_c=t, vdd=vv, file=tfile("wl", t, vv)) for t, vv in itertools.product(ctx.temps_for(corner), ctx.vdds)]
    deck = spice.render("periph_wl_driver.cir.j2", view=v.view, corner=corner, n_cols=N_COLS,
                        mos_lib=pdk.mos_lib_line(corner), t=asdict(TIMING), runs=runs, far_wl=far,
                        driver_inst=v.cells[CELL].inst("drv", dict(WLB="wlb", WL="wl_0", VDD="vdd", VSS="vss")))
    return spice.Job(f"wl_{v.view}_{corner}", deck, [r["file"] for r in runs],
                     extra_files={"cells.sp": v.netlist_text([CELL]), "row.sp": "\n".join(lines) + "\n"}), runs


def analyse(d: dict, vdd: float) -> dict:
    t = d["time"] * 1e9
    far = d[f"v(wl_{N_COLS})"]
    wlb = d["v(wlb)"]
    t_in_f = edge_time(t, wlb, vdd / 2, rising=False)
    t_in_r = edge_time(t, wlb, vdd / 2, rising=True, after=TIMING.in_rise)
    r10, r90 = (edge_time(t, far, f * vdd, True, after=TIMING.in_fall) for f in (0.1, 0.9))
    f90, f10 = (edge_time(t, far, f * vdd, False, after=TIMING.in_rise) for f in (0.9, 0.1))
    d_r = edge_time(t, far, vdd / 2, True, after=TIMING.in_fall) - t_in_f
    d_f = edge_time(t, far, vdd / 2, False, after=TIMING.in_rise) - t_in_r
    k = int((t < TIMING.in_rise).nonzero()[0][-1])
    return dict(rise_ps=1e3 * (r90 - r10), fall_ps=1e3 * (f10 - f90), delay_ps=1e3 * max(d_r, d_f),
                high_mv=1e3 * float(far[k]))


def bench(ctx: BenchContext) -> list[dict]:
    p = wl_cell.default_params()
    jobs, metas = zip(*[_job(ctx, c) for c in ctx.corners])
    res = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows, view = [], ctx.views.view
    for corner, r_all, runs in zip(ctx.corners, res, metas):
        for r in runs:
            a = analyse(r_all[r["file"]], r["vdd"])
            where = f"far end of the {N_COLS}-cell word line"
            rows += [row("wl_rise_ps", a["rise_ps"], "ps", corner, r["temp_c"], r["vdd"], f"10-90 %, {where}; budget {p.edge_budget_ps:g} ps", view, BENCH),
                     row("wl_fall_ps", a["fall_ps"], "ps", corner, r["temp_c"], r["vdd"], f"90-10 %, {where}; budget {p.edge_budget_ps:g} ps", view, BENCH),
                     row("wl_delay_ps", a["delay_ps"], "ps", corner, r["temp_c"], r["vdd"], f"WLB 50 % to WL 50 %, slower edge, {where}", view, BENCH),
                     row("wl_high_mv", a["high_mv"], "mV", corner, r["temp_c"], r["vdd"], f"settled WL level, {where}", view, BENCH)]
        worst = max((x["value"] for x in rows if x["corner"] == corner and x["figure"] in ("wl_rise_ps", "wl_fall_ps")),
                    default=math.nan)
        spice.progress(f"  {corner}: WL edge worst {worst:.0f} ps")
    return rows


HIGH_FRACTION = 0.98   # the far end must settle within 2 % of VDD (no WL level assist in this cell)


def verdict(rows: list) -> tuple[bool, str]:
    """Far-end WL edges inside the budget (cells/wl_driver.yaml) and the WL reaching VDD, every condition."""
    p = wl_cell.default_params()
    r, rw = worst_text(rows, "wl_rise_ps", max)
    f, fw = worst_text(rows, "wl_fall_ps", max)
    lows = [x for x in rows if x["figure"] == "wl_high_mv" and x["value"] < HIGH_FRACTION * 1e3 * x["vdd_v"]]
    ok = max(r, f) <= p.edge_budget_ps and not lows and not math.isnan(r + f)
    return ok, (f"WL rise worst {r:.0f} ps ({rw}), fall worst {f:.0f} ps ({fw}), budget {p.edge_budget_ps:g} ps; "
                + (f"WL below {100 * HIGH_FRACTION:.0f} % of VDD at {len(lows)} conditions" if lows else "WL reaches VDD"))
