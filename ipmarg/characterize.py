"""`ipmarg cell`: hold/read butterflies (Seevinck SNM), read N-curve, WL-sweep write margin, Iread, DRV and
leakage at every (corner, temperature, supply), one ngspice process per (corner, temperature), in parallel."""
from __future__ import annotations

import itertools
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import pdk, spice
from .cells import bit6t
from .measure import butterfly, drv, iread, leakage, ncurve, write_margin

R_ON, R_OFF = "1e-3", "1e15"
DRV_GRID = dict(vmax=0.45, vstep=0.003, dmin=0.03, dstep=0.01)  # DRV above 0.45 V reads as inf (fails)
ACTIVE_LEAK_VDD = pdk.VDD_NOMINAL


@dataclass
class CellView:
    """What the benches simulate: the probe-view subcircuit text (pre-layout from the schematic, post-layout
    from extraction) and its name."""

    name: str
    netlist: str
    view: str = "pre"  # "pre" or "post"

    @classmethod
    def schematic(cls, params: bit6t.Bit6tParams) -> "CellView":
        name = f"{params.name}_probe"
        return cls(name, bit6t.subckt(params, name=name, probe=True), "pre")


@dataclass
class Curves:
    """Arrays kept for the plots (not written as waveforms)."""

    data: dict = field(default_factory=dict)


def _tfile(prefix, t):
    return f"{prefix}_{'m' if t < 0 else ''}{abs(int(round(t)))}.txt"


def build_job(cell: CellView, corner: str, temp_c: float, vdds: list[float], vret: float,
              mismatch: bool = False, label_extra: str = "", with_retention: bool = True,
              write_bl_low: float = 0.0) -> tuple[spice.Job, dict]:
    """One ngspice deck for one (corner, temperature): all supplies; retention leakage and DRV unless
    with_retention=False (the sizing sweep skips them); write_bl_low < 0 applies a negative bitline."""
    supplies, outputs = [], []
    for j, v in enumerate(vdds):
        files = {k: f"{k}_{j}.txt" for k in ("hold_a", "hold_b", "read_a", "read_b", "write_q", "write_qb",
                                              "iread", "leak_q0", "leak_q1")}
        outputs += files.values()
        supplies.append(dict(vdd=v, step=v / 300.0, wl_max=v + 0.4, wl_step=0.002, files=files))
    retention = []
    # retention: the bitlines where the drawn periphery holds them in sleep (bl_sleep ties both to VDDC, the
    # precharge is off; docs/periphery.md "Bitlines in sleep"), not at 0 V, a state no drawn circuit sets
    for tag, vddc, vbl in (("act", ACTIVE_LEAK_VDD, ACTIVE_LEAK_VDD), ("ret", vret, vret)):
        r = dict(vddc=vddc, vbl=vbl, file_q0=f"{tag}_q0.txt", file_q1=f"{tag}_q1.txt")
        retention.append(r)
        if with_retention:
            outputs += [r["file_q0"], r["file_q1"]]
    t = dict(temp_c=temp_c, supplies=supplies, retention=retention, drv_a="drv_a.txt", drv_b="drv_b.txt")
    if with_retention:
        outputs += ["drv_a.txt", "drv_b.txt"]
    deck = spice.render(
        "cell_char.cir.j2", cell_name=cell.name, corner=corner, view=cell.view,
        mos_lib=pdk.mos_lib_line(corner, mismatch), cell_include="cell.sp",
        vdds=vdds, temps=[t], r_on=R_ON, r_off=R_OFF, drv=DRV_GRID, with_retention=with_retention,
        write_bl_low=write_bl_low,
    )
    label = f"cell_{cell.view}_{corner}_{_tfile('', temp_c)[1:-4]}C{label_extra}"
    return spice.Job(label, deck, outputs, extra_files={"cell.sp": cell.netlist}), t


def _row(figure, value, unit, corner, temp_c, vdd_v, detail, view, bench="cell_char"):
    return dict(figure=figure, value=float(value), unit=unit, corner=corner, temp_c=float(temp_c),
                vdd_v=float(vdd_v), detail=detail, view=view, bench=bench)


def analyse(result: dict, corner: str, temp_c: float, vdds: list[float], vret: float, view: str,
            curves: dict | None = None) -> list[dict]:
    """Turn one job's wrdata tables into result rows (SI values converted to the unit named in the figure)."""
    rows = []
    R = lambda *a: rows.append(_row(*a, view=view))
    for j, v in enumerate(vdds):
        g = lambda k: result[f"{k}_{j}.txt"]
        hold = butterfly.butterfly_from_sweeps(g("hold_a"), g("hold_b"))
        read = butterfly.butterfly_from_sweeps(g("read_a"), g("read_b"))
        for name, r in (("hold", hold), ("read", read)):
            R(f"{name}_snm_mv", 1e3 * r.snm, "mV", corner, temp_c, v, f"lobe {r.lobe}")
            R(f"{name}_snm_q0_mv", 1e3 * r.snm_q0, "mV", corner, temp_c, v, "lobe Q0")
            R(f"{name}_snm_q1_mv", 1e3 * r.snm_q1, "mV", corner, temp_c, v, "lobe Q1")
        # N-curves: Q forced (Q=0 side read) and QB forced; current injected into the node = -i(Vforce)
        nq = ncurve.ncurve_figures(g("read_a")["v-sweep"], -g("read_a")["i(vfq)"])
        nqb = ncurve.ncurve_figures(g("read_b")["v-sweep"], -g("read_b")["i(vfqb)"])
        for fig, unit, scale, attr, worst in (("read_svnm_mv", "mV", 1e3, "svnm", min), ("read_sinm_ua", "uA", 1e6, "sinm", min),
                                              ("read_wtv_mv", "mV", 1e3, "wtv", max), ("read_wti_ua", "uA", 1e6, "wti", min)):
            a, b = getattr(nq, attr), getattr(nqb, attr)
            val = worst(a, b)
            R(fig, scale * val, unit, corner, temp_c, v, "node Q" if val == a else "node QB")
        wq = write_margin.write_trip(g("write_q")["v-sweep"], g("write_q")["v(q)"], g("write_q")["v(qb)"], v)
        wqb = write_margin.write_trip(g("write_qb")["v-sweep"], g("write_qb")["v(qb)"], g("write_qb")["v(q)"], v)
        w = min((wq, "write 0 into Q"), (wqb, "write 0 into QB"), key=lambda x: x[0].margin)
        R("wl_write_margin_mv", 1e3 * w[0].margin, "mV", corner, temp_c, v, w[1] + ("" if w[0].flipped else " (no flip)"))
        R("wl_write_margin_q_mv", 1e3 * wq.margin, "mV", corner, temp_c, v, "write 0 into Q")
        R("wl_write_margin_qb_mv", 1e3 * wqb.margin, "mV", corner, temp_c, v, "write 0 into QB")
        ir, held = iread.iread_from_sweep(g("iread"))
        R("iread_ua", 1e6 * ir, "uA", corner, temp_c, v, "Q=0, BL held at VDD" + ("" if held else " (READ UPSET)"))
        l0, _ = leakage.delivered_current(g("leak_q0"))
        l1, _ = leakage.delivered_current(g("leak_q1"))
        R("leakage_na", 1e9 * 0.5 * (l0 + l1), "nA", corner, temp_c, v, "mean of states, VDDc=BL=BLB=VDD, WL=0")
        if curves is not None:
            curves[(corner, temp_c, v)] = dict(hold=(g("hold_a"), g("hold_b"), hold), read=(g("read_a"), g("read_b"), read),
                                               ncurve=(g("read_a")["v-sweep"], -g("read_a")["i(vfq)"], nq))
    if "drv_a.txt" not in result:
        return rows
    act = np.mean([leakage.delivered_current(result[f"act_q{s}.txt"])[0] for s in (0, 1)])
    ret = np.mean([leakage.delivered_current(result[f"ret_q{s}.txt"])[0] for s in (0, 1)])
    ret_ok = leakage.state_held(result["ret_q0.txt"], False) and leakage.state_held(result["ret_q1.txt"], True)
    R("active_leakage_na", 1e9 * act, "nA", corner, temp_c, ACTIVE_LEAK_VDD, "VDDc=BL=BLB=1.2 V, WL=0")
    R("retention_leakage_na", 1e9 * ret, "nA", corner, temp_c, vret,
      f"VDDc={vret:g} V, BL=BLB=VDDc (bl_sleep), WL=0" + ("" if ret_ok else " (STATE LOST)"))
    R("retention_leakage_ratio", ret / act if ret_ok else float("inf"), "1", corner, temp_c, vret,
      f"I(VDDc={vret:g} V) / I(1.2 V)")
    vd, s = drv.hold_snm_vs_vddc(result["drv_a.txt"], result["drv_b.txt"])
    d = drv.drv_from_curve(vd, s)
    R("drv_mv", 1e3 * d, "mV", corner, temp_c, float("nan"), "lowest VDDc holding both states (WL=0, BL=0)")
    return rows


def characterize(params: bit6t.Bit6tParams, corners, temps, vdds, cell: CellView | None = None,
                 workers: int | None = None, keep_curves: bool = True, mismatch: bool = False, runner=None):
    """Run the matrix; returns (rows, curves). runner: an ipmarg.mc.cluster.Runner to run the decks on (Dask);
    default: local ngspice processes."""
    for c in corners:
        pdk.check_corner(c)
    for t in temps:
        pdk.check_temp(t)
    for v in vdds:
        pdk.check_vdd(v)
    pdk.pdk_root()
    cell = cell or CellView.schematic(params)
    jobs, meta = [], []
    for corner, t in itertools.product(corners, temps):
        job, _ = build_job(cell, corner, t, list(vdds), params.retention_vddc_v, mismatch)
        jobs.append(job)
        meta.append((corner, t))
    rows: list[dict] = []
    curves: dict = {} if keep_curves else None
    t0 = time.monotonic()
    n = len(jobs)
    done = [0]

    def on_done(job, res, dt):
        done[0] += 1
        corner, t = meta[jobs.index(job)]
        new = analyse(res, corner, t, list(vdds), params.retention_vddc_v, cell.view, curves)
        rows.extend(new)
        rs = [r["value"] for r in new if r["figure"] == "read_snm_mv"]
        spice.progress(f"[{done[0]:>2}/{n}] {corner} {t:>6g} C  {len(vdds)} supplies  "
                       f"read SNM min {min(rs):6.1f} mV  ({dt:5.1f} s)")

    spice.run_jobs(jobs, workers, on_done=on_done, runner=runner)
    order = {(c, t): i for i, (c, t) in enumerate(meta)}
    rows.sort(key=lambda r: (order[(r["corner"], r["temp_c"])], r["figure"], r["vdd_v"] if not math.isnan(r["vdd_v"]) else 0))
    return rows, curves
