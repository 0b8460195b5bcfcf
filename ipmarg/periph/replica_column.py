"""Bench of the replica bitline with self-timed sense enable (`ipmarg periph --cell replica_column`).

Method (docs/periphery.md, "Replica bitline"): one ngspice process per MOS corner, every temperature and supply
inside, both read polarities. A column of 16 real cells (wire RC from ipmarg/bitline.py) with the precharge cell,
an idle write driver and the sense amplifier at row 0; the far-end cell is read. The replica column's RWL is the
read row's word-line source; its SE and SEI drive the column's sense amplifier plus 15 more (the tile's other
columns), each line with a Metal4 wire estimate along the row of sense amplifiers (SE_WIRE).
  bl_swing_at_se_mv   |BLB - BL| at the sense-amplifier inputs (row 0) when SE crosses VDD/2   (spec row bl_swing)
  se_delay_ps         WL at VDD/2 to SE at VDD/2
  sa_read_ok          1 if the sense amplifier's output matches the stored bit at the end of the cycle and the
                      read cell still holds it, else 0
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass

import numpy as np

from .. import bitline, pdk, spice
from .post import area_row
from .column import BenchContext, bitline_segment, column_lines, edge_time, row, spec_limits, tfile

CELL = "replica_column"
BENCH = "periph_replica_column"
N_ROWS = bitline.N_ROWS
N_SA_LOAD = bitline.N_COLS - 1


@dataclass(frozen=True)
class Timing:
    """Read cycle (ns): precharge off, then the word line (with the WL driver's edge of a 16-cell row)."""

    set_end: float = 0.1
    edge: float = 0.03
    pre_off: float = 0.3
    wl_on: float = 0.4
    wl_edge: float = 0.05
    stop: float = 1.6
    step: float = 0.002
    max_step: float = 0.004


TIMING = Timing()
READS = ((0, 1), (1, 0))   # (read cell Q, other cells' Q): the others leak the opposite bitline down


SE_WIRE = bitline.Wire("metal4", 0.20, 1.0)   # SE over the row of sense amplifiers: Metal4, 1 um from neighbours


def se_wire_cap() -> float:
    """SE runs along the row of 16 sense amplifiers (one column pitch each) on Metal4 (SE_WIRE), with the kit's
    per-um coefficients (ipmarg/bitline.py), over the drawn column pitch: a pre-layout estimate of tile wiring."""
    from ..cells.periph_layout import bitcell_pitch
    return bitline.N_COLS * bitcell_pitch()[0] * bitline.wire_cap_per_um(SE_WIRE)


def column_netlist(ctx: BenchContext) -> str:
    v = ctx.views
    sel = N_ROWS - 1
    lines, _, _ = column_lines(
        v.bitcell, N_ROWS, wl_of_row=lambda i: "wl" if i == sel else "wl_off",
        q_of_row=lambda i: "q_sel" if i == sel else f"q_{i}",
        qb_of_row=lambda i: "qb_sel" if i == sel else f"qb_{i}")
    for i in range(N_ROWS):
        q, qb, s, sb = (("q_sel", "qb_sel", "sqs", "sqbs") if i == sel else (f"q_{i}", f"qb_{i}", "squ", "sqbu"))
        lines += [f"Sset{i} {q} {s} setctl 0 swset", f"Ssetb{i} {qb} {sb} setctl 0 swset"]
    lines.append("* periphery at row 0")
    lines.append(v.cells["precharge"].inst("pre", dict(BL="bl_0", BLB="blb_0", PCB="pcb", VDD="vdd")))
    lines.append(v.cells["write_driver"].inst("wd", dict(BL="bl_0", BLB="blb_0", D="d", DB="d", WE="we", BOOST="boost",
                                                          NBL="nbl", KICK="kick", VDD="vdd", VSS="vss")))
    return "\n".join(lines) + "\n"


def build_job(ctx: BenchContext, corner: str, tag: str = "") -> tuple[spice.Job, list[dict]]:
    v = ctx.views
    runs = []
    for t, vdd in itertools.product(ctx.temps_for(corner), ctx.vdds):
        for qsel, qun in READS:
            runs.append(dict(temp_c=t, vdd=vdd, qsel=qsel, qun=qun, file=tfile(f"rd_q{qsel}", t, vdd)))
    sa = v.cells["sense_amp"]
    deck = spice.render(
        "periph_replica.cir.j2", view=v.view, corner=corner, n_rows=N_ROWS, n_sa_load=N_SA_LOAD,
        mos_lib=pdk.mos_lib_line(corner), cap_lib=pdk.cap_lib_line("typ"), t=asdict(TIMING), runs=runs,
        replica_inst=v.cells[CELL].inst("rep", dict(RBL="rbl", RWL="wl", PCB="pcb", SE="se", SEI="sei", VDD="vdd",
                                                     VSS="vss")),
        # the extracted replica column carries its own wire; the schematic gets the main bitline's wire (the same
        # segment per cell as column_lines uses)
        rbl_wire_f=N_ROWS * bitline_segment().c_f if v.cells[CELL].view == "pre" else 0.0,
        se_wire_f=se_wire_cap(),
        sa_inst=sa.inst("sa", dict(BL="bl_0", BLB="blb_0", SE="se", SEI="sei", OUT="out", OUTB="outb", VDD="vdd", VSS="vss")),
        sa_load_inst=sa.inst("saload", dict(BL="vdd", BLB="vdd", SE="se", SEI="sei", OUT="lo_out", OUTB="lo_outb",
                                            VDD="vdd", VSS="vss")) + f" m={N_SA_LOAD}")
    cells = v.netlist_text(["precharge", "write_driver", "sense_amp", CELL])
    label = f"replica_{v.view}_{corner}{tag}"
    return spice.Job(label, deck, [r["file"] for r in runs],
                     extra_files={"cells.sp": cells, "column.sp": column_netlist(ctx)}), runs


def analyse_run(d: dict, r: dict) -> dict:
    t = d["time"]
    vdd = r["vdd"]
    t_wl = edge_time(t, d["v(wl)"], vdd / 2, True, after=TIMING.wl_on * 1e-9)
    t_se = edge_time(t, d["v(se)"], vdd / 2, True, after=TIMING.wl_on * 1e-9)
    if math.isnan(t_se):
        swing = math.nan
    else:
        diff = np.abs(d["v(blb_0)"] - d["v(bl_0)"])
        swing = float(np.interp(t_se, t, diff))
    out, outb = float(d["v(out)"][-1]), float(d["v(outb)"][-1])
    q, qb = float(d["v(q_sel)"][-1]), float(d["v(qb_sel)"][-1])
    want_high = r["qsel"] == 1
    ok = ((out > outb) == want_high) and abs(out - outb) > 0.8 * vdd and ((q > qb) == want_high)
    return dict(swing=swing, se_delay=t_se - t_wl, ok=ok, out=out)


def rows_of(corner: str, res: dict, runs: list[dict], view: str, detail_extra: str = "") -> list[dict]:
    rows = []
    for r in runs:
        a = analyse_run(res[r["file"]], r)
        side = "BL" if r["qsel"] == 0 else "BLB"
        cond = f"read Q={r['qsel']} ({side} falls), far-end cell{detail_extra}"
        rows.append(row("bl_swing_at_se_mv", 1e3 * a["swing"], "mV", corner, r["temp_c"], r["vdd"], cond, view, BENCH))
        rows.append(row("se_delay_ps", 1e12 * a["se_delay"], "ps", corner, r["temp_c"], r["vdd"],
                        f"WL 50 % to SE 50 %, {cond}", view, BENCH))
        rows.append(row("sa_read_ok", 1.0 if a["ok"] else 0.0, "1", corner, r["temp_c"], r["vdd"],
                        f"sense-amp output and cell state at the end, {cond}", view, BENCH))
    return rows


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    jobs, metas = zip(*[build_job(ctx, c) for c in ctx.corners])
    results = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows = []
    for corner, res, runs in zip(ctx.corners, results, metas):
        new = rows_of(corner, res, runs, view)
        sw = [x["value"] for x in new if x["figure"] == "bl_swing_at_se_mv"]
        bad = sum(1 for x in new if x["figure"] == "sa_read_ok" and x["value"] < 1)
        spice.progress(f"  {corner}: BL swing at SE {min(sw):.0f} .. {max(sw):.0f} mV"
                       + (f", {bad} WRONG READS" if bad else ""))
        rows += new
    rows.append(area_row(CELL, BENCH, view))
    return rows


def verdict(rows: list[dict]) -> tuple[bool, str]:
    """PASS when every BL swing at SE lies in the spec row bl_swing and every read is correct."""
    lo, hi = spec_limits("bl_swing")
    sw = [r for r in rows if r["figure"] == "bl_swing_at_se_mv"]
    bad = [r for r in rows if r["figure"] == "sa_read_ok" and r["value"] < 1]
    vals = [r["value"] for r in sw]
    ok = bool(sw) and all(lo <= v <= hi for v in vals) and not bad
    return ok, (f"BL swing at SE {min(vals):.0f} .. {max(vals):.0f} mV (spec {lo:g} .. {hi:g} mV) over "
                f"{len(sw)} reads" + (f"; {len(bad)} WRONG READS" if bad else ""))
