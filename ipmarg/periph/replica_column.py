"""Bench of the replica bitline with self-timed sense enable (`ipmarg periph --cell replica_column`).

Method (docs/periphery.md, "Replica bitline"): one ngspice process per MOS corner, every temperature and supply
inside, both read polarities. The read path of the 16x16 tile around its far-end cell:
  * a control model of kit-device gates (control_lines): EN rises; WLEN = EN AND NOT SE; from WLEN the decoder's
    gates (NAND3, INV loaded by 4 row gates, NAND2) make WLB for the row's word-line driver cell and the control's
    copy of them (NAND3, NAND2 with NOT SLEEP high, NAND2) makes RWLB for the replica column (the contract in
    docs/periphery.md: the control makes RWLB as the decoder makes WLB, and both drop when SE rises);
  * the row: the wl_driver cell and 16 cells with their wire RC; its far-end cell is row 15 of the main column;
  * the main column: 16 real cells with wire RC and the column periphery at row 0 -- the same cells the replica
    column carries as dummies (its dummy_stack), plus the column's sense amplifier;
  * the replica column's SE and SEI drive that sense amplifier plus 15 more (the tile's other columns) and a
    Metal4 wire each along the row of sense amplifiers (SE_WIRE).
Rows (per corner, temperature, supply and read polarity):
  bl_swing_at_se_mv   |BLB - BL| at the sense-amplifier inputs (row 0) when SE crosses VDD/2   (spec row bl_swing)
  se_delay_ps         far-end WL at VDD/2 to SE at VDD/2
  rwl_lead_ps         far-end WL at VDD/2 minus RWL at VDD/2 (the replica's head start; information)
  wl_off_ps           SE at VDD/2 to the far-end WL falling through VDD/2 (self-timed word line)
  sa_out_ps           SE at VDD/2 to the sense amplifier's rising output at VDD/2 (when the output latch may open)
  bl_swing_final_mv   |BLB - BL| at the end of the cycle (the word line is off: the bitline stops; information)
  sa_read_ok          1 if the sense amplifier's output matches the stored bit at the end, the read cell still
                      holds it and the word line has fallen (self-timed), else 0
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass
from functools import lru_cache

import numpy as np

from .. import bitline, pdk, spice
from ..cells import devices as dv
from ..errors import IpmargError
from .post import area_row
from .column import BenchContext, bitline_segment, column_lines, edge_time, row, spec_limits, tfile, wordline_segment

CELL = "replica_column"
BENCH = "periph_replica_column"
N_ROWS = bitline.N_ROWS
N_COLS = bitline.N_COLS
N_SA_LOAD = bitline.N_COLS - 1


@dataclass(frozen=True)
class Timing:
    """Read cycle (ns): precharge off, then the word-line enable."""

    set_end: float = 0.1
    edge: float = 0.03
    pre_off: float = 0.3
    wl_on: float = 0.4
    en_edge: float = 0.05
    stop: float = 4.0
    step: float = 0.002
    max_step: float = 0.004


TIMING = Timing()
READS = ((0, 1), (1, 0))   # (read cell Q, other cells' Q): the others leak the opposite bitline down

# The control's and decoder's gates as the bench models them (kit devices at the logic template's sizes; the logic
# cells own the real ones, ipmarg/cells/ctrl.py and row_decoder.py): the word-line enable WLEN = NOT NAND2(EN, NOT
# SE) (the control's NAND3 and driver, EN standing for ACT & PCB); from WLEN the decoder's path to the row -- NAND3
# (a low-address line's gate, address inputs tied high), INV (the line's driver, loaded by its 4 row gates), NAND2
# (the row gate, the high-address line tied high) -> WLB -- and the control's copy of it to the replica -- NAND3,
# NAND2 (the line driver with NOT SLEEP, tied high), NAND2 with both inputs on that line -> RWLB. Both word lines
# start from WLEN through the same stages (docs/periphery.md, "Replica bitline": in the block's first pattern runs
# SE fired before the row word line rose: the replica's path was two stages shorter than the decoder's).
GATE_N = dv.Mos(0.44, 0.13)
GATE_P = dv.Mos(0.70, 0.13)
ROW_GATES_ON_LINE = 4      # the row gates a low-address line drives (16 rows, 4 lines)


def _nand2(name: str, out: str, a: str, b: str) -> list[str]:
    N, P = GATE_N, GATE_P
    return [dv.pmos_line(f"{name}P1", out, a, "vdd", "vdd", P), dv.pmos_line(f"{name}P2", out, b, "vdd", "vdd", P),
            dv.nmos_line(f"{name}N1", out, a, f"{name}_x", "vss", N), dv.nmos_line(f"{name}N2", f"{name}_x", b, "vss", "vss", N)]


def _nand3(name: str, out: str, a: str) -> list[str]:
    N, P = GATE_N, GATE_P
    return [dv.pmos_line(f"{name}P", out, a, "vdd", "vdd", P), dv.nmos_line(f"{name}N1", out, a, f"{name}_x1", "vss", N),
            dv.nmos_line(f"{name}N2", f"{name}_x1", "vdd", f"{name}_x2", "vss", N),
            dv.nmos_line(f"{name}N3", f"{name}_x2", "vdd", "vss", "vss", N)]


def control_lines() -> list[str]:
    N, P = GATE_N, GATE_P
    L = [dv.pmos_line("CTLSEP", "seb", "se", "vdd", "vdd", P), dv.nmos_line("CTLSEN", "seb", "se", "vss", "vss", N)]
    L += _nand2("CTLW", "wlen_b", "en", "seb")
    L += [dv.pmos_line("CTLWIP", "wlen", "wlen_b", "vdd", "vdd", dv.Mos(2 * P.w_um, P.l_um)),
          dv.nmos_line("CTLWIN", "wlen", "wlen_b", "vss", "vss", dv.Mos(2 * N.w_um, N.l_um))]
    # the row: NAND3 -> INV (the line) -> NAND2(line, 1) -> WLB, the line loaded by its other row gates' inputs
    L += _nand3("CTLrowA", "row_nb", "wlen")
    L += [dv.pmos_line("CTLrowIP", "row_p", "row_nb", "vdd", "vdd", P),
          dv.nmos_line("CTLrowIN", "row_p", "row_nb", "vss", "vss", N)]
    L += _nand2("CTLrowB", "wlb", "row_p", "vdd")
    for k in range(ROW_GATES_ON_LINE - 1):
        L += _nand2(f"CTLrowL{k}", f"row_l{k}", "row_p", "vss")     # other rows' gates: unselected (Q low)
    # the replica: NAND3 -> NAND2(., NOT SLEEP = 1) (the line) -> NAND2(line, line) -> RWLB
    L += _nand3("CTLrepA", "rep_nb", "wlen")
    L += _nand2("CTLrepL", "rep_a", "rep_nb", "vdd")
    L += _nand2("CTLrepB", "rwlb", "rep_a", "rep_a")
    return L


SE_WIRE = bitline.Wire("metal4", 0.20, 1.0)   # SE over the row of sense amplifiers: Metal4, 1 um from neighbours


@lru_cache(maxsize=1)
def se_route_um() -> float:
    """Length of SE (and SEI) in the tile: along the row of 16 sense amplifiers, plus from the replica column's
    SE driver (its top) down the column to the sense-amplifier row (its dummy sense amplifier, at the bottom) --
    read from the drawn layouts."""
    from ..cells import replica_column as rc
    from ..cells.periph_layout import bitcell_pitch
    from .. import layout_util as lu
    ly, top = rc.layout(rc.default_params())
    li = ly.find_layer(*lu.LAYERS["Metal1.text"])
    y_se = next(sh.text.y for sh in top.shapes(li).each() if sh.is_text() and sh.text.string == "SE") * lu.DBU_UM
    y_bottom = lu.cell_bbox_um(top, ly)[1]
    return bitline.N_COLS * bitcell_pitch()[0] + (y_se - y_bottom)


def se_wire_cap() -> float:
    """SE's wire in the tile on Metal4 (SE_WIRE, the kit's per-um coefficients, ipmarg/bitline.py) over
    se_route_um(): a pre-layout estimate of the tile's wiring, in the pre- and post-layout benches alike."""
    return se_route_um() * bitline.wire_cap_per_um(SE_WIRE)


# the main column's periphery cells at row 0: port -> bench net
PERIPH_NETS = {
    "bl_sleep": dict(BL="bl_0", BLB="blb_0", SLEEP="sleep", VDDC="vddc", VSS="vss"),
    "precharge": dict(BL="bl_0", BLB="blb_0", PCB="pcb", VDD="vdd", VDDC="vddc"),
    "write_driver": dict(BL="bl_0", BLB="blb_0", D="d", DB="d", WE="we", BOOST="boost", NBL="nbl", KICK="kick",
                         VDD="vdd", VSS="vss"),
    "sense_amp": None,   # the column's own sense amplifier is instantiated with SE/SEI below
}


def periph_cells(views) -> list[str]:
    """The column periphery the bench puts at row 0: the replica column's dummy stack (the same cells)."""
    from ..cells import replica_column as rc
    return [c for c in rc.default_params().dummy_stack if c != "sense_amp"]


def row_netlist(ctx: BenchContext) -> tuple[str, str]:
    """The word line of the read row: the driver's output wl_0, wire RC and N_COLS cells; the last is the main
    column's read cell (instantiated in column_netlist), the others have their bitlines at VDD."""
    v = ctx.views
    seg = wordline_segment(v.bitcell.view != "post")
    lines = [f"* read row: wordline segment per cell R {seg.r_ohm:.2f} ohm, C {1e15 * seg.c_f:.3f} fF"]
    for i in range(N_COLS):
        a, b = f"wl_{i}", f"wl_{i + 1}"
        lines += [f"Rwl{i} {a} {b} {seg.r_ohm:.4g}", f"Cwl{i} {b} 0 {seg.c_f:.4e}"]
        if i < N_COLS - 1:
            lines.append(v.bitcell.inst(f"rowcell{i}", dict(BL="vdd", BLB="vdd", WL=b, VDDC="vddc", VSS="vss",
                                                            Q=f"rq_{i}", QB=f"rqb_{i}")))
    return "\n".join(lines) + "\n", f"wl_{N_COLS}"


def column_netlist(ctx: BenchContext, far_wl: str) -> str:
    v = ctx.views
    sel = N_ROWS - 1
    lines, _, _ = column_lines(
        v.bitcell, N_ROWS, wl_of_row=lambda i: far_wl if i == sel else "wl_off",
        q_of_row=lambda i: "q_sel" if i == sel else f"q_{i}",
        qb_of_row=lambda i: "qb_sel" if i == sel else f"qb_{i}")
    for i in range(N_ROWS):
        q, qb, s, sb = (("q_sel", "qb_sel", "sqs", "sqbs") if i == sel else (f"q_{i}", f"qb_{i}", "squ", "sqbu"))
        lines += [f"Sset{i} {q} {s} setctl 0 swset", f"Ssetb{i} {qb} {sb} setctl 0 swset"]
    lines.append("* column periphery at row 0")
    for name in periph_cells(v):
        nets = PERIPH_NETS.get(name)
        if nets is None:
            raise IpmargError(f"replica bench: no bench nets for the column cell '{name}'")
        lines.append(v.cells[name].inst(f"p_{name}", nets))
    return "\n".join(lines) + "\n"


def build_job(ctx: BenchContext, corner: str, tag: str = "", vdds=None, mc: dict | None = None,
              runs: list | None = None, timing: Timing = TIMING) -> tuple[spice.Job, list[dict]]:
    """One ngspice process for `corner`: every temperature, supply and read polarity (or the given runs); with mc
    (readpath.py) one condition's Monte Carlo loop instead, on the kit's mismatch library."""
    v = ctx.views
    if runs is None:
        runs = []
        for t, vdd in itertools.product(ctx.temps_for(corner), vdds or ctx.vdds):
            for qsel, qun in READS:
                runs.append(dict(temp_c=t, vdd=vdd, qsel=qsel, qun=qun, file=tfile(f"rd_q{qsel}", t, vdd)))
    sa = v.cells["sense_amp"]
    row_sp, far_wl = row_netlist(ctx)
    deck = spice.render(
        "periph_replica.cir.j2", view=v.view, corner=corner, n_rows=N_ROWS, n_cols=N_COLS, n_sa_load=N_SA_LOAD,
        mos_lib=pdk.mos_lib_line(corner, mismatch=mc is not None), cap_lib=pdk.cap_lib_line("typ"), t=asdict(timing),
        runs=runs, mc=mc, periph=periph_cells(v) + ["sense_amp"], control=control_lines(), far_wl=far_wl,
        wld_inst=v.cells["wl_driver"].inst("wld", dict(WLB="wlb", WL="wl_0", VDD="vdd", VSS="vss")),
        replica_inst=v.cells[CELL].inst("rep", dict(RBL="rbl", RWL="rwl", RWLB="rwlb", PCB="pcb", SE="se", SEI="sei",
                                                     VDD="vdd", VDDC="vddc", VSS="vss")),
        # the extracted replica column carries its own wire; the schematic gets the main bitline's wire (the same
        # segment per cell as column_lines uses)
        rbl_wire_f=N_ROWS * bitline_segment().c_f if v.cells[CELL].view == "pre" else 0.0,
        se_wire_f=se_wire_cap(),
        sa_inst=sa.inst("sa", dict(BL="bl_0", BLB="blb_0", SE="se", SEI="sei", OUT="out", OUTB="outb", VDD="vdd", VSS="vss")),
        sa_load_inst=sa.inst("saload", dict(BL="vdd", BLB="vdd", SE="se", SEI="sei", OUT="lo_out", OUTB="lo_outb",
                                            VDD="vdd", VSS="vss")) + f" m={N_SA_LOAD}")
    cells = v.netlist_text(sorted(set(periph_cells(v)) | {"sense_amp", "wl_driver", CELL}))
    label = f"replica_{v.view}_{corner}{tag}"
    return spice.Job(label, deck, [mc["file"]] if mc else [r["file"] for r in runs],
                     extra_files={"cells.sp": cells, "column.sp": column_netlist(ctx, far_wl), "row.sp": row_sp}), runs


def analyse_run(d: dict, r: dict) -> dict:
    t = d["time"]
    vdd = r["vdd"]
    t0 = TIMING.wl_on * 1e-9
    wl = next(d[k] for k in d if k.startswith("v(wl_"))
    t_wl = edge_time(t, wl, vdd / 2, True, after=t0)
    t_rwl = edge_time(t, d["v(rwl)"], vdd / 2, True, after=t0)
    t_se = edge_time(t, d["v(se)"], vdd / 2, True, after=t0)
    diff = np.abs(d["v(blb_0)"] - d["v(bl_0)"])
    swing = math.nan if math.isnan(t_se) else float(np.interp(t_se, t, diff))
    t_off = math.nan if math.isnan(t_se) else edge_time(t, wl, vdd / 2, False, after=t_se)
    out, outb = d["v(out)"], d["v(outb)"]
    want_high = r["qsel"] == 1
    t_out = math.nan if math.isnan(t_se) else edge_time(t, out if want_high else outb, vdd / 2, True, after=t_se)
    q, qb = float(d["v(q_sel)"][-1]), float(d["v(qb_sel)"][-1])
    wl_low = float(wl[-1]) < 0.1 * vdd
    ok = (((out[-1] > outb[-1]) == want_high) and abs(out[-1] - outb[-1]) > 0.8 * vdd and ((q > qb) == want_high)
          and wl_low and not math.isnan(t_off))
    return dict(swing=swing, se_delay=t_se - t_wl, rwl_lead=t_wl - t_rwl, wl_off=t_off - t_se, sa_out=t_out - t_se,
                final=float(diff[-1]), ok=ok, out=float(out[-1]))


def rows_of(corner: str, res: dict, runs: list[dict], view: str, detail_extra: str = "") -> list[dict]:
    rows = []
    for r in runs:
        a = analyse_run(res[r["file"]], r)
        side = "BL" if r["qsel"] == 0 else "BLB"
        cond = f"read Q={r['qsel']} ({side} falls), far-end cell{detail_extra}"
        R = lambda f, v, u, what="": rows.append(row(f, v, u, corner, r["temp_c"], r["vdd"], what + cond, view, BENCH))
        R("bl_swing_at_se_mv", 1e3 * a["swing"], "mV")
        R("se_delay_ps", 1e12 * a["se_delay"], "ps", "far-end WL 50 % to SE 50 %, ")
        R("rwl_lead_ps", 1e12 * a["rwl_lead"], "ps", "far-end WL 50 % minus RWL 50 % (replica head start), ")
        R("wl_off_ps", 1e12 * a["wl_off"], "ps", "SE 50 % to far-end WL falling 50 % (self-timed), ")
        R("sa_out_ps", 1e12 * a["sa_out"], "ps", "SE 50 % to the sense-amp output 50 %, ")
        R("bl_swing_final_mv", 1e3 * a["final"], "mV", "|BLB - BL| at the end of the cycle (WL off), ")
        R("sa_read_ok", 1.0 if a["ok"] else 0.0, "1", "sense-amp output, cell state and WL off at the end, ")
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
    """PASS when every BL swing at SE lies in the spec row bl_swing and every read is correct (sa_read_ok: output,
    cell state and the self-timed word line off), and no figure is missing (NaN)."""
    lo, hi = spec_limits("bl_swing")
    sw = [r for r in rows if r["figure"] == "bl_swing_at_se_mv"]
    bad = [r for r in rows if r["figure"] == "sa_read_ok" and r["value"] < 1]
    vals = [r["value"] for r in sw]
    nan = [r for r in sw if math.isnan(r["value"])]
    ok = bool(sw) and not nan and all(lo <= v <= hi for v in vals) and not bad
    return ok, (f"BL swing at SE {np.nanmin(vals) if vals else math.nan:.0f} .. "
                f"{np.nanmax(vals) if vals else math.nan:.0f} mV (spec {lo:g} .. {hi:g} mV) over {len(sw)} reads"
                + (f"; {len(nan)} WITHOUT SE" if nan else "") + (f"; {len(bad)} WRONG READS" if bad else ""))
