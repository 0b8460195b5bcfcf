"""`ipmarg cell cells/bit8t.yaml ...`: the cell matrix of the 8T comparison cell.

Two benches a (corner, temperature), in parallel processes:
  1. the 6T bench of `ipmarg cell` (benches/cell_char.cir.j2, unchanged) on the 8T's 6T view (its eight devices,
     read port idle: RWL = VSS, RBL = VDDC): hold SNM, write margin (WL sweep), leakage (the read stack's included),
     retention leakage, DRV. Its read butterfly and Iread go through the WL port: for the 8T they are the
     stability of a cell half-selected by a write and the write port's current, renamed `wport_read_snm_mv` and
     `wport_iread_ua` so nobody takes them for the 8T's read.
  2. benches/next_cell8t.cir.j2 on the 8T probe view: the disturb-free read butterfly (WL = 0, RWL = VDD; RBL at VDD
     and at 0 V, the smaller) as `read_snm_mv`, and `read_snm_minus_hold_mv` beside it (the demonstration: 0 within
     the sweep step), the read-stack current `iread_ua` (Q = 1, RWL = VDD, RBL held at VDD), the selected '0'
     cell's current, the unselected cells' read-BL leakage (Q = 1: RPD on, RPG off) and `cells_per_rbl`.
  3. benches/next_rbl8t.cir.j2 (ipmarg/next/rbl8t.py): a read on a 16-cell read bitline, self-timed as the 6T
     benches: read_delay_ns, read_delay_half_ns, rbl_read0_drop_mv, read_energy_fj.
Rows carry view '8t' ('8t_post' after extraction) and bench 'cell8t' / 'rbl8t': no 6T specification row selects
them.
"""
from __future__ import annotations

import itertools
import math
import sys
import time
from pathlib import Path

import numpy as np

from .. import atomic, characterize, pdk, results, spice
from ..cells import bit8t
from ..characterize import CellView
from ..measure import butterfly

R_ON, R_OFF = "1e-3", "1e15"
BENCH = "cell8t"
# cells a read bitline may hold: the worst selected '1' current must exceed (cells - 1) unselected cells' worst
# leakage plus the selected '0' cell's own by this factor (our design choice: the usual 10x on/off at the bitline;
# docs/cell_comparison.md)
ON_OFF = 10.0
RENAME = {"read_snm_mv": "wport_read_snm_mv", "read_snm_q0_mv": "wport_read_snm_q0_mv",
          "read_snm_q1_mv": "wport_read_snm_q1_mv", "iread_ua": "wport_iread_ua", "read_svnm_mv": "wport_read_svnm_mv",
          "read_sinm_ua": "wport_read_sinm_ua", "read_wtv_mv": "wport_read_wtv_mv", "read_wti_ua": "wport_read_wti_ua"}


def views(p: bit8t.Bit8tParams, post_out: Path | None = None) -> tuple[CellView, CellView]:
    """(8T probe view, 8T 6T-port view), schematic or (post_out given) extracted with R and C."""
    if post_out is None:
        name = f"{p.name}_probe"
        return (CellView(name, bit8t.subckt(p, name=name, probe=True), "pre"),
                CellView(f"{p.name}_probe6", bit8t.probe6_subckt(p, f"{p.name}_probe6"), "pre"))
    from ..signoff import flow, pex
    ly, top = bit8t.layout(p)
    d = flow.run_dir(post_out, p.name, "pex_probe")
    sp = pex.extract_cell(ly, top, d, probe_ports=pex.PROBE_LABELS, with_res=True)
    reduced, merged = pex.merge_small_resistors(sp.read_text(), top.name)
    name = f"{p.name}_post"
    text = pex.wrap(reduced, top.name, name, bit8t.PROBE_PORTS)
    text += (f"\n* the 6T-port view: read port idle (RWL = VSS, RBL = VDDC)\n.subckt {name}6 {' '.join(bit8t.bit6t.PROBE_PORTS)}\n"
             f"X8 BL BLB WL VDDC VSS VDDC VSS Q QB {name}\n.ends {name}6\n")
    atomic.write_text(d / f"{name}.spice", text)
    n = pex.stats(reduced)
    print(f"post-layout view {name}: {n['X']} devices, {n['R']} R, {n['C']} C ({merged} R under "
          f"{pex.R_MERGE_OHM:g} ohm merged)", file=sys.stderr)
    return CellView(name, text, "post"), CellView(f"{name}6", text, "post")


def _tag(t: float) -> str:
    return f"m{abs(int(round(t)))}" if t < 0 else f"{int(round(t))}"


def read_port_job(cell: CellView, corner: str, temp_c: float, vdds: list[float]) -> tuple[spice.Job, list]:
    sup = []
    for j, v in enumerate(vdds):
        files = {k: f"{k}_{j}.txt" for k in ("rd1_a", "rd1_b", "rd0_a", "rd0_b", "sel_q1", "sel_q0", "uns_q1",
                                              "uns_q0")}
        sup.append(dict(vdd=v, step=v / 300.0, files=files))
    deck = spice.render("next_cell8t.cir.j2", cell_name=cell.name, corner=corner, view=cell.view,
                        mos_lib=pdk.mos_lib_line(corner), cell_include="cell.sp", vdds=vdds,
                        temps=[dict(temp_c=temp_c, supplies=sup)], r_on=R_ON, r_off=R_OFF)
    outs = [f for s in sup for f in s["files"].values()]
    return spice.Job(f"cell8t_{cell.view}_{corner}_{_tag(temp_c)}C", deck, outs,
                     extra_files={"cell.sp": cell.netlist}), sup


def _i_rbl(d: dict) -> float:
    """Current drawn from RBL (A, positive into the cell)."""
    return -float(d["i(vrbl)"][-1])


def _held(d: dict, q: int) -> bool:
    return bool(d["v(q)"][-1] > d["v(qb)"][-1]) if q == 1 else bool(d["v(q)"][-1] < d["v(qb)"][-1])


def read_port_rows(res: dict, sup: list, corner: str, temp_c: float, view: str) -> list[dict]:
    rows = []

    def R(fig, val, unit, vdd, detail):
        rows.append(dict(figure=fig, value=float(val), unit=unit, corner=corner, temp_c=float(temp_c),
                         vdd_v=float(vdd), detail=detail, view=view, bench=BENCH))

    for s in sup:
        f, v = s["files"], s["vdd"]
        r1 = butterfly.butterfly_from_sweeps(res[f["rd1_a"]], res[f["rd1_b"]])
        r0 = butterfly.butterfly_from_sweeps(res[f["rd0_a"]], res[f["rd0_b"]])
        worst, rb = min((r1, "RBL = VDD"), (r0, "RBL = 0 V"), key=lambda x: x[0].snm)
        R("read_snm_mv", 1e3 * worst.snm, "mV", v, f"disturb-free: WL = 0, RWL = VDD, {rb} (lobe {worst.lobe}); "
          f"RBL = VDD {1e3 * r1.snm:.2f}, RBL = 0 {1e3 * r0.snm:.2f} mV")
        i1, i0 = _i_rbl(res[f["sel_q1"]]), _i_rbl(res[f["sel_q0"]])
        l1, l0 = _i_rbl(res[f["uns_q1"]]), _i_rbl(res[f["uns_q0"]])
        ok = all(_held(res[f[k]], q) for k, q in (("sel_q1", 1), ("sel_q0", 0), ("uns_q1", 1), ("uns_q0", 0)))
        R("iread_ua", 1e6 * i1, "uA", v, "read stack: Q = 1, RWL = VDD, RBL held at VDD" + ("" if ok else " (STATE LOST)"))
        R("read0_current_na", 1e9 * i0, "nA", v, "selected cell storing 0: RWL = VDD, RBL at VDD (RPD off)")
        R("rbl_leak_unsel_na", 1e9 * max(l1, l0), "nA", v,
          f"unselected cell, RWL = 0, RBL at VDD: Q = 1 {1e9 * l1:.3g} nA, Q = 0 {1e9 * l0:.3g} nA")
        n = cells_per_rbl(i1, i0, max(l1, l0))
        R("cells_per_rbl", n, "1", v, f"I_read1 >= {ON_OFF:g} x (I_read0 + (N-1) I_leak,unsel), all unselected "
          f"cells at their leakiest state")
    return rows


def cells_per_rbl(i_on: float, i_sel0: float, i_leak: float) -> float:
    """Largest N with i_on >= ON_OFF * (i_sel0 + (N - 1) * i_leak)."""
    if i_leak <= 0:
        return math.inf
    n = 1 + math.floor((i_on / ON_OFF - i_sel0) / i_leak)
    return float(max(n, 0))


def add_demo_rows(rows: list[dict]) -> None:
    """read_snm_minus_hold_mv per condition where both exist: the disturb-free read at the hold SNM."""
    hold = {(r["corner"], r["temp_c"], r["vdd_v"]): r["value"] for r in rows if r["figure"] == "hold_snm_mv"}
    for r in [r for r in rows if r["figure"] == "read_snm_mv"]:
        k = (r["corner"], r["temp_c"], r["vdd_v"])
        if k in hold:
            rows.append(dict(r, figure="read_snm_minus_hold_mv", value=r["value"] - hold[k],
                             detail="read SNM (RWL = VDD) minus hold SNM (RWL = 0), same supply"))


def characterize8t(p: bit8t.Bit8tParams, corners, temps, vdds, workers=None, post_out: Path | None = None):
    """Both benches over the matrix; returns rows."""
    probe, view6 = views(p, post_out)
    tag = "8t" if post_out is None else "8t_post"
    rows6, _ = characterize.characterize(p.core, corners, temps, vdds, cell=view6, workers=workers,
                                         keep_curves=False)
    for r in rows6:
        r["figure"] = RENAME.get(r["figure"], r["figure"])
        r["view"], r["bench"] = tag, BENCH
    jobs, meta = [], []
    for c, t in itertools.product(corners, temps):
        job, sup = read_port_job(probe, c, t, list(vdds))
        jobs.append(job)
        meta.append((c, t, sup))
    n_port = len(jobs)
    from . import rbl8t       # read delay and energy on a 16-cell read bitline
    for c, vdd in itertools.product(corners, vdds):
        job, runs = rbl8t.build_job(p, probe, c, list(temps), vdd)
        jobs.append(job)
        meta.append((c, vdd, runs))
    out = list(rows6)
    for i, ((c, x, y), res) in enumerate(zip(meta, spice.run_jobs(jobs, workers))):
        out += read_port_rows(res, y, c, x, tag) if i < n_port else rbl8t.analyse(res, c, y, x, tag)
    add_demo_rows(out)
    return out


def run(args) -> int:
    """The `ipmarg cell` command for a cells/bit8t.yaml-type file (dispatched by ipmarg/commands/cell.py)."""
    from ..config import parse_list
    p = bit8t.load(args.cell_yaml)
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    vdds = [pdk.check_vdd(v) for v in parse_list(args.vdd, float, "supply list")]
    pdk.pdk_root()
    spice.ngspice_binary()
    spice.progress(p.describe())
    t0 = time.monotonic()
    post = Path(args.out) if getattr(args, "post_layout", False) else None
    rows = characterize8t(p, corners, temps, vdds, workers=args.jobs, post_out=post)
    command = "cell8t" + ("_post" if post else "")
    folder = results.save(Path(args.out), command, rows, meta=dict(
        cell_yaml=str(args.cell_yaml), corners=corners, temps=temps, vdds=vdds, view=rows[0]["view"],
        cell=p.describe(), seconds=round(time.monotonic() - t0, 1)))
    worst = lambda fig, pick: pick((r["value"] for r in rows if r["figure"] == fig), default=math.nan)
    spice.progress(f"8T: read SNM (disturb-free) min {worst('read_snm_mv', min):.1f} mV, |read - hold| max "
                   f"{max(abs(r['value']) for r in rows if r['figure'] == 'read_snm_minus_hold_mv'):.2f} mV, "
                   f"read-stack current min {worst('iread_ua', min):.2f} uA, cells per RBL min "
                   f"{worst('cells_per_rbl', min):g}")
    spice.progress(f"wrote {len(rows)} rows to {folder}/results.csv in {time.monotonic() - t0:.1f} s")
    return 0
