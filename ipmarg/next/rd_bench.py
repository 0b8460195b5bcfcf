"""Bench of the drawn VDDc/VSSc read assist (`ipmarg periph --cell rd_assist`, and the drawn assist `rd_assist` of
`ipmarg sweep`): benches/next_rd_assist.cir.j2.

One ngspice process a corner (every temperature and bias point inside). Per point, two read transients (the
accessed cell stores 0, then 1; the 15 other cells of the column store the opposite, the pattern that leaks the
reference bitline) on a column of 16 real cells whose VDDC/VSSC rails are driven by the extracted or schematic
rd_assist cell; then, at the rail levels and bitline levels each transient shows when |BL - BLB| = 300 mV, static
butterflies of one cell. Figures (assist = rd_assist, bias_v = b: VDDH = VDD + b/2, VSSL = -b/2):

  rd_vddc_level_mv, rd_vssc_level_mv  rails at the accessed cell (the far end of the rails) at the sense point
  rd_assist_settle_ps                 RA 50 % -> both rails within 5 mV of their pre-WL level for good
  read_snm_mv                         read butterfly, BL = BLB = VDD clamped, rails at the reached levels
  read_snm_droop_mv (+ _loss)         the same at the drooped bitline levels
  half_select_hold_snm_mv             hold butterfly (WL = 0) of an unaccessed cell sharing the rails, drooped BLs
  unaccessed_state_ok                 1 if the 15 unaccessed cells kept their data through both reads
  iread_ua                            Q = 0, WL = VDD, BL held at VDD, rails at the reached levels
  read_delay_ns                       Mann Eq. 2 from the Q = 0 transient (WL 50 % of VDD .. |dBL| = 100 mV)
  rd_standby_leak_na                  standby (RA = 0) current the two extra rails deliver: the assist's own leakage
  read_energy_fj, assist_energy_fj    energy from every supply over one row access (16 bits: the WL once, the column
                                      16 times; RA up, read with the WL self-timed off at |dBL| = 300 mV by a
                                      latch standing for the replica's sense enable, precharge, RA down);
                                      assist_energy = read_energy - read_energy at bias 0
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

from .. import bitline, pdk, spice
from ..assist import delay
from ..cells import rd_assist as rd_cell
from ..errors import IpmargError, SimulationError
from ..measure import butterfly, iread
from ..periph.column import (CellNetlist, Views, bitline_segment, settle_time, sheet_res_ohm, _pitch)

N_ROWS = 16
N_COLS = 16
ACC = N_ROWS - 1
CELL = "rd_assist"
BENCH = "periph_rd_assist"
R_ON, R_OFF = "1e-3", "1e15"
SETTLE_TOL_V = 0.005
STEP_FRACTION_MIN = 0.8     # design target: each rail reaches 80 % of its step at the sense point
TIMES = dict(set_end=0.2e-9, set_rise=0.25e-9, ra=0.4e-9, edge=50e-12, rel=0.9e-9, wl=1.0e-9, wl_off=2.5e-9,
             pre_on=2.6e-9, ra_off=2.6e-9, stop=3.8e-9, step=2e-12, max_step=5e-12)
ISO_RING_UM = 2.1           # kit isolbox: the inner p-well is (w - 2.1 um) x (l - 2.1 um)


def rails_of(vdd: float, bias: float) -> tuple[float, float]:
    """(VDDH, VSSL) at bias b: the extra voltage across the cell, split evenly between the two rails."""
    return vdd + bias / 2, -bias / 2


def check_bias(vdd: float, bias: float) -> None:
    from ..assist.defs import V_DEVICE_MAX, V_NEG_MIN
    if bias < 0:
        raise IpmargError(f"bias {bias:g} V for rd_assist: give a magnitude >= 0")
    hi, lo = rails_of(vdd, bias)
    if hi - lo > V_DEVICE_MAX + 1e-9:
        raise IpmargError(f"bias {bias:g} V for rd_assist at VDD {vdd:g} V puts {hi - lo:.3f} V between VDDH and "
                          f"VSSL: the kit models its lv devices up to {V_DEVICE_MAX:.3f} V")
    if lo < V_NEG_MIN:
        raise IpmargError(f"bias {bias:g} V for rd_assist puts VSSL at {lo:.3f} V, below {V_NEG_MIN} V")


@dataclass(frozen=True)
class Rail:
    r_ohm: float
    c_f: float


def rails(with_c: bool) -> tuple[Rail, Rail]:
    """(VDDC, VSSC) wire per cell: VDDC = the bitcell's two Metal2 columns in parallel, VSSC = one Metal2 column
    (the two edge columns are shared with the neighbour columns). Capacitance only for schematic cells (the
    extracted cell carries its own)."""
    h, _ = _pitch()
    w = bitline.BL_WIRE
    r1 = sheet_res_ohm(w.layer) * h / w.width_um
    c1 = bitline.wire_cap_per_um(w) * h if with_c else 0.0
    return Rail(r1 / 2, 2 * c1), Rail(r1, c1)


def column_text(bitcell: CellNetlist) -> str:
    with_c = bitcell.view != "post"
    seg = bitline_segment(with_c)
    vd, vs = rails(with_c)
    lines = [f"* {N_ROWS} cells; BL segment R {seg.r_ohm:.3g} ohm C {1e15 * seg.c_f:.3g} fF; VDDC R {vd.r_ohm:.3g} ohm "
             f"C {1e15 * vd.c_f:.3g} fF; VSSC R {vs.r_ohm:.3g} ohm C {1e15 * vs.c_f:.3g} fF a cell"]
    for i in range(N_ROWS):
        a, b = i, i + 1
        lines += [f"Rbl{i} bl_{a} bl_{b} {seg.r_ohm:.4g}", f"Cbl{i} bl_{b} 0 {seg.c_f:.4e}",
                  f"Rblb{i} blb_{a} blb_{b} {seg.r_ohm:.4g}", f"Cblb{i} blb_{b} 0 {seg.c_f:.4e}",
                  f"Rvd{i} vddc_{a} vddc_{b} {vd.r_ohm:.4g}", f"Cvd{i} vddc_{b} 0 {vd.c_f:.4e}",
                  f"Rvs{i} vssc_{a} vssc_{b} {vs.r_ohm:.4g}", f"Cvs{i} vssc_{b} 0 {vs.c_f:.4e}",
                  bitcell.inst(f"c{i}", dict(BL=f"bl_{b}", BLB=f"blb_{b}", WL="wlacc" if i == ACC else "0",
                                             VDDC=f"vddc_{b}", VSS=f"vssc_{b}", Q=f"q_{i}", QB=f"qb_{i}"))]
        d, db = ("dq", "dqb") if i == ACC else ("oq", "oqb")
        lines += [f"Ssq{i} q_{i} {d} 0 tphase swset", f"Ssqb{i} qb_{i} {db} 0 tphase swset"]
    lines += wl_load_lines(bitcell)
    return "\n".join(lines) + "\n"


def wl_load_lines(bitcell: CellNetlist) -> list[str]:
    """The accessed row's word line beyond this column: the other 15 cells' pass gates (kit devices, bitlines at
    VDD) and the Metal wire over 16 cells (ipmarg/bitline.py wire model over the drawn pitch)."""
    from ..cells import bit6t
    pg = bit6t.default_params().pass_gate
    _, cw = _pitch()
    c = bitline.wire_cap_per_um(bitline.WL_WIRE) * cw * N_COLS
    return [f"* WL load: {2 * (N_COLS - 1)} pass gates of the row's other cells, wire {1e15 * c:.2f} fF",
            f"Xwll vdd wlacc vdd 0 sg13_lv_nmos w={pg.w_um:g}u l={pg.l_um:g}u m={2 * (N_COLS - 1)}",
            f"Cwlw wlacc 0 {c:.4e}"]


def _tfile(t: float) -> str:
    return f"m{abs(int(round(t)))}" if t < 0 else f"{int(round(t))}"


def points_for(vdd: float, biases, ti: int) -> list[dict]:
    """biases: bias values b (rails split evenly) or (b, VDDH, VSSL) triples (the cell's design levels)."""
    pts = []
    for bi, b in enumerate(biases):
        if isinstance(b, tuple):
            b, hi, lo = b
        else:
            check_bias(vdd, b)
            hi, lo = rails_of(vdd, b)
        key = f"t{ti}b{bi}"
        reads = []
        for q in (0, 1):
            r = {k: f"{k}{q}_{key}.txt" for k in ("tran", "rd_a", "rd_b", "dr_a", "dr_b", "hs_a", "hs_b")}
            r.update(q=q, diff="v(blb_16)-v(bl_16)" if q == 0 else "v(bl_16)-v(blb_16)")
            if q == 0:
                r["ir"] = f"ir_{key}.txt"
            reads.append(r)
        pts.append(dict(key=key, bias=b, vddh=hi, vssl=lo, reads=reads, leak=f"leak_{key}.txt"))
    return pts


def outputs_of(points) -> list[str]:
    return [v for p in points for r in p["reads"] for k, v in r.items() if k not in ("q", "diff")] + \
        [p["leak"] for p in points]


def build_job(views: Views, corner: str, temps, vdd: float, biases, label: str = "") -> tuple[spice.Job, list]:
    """One deck for one corner: every temperature and bias point."""
    groups = [dict(temp_c=t, points=points_for(vdd, biases, ti)) for ti, t in enumerate(temps)]
    cw, ch = _pitch()[1], _pitch()[0]
    unacc = " ".join(f"v(q_{i}) v(qb_{i})" for i in range(N_ROWS) if i != ACC)
    cell = views.cells[CELL]
    deck = spice.render(
        "next_rd_assist.cir.j2", view=views.view, corner=corner, n_rows=N_ROWS, n_cols=N_COLS, acc=ACC,
        mos_lib=pdk.mos_lib_line(corner), vdd=vdd, temps=groups, t=TIMES, cell_name=views.bitcell.name,
        assist_inst=cell.inst("ra0", dict(RA="ra", RAB="rab", VDD="vdd", VDDH="vddh", VSS="0", VSSL="vssl",
                                          VDDC="vddc_0", VSSC="vssc_0")),
        iso_w_um=f"{N_COLS * cw + ISO_RING_UM:.4g}", iso_l_um=f"{N_ROWS * ch + ISO_RING_UM:.4g}",
        iso_mf=f"{1.0 / N_COLS:.6g}", r_pre=f"{bitline.R_PRECHARGE:g}", r_wl=f"{bitline.R_WL_DRIVER:g}",
        r_on=R_ON, r_off=R_OFF, droop_dv=delay.DROOP_DV, unacc_probes=unacc,
        step=(vdd + max(b[0] if isinstance(b, tuple) else b for b in biases)) / 300.0)
    outs = [o for g in groups for o in outputs_of(g["points"])]
    files = {"cells.sp": views.bitcell.text + "\n" + cell.text, "column.sp": column_text(views.bitcell)}
    return spice.Job(label or f"rd_assist_{views.view}_{corner}", deck, outs, extra_files=files), groups


# ---------------------------------------------------------------- analysis
def _energy_fj(w: dict, vdd: float, vddh: float, vssl: float, t0: float) -> tuple[float, float]:
    """(column part, word-line part) of the energy the supplies deliver from t0 to the end (fJ). Column: VDD (header
    and cells), VDDH, VSSL and the precharge; word line: the WL driver source (its load is the whole row).
    ngspice's i(V) is the current into the source's + node: a source delivers -v*i."""
    t = w["time"]
    k = t >= t0
    e = 0.0
    for col, v in (("i(vvdd)", vdd), ("i(vvddh)", vddh), ("i(vvssl)", vssl), ("i(vpre)", vdd)):
        e += -v * np.trapezoid(w[col][k], t[k])
    e_wl = -vdd * np.trapezoid(w["i(vwlh)"][k], t[k])
    return 1e15 * e, 1e15 * e_wl


def _tran_view(w: dict) -> dict:
    """The column names delay.read_timing reads."""
    return {"time": w["time"], "v(twl)": w["v(wlacc)"], "v(tbl)": w["v(bl_16)"], "v(tblb)": w["v(blb_16)"],
            "v(tq)": w[f"v(q_{ACC})"], "v(tqb)": w[f"v(qb_{ACC})"]}


def _unaccessed_ok(w: dict, q_acc: int) -> bool:
    for i in range(N_ROWS):
        if i == ACC:
            continue
        q, qb = w[f"v(q_{i})"][-1], w[f"v(qb_{i})"][-1]
        if (q > qb) != (q_acc == 0):       # the others store the complement of the accessed cell
            return False
    return True


def _settle_ps(w: dict) -> float:
    t = w["time"]
    t_ra = delay.first_crossing(t, w["v(ra)"], 0.5 * float(np.max(w["v(ra)"])), True, 0.0)
    k = int(np.searchsorted(t, TIMES["wl"])) - 1
    worst = 0.0
    for node in ("v(vddc_16)", "v(vssc_16)", "v(vddc_0)", "v(vssc_0)"):
        mask = t <= TIMES["wl"]
        ts = settle_time(t[mask], w[node][mask], float(w[node][k]), SETTLE_TOL_V, t_ra)
        if not math.isfinite(ts):
            return math.nan
        worst = max(worst, ts - t_ra)
    return 1e12 * worst


def point_rows(res: dict, p: dict, vdd: float, R) -> dict:
    """Rows of one bias point; returns {'energy': fJ} for the assist-energy difference."""
    reads = p["reads"]
    lv, snm, droop, hs, energy, e_wl, ok, window = [], [], [], [], [], [], True, True
    timing = None
    for r in reads:
        w = res[r["tran"]]
        used_vd = float(res[r["rd_a"]]["v(svddc)"][0])
        used_vs = float(res[r["rd_a"]]["v(svss)"][0])
        lv.append((used_vd, used_vs))
        c = butterfly.butterfly_from_sweeps(res[r["rd_a"]], res[r["rd_b"]])
        d = butterfly.butterfly_from_sweeps(res[r["dr_a"]], res[r["dr_b"]])
        h = butterfly.butterfly_from_sweeps(res[r["hs_a"]], res[r["hs_b"]])
        snm.append(c.snm)
        droop.append(d.snm)
        hs.append(h.snm)
        e_col, e_w = _energy_fj(w, vdd, p["vddh"], p["vssl"], TIMES["ra"] - 0.05e-9)
        energy.append(e_w + N_COLS * e_col)
        e_wl.append(e_w)
        tv = _tran_view(w)
        rt = delay.read_timing(tv, TIMES["wl"], vdd, r["q"], delay.SENSE_DV)
        r300 = delay.read_timing(tv, TIMES["wl"], vdd, r["q"], delay.DROOP_DV)
        ok = ok and rt.held and _unaccessed_ok(w, r["q"])
        window = window and math.isfinite(r300.t_sense)
        if r["q"] == 0:
            timing = rt
            settle = _settle_ps(w)
    vd = min(x[0] for x in lv)
    vs = max(x[1] for x in lv)
    step_d = (vd - vdd) / (p["vddh"] - vdd) if p["vddh"] > vdd else 1.0
    step_s = vs / p["vssl"] if p["vssl"] < 0 else 1.0
    rails_txt = f"VDDH {p['vddh']:.3f} V, VSSL {p['vssl']:.3f} V"
    R("rd_vddc_level_mv", 1e3 * vd, "mV", f"VDDC at the accessed cell at |dBL| = 300 mV, lower of both reads; {rails_txt}"
      f"; {100 * step_d:.0f} % of the step")
    R("rd_vssc_level_mv", 1e3 * vs, "mV", f"VSSC at the accessed cell at |dBL| = 300 mV, higher of both reads; "
      f"{rails_txt}; {100 * step_s:.0f} % of the step")
    R("rd_step_fraction", min(step_d, step_s), "1", f"VDDC {step_d:.3f}, VSSC {step_s:.3f} of their steps")
    R("rd_assist_settle_ps", settle, "ps", f"RA 50 % -> all rail ends within {1e3 * SETTLE_TOL_V:g} mV of their "
      f"pre-WL level (WL rises {1e12 * (TIMES['wl'] - TIMES['ra']):.0f} ps after RA)")
    R("read_snm_mv", 1e3 * min(snm), "mV", f"BL = BLB = VDD clamped, rails at the reached levels (worse read); {rails_txt}")
    R("read_snm_droop_mv", 1e3 * min(droop), "mV", "bitlines and rails at their levels at |dBL| = 300 mV")
    R("read_snm_droop_loss_mv", 1e3 * (min(snm) - min(droop)), "mV", "clamped minus drooped")
    R("half_select_hold_snm_mv", 1e3 * min(hs), "mV", "unaccessed cell of the column (WL = 0) on the drooped "
      "bitlines and the assisted rails")
    R("unaccessed_state_ok", 1.0 if ok else 0.0, "1", "accessed cell read correctly and the 15 unaccessed cells kept "
      "their data, both reads")
    R("read_window_ok", 1.0 if window else 0.0, "1", f"both reads reached |dBL| = 300 mV within the "
      f"{1e9 * (TIMES['wl_off'] - TIMES['wl']):.1f} ns WL window (else the static points use the window's end)")
    d = res[reads[0]["ir"]]
    ir, held = iread.iread_from_sweep({"i(vbl)": d["i(vsbl)"], "v(q)": d["v(q)"], "v(qb)": d["v(qb)"]})
    R("iread_ua", 1e6 * ir, "uA", "Q = 0, WL = VDD, BL held at VDD, rails at the reached levels"
      + ("" if held else " (READ UPSET)"))
    R("read_delay_ns", 1e9 * timing.tau_read, "ns", f"stored Q=0: tau_WL {1e12 * timing.tau_wl:.1f} ps + tau_dBL "
      f"{1e12 * timing.tau_dbl:.1f} ps")
    lk = res[p["leak"]]
    i_h, i_l = -float(lk["i(vvddh)"][0]), float(lk["i(vvssl)"][0])
    R("rd_standby_leak_na", 1e9 * (abs(i_h) + abs(i_l)), "nA", f"standby (RA = 0): |I(VDDH)| {1e9 * i_h:.3g} nA + "
      f"|I(VSSL)| {1e9 * i_l:.3g} nA, the assist cell's off devices a column")
    e = float(np.mean(energy))
    R("read_energy_fj", e, "fJ", f"one row access (16 bits, WL self-timed off at |dBL| = 300 mV): WL "
      f"{np.mean(e_wl):.1f} fJ + 16 x column (RA switching, read, precharge restore, RA fall; all supplies); mean of "
      f"both reads")
    return {"energy": e}


def analyse(res: dict, corner: str, groups: list, vdd: float, view: str, assist: str = "rd_assist",
            bench: str = BENCH) -> list[dict]:
    rows = []
    for g in groups:
        e0 = None
        for p in g["points"]:
            def R(fig, val, unit, detail, _t=g["temp_c"], _b=p["bias"]):
                rows.append(dict(figure=fig, value=float(val), unit=unit, corner=corner, temp_c=float(_t),
                                 vdd_v=float(vdd), detail=detail, view=view, bench=bench, assist=assist,
                                 bias_v=float(_b)))
            try:
                got = point_rows(res, p, vdd, R)
            except (ValueError, KeyError, IndexError) as exc:
                raise SimulationError(f"rd_assist {corner} {g['temp_c']:g} C bias {p['bias']:g} V: {exc}") from None
            if p["bias"] == 0:
                e0 = got["energy"]
            if e0 is not None:
                R("assist_energy_fj", got["energy"] - e0, "fJ", "read energy minus the same access at bias 0 "
                  "(RA switching, rails at VDD / 0 V)")
    return rows


# ---------------------------------------------------------------- `ipmarg periph --cell rd_assist`
def design_point(vdd: float) -> tuple:
    """(bias, VDDH, VSSL) of the cell's YAML: VDDH = VDD + vddh_offset_v, VSSL = vssl_v."""
    p = rd_cell.default_params()
    return (round(p.vddh_offset_v - p.vssl_v, 6), vdd + p.vddh_offset_v, p.vssl_v)


def vddc_only_point(vdd: float) -> tuple:
    """(bias, VDDH, VSSL) with only the VDDc half: VSSL tied to VSS (the array then needs no isolated p-well)."""
    p = rd_cell.default_params()
    return (round(p.vddh_offset_v, 6), vdd + p.vddh_offset_v, 0.0)


def bench(ctx) -> list[dict]:
    """Every corner of ctx (its temperatures inside), each supply: bias 0 and the design point."""
    from ..periph.column import row as prow
    jobs, meta = [], []
    from .common import conditions
    for corner, temps in conditions(ctx):
        for vdd in ctx.vdds:
            job, groups = build_job(ctx.views, corner, temps, vdd, [0.0, design_point(vdd)],
                                    label=f"rd_assist_{ctx.views.view}_{corner}_{int(1000 * vdd)}mV")
            jobs.append(job)
            meta.append((corner, vdd, groups))
    rows = []
    for (corner, vdd, groups), res in zip(meta, spice.run_jobs(jobs, ctx.workers, keep_dir=ctx.keep_dir)):
        new = analyse(res, corner, groups, vdd, ctx.views.view)
        rows += new
        d = [r for r in new if r["bias_v"] > 0]
        spice.progress(f"  {corner} {vdd:g} V: read SNM {min(r['value'] for r in d if r['figure'] == 'read_snm_mv'):.1f}"
                       f" mV, VSSC {max(r['value'] for r in d if r['figure'] == 'rd_vssc_level_mv'):.1f} mV, settle "
                       f"{max(r['value'] for r in d if r['figure'] == 'rd_assist_settle_ps'):.0f} ps")
    from ..periph.post import area_row
    rows.append(area_row(CELL, BENCH, ctx.views.view))
    return rows


def verdict(rows: list) -> tuple[bool, str]:
    """At the design point, every condition: both reads right and the unaccessed cells kept (unaccessed_state_ok),
    the rails settled before WL, each rail >= 80 % of its step at the sense point, the assisted read SNM >= the
    spec's assisted read-SNM limit (row read_snm_vddc_raise), Iread >= the iread_ss limit."""
    from ..periph.column import spec_limits
    d = [r for r in rows if r.get("bias_v", 0) > 0 and r["bench"] == BENCH]
    if not d:
        return False, "no design-point rows"
    snm_min, _ = spec_limits("read_snm_vddc_raise")
    i_min, _ = spec_limits("iread_ss")
    lead_ps = 1e12 * (TIMES["wl"] - TIMES["ra"])
    get = lambda f: [r for r in d if r["figure"] == f]
    bad = []
    if any(r["value"] < 1 for r in get("unaccessed_state_ok")):
        bad.append("a read failed or an unaccessed cell flipped")
    if any(r["value"] < 1 for r in get("read_window_ok")):
        bad.append("a read did not reach 300 mV within the WL window")
    st = [r["value"] for r in get("rd_assist_settle_ps")]
    if any(not math.isfinite(v) or v > lead_ps for v in st):
        bad.append(f"rails not settled within the {lead_ps:.0f} ps lead")
    if any(r["value"] < STEP_FRACTION_MIN for r in get("rd_step_fraction")):
        bad.append(f"a rail below {100 * STEP_FRACTION_MIN:.0f} % of its step")
    snm = min(r["value"] for r in get("read_snm_mv"))
    if snm < snm_min:
        bad.append(f"read SNM {snm:.1f} < {snm_min:g} mV")
    ir = min(r["value"] for r in get("iread_ua"))
    if ir < i_min:
        bad.append(f"Iread {ir:.1f} < {i_min:g} uA")
    txt = (f"design point: read SNM >= {snm:.1f} mV (limit {snm_min:g}), Iread >= {ir:.1f} uA, settle <= "
           f"{max(st):.0f} ps (lead {lead_ps:.0f}), rail steps >= "
           f"{100 * min(r['value'] for r in get('rd_step_fraction')):.0f} %, half-select hold SNM >= "
           f"{min(r['value'] for r in get('half_select_hold_snm_mv')):.1f} mV")
    return not bad, txt + ("" if not bad else "; " + "; ".join(bad))
