"""Bench of the VDDc droop write assist (`ipmarg periph --cell vddc_droop`).

One ngspice process per MOS corner, every temperature and supply inside (docs/periphery.md, "VDDc droop write
assist"). A column of 16 real cells (the extracted bitcell post-layout) whose VDDC rail is the droop cell's VDDCOL,
the precharge and the write driver (BOOST low: the droop alone) at row 0, the written cell at the far end. Per
(temperature, supply, side of the write):
  vddc_droop_level_mv        lowest VDDCOL while the word line is high (write at WL = VDD)
  vddc_droop_mv              VDD minus that level (the depth of the droop)
  vddc_droop_at_wl_mv        VDDCOL when the word line has risen (what the kick alone gives before the contention)
  wl_write_margin_mv         (assist vddc_droop) transient far-end write margin: VDD minus the lowest WL level at
                             which the write completes and holds after WL falls, found by bisection; the same
                             without the droop in the detail and as wl_write_margin_nodroop_mv
  vddc_droop_wm_gain_mv      the difference
  column_hold_snm_mv         (assist vddc_droop) hold SNM of an unselected cell of the drooped column at the lowest
                             VDDCOL, its bitlines at the written column's levels (0 / VDD), WL = 0
  vddc_droop_recovery_ps     DROOP 50 % falling until VDDCOL stays within 2 % of VDD
  vddc_droop_overshoot_mv    highest VDDCOL above VDD after the release (the kick's charge returning)
  droop_write_ok             1 if the write at WL = VDD with the droop completed
  droop_unselected_kept_ok   1 if the 15 unselected cells of the column kept their data through it
"""
from __future__ import annotations

import itertools
import math
from dataclasses import asdict, dataclass


from .. import pdk, spice
from ..cells import vddc_droop as droop_cell
from ..measure.snm import butterfly_snm
from .column import BenchContext, column_lines, row, settle_time, tfile
from .post import area_row

CELL = "vddc_droop"
BENCH = "periph_vddc_droop"
ASSIST = "vddc_droop"
N_ROWS = 16
N_BISECT = 8              # 0.6 V / 2**8 = 2.3 mV
WL_SPAN = 0.6             # bisection window below VDD
OK_FRAC = 0.8             # written / kept: the nodes apart by more than 0.8 VDD
R_ON, R_OFF = "1e-3", "1e15"
HOLD_STEP = 0.005
RECOVERY_TOL = 0.02       # "recovered": within 2 % of VDD
FLAGS = ("droop_write_ok", "droop_unselected_kept_ok")

SIDES = (  # side, data, selected cell's initial Q, unselected cells' Q, sign, BL / BLB of the unselected cells
    ("bl", 0, 1, 1, 1),
    ("blb", 1, 0, 0, -1),
)


@dataclass(frozen=True)
class Timing:
    """The write cycle (ns), as the write-margin bench of the write driver uses it (WL pulse 1.8 ns)."""

    edge: float = 0.05
    wl_edge: float = 0.10
    lag: float = 0.05         # DROOPB falls / rises one gate delay after DROOP rises / falls
    set_end: float = 0.1
    pre_off: float = 0.3
    we_on: float = 0.4
    wl_on: float = 0.5
    wl_off: float = 2.3
    we_off: float = 2.4
    pre_on: float = 2.5
    check_a: float = 2.7
    check_b: float = 3.7
    stop: float = 3.75
    step: float = 0.002
    max_step: float = 0.01


TIMING = Timing()


def column_netlist(ctx: BenchContext) -> tuple[str, str, str]:
    v = ctx.views
    sel = N_ROWS - 1
    lines, far_bl, far_blb = column_lines(
        v.bitcell, N_ROWS, wl_of_row=lambda i: "wl_sel" if i == sel else "wl_off",
        q_of_row=lambda i: "q_sel" if i == sel else f"q_{i}", qb_of_row=lambda i: "qb_sel" if i == sel else f"qb_{i}")
    for i in range(N_ROWS):
        q, qb, s, sb = (("q_sel", "qb_sel", "sqs", "sqbs") if i == sel else (f"q_{i}", f"qb_{i}", "squ", "sqbu"))
        lines += [f"Sset{i} {q} {s} setctl 0 swset", f"Ssetb{i} {qb} {sb} setctl 0 swset"]
    lines.append("* the droop cell at the column's far edge: VDDCOL = the cells' VDDC rail (vddc)")
    lines.append(v.cells[CELL].inst("dr", dict(VDDC="vddg", VDDCOL="vddc", DROOP="droop", DROOPB="droopb")))
    lines.append("* periphery at row 0")
    lines.append(v.cells["precharge"].inst("pre", dict(BL="bl_0", BLB="blb_0", PCB="pcb", VDD="vdd", VDDC="vddg")))
    lines.append(v.cells["write_driver"].inst("wd", dict(BL="bl_0", BLB="blb_0", D="d", DB="db", WE="we", BOOST="vss",
                                                         NBL="nbl", KICK="kick", VDD="vdd", VSS="vss")))
    return "\n".join(lines) + "\n", far_bl, far_blb


def _job(ctx: BenchContext, corner: str, temps: list):
    col, far_bl, far_blb = column_netlist(ctx)
    runs = []
    # the short form writes the BL side only (the bitcell is point-symmetric, drawn and extracted alike)
    sides = SIDES if ctx.pairs is None else SIDES[:1]
    for idx, ((temp, vdd), (side, dat, qsel, qun, sgn)) in enumerate(
            itertools.product(itertools.product(temps, ctx.vdds), sides)):
        tag = f"_{side}"
        runs.append(dict(idx=idx, temp_c=temp, vdd=vdd, side=side, dat=dat, qsel=qsel, qun=qun, sgn=sgn,
                         far=far_bl if side == "bl" else far_blb,
                         bl_hold=0.0 if side == "bl" else vdd, blb_hold=vdd if side == "bl" else 0.0,
                         wave=tfile("wave", temp, vdd, tag), hold_a=tfile("hold_a", temp, vdd, tag),
                         hold_b=tfile("hold_b", temp, vdd, tag)))
    hold = ctx.views.bitcell.inst("hold", dict(BL="hbl", BLB="hblb", WL="hwl", VDDC="hvddc", VSS="vss", Q="hq", QB="hqb"))
    deck = spice.render("periph_vddc_droop.cir.j2", view=ctx.views.view, corner=corner, n_rows=N_ROWS,
                        mos_lib=pdk.mos_lib_line(corner) + "\n" + pdk.cap_lib_line("typ"), t=asdict(TIMING), runs=runs,
                        out="droop.txt", ok_frac=OK_FRAC, wl_span=WL_SPAN, n_bisect=N_BISECT, hold_inst=hold,
                        r_on=R_ON, r_off=R_OFF, hold_step=HOLD_STEP)
    cells = ctx.views.netlist_text([CELL, "precharge", "write_driver"])
    outs = ["droop.txt"] + [r[k] for r in runs for k in ("wave", "hold_a", "hold_b")]
    return spice.Job(f"droop_{ctx.views.view}_{corner}", deck, outs,
                     extra_files={"cells.sp": cells, "column.sp": col}), runs


def read_lines(d: dict) -> dict:
    """droop.txt (echo lines: run kind a..f) -> {(run, kind): [a..f]}. wrdata-style reading gives columns."""
    out = {}
    runs, kinds = d["run"], d["kind"]
    cols = [d[c] for c in ("a", "b", "c", "d", "e", "f")]
    for i in range(len(runs)):
        out[(int(runs[i]), int(kinds[i]))] = [float(c[i]) for c in cols]
    return out


def hold_snm(a: dict, b: dict) -> float:
    """Seevinck hold SNM (smaller lobe) from the two forced-node sweeps of the static bench."""
    return butterfly_snm(a["v-sweep"], a["v(hqb)"], b["v-sweep"], b["v(hq)"]).snm


def analyse(res: dict, r: dict) -> dict:
    lines = read_lines(res["droop.txt"])
    vmin, vwl, vmax, tdr, okn, kept = lines[(r["idx"], 0)]
    wm_droop = r["vdd"] - lines[(r["idx"], 1)][0]
    wm_none = r["vdd"] - lines[(r["idx"], 2)][0]
    w = res[r["wave"]]
    t = w["time"]
    rec = settle_time(t, w["v(vddc)"], r["vdd"], RECOVERY_TOL * r["vdd"], after=tdr)
    snm = hold_snm(res[r["hold_a"]], res[r["hold_b"]])
    return dict(vmin=vmin, vwl=vwl, overshoot=max(0.0, vmax - r["vdd"]), recovery=rec - tdr, ok=okn > 0.5,
                kept=kept > 0.5, wm=wm_droop, wm_none=wm_none, snm=snm)


def conditions(ctx: BenchContext) -> dict:
    return {c: ctx.temps_for(c) for c in ctx.corners}


def bench(ctx: BenchContext) -> list[dict]:
    view = ctx.views.view
    conds = conditions(ctx)
    jobs, metas = zip(*[_job(ctx, c, ts) for c, ts in conds.items()])
    results = spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)
    rows = []
    for corner, res, runs in zip(conds, results, metas):
        for r in runs:
            a = analyse(res, r)
            sd = f"{r['side'].upper()} side"
            R = lambda fig, val, unit, det, assist="none": rows.append(
                row(fig, val, unit, corner, r["temp_c"], r["vdd"], f"{sd}: {det}", view, BENCH, assist=assist))
            R("vddc_droop_level_mv", 1e3 * a["vmin"], "mV", "lowest VDDCOL of the written column while WL is high")
            R("vddc_droop_mv", 1e3 * (r["vdd"] - a["vmin"]), "mV", "VDD - lowest VDDCOL")
            R("vddc_droop_at_wl_mv", 1e3 * a["vwl"], "mV", "VDDCOL when the word line has risen (the kick alone)")
            R("wl_write_margin_mv", 1e3 * a["wm"], "mV",
              f"transient, far-end cell, WL pulse {TIMING.wl_off - TIMING.wl_on:g} ns, no negative BL; without the "
              f"droop {1e3 * a['wm_none']:.0f} mV", assist=ASSIST)
            R("wl_write_margin_nodroop_mv", 1e3 * a["wm_none"], "mV", "the same bisection with DROOP held low")
            R("vddc_droop_wm_gain_mv", 1e3 * (a["wm"] - a["wm_none"]), "mV", "write margin with minus without the droop")
            R("column_hold_snm_mv", 1e3 * a["snm"], "mV",
              f"unselected cell of the drooped column at VDDCOL {1e3 * a['vmin']:.0f} mV, WL 0, bitlines at the written "
              f"column's levels", assist=ASSIST)
            R("vddc_droop_recovery_ps", 1e3 * 1e9 * a["recovery"] if not math.isnan(a["recovery"]) else math.nan,
              "ps", f"DROOP 50 % falling to VDDCOL within {100 * RECOVERY_TOL:.0f} % of VDD")
            R("vddc_droop_overshoot_mv", 1e3 * a["overshoot"], "mV", "VDDCOL above VDD after the release")
            R("droop_write_ok", 1.0 if a["ok"] else 0.0, "1", "the write at WL = VDD with the droop completed")
            R("droop_unselected_kept_ok", 1.0 if a["kept"] else 0.0, "1",
              f"the {N_ROWS - 1} unselected cells of the drooped column kept their data")
        sub = [x for x in rows if x["corner"] == corner]
        g = lambda f: [x["value"] for x in sub if x["figure"] == f]
        spice.progress(f"  {corner}: VDDCOL {min(g('vddc_droop_level_mv')):.0f} .. {max(g('vddc_droop_level_mv')):.0f} mV, "
                       f"write-margin gain {min(g('vddc_droop_wm_gain_mv')):.0f} .. {max(g('vddc_droop_wm_gain_mv')):.0f} mV, "
                       f"column hold SNM >= {min(g('column_hold_snm_mv')):.0f} mV, "
                       f"recovery <= {max(g('vddc_droop_recovery_ps')):.0f} ps")
    rows.append(area_row(CELL, BENCH, view))
    return rows


def verdict(rows: list[dict]) -> tuple[bool, str]:
    """PASS when every flag holds (each droop write completed, the unselected cells kept their data), the droop
    raises the write margin at every condition, the unselected cells keep the hold SNM floor of cells/vddc_droop.yaml
    at the lowest VDDCOL, and VDDCOL recovers within the precharge phase."""
    p = droop_cell.default_params()
    g = lambda f: [x["value"] for x in rows if x["figure"] == f]
    flags = all(v == 1 for f in FLAGS for v in g(f)) and all(g(f) for f in FLAGS)
    gain, snm, rec = g("vddc_droop_wm_gain_mv"), g("column_hold_snm_mv"), g("vddc_droop_recovery_ps")
    ok = (flags and bool(gain) and min(gain) > 0 and min(snm) >= p.hold_snm_min_mv
          and all(x == x and x <= p.recovery_budget_ps for x in rec))
    lv = g("vddc_droop_level_mv")
    return ok, (f"flags {'ok' if flags else 'FAILED'}; VDDCOL {min(lv):.0f} .. {max(lv):.0f} mV; write-margin gain "
                f"{min(gain):.0f} .. {max(gain):.0f} mV; column hold SNM >= {min(snm):.0f} mV (floor "
                f"{p.hold_snm_min_mv:g}); recovery <= {max(rec):.0f} ps (budget {p.recovery_budget_ps:g})")
