"""The read path under mismatch: BL swing at sense enable (issue 9 item 3), sense-amplifier offset in situ (item 4)
and the read yield that combines them.

  python -m ipmarg.periph.readpath [--post-layout] [--runs 200] [--offset-runs 200] [--seed 9] --out build
  (make readpath / make readpath-post, mk/readpath.mk; the CI tests run a short fixed-seed form)

1. Swing Monte Carlo: the replica bench (ipmarg/periph/replica_column.py) on the kit's mismatch library -- every
   device of the read cell, the column, the replica column and the SE path draws its own mismatch; per sample one
   transient and the BL swing at SE (signed: negative = the wrong way). Half the samples read Q = 0, half Q = 1.
   At the conditions asked (default: the short form's tt/27, ss/125, ff/-40 and the nominal bench's worst-low and
   worst-high conditions, both supplies). k for the 256-bit tile (k_tile()): the per-bit swing must stay inside
   the spec window for every bit of a tile with a tile failure probability TILE_FAIL (two-sided), so
   k = Phi^-1(1 - TILE_FAIL / (2 N)), N = 256: 4.55. Rows mc_bl_swing_{mean,sigma,min,max,lo,hi}_mv (lo/hi =
   mean -/+ k sigma), mc_bl_swing_k, mc_read_fail (samples that read wrong or lost the cell).
2. Sense-amplifier offset in situ: the column's sense amplifier with its real bitlines (the column's cells, wire
   and periphery: their capacitance, floating from the replica word line on) and the real SE/SEI from the replica
   column, kick-back included; per sample a bisection on the bitline differential (benches/
   periph_sense_amp_column_mc.cir.j2). Rows sa_offset_col_{mean,sigma,max_abs}_mv, tt/27, ss/125, ff/-40.
3. Read yield: a read fails when the swing does not exceed the offset in the decision's direction. Per condition
   and polarity z = (mu_swing -+ mu_offset) / sqrt(sigma_swing^2 + sigma_offset^2) (Q = 1 reads need the swing to
   beat +offset, Q = 0 reads -offset); read_yield_sigma = the smaller, per bit; read_yield_tile_sigma = the same
   failure probability over the 256 bits of a tile, as a one-sided sigma (Mann 2010, eqs. 4-6:
   shared/refs/mann2010_assist_margin_6t_sram.txt:239-249).
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from .. import bitline, pdk, results, spice
from ..errors import IpmargError
from . import replica_column as rep
from .column import BenchContext, bitline_segment, column_lines, row, spec_limits

BENCH = "periph_readpath"
TILE_BITS = bitline.N_ROWS * bitline.N_COLS
TILE_FAIL = 1.35e-3          # the tile's failure probability the k of the swing window is held to (3 sigma, one-sided)
SEED = 9
RUNS = 200
OFFSET_CONDITIONS = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0))
OFFSET_STEPS = 6             # bisection: 2 x 48 mV / 2**6 = 1.5 mV
OFFSET_D_MAX_V = 0.048       # 4 sigma of the latch pair's Pelgrom offset; a sample at the bound is flagged
OFFSET_CM_DROP_V = 0.075     # bitline common mode at SE: VDD - half a typical swing
BATCH = 25                   # samples per ngspice process


def k_tile(n_bits: int = TILE_BITS, p_fail: float = TILE_FAIL) -> float:
    """k such that a Gaussian per-bit figure stays inside mean +- k sigma for all n_bits bits of a tile with
    probability 1 - p_fail (two-sided, union bound): Phi^-1(1 - p_fail / (2 n_bits))."""
    from scipy.stats import norm
    return float(norm.isf(p_fail / (2 * n_bits)))


def _seeds(seed: int, n: int, stream: int) -> list[int]:
    from ..mc.bench import sample_seeds
    return sample_seeds(seed * 1000 + stream, range(n))


# ---------------------------------------------------------------------------------------------- swing MC
MC_NAMES = ("tse", "twl", "bl", "blb", "out", "outb", "q", "qb", "wl")


def mc_timing(vdd: float):
    """The read cycle cut after SE, the sense amplifier's decision and the word line's fall (every corner)."""
    from dataclasses import replace
    return replace(rep.TIMING, stop=1.7 if vdd > 1.0 else 2.8)


def _swing_meas(vdd: float, far_wl: str) -> list[tuple[str, str]]:
    t = mc_timing(vdd)
    h = f"{vdd / 2:.6g}"
    at = f"at={t.stop - 0.01:.4g}n"
    se = f"when v(se)={h} rise=1 from={t.wl_on:.4g}n"
    return [("tse", se), ("twl", f"when v({far_wl})={h} rise=1 from={t.wl_on:.4g}n"),
            ("bl", f"find v(bl_0) {se}"), ("blb", f"find v(blb_0) {se}"),
            ("out", f"find v(out) {at}"), ("outb", f"find v(outb) {at}"), ("q", f"find v(q_sel) {at}"),
            ("qb", f"find v(qb_sel) {at}"), ("wl", f"find v({far_wl}) {at}")]


def swing_jobs(ctx: BenchContext, corner: str, temp_c: float, vdd: float, n: int, seed: int) -> list:
    """(job, qsel) list: n samples at one condition, half of them reading Q = 0, half Q = 1, BATCH a process."""
    from .replica_column import row_netlist
    _, far_wl = row_netlist(ctx)
    jobs = []
    for qsel in (0, 1):
        seeds = _seeds(seed, (n + 1) // 2 if qsel == 0 else n // 2, 1 + qsel)
        for b in range(0, len(seeds), BATCH):
            part = seeds[b:b + BATCH]
            f = f"mc_q{qsel}_{b}.txt"
            mc = dict(seeds=part, names=MC_NAMES, meas=_swing_meas(vdd, far_wl), file=f)
            runs = [dict(temp_c=temp_c, vdd=vdd, qsel=qsel, qun=1 - qsel, file=f)]
            job, _ = rep.build_job(ctx, corner, tag=f"_mc_{int(temp_c)}C_{int(vdd * 1000)}mV_q{qsel}_{b}", mc=mc,
                                   runs=runs, timing=mc_timing(vdd))
            jobs.append((job, qsel))
    return jobs


def swing_samples(results_: list, jobs: list, vdd: float) -> dict:
    """Per polarity: the signed swing at SE (V), SE time and read-ok flag of every sample."""
    out = {0: [], 1: []}
    for (job, qsel), res in zip(jobs, results_):
        d = res[job.outputs[0]]
        for i in range(len(np.atleast_1d(d["sample"]))):
            g = {k: float(np.atleast_1d(d[k])[i]) for k in MC_NAMES}
            ok_meas = g["tse"] > 0 and g["twl"] > 0
            swing = (g["blb"] - g["bl"]) if qsel == 0 else (g["bl"] - g["blb"])
            want_high = qsel == 1
            ok = (ok_meas and ((g["out"] > g["outb"]) == want_high) and abs(g["out"] - g["outb"]) > 0.8 * vdd
                  and ((g["q"] > g["qb"]) == want_high) and g["wl"] < 0.1 * vdd)
            out[qsel].append(dict(swing=swing if ok_meas else math.nan, tse=g["tse"] - g["twl"], ok=ok))
    return out


def swing_rows(samples: dict, corner: str, temp_c: float, vdd: float, view: str, seed: int) -> list[dict]:
    k = k_tile()
    lo, hi = spec_limits("bl_swing")
    allv = np.array([s["swing"] for q in (0, 1) for s in samples[q]]) * 1e3
    nfail = sum(not s["ok"] for q in (0, 1) for s in samples[q])
    n = allv.size
    good = allv[np.isfinite(allv)]
    mu, sd = float(np.mean(good)), float(np.std(good, ddof=1))
    cond = (f"kit mismatch MC, {n} samples (Q=0 {len(samples[0])}, Q=1 {len(samples[1])}), seed {seed}; "
            f"k = {k:.2f} for a {TILE_BITS}-bit tile at tile failure {TILE_FAIL:g}; window {lo:g}..{hi:g} mV")
    R = lambda f, v, u="mV": row(f, v, u, corner, temp_c, vdd, cond, view, BENCH)
    rows = [R("mc_bl_swing_mean_mv", mu), R("mc_bl_swing_sigma_mv", sd), R("mc_bl_swing_min_mv", float(np.min(good))),
            R("mc_bl_swing_max_mv", float(np.max(good))), R("mc_bl_swing_lo_mv", mu - k * sd),
            R("mc_bl_swing_hi_mv", mu + k * sd), R("mc_bl_swing_k", k, "1"),
            R("mc_read_fail", float(nfail + (n - good.size)), "1")]
    for q in (0, 1):
        v = np.array([s["swing"] for s in samples[q]]) * 1e3
        v = v[np.isfinite(v)]
        rows += [row(f"mc_bl_swing_q{q}_mean_mv", float(np.mean(v)), "mV", corner, temp_c, vdd, cond, view, BENCH),
                 row(f"mc_bl_swing_q{q}_sigma_mv", float(np.std(v, ddof=1)), "mV", corner, temp_c, vdd, cond, view,
                     BENCH)]
    return rows


# ---------------------------------------------------------------------------------------------- offset MC
def offset_job(ctx: BenchContext, corner: str, temp_c: float, vdd: float, seeds: list, tag: str) -> spice.Job:
    v = ctx.views
    t = rep.TIMING
    lines, _, _ = column_lines(v.bitcell, rep.N_ROWS, wl_of_row=lambda i: "wl_off",
                               q_of_row=lambda i: f"q_{i}", qb_of_row=lambda i: f"qb_{i}")
    for i in range(rep.N_ROWS):
        s, sb = ("squ", "sqbu") if i % 2 else ("sqs", "sqbs")
        lines += [f"Sset{i} q_{i} {s} setctl 0 swset", f"Ssetb{i} qb_{i} {sb} setctl 0 swset"]
    lines.append("* column periphery at row 0")
    for name in rep.periph_cells(v):
        lines.append(v.cells[name].inst(f"p_{name}", rep.PERIPH_NETS[name]))
    sa = v.cells["sense_amp"]
    timing = dict(asdict(t), stop=1.5 if vdd > 1.0 else 2.0)
    out_file = f"off_{tag}.txt"
    deck = spice.render(
        "periph_sense_amp_column_mc.cir.j2", view=v.view, corner=corner, temp_c=temp_c, vdd=vdd,
        mos_lib=pdk.mos_lib_line(corner, mismatch=True), cap_lib=pdk.cap_lib_line("typ"), t=timing, seeds=seeds,
        steps=OFFSET_STEPS, d_max=OFFSET_D_MAX_V, cm_drop=OFFSET_CM_DROP_V, n_rows=rep.N_ROWS,
        n_sa_load=rep.N_SA_LOAD, out_file=out_file,
        control=[l for l in rep.control_lines() if "CTLwlb" not in l],
        replica_inst=v.cells[rep.CELL].inst("rep", dict(RBL="rbl", RWL="rwl", RWLB="rwlb", PCB="pcb", SE="se",
                                                         SEI="sei", VDD="vdd", VDDC="vddc", VSS="vss")),
        rbl_wire_f=rep.N_ROWS * bitline_segment().c_f if v.cells[rep.CELL].view == "pre" else 0.0,
        se_wire_f=rep.se_wire_cap(),
        sa_inst=sa.inst("sa", dict(BL="bl_0", BLB="blb_0", SE="se", SEI="sei", OUT="out", OUTB="outb", VDD="vdd",
                                   VSS="vss")),
        sa_load_inst=sa.inst("saload", dict(BL="vdd", BLB="vdd", SE="se", SEI="sei", OUT="lo_out", OUTB="lo_outb",
                                            VDD="vdd", VSS="vss")) + f" m={rep.N_SA_LOAD}")
    cells = v.netlist_text(sorted(set(rep.periph_cells(v)) | {"sense_amp", rep.CELL}))
    return spice.Job(f"saoff_{v.view}_{corner}_{tag}", deck, [out_file],
                     extra_files={"cells.sp": cells, "column.sp": "\n".join(lines) + "\n"})


def offset_jobs(ctx: BenchContext, corner: str, temp_c: float, vdd: float, n: int, seed: int) -> list:
    seeds = _seeds(seed, n, 7)
    return [offset_job(ctx, corner, temp_c, vdd, seeds[b:b + BATCH], f"{int(temp_c)}C_{int(vdd * 1000)}mV_{b}")
            for b in range(0, n, BATCH)]


def offset_samples(results_: list, jobs: list) -> np.ndarray:
    off = []
    for job, res in zip(jobs, results_):
        off += list(np.atleast_1d(res[job.outputs[0]]["offset_v"]))
    return np.array(off, float)


def offset_rows(off_v: np.ndarray, corner: str, temp_c: float, vdd: float, view: str, seed: int) -> list[dict]:
    off = 1e3 * off_v
    pinned = int(np.sum(np.abs(off) >= 1e3 * OFFSET_D_MAX_V * (1 - 2.0 ** -(OFFSET_STEPS - 1))))
    cond = (f"in situ: column bitlines floating from RWL, real SE/SEI; kit mismatch MC, {off.size} samples, seed "
            f"{seed}, {OFFSET_STEPS}-step bisection +-{1e3 * OFFSET_D_MAX_V:g} mV"
            + (f", {pinned} AT BOUND" if pinned else ""))
    R = lambda f, v: row(f, v, "mV", corner, temp_c, vdd, cond, view, BENCH)
    return [R("sa_offset_col_mean_mv", float(np.mean(off))), R("sa_offset_col_sigma_mv", float(np.std(off, ddof=1))),
            R("sa_offset_col_max_abs_mv", float(np.max(np.abs(off)))),
            row("sa_offset_col_pinned", float(pinned), "1", corner, temp_c, vdd, cond, view, BENCH)]


# ---------------------------------------------------------------------------------------------- read yield
def read_yield(sw: dict, off: dict) -> tuple[float, float, str]:
    """(z per bit, z for the tile, which polarity) from the swing rows' per-polarity mean/sigma (mV) and the
    offset mean/sigma (mV). Q = 1 reads (BL > BLB) need swing > +offset, Q = 0 reads need swing > -offset."""
    from scipy.stats import norm
    z1 = (sw["q1_mean"] - off["mean"]) / math.hypot(sw["q1_sigma"], off["sigma"])
    z0 = (sw["q0_mean"] + off["mean"]) / math.hypot(sw["q0_sigma"], off["sigma"])
    z, which = (z0, "Q=0") if z0 < z1 else (z1, "Q=1")
    p_bit = float(norm.sf(z0) + norm.sf(z1)) / 2          # a bit is read as 0 or 1 with equal odds
    p_tile = -math.expm1(TILE_BITS * math.log1p(-p_bit)) if p_bit < 1 else 1.0
    return z, float(norm.isf(p_tile)) if p_tile > 0 else math.inf, which


def yield_rows(rows: list[dict], view: str) -> list[dict]:
    def get(fig, c, t, v):
        r = [x for x in rows if x["figure"] == fig and x["corner"] == c and x["temp_c"] == t and x["vdd_v"] == v]
        return r[0]["value"] if r else None

    out = []
    conds = {(r["corner"], r["temp_c"], r["vdd_v"]) for r in rows if r["figure"] == "sa_offset_col_sigma_mv"}
    for c, t, v in sorted(conds):
        sw = {k: get(f"mc_bl_swing_{k}_mv", c, t, v) for k in ("q0_mean", "q0_sigma", "q1_mean", "q1_sigma")}
        off = dict(mean=get("sa_offset_col_mean_mv", c, t, v), sigma=get("sa_offset_col_sigma_mv", c, t, v))
        if any(x is None for x in sw.values()):
            continue
        z, zt, which = read_yield(sw, off)
        cond = (f"swing Q=0 {sw['q0_mean']:.0f}+-{sw['q0_sigma']:.1f}, Q=1 {sw['q1_mean']:.0f}+-{sw['q1_sigma']:.1f} mV; "
                f"offset {off['mean']:+.1f}+-{off['sigma']:.1f} mV; worse polarity {which}; tile {TILE_BITS} bits")
        out += [row("read_yield_sigma", z, "sigma", c, t, v, cond, view, BENCH),
                row("read_yield_tile_sigma", zt, "sigma", c, t, v, cond, view, BENCH)]
    return out


def verdict(rows: list[dict]) -> tuple[bool, str]:
    """PASS when every swing Monte Carlo keeps mean - k sigma >= the window's bottom and mean + k sigma <= its top,
    no sample read wrong, and no offset sample hit the bisection bound."""
    lo, hi = spec_limits("bl_swing")
    los = [r for r in rows if r["figure"] == "mc_bl_swing_lo_mv"]
    his = [r for r in rows if r["figure"] == "mc_bl_swing_hi_mv"]
    fails = sum(r["value"] for r in rows if r["figure"] in ("mc_read_fail", "sa_offset_col_pinned"))
    ok = bool(los) and all(r["value"] >= lo for r in los) and all(r["value"] <= hi for r in his) and fails == 0
    ys = [r["value"] for r in rows if r["figure"] == "read_yield_sigma"]
    w_lo = min(los, key=lambda r: r["value"]) if los else None
    w_hi = max(his, key=lambda r: r["value"]) if his else None
    txt = (f"mean - k sigma >= {w_lo['value']:.0f} mV ({w_lo['corner']}/{w_lo['temp_c']:g}C/{w_lo['vdd_v']:g}V), "
           f"mean + k sigma <= {w_hi['value']:.0f} mV ({w_hi['corner']}/{w_hi['temp_c']:g}C/{w_hi['vdd_v']:g}V), "
           f"window {lo:g}..{hi:g} mV" if los else "no swing Monte Carlo")
    if ys:
        txt += f"; read yield >= {min(ys):.2f} sigma per bit"
    if fails:
        txt += f"; {fails:.0f} FAILED SAMPLES"
    return ok, txt


# ---------------------------------------------------------------------------------------------- command
def worst_conditions(out: Path, view: str) -> list[tuple[str, float, float]]:
    """The nominal bench's lowest and highest BL swing conditions (corner, temp, vdd), if it has been run."""
    import pandas as pd
    f = Path(out) / ("periph_replica_column" + ("_post" if view == "post" else "")) / "results.csv"
    if not f.is_file():
        return []
    df = pd.read_csv(f)
    s = df[df.figure == "bl_swing_at_se_mv"]
    if s.empty:
        return []
    picks = [s.loc[s.value.idxmin()], s.loc[s.value.idxmax()]]
    return [(p.corner, float(p.temp_c), float(p.vdd_v)) for p in picks]


def run(views, out: Path, runs: int, offset_runs: int, seed: int, vdds, swing_conds, offset_conds,
        workers: int | None = None, offset_vdds=None) -> list[dict]:
    view = views.view
    ctx = BenchContext([], [], list(vdds), views, out, workers=workers)
    plan = []
    for c, t, v in swing_conds:
        plan.append(("swing", c, t, v, swing_jobs(ctx, c, t, v, runs, seed)))
    for c, t in offset_conds:
        for v in offset_vdds or vdds:
            plan.append(("offset", c, t, v, offset_jobs(ctx, c, t, v, offset_runs, seed)))
    flat = [j[0] if isinstance(j, tuple) else j for _, _, _, _, jobs in plan for j in jobs]
    res = spice.run_jobs(flat, workers)
    rows, i = [], 0
    for kind, c, t, v, jobs in plan:
        part = res[i:i + len(jobs)]
        i += len(jobs)
        if kind == "swing":
            new = swing_rows(swing_samples(part, jobs, v), c, t, v, view, seed)
        else:
            new = offset_rows(offset_samples(part, jobs), c, t, v, view, seed)
        spice.progress(f"  {kind} {c}/{t:g}C/{v:g}V: " + ", ".join(
            f"{r['figure']} {r['value']:.1f}" for r in new if r["figure"].endswith(("mean_mv", "sigma_mv", "lo_mv", "hi_mv"))))
        rows += new
    return rows + yield_rows(rows, view)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.periph.readpath", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build")
    ap.add_argument("--post-layout", action="store_true")
    ap.add_argument("--runs", type=int, default=RUNS, help="swing samples per condition")
    ap.add_argument("--offset-runs", type=int, default=RUNS, help="offset samples per condition")
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--vdd", default="0.9,1.2")
    ap.add_argument("--swing", default="", help="swing MC conditions corner/temp[/vdd],...; default: the offset "
                                                   "conditions, tt/27 and the nominal bench's worst conditions")
    ap.add_argument("--offset", default="tt/27,ss/125,ff/-40", help="offset MC conditions corner/temp,...")
    ap.add_argument("--offset-vdd", default="", help="supplies of the offset MC (default: --vdd)")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    out = Path(a.out)
    vdds = [pdk.check_vdd(float(x)) for x in a.vdd.split(",")]
    from ..periph_benches import NEEDS
    if a.post_layout:
        from ..commands.periph import post_views
        views = post_views(NEEDS["replica_column"], out)
    else:
        from .column import schematic_views
        views = schematic_views(NEEDS["replica_column"])

    def parse(text, with_vdd):
        conds = []
        for item in [x for x in text.split(",") if x]:
            f = item.split("/")
            c, t = pdk.check_corner(f[0]), pdk.check_temp(float(f[1]))
            conds += [(c, t, float(f[2]))] if (with_vdd and len(f) > 2) else ([(c, t, v) for v in vdds] if with_vdd
                                                                                 else [(c, t)])
        return conds

    offset = parse(a.offset, False)
    offset_vdds = [pdk.check_vdd(float(x)) for x in a.offset_vdd.split(",")] if a.offset_vdd else vdds
    # swing: where the offset is measured (the read yield), tt/27 at every supply, and the nominal worst ones
    swing = parse(a.swing, True) if a.swing else (
        [(c, t, v) for c, t in offset for v in offset_vdds] + [("tt", 27.0, v) for v in vdds]
        + worst_conditions(out, views.view))
    swing = list(dict.fromkeys(swing))
    t0 = time.monotonic()
    spice.progress(f"readpath ({views.view}-layout): swing MC {a.runs} x {len(swing)} conditions, offset MC "
                   f"{a.offset_runs} x {len(offset)} conditions x {a.offset_vdd or a.vdd} V")
    rows = run(views, out, a.runs, a.offset_runs, a.seed, vdds, swing, offset, a.jobs, offset_vdds)
    folder = results.save(out, BENCH + ("_post" if a.post_layout else ""), rows,
                          meta=dict(view=views.view, seed=a.seed, runs=a.runs, offset_runs=a.offset_runs,
                                    k=k_tile(), tile_bits=TILE_BITS, tile_fail=TILE_FAIL,
                                    seconds=round(time.monotonic() - t0, 1)))
    ok, why = verdict(rows)
    print(f"readpath ({views.view}-layout): {'PASS' if ok else 'FAIL'}  {why}  [{folder}/results.csv]", flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IpmargError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(2)


def datasheet_section(df) -> dict | None:
    """The datasheet's read-yield section (ipmarg/templates/datasheet.md.j2) from the saved rows: the worst per-bit
    read yield in sigma (post-layout where measured), and every condition's swing, offset and yield."""
    if df is None or df.empty or "read_yield_sigma" not in set(df.figure):
        return None
    sel = df[df.bench == BENCH]
    rows = []
    views = [v for v in ("post", "pre") if not sel[(sel.figure == "read_yield_sigma") & (sel.view == v)].empty]
    for view in views:
        s = sel[sel.view == view]
        for _, y in s[s.figure == "read_yield_sigma"].iterrows():
            def g(fig):
                m = s[(s.figure == fig) & (s.corner == y.corner) & (s.temp_c == y.temp_c) & (s.vdd_v == y.vdd_v)]
                return float(m.value.iloc[0]) if len(m) else math.nan
            zt = g("read_yield_tile_sigma")
            rows.append(dict(view=view, condition=f"{y.corner}/{y.temp_c:g} °C/{y.vdd_v:g} V", z_val=float(y.value),
                             swing=f"{g('mc_bl_swing_q0_mean_mv'):.0f} ± {g('mc_bl_swing_q0_sigma_mv'):.1f} / "
                                   f"{g('mc_bl_swing_q1_mean_mv'):.0f} ± {g('mc_bl_swing_q1_sigma_mv'):.1f}",
                             offset=f"{g('sa_offset_col_mean_mv'):+.1f} ± {g('sa_offset_col_sigma_mv'):.1f}",
                             z=f"{y.value:.2f}", z_tile=f"{zt:.2f}"))
    first = [r for r in rows if r["view"] == views[0]]
    worst = min(first, key=lambda r: r["z_val"])
    return dict(rows=rows, command="make readpath" + ("-post" if views[0] == "post" else ""),
                headline=f"Read yield {worst['z']} σ per bit, {worst['z_tile']} σ for a {TILE_BITS}-bit tile "
                         f"({views[0]}-layout, worst at {worst['condition']})",
                method=("A read fails when the BL swing at sense enable does not beat the sense amplifier's offset "
                        "in the decision's direction: z = (μ_swing ∓ μ_offset) / √(σ_swing² + σ_offset²), the worse "
                        "read polarity; swing and offset each from ≥ 200 kit-mismatch samples with the real SE driver "
                        "and the column's bitline capacitance (kick-back included); the tile figure is the same "
                        f"failure probability over {TILE_BITS} bits as a one-sided σ (Mann 2010, eqs. 4–6)."))
