"""Bench of the write driver with the negative-BL boost (`ipmarg periph --cell write_driver`).

Method (docs/periphery.md, "Write driver"): one ngspice process per (MOS corner, cap_cmim corner), every
temperature and supply inside. A column of 16 real cells with its wire RC, the precharge cell and the write driver
at row 0; BOOST comes from the drawn boost_timing cell (driven by the write enable, as the block's control drives
it), which also drives the other 15 columns' write drivers. The far-end cell (row 15) is written, the 15 unselected
cells hold the data that leaks into the boosted bitline. The word line is a pulse of the width the block uses
(TIMING: WL_PULSE_NS) at a level vwl, the bench's only swept quantity. For each temperature, supply and side (BL
written with D = 0, BLB with D = 1):
  * a write at WL = VDD (the array's write) and one at WL = VDD - 250 mV (the write-margin row's limit):
    negbl_level_mv = the lowest voltage of the written bitline at the far-end cell while the word line is high
    (both writes are rows; the spec row's window holds for both); flags write_ok_nominal and
    negbl_write_at_limit_ok (1 if the cell was written and stays written after the word line fell);
  * wl_write_margin_mv (assist negbl_boost, the spec row write_margin_negbl) = VDD - the lowest WL level at
    which the write completes (written, and still written 0.4 ns and 1.4 ns after the word line fell), found by
    bisection inside ngspice (N_BISECT steps over WL_SPAN_V: resolution WL_SPAN_V / 2**N_BISECT).
  * information: boost_delay_ps (WE 50 % -> BOOST 50 %), bl_at_kick_mv (far-end bitline when KICK crosses
    VDD/2), write_bl_fall_ps, negbl_nbl_node_mv, and wl_write_margin_dc_peak_mv: the old DC figure, a WL sweep
    with the bitline held at the peak level of the limit write (never the row: the boost decays, DC holds it).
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
BOOST_CELL = "boost_timing"
BENCH = "periph_write_driver"
N_ROWS = 16
N_COLS = 16
WL_BELOW_VDD_V = 0.25     # the limit write: WL at VDD - 250 mV (limit of spec row write_margin_negbl)
WL_SPAN_V = 0.60          # bisection of the WL level over [VDD - 0.6 V, VDD]
N_BISECT = 8              # 0.6 V / 2**8 = 2.3 mV resolution
OK_FRAC = 0.8             # written: the written node below the other by more than 0.8 VDD
C_LOAD_BL_F = 25e-15      # the other columns' bitlines, lumped, on the BOOST load drivers (their kick is not measured)
FLAGS = ("write_ok_nominal", "negbl_write_at_limit_ok")


@dataclass(frozen=True)
class Timing:
    """The write cycle (ns) at 0.9 V, as the block's control gives it (/work: docs/periphery.md "Timing contract").
    WE rises at we_on; the word line rises 0.1 ns later and stays high WL_PULSE_NS; WE falls after the word line,
    the precharge after WE. BOOST is not a bench source: boost_timing makes it from WE."""

    edge: float = 0.05
    wl_edge: float = 0.10
    set_end: float = 0.1
    pre_off: float = 0.3
    we_on: float = 0.4
    wl_on: float = 0.5
    wl_off: float = 2.7
    we_off: float = 2.8
    pre_on: float = 2.9
    check_a: float = 3.1      # written here (0.4 ns after the WL fell) ...
    check_b: float = 4.1      # ... and still here (1.4 ns after, precharge done)
    stop: float = 4.15
    step: float = 0.002
    max_step: float = 0.01

    @property
    def level_from(self) -> float:
        return self.we_on + 0.1

    @property
    def wl_pulse_ns(self) -> float:
        return self.wl_off - self.wl_on


TIMING = Timing()
WL_PULSE_NS = TIMING.wl_pulse_ns

SIDES = (  # side, data, selected cell's initial Q, unselected cells' Q (the state leaking into the boosted line), sign
    ("bl", 0, 1, 1, 1),
    ("blb", 1, 0, 0, -1),
)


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
    lines.append(v.cells["precharge"].inst("pre", dict(BL="bl_0", BLB="blb_0", PCB="pcb", VDD="vdd", VDDC="vddc")))
    lines.append(v.cells[CELL].inst("wd", dict(BL="bl_0", BLB="blb_0", D="d", DB="db", WE="we", BOOST="boost", NBL="nbl",
                                               KICK="kick", VDD="vdd", VSS="vss")))
    return "\n".join(lines) + "\n", far_bl, far_blb


def boost_lines(ctx: BenchContext) -> tuple[str, str]:
    """The boost_timing instance (WE -> BOOST) and the other columns' write drivers loading BOOST."""
    v = ctx.views
    bt = v.cells[BOOST_CELL].inst("bt", dict(WE="we", NBLEN="nblen", BOOST="boost", VDD="vdd", VSS="vss"))
    load = v.cells[CELL].inst("wdload", dict(BL="ld_bl", BLB="ld_blb", D="d", DB="db", WE="we", BOOST="boost",
                                             NBL="ld_nbl", KICK="ld_kick", VDD="vdd", VSS="vss")) + f" m={N_COLS - 1}"
    return bt, load


def _tran_job(ctx: BenchContext, corner: str, cap_corner: str):
    col, far_bl, far_blb = column_netlist(ctx)
    level_only = ctx.extra.get("level_only", set())
    runs = []
    for t, v in itertools.product(ctx.temps_for(corner), ctx.vdds):
        for side, dat, qsel, qun, sgn in SIDES:
            runs.append(dict(idx=len(runs), temp_c=t, vdd=v, side=side, dat=dat, qsel=qsel, qun=qun, sgn=sgn,
                             far=far_bl if side == "bl" else far_blb,
                             bisect=(corner, float(t)) not in level_only))
    bt, load = boost_lines(ctx)
    out = "wd_res.txt"
    deck = spice.render("periph_write_driver.cir.j2", view=ctx.views.view, corner=corner, cap_corner=cap_corner,
                        n_rows=N_ROWS, n_load=N_COLS - 1, mos_lib=pdk.mos_lib_line(corner),
                        cap_lib=pdk.cap_lib_line(cap_corner), t=dict(asdict(TIMING), level_from=TIMING.level_from),
                        runs=runs, wl_below=WL_BELOW_VDD_V, wl_span=WL_SPAN_V, n_bisect=N_BISECT, ok_frac=OK_FRAC,
                        boost_inst=bt, load_inst=load, c_load_bl=C_LOAD_BL_F, out=out)
    cells = ctx.views.netlist_text(["precharge", CELL, BOOST_CELL])
    label = f"wd_{ctx.views.view}_{corner}_{cap_corner}"
    return spice.Job(label, deck, [out], extra_files={"cells.sp": cells, "column.sp": col}), runs


def _parse(res: dict, runs: list) -> dict:
    """run index -> {'nominal': {...}, 'limit': {...}, 'lowest_ok_v': V or None}."""
    d = res["wd_res.txt"]
    out = {r["idx"]: {} for r in runs}
    for i in range(len(d["run"])):
        idx, kind = int(round(d["run"][i])), int(round(d["kind"][i]))
        if kind == 2:
            out[idx]["lowest_ok_v"] = float(d["vwl"][i])
            out[idx]["highest_bad_v"] = float(d["ok"][i])      # the bisection's lo in the 'ok' column
            continue
        out[idx]["nominal" if kind == 0 else "limit"] = dict(
            vwl=float(d["vwl"][i]), ok=bool(d["ok"][i] > 0.5), level=float(d["level"][i]), nbl=float(d["nbl"][i]),
            tboost=float(d["tboost"][i]), blkick=float(d["blkick"][i]), dq=float(d["dq"][i]))
    return out


def _wm_job(ctx: BenchContext, corner: str, cap_corner: str, levels: dict):
    """DC WL sweep with the bitline held at the limit write's peak level (information, not the row)."""
    runs = []
    for t, v in itertools.product(ctx.temps_for(corner), ctx.vdds):
        runs.append(dict(temp_c=t, vdd=v, lvl_bl=levels[(t, v, "bl")], lvl_blb=levels[(t, v, "blb")], wl_max=v + 0.4,
                         tag="boost", file_q=tfile("wm_q", t, v), file_qb=tfile("wm_qb", t, v)))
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


def margin_of(p: dict, vdd: float) -> tuple[float, str]:
    """Transient write margin (V) from one side's parsed runs, and a note. NaN when the nominal write fails."""
    nom = p.get("nominal", {})
    if not nom.get("ok", False):
        return math.nan, "the write at WL = VDD fails"
    lowest = p.get("lowest_ok_v")
    if lowest is None:
        return math.nan, "no bisection"
    if lowest >= vdd - 1e-9:
        return 0.0, "the bisection found no WL level below VDD that writes"
    note = f"lowest WL that writes {1e3 * lowest:.1f} mV (resolution {1e3 * WL_SPAN_V / 2 ** N_BISECT:.1f} mV)"
    if lowest <= vdd - WL_SPAN_V + WL_SPAN_V / 2 ** N_BISECT + 1e-9:
        note += f"; at least {1e3 * WL_SPAN_V:.0f} mV (the span's end)"
    return vdd - lowest, note


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    keys = list(itertools.product(ctx.corners, CAP_CORNERS))
    jobs, metas = zip(*[_tran_job(ctx, c, cc) for c, cc in keys])
    tran = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows, peak_levels = [], {}
    for (corner, cc), res, runs in zip(keys, tran, metas):
        parsed = _parse(res, runs)
        lv = {}
        for r in runs:
            p = parsed[r["idx"]]
            t, v = r["temp_c"], r["vdd"]
            label = "BL" if r["side"] == "bl" else "BLB"
            for kind, wl_text in (("nominal", "WL = VDD"), ("limit", f"WL = VDD-{1e3 * WL_BELOW_VDD_V:.0f} mV")):
                a = p[kind]
                cond = f"{label}, cap {cc}, far-end cell, {wl_text}"
                rows.append(row("negbl_level_mv", 1e3 * a["level"], "mV", corner, t, v, cond, view, BENCH))
                rows.append(row("negbl_nbl_node_mv", 1e3 * a["nbl"], "mV", corner, t, v,
                                f"NBL node, {label} write, cap {cc}, {wl_text}", view, BENCH))
            nom, lim = p["nominal"], p["limit"]
            rows.append(row("write_ok_nominal", 1.0 if nom["ok"] else 0.0, "1", corner, t, v,
                            f"{label} write at WL = VDD written and kept after the WL fell, cap {cc}", view, BENCH))
            rows.append(row("negbl_write_at_limit_ok", 1.0 if lim["ok"] else 0.0, "1", corner, t, v,
                            f"{label} write at WL = VDD-{1e3 * WL_BELOW_VDD_V:.0f} mV written and kept, cap {cc}",
                            view, BENCH))
            rows.append(row("boost_delay_ps", 1e12 * (nom["tboost"] - 1e-9 * (TIMING.we_on + TIMING.edge / 2)), "ps",
                            corner, t, v, f"WE 50 % to BOOST 50 % (boost_timing), cap {cc}", view, BENCH))
            rows.append(row("bl_at_kick_mv", 1e3 * nom["blkick"], "mV", corner, t, v,
                            f"far-end {label} when the kick starts (BOOST at 10 % VDD), cap {cc}", view, BENCH))
            if r["bisect"]:
                m, note = margin_of(p, v)
                rows.append(row("wl_write_margin_mv", 1e3 * m, "mV", corner, t, v,
                                f"transient, {label} written, cap {cc}, WL pulse {WL_PULSE_NS:g} ns; {note}",
                                view, BENCH, assist="negbl_boost", bias_v=0.0))
            lv[(t, v, r["side"])] = lim["level"]
        peak_levels[(corner, cc)] = lv
        spice.progress(f"  {corner}/{cc}: negative-BL level {1e3 * min(lv.values()):.0f} .. "
                       f"{1e3 * max(lv.values()):.0f} mV (limit write)")
    # information: the DC figure with the bitline held at the limit write's peak level
    wjobs, wmetas = zip(*[_wm_job(ctx, c, cc, peak_levels[(c, cc)]) for c, cc in keys])
    wres = spice.run_jobs(wjobs, ctx.workers, keep_dir=ctx.keep_dir)
    for (corner, cc), res, runs in zip(keys, wres, wmetas):
        for r in runs:
            w, which = _wm(res, r)
            rows.append(row("wl_write_margin_dc_peak_mv", 1e3 * w.margin, "mV", corner, r["temp_c"], r["vdd"],
                            f"information, not the row: DC WL sweep, {which}, bitline held at its peak "
                            f"(BL {1e3 * r['lvl_bl']:.0f} / BLB {1e3 * r['lvl_blb']:.0f} mV), cap {cc}",
                            view, BENCH, assist="negbl_boost_dc_peak", bias_v=0.0))
    return rows


def short_level_only(pairs: dict, view: str, spec_path=None) -> set:
    """The (corner, temperature) pairs of a short form at which no write-margin figure is asked: those the spec row
    write_margin_negbl does not hold in `ipmarg check --short` (in this view). There the bench measures the level and
    the flags (writes at WL = VDD and at the limit) and skips the bisection -- the short form measures what its
    check needs, no more."""
    from pathlib import Path

    from .. import spec
    sp = spec.load(spec_path or Path(__file__).resolve().parents[2] / "spec" / "sg13g2_6t.yaml")
    row_ = next(r for r in sp.rows if r.id == "write_margin_negbl")
    asked = {(c, float(t)) for c, t in row_.conditions(short=True, view=view)}
    return {(c, float(t)) for c, ts in pairs.items() for t in ts if (c, float(t)) not in asked}


def verdict(rows: list) -> tuple[bool, str]:
    """Every figure this bench judges: the negative-BL level inside the spec window (row negbl_level) for both
    writes, the transient write margin above the spec limit (row write_margin_negbl), and every flag (FLAGS) 1."""
    lo, hi = spec_limits("negbl_level")
    wm_lo, _ = spec_limits("write_margin_negbl")
    vmin, cmin = worst_text(rows, "negbl_level_mv", min)
    vmax, cmax = worst_text(rows, "negbl_level_mv", max)
    wm = [r for r in rows if r["figure"] == "wl_write_margin_mv" and r["assist"] == "negbl_boost"]
    wmin, cw = worst_text(wm, "wl_write_margin_mv", min)
    ok = (vmin >= lo) and (vmax <= hi) and (wmin >= wm_lo)
    text = (f"negative-BL level {vmin:.0f} ({cmin}) .. {vmax:.0f} mV ({cmax}), window {lo:g}..{hi:g} mV; "
            f"transient write margin >= {wmin:.1f} mV ({cw}), limit {wm_lo:g} mV")
    for flag in FLAGS:
        sel = [r for r in rows if r["figure"] == flag]
        bad = [r for r in sel if not r["value"] == 1.0]
        if not sel:
            ok, text = False, text + f"; {flag}: not measured"
        elif bad:
            ok = False
            b = bad[0]
            text += f"; {flag} = 0 at {len(bad)} of {len(sel)} ({b['corner']}/{b['temp_c']:g}C, {b['detail']})"
        else:
            text += f"; {flag} 1 at all {len(sel)}"
    return ok, text
