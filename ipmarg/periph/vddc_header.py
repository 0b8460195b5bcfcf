"""Retention bench of the VDDc header with its retention clamp and the bitlines' sleep state
(`ipmarg periph --cell vddc_header`).

Method (docs/periphery.md, "VDDc header" and "Bitlines in sleep"): one ngspice process per MOS corner, every
temperature inside, at the array's supply VDD = 1.2 V (the spec row compares the retention leakage with the leakage
at 1.2 V). The header feeds a real 16x16 array: 256 instances of the bitcell's probe view (the extracted cell in the
post-layout view), each column's bitline RC, and at each column's foot the drawn precharge cell and bitline sleep
clamp (ipmarg/periph/retention_array.py); post-layout, every one of these cells is its extracted layout.
  retention_vddc_mv               VDDC in sleep: DC equilibrium of clamp + header leakage against the array
  retention_bl_mv                 the bitlines in sleep (clamped to VDDC by bl_sleep)
  array_sleep_current_na          current the supplies deliver in sleep
  array_active_current_na         the same at 1.2 V, header on, bitlines precharged to VDD, WL = 0
  array_retention_leakage_ratio   sleep / active (inf if a cell lost its state)       (spec row retention_leakage)
  retention_state_ok              1 if all 256 cells keep their data in sleep (and in active standby)
  vddc_wake_ns                    SLEEP at VDD/2 until VDDC stays within 2 % of VDD
  bl_restore_ns                   SLEEP at VDD/2 until every far-end bitline stays within 2 % of VDD
  array_wake_ns                   the later of the two: the array is ready for an access (wake budget input)
  vddc_write_droop_mv             VDDC dip while a whole row (16 cells) is written after the wake
  array_write_ok                  1 if the row write flipped its 16 cells and the other 240 kept their data
"""
from __future__ import annotations

import math
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from .. import bitline, pdk, spice
from . import retention_array as ra
from .column import BenchContext, edge_time, row, settle_time, spec_limits, tfile
from .post import area_row

CELL = "vddc_header"
BENCH = "periph_vddc_header"
VDD = pdk.VDD_NOMINAL
N = ra.N
SPEC_PATH = Path(__file__).resolve().parents[2] / "spec" / "sg13g2_6t.yaml"
WAKE_TOL = 0.02          # "restored": within 2 % of VDD
HOLD_MIN_V = 0.05        # a cell keeps its state: stored-high node at least this far above the stored-low node
SOURCES = ("i(vsl)", "i(vpcb)", "i(vwen)", "i(vwl0)", "i(vwloff)")


@dataclass(frozen=True)
class Timing:
    wake: float = 0.5
    edge: float = 0.05
    wbl: float = 4.0      # row write: write-driver stand-ins pull every BL to 0, PCB high
    wl_on: float = 4.2
    wl_off: float = 5.2
    pre_back: float = 5.4
    stop: float = 6.0
    set_end: float = 0.1
    out_step: float = 0.25   # tran's tstep: the grid `linearize` puts the 512 storage nodes on (accuracy: max_step)
    max_step: float = 0.05


TIMING = Timing()


def rail_cap_f() -> float:
    """VDDC rail of the array between the columns: one word-line-long rail per row (pre-layout estimate)."""
    return N * bitline.wordline_wire_cap(N)


def conditions(ctx: BenchContext) -> dict:
    """corner -> temperatures this run covers: the full matrix, or the short form plus every condition the spec's
    short check asks of the retention row (its 27 C row at tt and at its worst corner, ff)."""
    if ctx.pairs is None:
        return {c: list(ctx.temps) for c in ctx.corners}
    from .. import spec
    want = {c: list(ts) for c, ts in ctx.pairs.items()}
    row_ = next(r for r in spec.load(SPEC_PATH).rows if r.id == "retention_leakage")
    for c, t in row_.conditions(short=True):
        if t not in want.setdefault(c, []):
            want[c] = sorted(want[c] + [t])
    return want


def build_job(ctx: BenchContext, corner: str, temps: list, vdd: float = VDD) -> tuple[spice.Job, dict]:
    v = ctx.views
    files = {t: dict(sleep=tfile("sleep", t, vdd), active=tfile("active", t, vdd), tran=tfile("wake", t, vdd),
                     fin=tfile("fin", t, vdd)) for t in temps}
    hdr = v.cells[CELL].inst("hdr", dict(VDD="vdd", VDDC="vddc", SLEEP="sleep", VSS="vss"))
    post_cells = v.bitcell.view == "post"
    deck = spice.render("periph_vddc_header.cir.j2", view=v.view, corner=corner, vdd=vdd, temps=temps, files=files,
                        mos_lib=pdk.mos_lib_line(corner), t=asdict(TIMING), header_inst=hdr, n=N,
                        c_rail=0.0 if post_cells else rail_cap_f(), r_write=bitline.R_WRITE_DRIVER,
                        nodeset=ra.nodeset_line(), qs=" ".join(ra.storage_vectors()))
    outs = [f for d in files.values() for f in d.values()]
    array = "\n".join(ra.array_lines(v) + ra.state_setter_lines()) + "\n"
    cells = v.netlist_text([CELL, "precharge", "bl_sleep"])
    return spice.Job(f"hdr_{v.view}_{corner}", deck, outs, extra_files={"cells.sp": cells, "array.sp": array}), files


def delivered(d: dict) -> float:
    """Current the supplies deliver (A): VDD, and a control source only when it sources (as measure/leakage)."""
    return -float(d["i(vdd)"][-1]) + sum(max(0.0, -float(d[s][-1])) for s in SOURCES)


def analyse(res: dict, f: dict, vdd: float) -> dict:
    sl, ac, tr, fin = res[f["sleep"]], res[f["active"]], res[f["tran"]], res[f["fin"]]
    smin = min(ra.state_margin(sl, after_write=False), ra.state_margin(ac, after_write=False))
    held = smin > HOLD_MIN_V
    t = tr["time"]
    vddc = tr["v(vddc)"]
    t_sl = edge_time(t, tr["v(sleep)"], vdd / 2, False, after=0.5 * TIMING.wake * 1e-9)
    pre = t < TIMING.wbl * 1e-9
    tol = WAKE_TOL * vdd
    t_vddc = settle_time(t[pre], vddc[pre], vdd, tol, after=t_sl)
    t_bl = max(settle_time(t[pre], tr[f"v({s}{c}_{N})"][pre], vdd, tol, after=t_sl)
               for c in range(N) for s in ("bl", "blb"))
    before = float(np.interp(TIMING.wl_on * 1e-9, t, vddc))
    win = (t >= TIMING.wbl * 1e-9) & (t <= (TIMING.wl_off + 0.5) * 1e-9)
    return dict(vret=float(sl["vret"][-1]), vbl=float(sl["vbl"][-1]), held=held, smin=smin,
                i_sleep=delivered(sl), i_act=delivered(ac), wake_vddc=t_vddc - t_sl, wake_bl=t_bl - t_sl,
                droop=before - float(np.min(vddc[win])), write_ok=ra.state_margin(fin, after_write=True) > HOLD_MIN_V)


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    t0 = time.monotonic()
    jobs, metas = zip(*[build_job(ctx, c, ts) for c, ts in conditions(ctx).items()])
    results = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    spice.progress(f"  retention bench: {len(jobs)} decks of {N * N} cell instances in {time.monotonic() - t0:.1f} s")
    rows = []
    cells = f"{N}x{N} array ({N * N} instances, {ctx.views.bitcell.view}-layout cells) + header + clamp + precharge + bl_sleep"
    for corner, res, files in zip(conditions(ctx), results, metas):
        for temp in files:
            a = analyse(res, files[temp], VDD)
            R = lambda fig, val, unit, det: rows.append(row(fig, val, unit, corner, temp, VDD, det, view, BENCH))
            st = "" if a["held"] else " (STATE LOST)"
            R("retention_vddc_mv", 1e3 * a["vret"], "mV", f"SLEEP high, bitlines clamped to VDDC, DC{st}")
            R("retention_bl_mv", 1e3 * a["vbl"], "mV", "far-end BL of column 0 in sleep (bl_sleep to VDDC)")
            R("array_sleep_current_na", 1e9 * a["i_sleep"], "nA", f"{cells}, sleep{st}")
            R("array_active_current_na", 1e9 * a["i_act"], "nA", f"{cells}, 1.2 V, bitlines at VDD, WL=0")
            ratio = a["i_sleep"] / a["i_act"] if a["held"] else math.inf
            R("array_retention_leakage_ratio", ratio, "1",
              f"I(sleep, VDDC {1e3 * a['vret']:.0f} mV, BL at VDDC) / I(1.2 V, BL at VDD), {cells}{st}")
            R("retention_state_ok", 1.0 if a["held"] else 0.0, "1",
              f"all {N * N} cells keep their data in sleep and active standby (smallest margin {1e3 * a['smin']:.0f} mV)")
            R("vddc_wake_ns", 1e9 * a["wake_vddc"], "ns", f"SLEEP 50 % to VDDC within {100 * WAKE_TOL:.0f} % of VDD")
            R("bl_restore_ns", 1e9 * a["wake_bl"], "ns",
              f"SLEEP 50 % to all {2 * N} far-end bitlines within {100 * WAKE_TOL:.0f} % of VDD (PCB falls with SLEEP)")
            R("array_wake_ns", 1e9 * max(a["wake_vddc"], a["wake_bl"]), "ns",
              "SLEEP 50 % to VDDC and every bitline restored (not yet a read: the pattern test adds the access)")
            R("vddc_write_droop_mv", 1e3 * a["droop"], "mV", f"VDDC dip while the {N} cells of a row flip")
            R("array_write_ok", 1.0 if a["write_ok"] else 0.0, "1",
              f"row write after the wake flipped its {N} cells, the other {N * N - N} kept their data")
        sub = [r for r in rows if r["corner"] == corner]
        g = lambda f: [r["value"] for r in sub if r["figure"] == f]
        spice.progress(f"  {corner}: retention VDDC {min(g('retention_vddc_mv')):.0f} .. {max(g('retention_vddc_mv')):.0f} mV, "
                       f"leakage ratio {min(g('array_retention_leakage_ratio')):.3f} .. "
                       f"{max(g('array_retention_leakage_ratio')):.3f}, wake {max(g('array_wake_ns')):.2f} ns, "
                       f"droop {max(g('vddc_write_droop_mv')):.0f} mV")
    for name in (CELL, "bl_sleep"):
        rows.append(area_row(name, BENCH, view))
    return rows


def verdict(rows: list[dict]) -> tuple[bool, str]:
    """PASS when every cell keeps its state (sleep, active, and through the wake and a row write), the array's
    retention leakage ratio holds the spec row at its temperature (27 C), and VDDC and the bitlines are restored
    within a quarter of the wake-to-read budget."""
    _, ratio_max = spec_limits("retention_leakage")
    _, wake_max = spec_limits("wake_time")
    g = lambda f: [r for r in rows if r["figure"] == f]
    flags = all(r["value"] == 1 for f in ("retention_state_ok", "array_write_ok") for r in g(f))
    r27 = [r["value"] for r in g("array_retention_leakage_ratio") if r["temp_c"] == 27.0]
    wake = [r["value"] for r in g("array_wake_ns")]
    lv = [r["value"] for r in g("retention_vddc_mv")]
    ok = (flags and bool(wake) and bool(g("retention_state_ok")) and all(w == w and w < 0.25 * wake_max for w in wake)
          and (not r27 or max(r27) <= ratio_max))
    return ok, (f"retention VDDC {min(lv):.0f} .. {max(lv):.0f} mV, states held and row written: {flags}; "
                f"array leakage ratio at 27 C {max(r27) if r27 else float('nan'):.3f} (spec <= {ratio_max:g}); "
                f"wake (VDDC + bitlines) {max(wake):.2f} ns")
