"""Bench of the boost-timing cell (`ipmarg periph --cell boost_timing`, the post-layout bench of
`make pex CELL=boost_timing`).

The drawn cell in its place: WE (and NBLEN) from ideal sources as the block's control gives them, BOOST loading the
column's write driver and 15 more (the other columns), on the 16-row column of the write-driver bench
(ipmarg/periph/write_driver.py: same netlist, same cycle). One ngspice process per (MOS corner, cap_cmim corner),
every temperature inside; 0.9 V (the boost is the low-voltage assist). Figures:
  boost_delay_ps       WE 50 % rising -> BOOST 50 % rising (the timing contract's T_B)
  boost_rise_ps        BOOST 10 -> 90 % (the kick's edge)
  boost_off_ps         WE 50 % falling -> BOOST 50 % falling
  bl_at_kick_mv        the far-end written bitline when BOOST starts (10 %): the kick comes after the discharge
  boost_off_nblen0_ok  1 if BOOST stays below 10 % VDD with NBLEN low (a plain write)
Budgets (BUDGET below, the contract in docs/periphery.md "Boost timing"): T_B <= the write-margin bench's
WL pulse minus the 1.0 ns the kick needs before the word line falls, an edge that keeps the kick sharp, and the
bitline within 50 mV of ground when the kick starts; BOOST falls within 1.5 ns of WE (the return edges are
sized weak: the control keeps WE low >= 1.5 ns between writes).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict

from .. import pdk, spice
from . import write_driver as wd
from .column import CAP_CORNERS, BenchContext, row

CELL = "boost_timing"
BENCH = "periph_boost_timing"
KICK_BEFORE_WL_FALL_NS = 1.0
BUDGET = dict(
    boost_delay_ps=1e3 * (wd.TIMING.wl_off - wd.TIMING.we_on - KICK_BEFORE_WL_FALL_NS),
    boost_rise_ps=350.0,
    boost_off_ps=1500.0,
    bl_at_kick_mv=50.0,
)
FLAGS = ("boost_off_nblen0_ok",)
STOP_NS = wd.TIMING.we_off + 2.5     # room for BOOST's (weak) return edge after WE falls


def _job(ctx: BenchContext, corner: str, cap_corner: str, vdd: float):
    col, far_bl, _ = wd.column_netlist(ctx)
    bt, load = wd.boost_lines(ctx)
    out = "bt_res.txt"
    deck = spice.render("periph_boost_timing.cir.j2", view=ctx.views.view, corner=corner, cap_corner=cap_corner,
                        n_load=wd.N_COLS - 1, mos_lib=pdk.mos_lib_line(corner), cap_lib=pdk.cap_lib_line(cap_corner),
                        t=dict(asdict(wd.TIMING), stop=STOP_NS), temps=ctx.temps_for(corner), vdd=vdd, boost_inst=bt,
                        load_inst=load,
                        c_load_bl=wd.C_LOAD_BL_F, far=far_bl, out=out)
    cells = ctx.views.netlist_text(["precharge", wd.CELL, CELL])
    return spice.Job(f"bt_{ctx.views.view}_{corner}_{cap_corner}", deck, [out],
                     extra_files={"cells.sp": cells, "column.sp": col})


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    keys = list(itertools.product(ctx.corners, CAP_CORNERS, ctx.vdds))
    res = spice.run_jobs([_job(ctx, c, cc, v) for c, cc, v in keys], ctx.workers, keep_dir=ctx.keep_dir)
    t_we_on = wd.TIMING.we_on + wd.TIMING.edge / 2
    t_we_off = wd.TIMING.we_off + wd.TIMING.edge / 2
    rows = []
    for (corner, cc, v), r in zip(keys, res):
        d = r["bt_res.txt"]
        for i in range(len(d["temp"])):
            t = float(d["temp"][i])
            for k in ("tb", "trise", "tfall"):        # -1: the edge was not found in the record
                if d[k][i] < 0:
                    d[k][i] = math.nan
            if d["nblen"][i] > 0.5:
                rows += [row("boost_delay_ps", 1e12 * d["tb"][i] - 1e3 * t_we_on, "ps", corner, t, v,
                              f"WE 50 % to BOOST 50 %, cap {cc}", view, BENCH),
                         row("boost_rise_ps", 1e12 * d["trise"][i], "ps", corner, t, v,
                              f"BOOST 10-90 %, 16 write drivers, cap {cc}", view, BENCH),
                         row("boost_off_ps", 1e12 * d["tfall"][i] - 1e3 * t_we_off, "ps", corner, t, v,
                              f"WE 50 % falling to BOOST 50 % falling, cap {cc}", view, BENCH),
                         row("bl_at_kick_mv", 1e3 * d["blkick"][i], "mV", corner, t, v,
                              f"far-end written BL when BOOST starts (10 %), cap {cc}", view, BENCH)]
            else:
                ok = d["bmax"][i] < 0.1 * v
                rows.append(row("boost_off_nblen0_ok", 1.0 if ok else 0.0, "1", corner, t, v,
                                f"NBLEN low: BOOST max {1e3 * d['bmax'][i]:.0f} mV (< 10 % VDD), cap {cc}",
                                view, BENCH))
    return rows


def verdict(rows: list) -> tuple[bool, str]:
    """Every figure against its budget (the timing contract) and every flag 1."""
    ok, parts = True, []
    for fig, lim in BUDGET.items():
        sel = [r for r in rows if r["figure"] == fig]
        if not sel:
            ok = False
            parts.append(f"{fig}: not measured")
            continue
        key = (lambda r: abs(r["value"])) if fig == "bl_at_kick_mv" else (lambda r: r["value"])
        w = max(sel, key=lambda r: key(r) if math.isfinite(r["value"]) else math.inf)
        good = math.isfinite(w["value"]) and key(w) <= lim
        ok = ok and good
        parts.append(f"{fig} {w['value']:.0f} ({w['corner']}/{w['temp_c']:g}C) <= {lim:.0f}" + ("" if good else " FAIL"))
    for flag in FLAGS:
        sel = [r for r in rows if r["figure"] == flag]
        bad = [r for r in sel if r["value"] != 1.0]
        if not sel or bad:
            ok = False
        parts.append(f"{flag} " + ("not measured" if not sel else f"0 at {len(bad)} of {len(sel)}" if bad
                                   else f"1 at all {len(sel)}"))
    return ok, "; ".join(parts)
