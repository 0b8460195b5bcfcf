"""Bench of the VDDc header with retention clamp (`ipmarg periph --cell vddc_header`).

Method (docs/periphery.md, "VDDc header"): one ngspice process per MOS corner, every temperature inside, at the
array's supply VDD = 1.2 V (the spec row compares retention leakage with the leakage at 1.2 V). The header feeds
a 16x16 array of the bitcell's schematic probe view (instances with m=, in every view: post-layout here means the
extracted header) and a rail-wire estimate.
  retention_vddc_mv               VDDC in sleep: DC equilibrium of clamp + header leakage against the array
  array_sleep_current_na          current the supplies deliver in sleep (bitlines at 0 V, as the cell bench)
  array_active_current_na         the same at 1.2 V, header on, bitlines precharged, WL = 0
  array_retention_leakage_ratio   sleep / active (inf if a cell lost its state)       (spec row retention_leakage)
  vddc_wake_ns                    SLEEP at VDD/2 until VDDC stays within 2 % of VDD (16x16 load)
  vddc_write_droop_mv             VDDC before a row write minus its lowest value during it (16 cells flip)
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

import numpy as np

from .. import bitline, pdk, spice
from .post import area_row
from .column import BenchContext, CellNetlist, edge_time, row, settle_time, spec_limits, tfile

CELL = "vddc_header"
BENCH = "periph_vddc_header"
VDD = pdk.VDD_NOMINAL
N_ROWS, N_COLS = bitline.N_ROWS, bitline.N_COLS
WAKE_TOL = 0.02          # "back to full VDDc": within 2 % of VDD


@dataclass(frozen=True)
class Timing:
    wake: float = 1.0
    edge: float = 0.05
    wbl: float = 5.0      # written cells' BL to 0 (write driver)
    wl_on: float = 5.2
    wl_off: float = 6.2
    stop: float = 7.5
    step: float = 0.005
    max_step: float = 0.02


TIMING = Timing()


def rail_cap_f() -> float:
    """VDDC rail of the array: one word-line-long Metal1 rail per row (pre-layout estimate)."""
    return N_ROWS * bitline.wordline_wire_cap(N_COLS)


def build_job(ctx: BenchContext, corner: str, vdd: float = VDD) -> tuple[spice.Job, dict]:
    v = ctx.views
    temps = ctx.temps_for(corner)
    files = {t: dict(sleep=tfile("sleep", t, vdd), active=tfile("active", t, vdd), tran=tfile("wake", t, vdd))
             for t in temps}
    hdr = v.cells[CELL].inst("hdr", dict(VDD="vdd", VDDC="vddc", SLEEP="sleep", VSS="vss"))
    # the array: the bitcell's schematic probe view in every view of this bench (instances with m=; the bitcell's
    # extracted view is a wrapper around a subcircuit, which m= cannot reach). Post-layout here = the header.
    from ..cells import bit6t
    bc = CellNetlist("bitcell_probe_hdr", bit6t.subckt(bit6t.default_params(), name="bitcell_probe_hdr", probe=True))
    cw = bc.inst("w", dict(BL="wbl", BLB="wblb", WL="wl", VDDC="vddc", VSS="vss", Q="qw", QB="qbw"))
    ca0 = bc.inst("a0", dict(BL="bl", BLB="bl", WL="vss", VDDC="vddc", VSS="vss", Q="q0", QB="qb0"))
    ca1 = bc.inst("a1", dict(BL="bl", BLB="bl", WL="vss", VDDC="vddc", VSS="vss", Q="q1", QB="qb1"))
    deck = spice.render("periph_vddc_header.cir.j2", view=v.view, corner=corner, vdd=vdd, temps=temps,
                        files=files, mos_lib=pdk.mos_lib_line(corner), t=asdict(TIMING), header_inst=hdr,
                        cell_w=cw, cell_a0=ca0, cell_a1=ca1,
                        n_rows=N_ROWS, n_cols=N_COLS, n_write=N_COLS, n_hold=N_ROWS * N_COLS - N_COLS,
                        c_rail=rail_cap_f(), r_pre=bitline.R_PRECHARGE)
    outs = [f for d in files.values() for f in d.values()]
    label = f"hdr_{v.view}_{corner}"
    return spice.Job(label, deck, outs, extra_files={"cells.sp": bc.text + "\n" + v.cells[CELL].text}), files


def delivered(d: dict) -> float:
    """Current the supplies deliver (A): VDD always, a bitline source only when it sources (as ipmarg/measure/leakage)."""
    tot = -float(d["i(vdd)"][0])
    for src in ("i(vbl)", "i(vwbl)", "i(vwblb)"):
        tot += max(0.0, -float(d[src][0]))
    return tot


def analyse(res: dict, f: dict, vdd: float) -> dict:
    sl, ac, tr = res[f["sleep"]], res[f["active"]], res[f["tran"]]
    held = all(float(sl[k][0]) > 0.05 for k in ("qs0", "qs1", "qsw"))
    i_sleep, i_act = delivered(sl), delivered(ac)
    t = tr["time"]
    vddc = tr["v(vddc)"]
    t_sl = edge_time(t, tr["v(sleep)"], vdd / 2, False, after=0.5 * TIMING.wake * 1e-9)
    t_ok = settle_time(t[t < TIMING.wbl * 1e-9], vddc[t < TIMING.wbl * 1e-9], vdd, WAKE_TOL * vdd, after=t_sl)
    before = float(np.interp(TIMING.wl_on * 1e-9, t, vddc))
    win = (t >= TIMING.wbl * 1e-9) & (t <= (TIMING.wl_off + 0.5) * 1e-9)
    droop = before - float(np.min(vddc[win]))
    written = float(tr["v(qw)"][-1]) < float(tr["v(qbw)"][-1])
    kept = float(tr["v(q0)"][-1]) < float(tr["v(qb0)"][-1]) and float(tr["v(q1)"][-1]) > float(tr["v(qb1)"][-1])
    return dict(vret=float(sl["vret"][0]), held=held, i_sleep=i_sleep, i_act=i_act, wake=t_ok - t_sl,
                droop=droop, written=written, kept=kept)


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    jobs, metas = zip(*[build_job(ctx, c) for c in ctx.corners])
    results = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows = []
    for corner, res, files in zip(ctx.corners, results, metas):
        for temp in files:
            a = analyse(res, files[temp], VDD)
            R = lambda fig, val, unit, det: rows.append(row(fig, val, unit, corner, temp, VDD, det, view, BENCH))
            st = "" if a["held"] else " (STATE LOST)"
            R("retention_vddc_mv", 1e3 * a["vret"], "mV", "SLEEP high, bitlines 0 V, 16x16 array, DC" + st)
            R("array_sleep_current_na", 1e9 * a["i_sleep"], "nA", f"16x16 array + header + clamp, sleep{st}")
            R("array_active_current_na", 1e9 * a["i_act"], "nA", "16x16 array + header + clamp, 1.2 V, bitlines at VDD, WL=0")
            ratio = a["i_sleep"] / a["i_act"] if a["held"] else math.inf
            R("array_retention_leakage_ratio", ratio, "1",
              f"I(sleep, VDDC {1e3 * a['vret']:.0f} mV) / I(1.2 V), 16x16 array with header and clamp{st}")
            R("retention_state_ok", 1.0 if a["held"] else 0.0, "1", "every array instance keeps its state in sleep")
            R("vddc_wake_ns", 1e9 * a["wake"], "ns",
              f"SLEEP 50 % to VDDC within {100 * WAKE_TOL:.0f} % of VDD, 16x16 load (VDDC only, not a read)")
            R("vddc_write_droop_mv", 1e3 * a["droop"], "mV",
              f"VDDC dip while {N_COLS} cells of a row flip" + ("" if a["written"] and a["kept"] else " (WRITE FAILED)"))
        sub = [r for r in rows if r["corner"] == corner]
        g = lambda f: [r["value"] for r in sub if r["figure"] == f]
        spice.progress(f"  {corner}: retention VDDC {min(g('retention_vddc_mv')):.0f} .. {max(g('retention_vddc_mv')):.0f} mV, "
                       f"leakage ratio {min(g('array_retention_leakage_ratio')):.2f} .. {max(g('array_retention_leakage_ratio')):.2f}, "
                       f"wake {max(g('vddc_wake_ns')):.2f} ns, droop {max(g('vddc_write_droop_mv')):.0f} mV")
    rows.append(area_row(CELL, BENCH, view))
    return rows


def verdict(rows: list[dict]) -> tuple[bool, str]:
    """PASS when every cell keeps its state in sleep, the array's retention leakage ratio holds the spec row at
    its temperature (27 C), and VDDC wakes within a quarter of the wake-to-read budget."""
    _, ratio_max = spec_limits("retention_leakage")
    _, wake_max = spec_limits("wake_time")
    g = lambda f: [r for r in rows if r["figure"] == f]
    held = all(r["value"] == 1 for r in g("retention_state_ok"))
    r27 = [r["value"] for r in g("array_retention_leakage_ratio") if r["temp_c"] == 27.0]
    wake = [r["value"] for r in g("vddc_wake_ns")]
    lv = [r["value"] for r in g("retention_vddc_mv")]
    ok = held and bool(wake) and all(w == w and w < 0.25 * wake_max for w in wake) and (not r27 or max(r27) <= ratio_max)
    return ok, (f"retention VDDC {min(lv):.0f} .. {max(lv):.0f} mV, states held: {held}; array leakage ratio at 27 C "
                f"{max(r27) if r27 else float('nan'):.2f} (spec <= {ratio_max:g}); VDDC wake {max(wake):.2f} ns")
