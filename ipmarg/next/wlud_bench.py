"""Bench of the drawn WL underdrive (`ipmarg periph --cell wl_driver_ud`, and the drawn assist
`wl_underdrive_drawn` of `ipmarg sweep`): benches/next_wlud.cir.j2.

One ngspice process a corner and supply, every temperature inside; per temperature a read with UDEN = 0 (the
plain driver) and with UDEN = 1 (underdrive) of the far-end cell of a 16-cell word line, whose bitlines are a
16-row column of real cells. Figures (assist = wl_underdrive_drawn; bias_v = 0 with UDEN = 0 and the measured
underdrive VDD - WL level with UDEN = 1, so the sweep's fit gives dMargin/dV of the drawn circuit):

  wl_level_mv, wl_underdrive_mv   far-end WL level at sense enable (what the read sees); VDD minus it
  wl_delay_ps                      WLB 50 % -> far-end WL 50 % of VDD
  read_snm_mv, read_snm_droop_mv   butterflies at the measured WL level (bitlines clamped / drooped at 300 mV)
  iread_ua                         Q = 0, WL at the measured level, BL held at VDD
  read_delay_ns                    WLB 50 % -> |dBL| = 100 mV at the far-end column
  wl_write_margin_mv               WM = VWL,max - VWL,flip with VWL,max = the WL level of the mode: writes run
                                   with UDEN = 0 (margin unchanged); with UDEN = 1 it loses the underdrive
  ud_current_ua                    driver supply current while WL is high (the UD-PU divider's static current)
  read_energy_fj                   one row access (16 bits), the WL self-timed off at |dBL| = 300 mV (a latch
                                   on the bitline differential stands for the replica's sense enable): the
                                   driver's supply over the access + 16 x this column's precharge restore
  read_state_ok                    the accessed cell read right and the column's other cells kept their data
"""
from __future__ import annotations

import math

import numpy as np

from .. import bitline, pdk, spice
from ..assist import delay
from ..cells import wl_driver_ud as ud_cell
from ..errors import SimulationError
from ..measure import butterfly, iread, write_margin
from ..periph.column import CellNetlist, Views, bitline_segment, wordline_segment

N_ROWS = 16
N_COLS = 16
CELL = "wl_driver_ud"
BENCH = "periph_wl_driver_ud"
ASSIST = "wl_underdrive_drawn"
R_ON, R_OFF = "1e-3", "1e15"
TIMES = dict(set_end=0.2e-9, set_rise=0.25e-9, rel=0.9e-9, wl=1.0e-9, edge=50e-12, wl_off=3.0e-9, pre_on=3.1e-9,
             stop=3.8e-9, step=2e-12, max_step=5e-12)


def netlist(bitcell: CellNetlist) -> tuple[str, str]:
    """(row + column text, far-end WL node)."""
    with_c = bitcell.view != "post"
    ws, bs = wordline_segment(with_c), bitline_segment(with_c)
    L = [f"* word line of {N_COLS} cells (segment R {ws.r_ohm:.3g} ohm, C {1e15 * ws.c_f:.3g} fF); the far-end "
         f"cell on a column of {N_ROWS} (segment R {bs.r_ohm:.3g} ohm, C {1e15 * bs.c_f:.3g} fF)"]
    for i in range(N_COLS):
        a, b = f"wl_{i}", f"wl_{i + 1}"
        L += [f"Rwl{i} {a} {b} {ws.r_ohm:.4g}", f"Cwl{i} {b} 0 {ws.c_f:.4e}"]
        if i < N_COLS - 1:
            L += [bitcell.inst(f"r{i}", dict(BL="vbl", BLB="vbl", WL=b, VDDC="vddc", VSS="vss", Q=f"qr_{i}",
                                             QB=f"qbr_{i}")),
                  f"Ssr{i} qr_{i} oq 0 tphase swset", f"Ssrb{i} qbr_{i} oqb 0 tphase swset"]
    for j in range(N_ROWS):
        a, b = j, j + 1
        L += [f"Rbl{j} bl_{a} bl_{b} {bs.r_ohm:.4g}", f"Cbl{j} bl_{b} 0 {bs.c_f:.4e}",
              f"Rblb{j} blb_{a} blb_{b} {bs.r_ohm:.4g}", f"Cblb{j} blb_{b} 0 {bs.c_f:.4e}"]
        if j < N_ROWS - 1:
            L += [bitcell.inst(f"k{j}", dict(BL=f"bl_{b}", BLB=f"blb_{b}", WL="0", VDDC="vddc", VSS="vss",
                                             Q=f"qk_{j}", QB=f"qbk_{j}")),
                  f"Ssk{j} qk_{j} oq 0 tphase swset", f"Sskb{j} qbk_{j} oqb 0 tphase swset"]
    far = f"wl_{N_COLS}"
    L += [bitcell.inst("acc", dict(BL=f"bl_{N_ROWS}", BLB=f"blb_{N_ROWS}", WL=far, VDDC="vddc", VSS="vss",
                                   Q="q_acc", QB="qb_acc")),
          "Ssa q_acc dq 0 tphase swset", "Ssab qb_acc dqb 0 tphase swset"]
    return "\n".join(L) + "\n", far


def _tag(t: float) -> str:
    return f"m{abs(int(round(t)))}" if t < 0 else f"{int(round(t))}"


def build_job(views: Views, corner: str, temps, vdd: float, label: str = "") -> tuple[spice.Job, list]:
    text, far = netlist(views.bitcell)
    runs = []
    for ti, t in enumerate(temps):
        modes = []
        for u in (0, 1):
            k = f"t{ti}u{u}"
            m = {x: f"{x}_{k}.txt" for x in ("tran", "rd_a", "rd_b", "dr_a", "dr_b", "ir", "lvl")}
            if u == 0:
                m.update(wq=f"wq_{k}.txt", wqb=f"wqb_{k}.txt")
            m["uden"] = u
            modes.append(m)
        runs.append(dict(temp_c=t, modes=modes))
    probes = " ".join(f"v(qk_{j}) v(qbk_{j})" for j in range(N_ROWS - 1))
    cell = views.cells[CELL]
    deck = spice.render("next_wlud.cir.j2", view=views.view, corner=corner, n_cols=N_COLS, n_rows=N_ROWS,
                        mos_lib=pdk.mos_lib_line(corner), vdd=vdd, runs=runs, t=TIMES, far_wl=far,
                        driver_inst=cell.inst("drv", dict(WLB="wlb", UDEN="uden", WL="wl_0", VDD="vdrv",
                                                          VSS="vss")),
                        cell_name=views.bitcell.name, r_on=R_ON, r_off=R_OFF, r_pre=f"{bitline.R_PRECHARGE:g}",
                        droop_dv=delay.DROOP_DV, probes=probes, step=vdd / 300.0)
    outs = [v for r in runs for m in r["modes"] for k, v in m.items() if k != "uden"]
    return spice.Job(label or f"wlud_{views.view}_{corner}_{int(1000 * vdd)}mV", deck, outs,
                     extra_files={"cells.sp": views.bitcell.text + "\n" + cell.text, "row.sp": text}), runs


def _energy(w, vdd, t0) -> tuple[float, float]:
    """(driver energy, this column's precharge energy) in fJ from t0 to the end."""
    t = w["time"]
    k = t >= t0
    drv = -vdd * np.trapezoid(w["i(vdrv)"][k], t[k])
    pre = -vdd * np.trapezoid(w["i(vpre)"][k], t[k])
    return 1e15 * drv, 1e15 * pre


def mode_rows(res: dict, m: dict, vdd: float, far: str, R, flip: float | None) -> dict:
    w = res[m["tran"]]
    t = w["time"]
    lvl = float(res[m["rd_a"]]["v(swl)"][0])           # at sense enable: what the read sees
    settled = float(res[m["lvl"]][f"v({far})"][0])      # DC, WLB held low
    t_in = delay.first_crossing(t, w["v(wlb)"], vdd / 2, False, TIMES["wl"] - 0.1e-9)
    t_wl = delay.first_crossing(t, w[f"v({far})"], vdd / 2, True, t_in)
    diff = w[f"v(blb_{N_ROWS})"] - w[f"v(bl_{N_ROWS})"]
    t_s = delay.first_crossing(t, diff, delay.SENSE_DV, True, t_in)
    t_300w = delay.first_crossing(t, diff, delay.DROOP_DV, True, t_in)
    held = bool(w["v(q_acc)"][-1] < w["v(qb_acc)"][-1]) and all(
        w[f"v(qk_{j})"][-1] > w[f"v(qbk_{j})"][-1] for j in range(N_ROWS - 1))
    c = butterfly.butterfly_from_sweeps(res[m["rd_a"]], res[m["rd_b"]])
    d = butterfly.butterfly_from_sweeps(res[m["dr_a"]], res[m["dr_b"]])
    ir, ir_held = iread.iread_from_sweep({"i(vbl)": res[m["ir"]]["i(vsbl)"], "v(q)": res[m["ir"]]["v(q)"],
                                          "v(qb)": res[m["ir"]]["v(qb)"]})
    t_300 = delay.first_crossing(t, diff, delay.DROOP_DV, True, t_in)
    win = (t > t_300 - 0.1e-9) & (t < t_300)        # the last 100 ps before sense enable: WL near its level
    i_drv = -float(np.mean(w["i(vdrv)"][win]))
    e_drv, e_pre = _energy(w, vdd, TIMES["rel"])
    mode = "UDEN = 1" if m["uden"] else "UDEN = 0"
    R("wl_level_mv", 1e3 * settled, "mV", f"{mode}: far-end WL settled level (DC, WLB low)")
    R("wl_underdrive_mv", 1e3 * (vdd - settled), "mV", f"{mode}: VDD minus the settled far-end WL level")
    R("wl_level_at_sense_mv", 1e3 * lvl, "mV", f"{mode}: far-end WL at sense enable (|dBL| = 300 mV, where the WL "
      f"is self-timed off): the level the read butterflies and Iread below use")
    R("wl_delay_ps", 1e12 * (t_wl - t_in), "ps", f"{mode}: WLB 50 % -> far-end WL 50 % of VDD")
    R("read_snm_mv", 1e3 * c.snm, "mV", f"{mode}: read butterfly, WL at {lvl:.3f} V, BL = BLB = VDD (lobe {c.lobe})")
    R("read_snm_droop_mv", 1e3 * d.snm, "mV", f"{mode}: bitlines at their levels at |dBL| = 300 mV")
    R("iread_ua", 1e6 * ir, "uA", f"{mode}: Q = 0, WL at {lvl:.3f} V, BL held at VDD" + ("" if ir_held else " (READ UPSET)"))
    R("read_delay_ns", 1e9 * (t_s - t_in), "ns", f"{mode}: WLB 50 % -> |dBL| = 100 mV (WL {1e12 * (t_wl - t_in):.0f}"
      f" ps + BL {1e12 * (t_s - t_wl):.0f} ps)")
    R("ud_current_ua", 1e6 * i_drv, "uA", f"{mode}: driver supply current with WL high")
    R("read_energy_fj", e_drv + N_COLS * e_pre, "fJ", f"{mode}: one row access (16 bits), WL self-timed off at "
      f"|dBL| = 300 mV: driver {e_drv:.1f} fJ + {N_COLS} x column precharge restore {e_pre:.2f} fJ")
    R("read_state_ok", 1.0 if held else 0.0, "1", f"{mode}: read right, column kept its data")
    R("read_window_ok", 1.0 if math.isfinite(t_300w) else 0.0, "1", f"{mode}: |dBL| reached 300 mV within the "
      f"{1e9 * (TIMES['wl_off'] - TIMES['wl']):.0f} ns WL window")
    if flip is not None:
        R("wl_write_margin_mv", 1e3 * (settled - flip), "mV", f"{mode}: VWL,max = {settled:.3f} V (the settled WL "
          f"of this mode), VWL,flip = {flip:.3f} V" + (" (writes run with UDEN = 0)" if m["uden"] else ""))
    return dict(level=settled, snm=c.snm, ir=ir, delay=t_s - t_in)


def analyse(res: dict, corner: str, runs: list, vdd: float, view: str, bench: str = BENCH) -> list[dict]:
    rows = []
    far = f"wl_{N_COLS}"
    for r in runs:
        m0, m1 = r["modes"]
        try:
            wq = write_margin.write_trip(res[m0["wq"]]["v-sweep"], res[m0["wq"]]["v(q)"], res[m0["wq"]]["v(qb)"], vdd)
            wqb = write_margin.write_trip(res[m0["wqb"]]["v-sweep"], res[m0["wqb"]]["v(qb)"], res[m0["wqb"]]["v(q)"],
                                          vdd)
            flip = max(wq.vwl_flip, wqb.vwl_flip) if hasattr(wq, "vwl_flip") else vdd - min(wq.margin, wqb.margin)
            got = {}
            lvl1 = float(res[m1["lvl"]][f"v({far})"][0])
            for m in (m0, m1):
                bias = 0.0 if m["uden"] == 0 else round(vdd - lvl1, 6)

                def R(fig, val, unit, detail, _t=r["temp_c"], _b=bias):
                    rows.append(dict(figure=fig, value=float(val), unit=unit, corner=corner, temp_c=float(_t),
                                     vdd_v=float(vdd), detail=detail, view=view, bench=bench, assist=ASSIST,
                                     bias_v=float(_b)))
                got[m["uden"]] = mode_rows(res, m, vdd, far, R, flip)
            g0, g1 = got[0], got[1]
            R("read_snm_gain_mv", 1e3 * (g1["snm"] - g0["snm"]), "mV", "UDEN = 1 minus UDEN = 0")
            R("iread_cost_ua", 1e6 * (g0["ir"] - g1["ir"]), "uA", "Iread lost to the underdrive")
            R("read_delay_cost_ps", 1e12 * (g1["delay"] - g0["delay"]), "ps", "read delay added by the underdrive")
            R("write_margin_loss_mv", 1e3 * (g0["level"] - g1["level"]), "mV",
              "if UDEN stayed high during a write (it does not: writes run with UDEN = 0, loss 0)")
        except (ValueError, KeyError, IndexError) as exc:
            raise SimulationError(f"wl_driver_ud {corner} {r['temp_c']:g} C: {exc}") from None
    return rows


def bench(ctx) -> list[dict]:
    jobs, meta = [], []
    from .common import conditions
    for corner, temps in conditions(ctx):
        for vdd in ctx.vdds:
            job, runs = build_job(ctx.views, corner, temps, vdd)
            jobs.append(job)
            meta.append((corner, vdd, runs))
    rows = []
    for (corner, vdd, runs), res in zip(meta, spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)):
        new = analyse(res, corner, runs, vdd, ctx.views.view)
        rows += new
        u = [x["value"] for x in new if x["figure"] == "wl_underdrive_mv" and x["bias_v"] > 0]
        g = [x["value"] for x in new if x["figure"] == "read_snm_gain_mv"]
        spice.progress(f"  {corner} {vdd:g} V: underdrive {min(u):.0f}..{max(u):.0f} mV, read SNM gain "
                       f"{min(g):.1f}..{max(g):.1f} mV")
    from ..periph.post import area_row
    rows.append(area_row(CELL, BENCH, ctx.views.view))
    return rows


def verdict(rows: list) -> tuple[bool, str]:
    """Every condition: both reads right; the underdrive gains read SNM; Iread with the underdrive >= the iread_ss
    limit; the far-end WL edge inside the driver's edge budget (its delay as the proxy: <= the budget)."""
    from ..periph.column import spec_limits
    p = ud_cell.default_params()
    i_min, _ = spec_limits("iread_ss")
    get = lambda f, on=None: [r for r in rows if r["figure"] == f and r.get("bench") == BENCH
                              and (on is None or (r["bias_v"] > 0) == on)]
    bad = []
    if any(r["value"] < 1 for r in get("read_state_ok")):
        bad.append("a read failed")
    if any(r["value"] < 1 for r in get("read_window_ok")):
        bad.append("a read did not reach 300 mV within the WL window")
    gain = [r["value"] for r in get("read_snm_gain_mv")]
    if not gain or min(gain) <= 0:
        bad.append("no read SNM gain somewhere")
    ir = min(r["value"] for r in get("iread_ua", True))
    if ir < i_min:
        bad.append(f"Iread {ir:.1f} < {i_min:g} uA with the underdrive")
    dl = max(r["value"] for r in get("wl_delay_ps"))
    if dl > p.edge_budget_ps:
        bad.append(f"WL delay {dl:.0f} ps > {p.edge_budget_ps:g} ps")
    u = [r["value"] for r in get("wl_underdrive_mv", True)]
    txt = (f"underdrive {min(u):.0f}..{max(u):.0f} mV, read SNM gain {min(gain):.1f}..{max(gain):.1f} mV, Iread "
           f">= {ir:.1f} uA (limit {i_min:g}), WL delay <= {dl:.0f} ps, read delay cost <= "
           f"{max(r['value'] for r in get('read_delay_cost_ps')):.0f} ps")
    return not bad, txt + ("" if not bad else "; " + "; ".join(bad))
