"""Read timing and energy of the 8T's read port on a 16-cell read bitline (benches/next_rbl8t.cir.j2), the
counterpart of the 6T read transients of ipmarg/next/rd_bench.py and wlud_bench.py (same drivers, same
self-timed word line off at a 300 mV swing, same energy account). Rows (view '8t', bench 'rbl8t'):

  read_delay_ns        RWL 50 % (of VDD) -> RBL 100 mV below VDD, Q = 1 read (single-ended, the swing a
                       reference sense amplifier resolves, as the 6T's 100 mV differential)
  read_delay_half_ns   RWL 50 % -> RBL at VDD/2 (an inverter as the sense: no reference needed)
  rbl_read0_drop_mv    read of Q = 0 with the 15 other cells at Q = 1 (leakiest): RBL drop when the Q = 1 read
                       reached 300 mV (must stay well under 100 mV)
  read_energy_fj       one row access (16 bits): RWL driver + 16 x RBL precharge restore, Q = 1 read
"""
from __future__ import annotations

import math

import numpy as np

from .. import bitline, pdk, spice
from ..assist import delay
from ..cells import bit8t
from ..characterize import CellView
from ..periph.column import sheet_res_ohm

N_ROWS = 16
N_COLS = 16
BENCH = "rbl8t"
TIMES = dict(set_end=0.2e-9, set_rise=0.25e-9, rel=0.9e-9, wl=1.0e-9, wl_off=3.0e-9, pre_on=3.1e-9, stop=3.8e-9,
             step=2e-12, max_step=5e-12)


def column_text(p: bit8t.Bit8tParams, cell: CellView) -> str:
    G = bit8t.layout_geometry(p)
    w = bitline.BL_WIRE
    with_c = cell.view == "pre"
    r = sheet_res_ohm(w.layer) * G.h / w.width_um
    c = bitline.wire_cap_per_um(w) * G.h if with_c else 0.0
    L = [f"* {N_ROWS} 8T cells on RBL: segment R {r:.3g} ohm, C {1e15 * c:.3g} fF (8T pitch {G.h:g} um)"]
    for i in range(N_ROWS):
        a, b = i, i + 1
        acc = i == N_ROWS - 1
        q, qb = ("q_acc", "qb_acc") if acc else (f"q_{i}", f"qb_{i}")
        L += [f"Rrbl{i} rbl_{a} rbl_{b} {r:.4g}", f"Crbl{i} rbl_{b} 0 {c:.4e}",
              f"X{i} vbl vbl 0 rbl_{b} {'rwlacc' if acc else '0'} vddc 0 {q} {qb} {cell.name}",
              f"Ss{i} {q} {'dq' if acc else 'oq'} 0 tphase swset", f"Ssb{i} {qb} {'dqb' if acc else 'oqb'} 0 tphase swset"]
    cw = G.w * N_COLS
    cwire = bitline.wire_cap_per_um(bitline.WL_WIRE) * cw
    L += [f"* RWL load: the row's other {N_COLS - 1} read pass gates and {cw:.1f} um of wire ({1e15 * cwire:.2f} fF)",
          f"Xrwll 0 rwlacc 0 0 sg13_lv_nmos w={p.read_pg.w_um:g}u l={p.read_pg.l_um:g}u m={N_COLS - 1}",
          f"Crwlw rwlacc 0 {cwire:.4e}"]
    return "\n".join(L) + "\n"


def build_job(p, cell: CellView, corner: str, temps, vdd: float) -> tuple[spice.Job, list]:
    runs = []
    for i, t in enumerate(temps):
        runs.append(dict(temp_c=t, f1=f"r1_{i}.txt", f0=f"r0_{i}.txt"))
    deck = spice.render("next_rbl8t.cir.j2", view=cell.view, corner=corner, vdd=vdd, n_rows=N_ROWS,
                        mos_lib=pdk.mos_lib_line(corner), t=TIMES, runs=runs, droop_dv=delay.DROOP_DV,
                        r_pre=f"{bitline.R_PRECHARGE:g}", r_wl=f"{bitline.R_WL_DRIVER:g}")
    outs = [r[k] for r in runs for k in ("f1", "f0")]
    return spice.Job(f"rbl8t_{cell.view}_{corner}_{int(1000 * vdd)}mV", deck, outs,
                     extra_files={"cells.sp": cell.netlist, "column.sp": column_text(p, cell)}), runs


def analyse(res, corner, runs, vdd, view) -> list[dict]:
    rows = []
    for r in runs:
        def R(fig, val, unit, detail, _t=r["temp_c"]):
            rows.append(dict(figure=fig, value=float(val), unit=unit, corner=corner, temp_c=float(_t),
                             vdd_v=float(vdd), detail=detail, view=view, bench=BENCH))
        w1, w0 = res[r["f1"]], res[r["f0"]]
        t = w1["time"]
        t_wl = delay.first_crossing(t, w1["v(rwlacc)"], vdd / 2, True, TIMES["wl"] - 0.01e-9)
        t100 = delay.first_crossing(t, w1["v(rbl_16)"], vdd - delay.SENSE_DV, False, t_wl)
        t300 = delay.first_crossing(t, w1["v(rbl_16)"], vdd - delay.DROOP_DV, False, t_wl)
        thalf = delay.first_crossing(t, w1["v(rbl_16)"], vdd / 2, False, t_wl)
        ok = bool(w1["v(q_acc)"][-1] > w1["v(qb_acc)"][-1]) and bool(w0["v(q_acc)"][-1] < w0["v(qb_acc)"][-1])
        R("read_delay_ns", 1e9 * (t100 - TIMES["wl"]), "ns", f"Q = 1: RWL on -> RBL {1e3 * delay.SENSE_DV:.0f} mV "
          f"below VDD (tau_RWL {1e12 * (t_wl - TIMES['wl']):.0f} ps)" + ("" if ok else " (STATE LOST)"))
        # an inverter sense needs RBL at VDD/2: the self-timed RWL stops at 300 mV, so beyond it the time is
        # extrapolated at the 100..300 mV discharge slope (the read current hardly changes over that range)
        half = vdd / 2
        if vdd - half <= delay.DROOP_DV:
            thalf = delay.first_crossing(t, w1["v(rbl_16)"], half, False, t_wl)
        else:
            thalf = t300 + (t300 - t100) * (vdd - half - delay.DROOP_DV) / (delay.DROOP_DV - delay.SENSE_DV)
        R("read_delay_half_ns", 1e9 * (thalf - TIMES["wl"]), "ns",
          "Q = 1: RWL on -> RBL at VDD/2 (an inverter as the sense), beyond the 300 mV point extrapolated at the "
          "100..300 mV slope")
        # RBL drop of the Q = 0 read at the moment the Q = 1 read reached 300 mV
        drop = vdd - float(np.interp(t300, w0["time"], w0["v(rbl_16)"])) if math.isfinite(t300) else math.nan
        R("rbl_read0_drop_mv", 1e3 * drop, "mV", "Q = 0 read, other 15 cells at Q = 1: RBL drop when a Q = 1 read "
          "is at 300 mV")
        k = t >= TIMES["rel"]
        e = -vdd * (np.trapezoid(w1["i(vpre)"][k], t[k]) * N_COLS + np.trapezoid(w1["i(vwlh)"][k], t[k]))
        R("read_energy_fj", 1e15 * e, "fJ", "one row access (16 bits), RWL self-timed off at a 300 mV RBL drop: "
          "RWL driver + 16 x RBL precharge restore")
        R("read_state_ok", 1.0 if ok and math.isfinite(t100) else 0.0, "1", "both reads kept the cell's data")
    return rows
