"""Assist benches: one ngspice deck per (assist, corner) holding every temperature and bias point, and the
analysis of its tables into result rows.

Read assists, per bias point: read butterfly with clamped bitlines (read SNM), Iread, two read transients (Q = 0
and Q = 1 stored) on the loaded bitlines, and read butterflies at the bitline levels each transient shows when the
sense differential is reached (read SNM with droop). Write assists: WL-sweep write margin (both sides), the read
butterfly of a half-selected cell on the asserted word line (Mann Fig. 13), the hold butterfly of an unselected
cell of the written column, and two write transients.
"""
from __future__ import annotations

import importlib
import math

import numpy as np

from .. import bitline, pdk, spice
from ..characterize import CellView
from ..errors import IpmargError, SimulationError
from ..measure import butterfly, iread, write_margin
from . import delay
from .defs import V_DEVICE_MAX, Assist, check_bias

R_ON, R_OFF = "1e-3", "1e15"
WL_SWEEP_STEP = 0.002
# Transient timeline (s): state set while the phase node is at -0.3 V, precharge released, then WL (and the
# write driver) switch on at T_WL; a write ends 1.5 ns later, a read 4 ns later (an under-driven WL at a slow
# corner needs that long for 300 mV; a read that needs longer is reported as not developing it).
TIMES = dict(set_end=0.2e-9, set_rise=0.25e-9, rel=0.5e-9, wl=0.6e-9, stop=2.1e-9, stop_read=4.6e-9, step=2e-12,
             max_step=5e-12)
LEVEL_TOL_V = 2e-3  # the static bench must have taken the bitline levels the transient showed


def substrate_bulk(cell: CellView) -> CellView:
    """The cell with every NMOS bulk on the substrate (node 0) instead of its VSS port.

    SG13G2 lv NMOS sit in the grounded p-substrate: a VSSc assist moves the sources of the pull-downs and pass
    gates, not their bulk, so they see the body effect Mann describes (line 211). The probe view ties the bulk
    to VSS, which is the same node whenever VSSc = 0 V; the NWell stays on VDDc as drawn (it runs along the
    column, like a column VDDc). Works on any netlist whose devices are X lines 'name d g s b model ...'."""
    out = []
    for line in cell.netlist.replace("\n+", " ").splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "XxMm" and "nmos" in tok[5].lower():
            tok[4] = "0"
            line = " ".join(tok)
        out.append(line)
    return CellView(cell.name, "\n".join(out) + "\n", cell.view)


def wl_sweep_max(vdd: float) -> float:
    """End of the WL sweep of the write-margin bench: 0.5 V above VDD (as far as the kit models)."""
    return min(vdd + 0.5, V_DEVICE_MAX)


def _tfile(t: float) -> str:
    return f"m{abs(int(round(t)))}" if t < 0 else f"{int(round(t))}"


def points_for(assist: Assist, vdd: float, biases: list[float], ti: int) -> list[dict]:
    pts = []
    for bi, b in enumerate(biases):
        key = f"t{ti}b{bi}"
        lv = check_bias(assist, vdd, b)
        p = dict(key=key, bias=b, lv=lv.as_dict())
        if assist.kind == "read":
            p["f"] = {k: f"{k}_{key}.txt" for k in ("read_a", "read_b", "iread")}
            p["reads"] = [dict(q=q, tran=f"rtran{q}_{key}.txt", droop_a=f"droop{q}a_{key}.txt",
                               droop_b=f"droop{q}b_{key}.txt",
                               diff="v(tblb)-v(tbl)" if q == 0 else "v(tbl)-v(tblb)") for q in (0, 1)]
        else:
            p["f"] = {k: f"{k}_{key}.txt" for k in ("write_q", "write_qb", "hs_a", "hs_b", "col_a", "col_b")}
            p["hs"] = assist.half_selected_levels(vdd, b).as_dict()
            p["col"] = assist.column_levels(vdd, b).as_dict()
            p["writes"] = [dict(q_from=1, low="BL", tran=f"wtranq_{key}.txt"),
                           dict(q_from=0, low="BLB", tran=f"wtranqb_{key}.txt")]
        pts.append(p)
    return pts


def outputs_of(points: list[dict]) -> list[str]:
    out = []
    for p in points:
        out += list(p["f"].values())
        for s in p.get("reads", []):
            out += [s["tran"], s["droop_a"], s["droop_b"]]
        for s in p.get("writes", []):
            out.append(s["tran"])
    return out


def render_deck(cell: CellView, assist: Assist, corner: str, temps: list[float], vdd: float,
                biases: list[float], pg_w_um: float, pg_l_um: float) -> tuple[str, list[dict]]:
    groups = [dict(temp_c=t, points=points_for(assist, vdd, biases, ti)) for ti, t in enumerate(temps)]
    deck = spice.render(
        "sweep_assist.cir.j2", assist=assist, cell_name=cell.name, corner=corner, view=cell.view,
        mos_lib=pdk.mos_lib_line(corner), cell_include="cell.sp", vdd=vdd, temps=groups, r_on=R_ON, r_off=R_OFF,
        load_desc=f"{bitline.N_ROWS}x{bitline.N_COLS} array (ipmarg/bitline.py)",
        load_lines=bitline.bench_lines(pg_w_um, pg_l_um, "tbl", "tblb", "twl", "thi", "tlo"),
        t={k: f"{v:.4g}" for k, v in TIMES.items()}, r_wl=f"{bitline.R_WL_DRIVER:g}",
        r_pre=f"{bitline.R_PRECHARGE:g}", r_wd=f"{bitline.R_WRITE_DRIVER:g}", droop_dv=delay.DROOP_DV,
        wl_sweep_max=wl_sweep_max(vdd), wl_sweep_step=WL_SWEEP_STEP,
    )
    return deck, groups


def build_job(cell: CellView, assist: Assist, corner: str, temps: list[float], vdd: float, biases: list[float],
              pg_w_um: float, pg_l_um: float) -> tuple[spice.Job, list[dict]]:
    if assist.drawn:   # a drawn assist brings its own bench (issue 14: ipmarg/next/drawn.py)
        return importlib.import_module(assist.drawn).build_job(cell, assist, corner, temps, vdd, biases)
    cell = substrate_bulk(cell)
    deck, groups = render_deck(cell, assist, corner, temps, vdd, biases, pg_w_um, pg_l_um)
    outputs = [o for g in groups for o in outputs_of(g["points"])]
    label = f"sweep_{assist.name}_{cell.view}_{corner}"
    return spice.Job(label, deck, outputs, extra_files={"cell.sp": cell.netlist}), groups


def _row(figure, value, unit, corner, temp_c, vdd, detail, view, assist, bias):
    return dict(figure=figure, value=float(value), unit=unit, corner=corner, temp_c=float(temp_c),
                vdd_v=float(vdd), detail=detail, view=view, bench="sweep_assist", assist=assist, bias_v=float(bias))


def _read_rows(res, p, vdd, R) -> None:
    f = p["f"]
    lv = p["lv"]
    clamped = butterfly.butterfly_from_sweeps(res[f["read_a"]], res[f["read_b"]])
    R("read_snm_mv", 1e3 * clamped.snm, "mV", f"lobe {clamped.lobe}, BL = BLB = {lv['bl_pre']:g} V clamped")
    ir, held = iread.iread_from_sweep(res[f["iread"]])
    R("iread_ua", 1e6 * ir, "uA", "Q=0, BL held at the precharge level" + ("" if held else " (READ UPSET)"))
    worst = None
    timing = {}
    for s in p["reads"]:
        w = res[s["tran"]]
        rt = delay.read_timing(w, TIMES["wl"], vdd, s["q"], delay.DROOP_DV)
        timing[s["q"]] = delay.read_timing(w, TIMES["wl"], vdd, s["q"], delay.SENSE_DV)
        if not np.isfinite(rt.t_sense):
            worst = (math.nan, f"stored Q={s['q']}: no {1e3 * delay.DROOP_DV:.0f} mV differential within the window")
            break
        da, db = res[s["droop_a"]], res[s["droop_b"]]
        used_bl, used_blb = float(da["v(bl)"][0]), float(da["v(blb)"][0])
        if abs(used_bl - rt.bl_at_sense) > LEVEL_TOL_V or abs(used_blb - rt.blb_at_sense) > LEVEL_TOL_V:
            raise SimulationError(
                f"droop butterfly of point {p['key']} ran at BL={used_bl:.4f}/BLB={used_blb:.4f} V, the transient "
                f"shows {rt.bl_at_sense:.4f}/{rt.blb_at_sense:.4f} V at the sense point")
        r = butterfly.butterfly_from_sweeps(da, db)
        read_lobe = r.snm_q0 if s["q"] == 0 else r.snm_q1
        other_lobe = r.snm_q1 if s["q"] == 0 else r.snm_q0
        text = (f"read of Q={s['q']}: BL={used_bl:.3f} BLB={used_blb:.3f} V at dBL={1e3 * delay.DROOP_DV:.0f} mV; lobe of the read state "
                f"{1e3 * read_lobe:.1f}, other lobe {1e3 * other_lobe:.1f} mV"
                + ("" if rt.held else " (READ UPSET)"))
        if worst is None or r.snm < worst[0]:
            worst = (r.snm, text)
    R("read_snm_droop_mv", 1e3 * worst[0], "mV", worst[1])
    R("read_snm_droop_loss_mv", 1e3 * (clamped.snm - worst[0]), "mV", "clamped read SNM minus read SNM with droop")
    rt = timing[0]
    R("read_delay_ns", 1e9 * rt.tau_read, "ns",
      f"stored Q=0: tau_WL {1e12 * rt.tau_wl:.1f} ps + tau_dBL {1e12 * rt.tau_dbl:.1f} ps"
      + ("" if rt.held else " (READ UPSET)"))


def _write_rows(res, p, vdd, R) -> None:
    f = p["f"]
    lv = p["lv"]
    wq = write_margin.write_trip(res[f["write_q"]]["v-sweep"], res[f["write_q"]]["v(q)"], res[f["write_q"]]["v(qb)"],
                                 lv["wl_high"])
    wqb = write_margin.write_trip(res[f["write_qb"]]["v-sweep"], res[f["write_qb"]]["v(qb)"],
                                  res[f["write_qb"]]["v(q)"], lv["wl_high"])
    w, side = min((wq, "write 0 into Q"), (wqb, "write 0 into QB"), key=lambda x: x[0].margin)
    R("wl_write_margin_mv", 1e3 * w.margin, "mV",
      f"{side}; VWL,max = {lv['wl_high']:g} V, BL low {lv['bl_low']:g} V" + ("" if w.flipped else " (no flip)"))
    hs = butterfly.butterfly_from_sweeps(res[f["hs_a"]], res[f["hs_b"]])
    R("half_select_snm_mv", 1e3 * hs.snm, "mV",
      f"lobe {hs.lobe}; WL {p['hs']['wl_high']:g} V, VDDc {p['hs']['vddc']:g} V, VSSc {p['hs']['vssc']:g} V, "
      f"bitlines precharged")
    col = butterfly.butterfly_from_sweeps(res[f["col_a"]], res[f["col_b"]])
    R("column_hold_snm_mv", 1e3 * col.snm, "mV",
      f"lobe {col.lobe}; WL 0, BL {p['col']['bl_low']:g} V, VDDc {p['col']['vddc']:g} V")
    timings = [delay.write_timing(res[s["tran"]], TIMES["wl"], vdd, lv["bl_low"], s["q_from"]) for s in p["writes"]]
    wt = max(timings, key=lambda x: x.tau_write)
    R("write_delay_ns", 1e9 * wt.tau_write, "ns",
      f"tau_WL {1e12 * wt.tau_wl:.1f} + tau_BL {1e12 * wt.tau_bl:.1f} + tau_wcell {1e12 * wt.tau_wcell:.1f} ps"
      + ("" if wt.flipped else " (NO FLIP within the window)"))


def analyse(res: dict, assist: Assist, corner: str, groups: list[dict], vdd: float, view: str) -> list[dict]:
    if assist.drawn:
        return importlib.import_module(assist.drawn).analyse(res, assist, corner, groups, vdd, view)
    rows: list[dict] = []
    for g in groups:
        for p in g["points"]:
            def R(fig, val, unit, detail, _t=g["temp_c"], _b=p["bias"]):
                rows.append(_row(fig, val, unit, corner, _t, vdd, detail, view, assist.name, _b))
            try:
                (_read_rows if assist.kind == "read" else _write_rows)(res, p, vdd, R)
            except (ValueError, IpmargError) as exc:
                raise SimulationError(f"{assist.name} {corner} {g['temp_c']:g} C bias {p['bias']:g} V: {exc}") from None
    return rows
