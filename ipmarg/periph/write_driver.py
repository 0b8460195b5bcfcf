"""Bench of the write driver with capacitive negative-BL boost (`ipmarg periph --cell write_driver`).

Method (docs/periphery.md, "Write driver"):
 1. Transient, one ngspice process per (MOS corner, cap_cmim corner), every temperature and supply inside: a
    column of 16 real cells with its wire RC, the precharge cell and the write driver at row 0. The far-end cell is
    written with its word line at VDD - 250 mV (the write-margin limit, spec row write_margin_negbl), the unselected
    cells holding the data that leaks into the boosted bitline. negbl_level_mv = the lowest voltage the written
    bitline reaches at the far-end cell between the kick and the word line's fall. Whether the cell was written in
    this transient is reported too (negbl_write_at_limit_ok, 1 or 0): a direct transient check of the same row.
 2. DC: the WL-sweep write margin of the cell (ipmarg/measure/write_margin.py) with the written bitline held at the
    level measured in step 1 for the same corner, temperature and supply, BL side and BLB side; the smaller is the
    wl_write_margin_mv row with assist negbl_boost. The same sweep at 0 V (no boost) is reported in the detail.
A WL sweep is a DC method; the boost is a transient. Holding the bitline at the measured level is what the cell
would see if the boost lasted; the transient at the limit word line confirms the boost lasts long enough.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass

import numpy as np

from .. import pdk, spice
from ..measure import write_margin
from .column import CAP_CORNERS, BenchContext, column_lines, row, spec_limits, tfile, worst_text

CELL = "write_driver"
BENCH = "periph_write_driver"
N_ROWS = 16
WL_BELOW_VDD_V = 0.25     # the written cell's WL high level = VDD - 250 mV (limit of spec row write_margin_negbl)


@dataclass(frozen=True)
class Timing:
    """Write cycle of the bench (ns). The kick comes once the bitline is near 0 V at the slowest corner."""

    edge: float = 0.03
    set_end: float = 0.1
    pre_off: float = 0.3
    we_on: float = 0.4
    wl_on: float = 0.5
    boost: float = 1.2
    wl_off: float = 2.2
    boost_off: float = 2.4
    we_off: float = 2.4
    pre_on: float = 2.6
    stop: float = 3.4
    step: float = 0.002
    max_step: float = 0.005


TIMING = Timing()


def column_netlist(ctx: BenchContext) -> tuple[str, str, str]:
    v = ctx.views
    sel = N_ROWS - 1
    lines, far_bl, far_blb = column_lines(
        v.bitcell, N_ROWS,
        wl_of_row=lambda i: "wl_sel" if i == sel else "wl_off",
        q_of_row=lambda i: "q_sel" if i == sel else f"q_{i}",
        qb_of_row=lambda i: "qb_sel" if i == sel else f"qb_{i}")
    for i in range(N_ROWS):
        q, qb, s, sb = (("q_sel", "qb_sel", "sqs", "sqbs") if i == sel else (f"q_{i}", f"qb_{i}", "squ", "sqbu"))
        lines += [f"Sset{i} {q} {s} setctl 0 swset", f"Ssetb{i} {qb} {sb} setctl 0 swset"]
    lines.append("* periphery at row 0")
    lines.append(v.cells["precharge"].inst("pre", dict(BL="bl_0", BLB="blb_0", PCB="pcb", VDD="vdd")))
    lines.append(v.cells[CELL].inst("wd", dict(BL="bl_0", BLB="blb_0", D="d", DB="db", WE="we", BOOST="boost", NBL="nbl",
                                               KICK="kick", VDD="vdd", VSS="vss")))
    return "\n".join(lines) + "\n", far_bl, far_blb


SIDES = (  # side, data, selected cell's initial Q, unselected cells' Q (the state leaking into the boosted line)
    ("bl", 0, 1, 1),
    ("blb", 1, 0, 0),
)


def _tran_job(ctx: BenchContext, corner: str, cap_corner: str):
    col, far_bl, far_blb = column_netlist(ctx)
    runs = []
    for t, v in itertools.product(ctx.temps_for(corner), ctx.vdds):
        for side, dat, qsel, qun in SIDES:
            runs.append(dict(temp_c=t, vdd=v, vwl=v - WL_BELOW_VDD_V, side=side, dat=dat, qsel=qsel, qun=qun,
                             file=tfile(f"wd_{side}", t, v)))
    deck = spice.render("periph_write_driver.cir.j2", view=ctx.views.view, corner=corner, cap_corner=cap_corner,
                        n_rows=N_ROWS, mos_lib=pdk.mos_lib_line(corner), cap_lib=pdk.cap_lib_line(cap_corner),
                        t=asdict(TIMING), runs=runs, far_bl=far_bl, far_blb=far_blb)
    cells = ctx.views.netlist_text(["precharge", CELL])
    label = f"wd_{ctx.views.view}_{corner}_{cap_corner}"
    return spice.Job(label, deck, [r["file"] for r in runs], extra_files={"cells.sp": cells, "column.sp": col}), runs


def _analyse_tran(res: dict, r: dict) -> dict:
    d = res[r["file"]]
    tt = d["time"] * 1e9
    side = r["side"]
    line = d[f"v(bl_{N_ROWS})"] if side == "bl" else d[f"v(blb_{N_ROWS})"]
    win = (tt >= TIMING.boost) & (tt <= TIMING.wl_off)
    level = float(np.min(line[win]))
    nbl = float(np.min(d["v(nbl)"][win]))
    before = float(line[np.searchsorted(tt, TIMING.boost)])
    end = np.searchsorted(tt, TIMING.pre_on)
    q, qb = float(d["v(q_sel)"][end]), float(d["v(qb_sel)"][end])
    written = (q < qb) if side == "bl" else (qb < q)
    # bitline fall: WE at 50 % to the far-end bitline at 10 % of VDD
    t_we = TIMING.we_on + TIMING.edge / 2
    k = np.nonzero((tt > t_we) & (line <= 0.1 * r["vdd"]))[0]
    fall_ps = 1e3 * (tt[k[0]] - t_we) if k.size else math.nan
    return dict(level=level, nbl=nbl, before=before, written=bool(written), fall_ps=fall_ps)


def _wm_job(ctx: BenchContext, corner: str, cap_corner: str, levels: dict):
    runs = []
    for t, v in itertools.product(ctx.temps_for(corner), ctx.vdds):
        for tag, lb, lbb in (("boost", levels[(t, v, "bl")], levels[(t, v, "blb")]), ("zero", 0.0, 0.0)):
            runs.append(dict(temp_c=t, vdd=v, lvl_bl=lb, lvl_blb=lbb, wl_max=v + 0.4, tag=tag,
                             file_q=tfile(f"wm_{tag}_q", t, v), file_qb=tfile(f"wm_{tag}_qb", t, v)))
    bc = ctx.views.bitcell
    deck = spice.render("periph_write_driver_wm.cir.j2", view=ctx.views.view, corner=corner, cap_corner=cap_corner,
                        mos_lib=pdk.mos_lib_line(corner), runs=runs, wl_step=0.002,
                        cell_inst=bc.inst("0", dict(BL="bl", BLB="blb", WL="wl", VDDC="vddc", VSS="vss", Q="q", QB="qb")))
    outs = [r["file_q"] for r in runs] + [r["file_qb"] for r in runs]
    label = f"wm_{ctx.views.view}_{corner}_{cap_corner}"
    return spice.Job(label, deck, outs, extra_files={"bitcell.sp": bc.text}), runs


def _wm(res: dict, r: dict):
    a, b = res[r["file_q"]], res[r["file_qb"]]
    wq = write_margin.write_trip(a["v-sweep"], a["v(q)"], a["v(qb)"], r["vdd"])
    wqb = write_margin.write_trip(b["v-sweep"], b["v(qb)"], b["v(q)"], r["vdd"])
    return min((wq, "write 0 into Q"), (wqb, "write 0 into QB"), key=lambda x: x[0].margin)


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    keys = list(itertools.product(ctx.corners, CAP_CORNERS))
    jobs, metas = zip(*[_tran_job(ctx, c, cc) for c, cc in keys])
    tran = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows, levels_by_key, tr_by_key = [], {}, {}
    for (corner, cc), res, runs in zip(keys, tran, metas):
        lv, trs = {}, {}
        for r in runs:
            a = _analyse_tran(res, r)
            lv[(r["temp_c"], r["vdd"], r["side"])] = a["level"]
            trs[(r["temp_c"], r["vdd"], r["side"])] = a
            label = "BL" if r["side"] == "bl" else "BLB"
            cond = (f"{label}, cap {cc}, far-end cell, WL at VDD-{1e3 * WL_BELOW_VDD_V:.0f} mV")
            rows.append(row("negbl_level_mv", 1e3 * a["level"], "mV", corner, r["temp_c"], r["vdd"], cond, view, BENCH))
            rows.append(row("negbl_nbl_node_mv", 1e3 * a["nbl"], "mV", corner, r["temp_c"], r["vdd"],
                            f"NBL node, {label} write, cap {cc}", view, BENCH))
            rows.append(row("negbl_write_at_limit_ok", 1.0 if a["written"] else 0.0, "1", corner, r["temp_c"], r["vdd"],
                            f"transient write of the far-end cell through the boost, {cond}", view, BENCH))
            rows.append(row("write_bl_fall_ps", a["fall_ps"], "ps", corner, r["temp_c"], r["vdd"],
                            f"{label}: WE 50 % to far-end {label} at 10 % VDD, cap {cc}", view, BENCH))
        levels_by_key[(corner, cc)] = lv
        tr_by_key[(corner, cc)] = trs
        worst = max(lv.values())
        spice.progress(f"  {corner}/{cc}: negative-BL level {1e3 * min(lv.values()):.0f} .. {1e3 * worst:.0f} mV")
    wjobs, wmetas = zip(*[_wm_job(ctx, c, cc, levels_by_key[(c, cc)]) for c, cc in keys])
    wres = spice.run_jobs(wjobs, ctx.workers, keep_dir=ctx.keep_dir)
    for (corner, cc), res, runs in zip(keys, wres, wmetas):
        by = {(r["temp_c"], r["vdd"], r["tag"]): _wm(res, r) for r in runs}
        for t, v in itertools.product(ctx.temps_for(corner), ctx.vdds):
            (w, which), (w0, _) = by[(t, v, "boost")], by[(t, v, "zero")]
            lv = levels_by_key[(corner, cc)]
            detail = (f"{which}; cap {cc}; BL {1e3 * lv[(t, v, 'bl')]:.0f} mV / BLB {1e3 * lv[(t, v, 'blb')]:.0f} mV "
                      f"(measured boost levels); no boost {1e3 * w0.margin:.0f} mV" + ("" if w.flipped else " (no flip)"))
            rows.append(row("wl_write_margin_mv", 1e3 * w.margin, "mV", corner, t, v, detail, view, BENCH,
                            assist="negbl_boost", bias_v=0.0))
    return rows


def verdict(rows: list) -> tuple[bool, str]:
    """The negative-BL level inside the spec window (row negbl_level) and the write margin with the measured boost
    above the spec limit (row write_margin_negbl), over every condition benched."""
    lo, hi = spec_limits("negbl_level")
    wm_lo, _ = spec_limits("write_margin_negbl")
    vmin, cmin = worst_text(rows, "negbl_level_mv", min)
    vmax, cmax = worst_text(rows, "negbl_level_mv", max)
    wm = [r for r in rows if r["figure"] == "wl_write_margin_mv" and r["assist"] == "negbl_boost"]
    wmin, cw = worst_text(wm, "wl_write_margin_mv", min)
    ok = (vmin >= lo) and (vmax <= hi) and (wmin >= wm_lo)
    return ok, (f"negative-BL level {vmin:.0f} ({cmin}) .. {vmax:.0f} mV ({cmax}), window {lo:g}..{hi:g} mV; "
                f"write margin with the boost >= {wmin:.0f} mV ({cw}), limit {wm_lo:g} mV")
