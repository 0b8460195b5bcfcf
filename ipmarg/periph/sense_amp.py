"""Bench of the latch sense amplifier (`ipmarg periph --cell sense_amp`).

Method (docs/periphery.md, "Sense amplifier"):
 1. Resolve: one ngspice process per MOS corner, every temperature and supply inside. Ideal bitline sources, one
    side low by the bottom of the spec's BL-swing window (100 mV, spec row bl_swing), both polarities; SE rises.
      sa_resolve_ok   1 if OUT/OUTB end at the right rails (|OUT - OUTB| > 0.8 VDD), else 0
      sa_resolve_ps   SE at VDD/2 to the first output at VDD/2
 2. Offset: kit mismatch Monte Carlo at tt / 27 C for each supply (ipmarg.pdk.mos_lib_line(.., mismatch=True),
    setseed + mc_source per sample), the input-referred offset of each sample by bisection on BL - BLB.
      sa_offset_mean_mv, sa_offset_sigma_mv, sa_offset_max_abs_mv, sa_offset_3sigma_mv (|mean| + 3 sigma)
    to be held against the smallest BL swing at SE of the replica bench (tests/test_04_periph_sense_amp.py).
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass

import numpy as np

from .. import pdk, spice
from .post import area_row
from .column import BenchContext, edge_time, row, spec_limits, tfile

CELL = "sense_amp"
BENCH = "periph_sense_amp"
SWING_FLOOR_V = 0.100    # bottom of spec row bl_swing: the smallest differential the replica may deliver
C_OUT_F = 2e-15          # each output: an inverter input and a short wire
MC_CORNER, MC_TEMP_C = "tt", 27.0
MC_SEED0 = 6100          # fixed seeds: sample k uses MC_SEED0 + k
MC_RUNS_DEFAULT = 30
MC_STEPS = 9             # bisection steps: 2 * D_MAX / 2**9 ~ 0.6 mV resolution
MC_D_MAX_V = 0.15
MC_CM_DROP_V = 0.05      # input common mode VDD - 50 mV: mid-swing of a bitline pair being sensed
RESOLVE_BUDGET_PS = 500  # design budget (no spec row): SE to a full output in half a 1 ns read phase


@dataclass(frozen=True)
class Timing:
    se_on: float = 0.2
    edge: float = 0.03
    stop: float = 0.8
    step: float = 0.002
    max_step: float = 0.004


TIMING = Timing()


def resolve_job(ctx: BenchContext, corner: str) -> tuple[spice.Job, list[dict]]:
    sa = ctx.views.cells[CELL]
    runs = []
    for t, vdd in itertools.product(ctx.temps_for(corner), ctx.vdds):
        for low in ("BL", "BLB"):
            dbl, dblb = (SWING_FLOOR_V, 0.0) if low == "BL" else (0.0, SWING_FLOOR_V)
            runs.append(dict(temp_c=t, vdd=vdd, low=low, dbl=dbl, dblb=dblb, file=tfile(f"sa_{low}", t, vdd)))
    deck = spice.render("periph_sense_amp.cir.j2", view=ctx.views.view, corner=corner, mos_lib=pdk.mos_lib_line(corner),
                        t=asdict(TIMING), runs=runs, dv=SWING_FLOOR_V, c_out=C_OUT_F,
                        sa_inst=sa.inst("sa", dict(BL="bl", BLB="blb", SE="se", SEI="se", OUT="out", OUTB="outb",
                                                   VDD="vdd", VSS="vss")))
    label = f"sa_{ctx.views.view}_{corner}"
    return spice.Job(label, deck, [r["file"] for r in runs], extra_files={"cells.sp": sa.text}), runs


def analyse_resolve(d: dict, r: dict) -> dict:
    t, vdd = d["time"], r["vdd"]
    out, outb = d["v(out)"], d["v(outb)"]
    want_high = r["low"] == "BLB"            # OUT high when BL > BLB
    ok = ((out[-1] > outb[-1]) == want_high) and abs(out[-1] - outb[-1]) > 0.8 * vdd
    t_se = edge_time(t, d["v(se)"], vdd / 2, True, after=TIMING.se_on * 1e-9 * 0.5)
    # both outputs start low (SBL, SBLB precharged high); the winning side's output rises
    t_out = float(np.nanmin([edge_time(t, out, vdd / 2, True, after=t_se), edge_time(t, outb, vdd / 2, True, after=t_se)]))
    return dict(ok=bool(ok), resolve=t_out - t_se)


def mc_job(ctx: BenchContext, vdd: float, runs: int, seed0: int = MC_SEED0) -> spice.Job:
    sa = ctx.views.cells[CELL]
    out_file = f"offset_{int(round(vdd * 1000))}mV.txt"
    deck = spice.render("periph_sense_amp_mc.cir.j2", view=ctx.views.view, corner=MC_CORNER, temp_c=MC_TEMP_C,
                        vdd=vdd, mos_lib=pdk.mos_lib_line(MC_CORNER, mismatch=True), t=asdict(TIMING),
                        seeds=[seed0 + k for k in range(runs)], steps=MC_STEPS, d_max=MC_D_MAX_V,
                        cm_drop=MC_CM_DROP_V, c_out=C_OUT_F, out_file=out_file,
                        sa_inst=sa.inst("sa", dict(BL="bl", BLB="blb", SE="se", SEI="se", OUT="out", OUTB="outb",
                                                   VDD="vdd", VSS="vss")))
    return spice.Job(f"sa_mc_{ctx.views.view}_{int(round(vdd * 1000))}mV", deck, [out_file],
                     extra_files={"cells.sp": sa.text})



def offset_rows(offsets_v: np.ndarray, vdd: float, view: str, seed0: int = MC_SEED0) -> list[dict]:
    off = 1e3 * np.asarray(offsets_v, float)
    n = off.size
    # a sample at the bisection bound never flipped: its offset is at least that large (report it, never hide it)
    pinned = int(np.sum(np.abs(off) >= 1e3 * MC_D_MAX_V * (1 - 2.0 ** -(MC_STEPS - 1))))
    mean, sigma = float(np.mean(off)), float(np.std(off, ddof=1)) if n > 1 else math.nan
    cond = f"kit mismatch MC, {n} samples, seeds {seed0}..{seed0 + n - 1}" + (f", {pinned} AT BOUND" if pinned else "")
    R = lambda f, v: row(f, v, "mV", MC_CORNER, MC_TEMP_C, vdd, cond, view, BENCH)
    return [R("sa_offset_mean_mv", mean), R("sa_offset_sigma_mv", sigma),
            R("sa_offset_max_abs_mv", float(np.max(np.abs(off)))),
            R("sa_offset_3sigma_mv", abs(mean) + 3 * sigma if not pinned else math.inf)]


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    runs_mc = int(ctx.extra.get("mc_runs", MC_RUNS_DEFAULT))
    jobs, metas = zip(*[resolve_job(ctx, c) for c in ctx.corners])
    mcs = [mc_job(ctx, v, runs_mc) for v in ctx.vdds]
    results = spice.run_jobs(list(jobs) + mcs, ctx.workers, keep_dir=ctx.keep_dir)
    rows = []
    for corner, res, runs in zip(ctx.corners, results, metas):
        bad = 0
        for r in runs:
            a = analyse_resolve(res[r["file"]], r)
            bad += not a["ok"]
            cond = f"{r['low']} low by {1e3 * SWING_FLOOR_V:.0f} mV (bottom of the BL-swing window)"
            rows.append(row("sa_resolve_ok", 1.0 if a["ok"] else 0.0, "1", corner, r["temp_c"], r["vdd"], cond, view, BENCH))
            rows.append(row("sa_resolve_ps", 1e12 * a["resolve"], "ps", corner, r["temp_c"], r["vdd"],
                            f"SE 50 % to output 50 %, {cond}", view, BENCH))
        spice.progress(f"  {corner}: {len(runs) - bad}/{len(runs)} reads resolved at {1e3 * SWING_FLOOR_V:.0f} mV")
    for vdd, job, res in zip(ctx.vdds, mcs, results[len(jobs):]):
        off = res[job.outputs[0]]["offset_v"]
        new = offset_rows(off, vdd, view)
        rows += new
        spice.progress(f"  offset MC {vdd:g} V: " + ", ".join(f"{x['figure']} {x['value']:.1f}" for x in new))
    rows.append(area_row(CELL, BENCH, view))
    return rows


def verdict(rows: list[dict]) -> tuple[bool, str]:
    """PASS when every read at the bottom of the BL-swing window resolves and the offset (|mean| + 3 sigma, and
    the largest sample) stays below that bottom."""
    lo, _ = spec_limits("bl_swing")
    res = [r for r in rows if r["figure"] == "sa_resolve_ok"]
    o3 = [r["value"] for r in rows if r["figure"] == "sa_offset_3sigma_mv"]
    omax = [r["value"] for r in rows if r["figure"] == "sa_offset_max_abs_mv"]
    bad = sum(r["value"] < 1 for r in res)
    ok = bool(res) and not bad and bool(o3) and max(o3) < lo and max(omax) < lo
    return ok, (f"{len(res) - bad}/{len(res)} reads resolved at {lo:g} mV; offset |mean|+3 sigma "
                f"{max(o3):.1f} mV, largest sample {max(omax):.1f} mV (below {lo:g} mV)")
