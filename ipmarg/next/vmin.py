"""The lowest working supply of each cell and assist (docs/cell_comparison.md):
`python -m ipmarg.next.vmin --out build/next [--runs 40] [--seed 11] [--jobs 2]`.

Two answers per variant, each split into its read and its write side (a variant's Vmin is the larger):

* nominal (spec rows): the lowest supply of the grid from which up every row holds at the conditions that limit it
  on this cell: read SNM >= the `read_snm` limit at fs/125 C (and tt/27 C), Iread >= the `iread_ss` limit at
  ss/-40 C, WL write margin >= the `write_margin_negbl` limit at sf/-40 C (the spec's worst corners, docs/sizing.md;
  the full 15-pair tables at that supply are in docs/cell_comparison.md, made by ipmarg.next.compare).
* Monte Carlo ("lowest working VDD"): the lowest supply where mu - 5.74 sigma of the limiting margin stays >= 0,
  and no lower than the functional read floor (5.74 sigma: the room a
  1 Mb array needs, spec/sg13g2_6t.yaml; Mann 2010 Eq. 4-6, shared/refs/mann2010_assist_margin_6t_sram.txt:239-249),
  per state, the worse state, the margin's own limiting condition, linear interpolation between grid points.
  Mismatch: the kit's (mc_source per sample, seeds ipmarg.mc.bench.sample_seeds); benches: ipmarg.mc.bench.run_kit
  (ipmarg mc's bench) for the 6T read, both write margins, the 8T's hold (its read) and write; the 6T read under
  the drawn read assists at the levels they reach (rd_assist by translation: VSSc moved to 0 with every other
  terminal, exact because the cell's bodies follow VSSc; WL underdrive by benches/next_mc_read.cir.j2, since
  ipmarg mc's read bench holds WL at VDD).

Read schemes: 6T (no assist), rd_assist (both halves; and as a VDDc raise only, VSSL tied to VSS, which needs no
isolated p-well), wl_driver_ud (drawn, nominal levels measured per supply), 8T (disturb-free:
the read margin is the hold SNM at the supply). Write schemes: the 6T core alone (the 8T's too) and with the drawn
negative-BL boost, whose level scales with VDD by its charge sharing (dV = -VDD Cb/(Cb + C), docs/periphery.md),
from the extracted level at sf/-40 C, cap_bcs (build/periph_write_driver_post, else -159 mV).
"""
from __future__ import annotations

import argparse
import itertools
import math
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd

from .. import atomic, characterize, pdk, results, spice
from ..cells import bit6t, bit8t
from ..characterize import CellView
from ..config import parse_range
from ..errors import IpmargError
from ..mc import bench as mcb, variables
from ..periph.column import schematic_views, spec_limits
from . import char8t, rd_bench, wlud_bench

ETA = 5.74
READ_C = ("fs", 125.0)        # 6T read SNM worst (docs/sizing.md)
IREAD_C = ("ss", -40.0)       # Iread worst
WRITE_C = ("sf", -40.0)       # write margin worst
TYP_C = ("tt", 27.0)
NEGBL_0P9_MV = -159.4         # extracted, sf/-40 C, cap_bcs (docs/periphery.md), when no results are at hand
GRID_6T = "0.5:1:0.05"       # reads under the drawn assists (transient benches)
GRID_8T = "0.35:1.2:0.05"    # every DC bench: the 6T reads, the writes, the 8T
READS = ("6t", "rd_assist", "rd_vddc", "wlud", "8t")
WRITES = ("core", "negbl")
VARIANTS = {   # name: (label, read scheme, write scheme)
    "6t": ("6T, no assist", "6t", "core"),
    "6t_negbl": ("6T + negative-BL boost", "6t", "negbl"),
    "6t_rd_assist_negbl": ("6T + VDDc/VSSc read assist + negative-BL boost", "rd_assist", "negbl"),
    "6t_rd_vddc_negbl": ("6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost", "rd_vddc", "negbl"),
    "6t_wlud_negbl": ("6T + WL underdrive + negative-BL boost", "wlud", "negbl"),
    "8t": ("8T, no assist", "8t", "core"),
    "8t_negbl": ("8T + negative-BL boost", "8t", "negbl"),
}


def negbl_level_v(base: Path | None, vdd: float) -> float:
    """Negative-BL level (V, negative) the drawn boost gives at sf/-40 C with cap_bcs, scaled to vdd."""
    lvl = NEGBL_0P9_MV
    f = Path(base or "build") / "periph_write_driver_post" / "results.csv"
    if f.is_file():
        d = pd.read_csv(f)
        d = d[(d.figure == "negbl_level_mv") & (d.corner == "sf") & (d.temp_c == -40.0) & (d.vdd_v == 0.9)]
        if len(d):
            lvl = float(d["value"].max())
    return 1e-3 * lvl * vdd / 0.9


# ---------------------------------------------------------------- nominal
def nominal(grid6, grid8, base, workers, parts=("dc", "drawn")) -> pd.DataFrame:
    """Rows (scheme, figure, corner, temp_c, vdd_v, value) of every read and write scheme over the grids; parts:
    "dc" (6T, the writes, the 8T) and/or "drawn" (the transient benches of the drawn read assists)."""
    out = []

    def add(scheme, rows, keep):
        for r in rows:
            if r["figure"] in keep and (r.get("bias_v", 0.0) > 0 or scheme in ("6t", "8t", "core", "negbl")):
                out.append(dict(scheme=scheme, figure=r["figure"], corner=r["corner"], temp_c=r["temp_c"],
                                vdd_v=r["vdd_v"], value=r["value"], detail=r.get("detail", "")))

    p6 = bit6t.default_params()
    if "dc" in parts:
        _nominal_dc(grid8, base, workers, add, p6)
    if "drawn" in parts:
        _nominal_drawn(grid6, workers, add)
    return pd.DataFrame(out)


def _nominal_dc(grid8, base, workers, add, p6):
    for c, t in (READ_C, IREAD_C, WRITE_C, TYP_C):
        rows, _ = characterize.characterize(p6, [c], [t], grid8, workers=workers, keep_curves=False)
        add("6t", rows, ("read_snm_mv", "iread_ua"))
        if (c, t) == WRITE_C:
            add("core", rows, ("wl_write_margin_mv",))
    # negative BL: the cell bench's write sweep with the low bitline at the scaled boost level
    cell = CellView.schematic(p6)
    jobs, meta = [], []
    for v in grid8:
        job, _ = characterize.build_job(cell, WRITE_C[0], WRITE_C[1], [v], p6.retention_vddc_v,
                                        label_extra=f"_negbl{int(1000 * v)}", with_retention=False,
                                        write_bl_low=negbl_level_v(base, v))
        jobs.append(job)
        meta.append(v)
    for v, res in zip(meta, spice.run_jobs(jobs, workers)):
        add("negbl", characterize.analyse(res, WRITE_C[0], WRITE_C[1], [v], p6.retention_vddc_v, "pre"),
            ("wl_write_margin_mv",))
    # the 8T
    p8 = bit8t.default_params()
    for c, t in (READ_C, IREAD_C, WRITE_C, TYP_C, ("ff", 125.0)):
        rows = char8t.characterize8t(p8, [c], [t], grid8, workers=workers)
        add("8t", rows, ("read_snm_mv", "iread_ua"))


def _nominal_drawn(grid6, workers, add):
    # drawn read assists at the conditions that limit reads
    vr = schematic_views(["rd_assist"])
    vu = schematic_views(["wl_driver_ud"])
    jobs, meta = [], []
    for (c, t), v in itertools.product((READ_C, IREAD_C, TYP_C), grid6):
        j, g = rd_bench.build_job(vr, c, [t], v, [rd_bench.design_point(v), rd_bench.vddc_only_point(v)],
                                  label=f"vmin_rd_{c}_{t:g}_{v:g}")
        jobs.append(j)
        meta.append(("rd", c, v, g))
        j, r = wlud_bench.build_job(vu, c, [t], v, label=f"vmin_ud_{c}_{t:g}_{v:g}")
        jobs.append(j)
        meta.append(("ud", c, v, r))
    for (kind, c, v, g), res in zip(meta, run_tolerant(jobs, workers)):
        if res is None:
            continue
        try:
            if kind == "rd":
                rows = rd_bench.analyse(res, c, g, v, "pre")
                keep = ("read_snm_mv", "iread_ua", "rd_vddc_level_mv", "rd_vssc_level_mv", "unaccessed_state_ok",
                        "read_window_ok")
                b_both = rd_bench.design_point(v)[0]
                add("rd_assist", [r for r in rows if abs(r["bias_v"] - b_both) < 1e-9], keep)
                add("rd_vddc", [r for r in rows if abs(r["bias_v"] - b_both) > 1e-9], keep)
            else:
                add("wlud", wlud_bench.analyse(res, c, g, v, "pre"),
                    ("read_snm_mv", "iread_ua", "wl_level_at_sense_mv", "read_state_ok", "read_window_ok"))
        except Exception as exc:    # noqa: BLE001 - a read that does not complete at a low supply fails there
            spice.progress(f"vmin: {kind} {c} {v:g} V: {exc}")


def run_tolerant(jobs, workers) -> list:
    """spice.run_job of each job in parallel; None where it fails (a read that never develops its swing at a low
    supply makes the deck's measurements fail: that point does not work)."""
    from concurrent.futures import ThreadPoolExecutor

    def one(j):
        try:
            return spice.run_job(j)
        except Exception as exc:   # noqa: BLE001
            spice.progress(f"vmin: {j.label}: {str(exc)[:120]}")
            return None
    with ThreadPoolExecutor(max_workers=max(1, workers or 1)) as pool:
        out = list(pool.map(one, jobs))
    spice.progress(f"vmin: {sum(r is not None for r in out)}/{len(jobs)} decks done")
    return out


# ---------------------------------------------------------------- Monte Carlo
def _space8(p) -> variables.Space:
    devs = []
    for line in bit8t.device_lines(p):
        tok = line.split()
        w, l = (float(x.split("=")[1].rstrip("u")) for x in tok[6:8])
        devs.append(variables.Device(tok[0], "pmos" if tok[5].endswith("pmos") else "nmos", tok[0][1:3], w, l))
    return variables.Space(tuple(devs))


def _stats(a: np.ndarray) -> tuple[float, float, int]:
    """(mu, sigma, state) of the worse state by mu - ETA sigma; a: (n, 2) in mV."""
    mu, sd = np.nanmean(a, axis=0), np.nanstd(a, axis=0, ddof=1)
    k = int(np.argmin(mu - ETA * sd))
    return float(mu[k]), float(sd[k]), k


def mc_read_levels(cell: CellView, c, t, lv: dict, seed, n, workers) -> np.ndarray:
    """Read SNM samples (n, 2) mV at the given terminal levels (benches/next_mc_read.cir.j2)."""
    from ..measure import snm
    seeds = mcb.sample_seeds(seed, range(n))
    deck = spice.render("next_mc_read.cir.j2", cell_name=cell.name, corner=c, temp_c=t, seeds=seeds, lv=lv,
                        mos_lib=pdk.mos_lib_line(c, mismatch=True), step=(lv["vddc"] - lv["vss"]) / 200, fa="a.txt",
                        fb="b.txt")
    res = spice.run_job(spice.Job(f"mcread_{c}_{lv['bl']:g}", deck, ["a.txt", "b.txt"],
                                  extra_files={"cell.sp": cell.netlist}, timeout_s=3600))
    a, b = mcb._blocks(res["a.txt"], n, "a"), mcb._blocks(res["b.txt"], n, "b")
    return 1e3 * np.array([mcb._snm_pair(a[i], b[i], "v(qb)", "v(q)") for i in range(n)])


def monte_carlo(nom: pd.DataFrame, grid6, grid8, base, runs, seed, workers,
                parts=("dc", "drawn")) -> pd.DataFrame:
    p6, p8 = bit6t.default_params(), bit8t.default_params()
    c6 = CellView.schematic(p6)
    s6 = variables.Space.of(p6)
    c8 = CellView(f"{p8.name}_probe6", bit8t.probe6_subckt(p8, f"{p8.name}_probe6"), "pre")
    s8 = _space8(p8)
    out = []
    idx = range(runs)

    def put(scheme, fig, v, cond, a, how):
        mu, sd, k = _stats(a)
        out.append(dict(scheme=scheme, figure=fig, vdd_v=v, corner=cond[0], temp_c=cond[1], mean_mv=mu, sigma_mv=sd,
                        state=k, room_mv=mu - ETA * sd, n=len(a), how=how))
        spice.progress(f"vmin MC {scheme:9s} {fig:16s} {v:.2f} V {cond[0]}/{cond[1]:g}: mu {mu:7.1f} sigma "
                       f"{sd:5.1f} -> mu - {ETA} sigma {mu - ETA * sd:7.1f} mV")

    def level(scheme, fig, c, v):
        d = nom[(nom.scheme == scheme) & (nom.figure == fig) & (nom.corner == c[0]) & (nom.temp_c == c[1])
                & (np.isclose(nom.vdd_v, v))]
        return float(d["value"].iloc[0]) if len(d) else math.nan

    # the 8T's read = its hold SNM at the supply: at its worst condition (nominal)
    d8 = nom[(nom.scheme == "8t") & (nom.figure == "read_snm_mv")]
    w8 = d8.loc[d8.groupby("vdd_v")["value"].idxmin()].set_index("vdd_v")
    for v in (grid8 if "dc" in parts else []):
        c = READ_C
        put("6t", "read_snm", v, c, mcb.run_kit(c6, mcb.Conditions(c[0], c[1], v), s6, seed, idx, ("read",),
                                                 workers).figures["read_snm"], "ipmarg.mc.bench.run_kit read")
    for v in (grid6 if "drawn" in parts else []):
        c = READ_C
        for scheme in ("rd_assist", "rd_vddc"):
            vd, vs = level(scheme, "rd_vddc_level_mv", c, v), level(scheme, "rd_vssc_level_mv", c, v)
            if math.isfinite(vd + vs):
                vd, vs = 1e-3 * vd, 1e-3 * vs
                cond = mcb.Conditions(c[0], c[1], round(v - vs, 6), assist="vddc_raise", bias_v=round(max(vd - v, 0.0), 6))
                put(scheme, "read_snm", v, c, mcb.run_kit(c6, cond, s6, seed, idx, ("read",), workers)
                    .figures["read_snm"], f"run_kit read translated by VSSc: VDDc {vd:.3f} VSSc {vs:.3f} V")
        wl = level("wlud", "wl_level_at_sense_mv", c, v)
        if math.isfinite(wl):
            lv = dict(vddc=v, vss=0.0, wl=1e-3 * wl, bl=v)
            put("wlud", "read_snm", v, c, mc_read_levels(c6, c[0], c[1], lv, seed, runs, workers),
                f"next_mc_read: WL {1e-3 * wl:.3f} V")
    for v in (grid8 if "dc" in parts else []):
        c = WRITE_C
        put("core", "wl_write_margin", v, c, mcb.run_kit(c6, mcb.Conditions(c[0], c[1], v), s6, seed, idx,
                                                          ("write",), workers).figures["wl_write_margin"],
            "run_kit write, BL low 0 V")
        lvl = -negbl_level_v(base, v)
        put("negbl", "wl_write_margin", v, c, mcb.run_kit(c6, mcb.Conditions(c[0], c[1], v, assist="negbl",
                                                                              bias_v=round(lvl, 6)),
                                                           s6, seed, idx, ("write",), workers).figures["wl_write_margin"],
            f"run_kit write, BL low -{lvl:.3f} V (drawn boost scaled)")
        if v in w8.index:
            cw = (w8.loc[v, "corner"], float(w8.loc[v, "temp_c"]))
            put("8t", "hold_snm", v, cw, mcb.run_kit(c8, mcb.Conditions(cw[0], cw[1], v, hold_vdd=v), s8, seed, idx,
                                                     ("hold",), workers).figures["hold_snm"],
                "run_kit hold at the supply on the 8T's 6T-port view (its disturb-free read)")
            put("8t_core", "wl_write_margin", v, c, mcb.run_kit(c8, mcb.Conditions(c[0], c[1], v), s8, seed, idx,
                                                                ("write",), workers).figures["wl_write_margin"],
                "run_kit write on the 8T's 6T-port view")
    return pd.DataFrame(out)


# ---------------------------------------------------------------- the lowest supplies
def lowest(vs: list, ok: list) -> float:
    """Lowest grid supply from which up every point passes (NaN if the top fails)."""
    best = math.nan
    for v, good in sorted(zip(vs, ok), reverse=True):
        if not good:
            break
        best = v
    return best


def crossing(vs, room) -> float:
    """Supply where room (mu - ETA sigma) crosses 0 going down, linear between grid points; NaN if never > 0."""
    pts = sorted(zip(vs, room), reverse=True)
    if not pts or not pts[0][1] > 0:
        return math.nan
    for (v1, r1), (v0, r0) in zip(pts, pts[1:]):
        if not r0 > 0:
            return v0 + (v1 - v0) * (0 - r0) / (r1 - r0) if math.isfinite(r0) else v1
    return pts[-1][0]


I_FUNC_UA = 1.0      # the read works at all: 100 mV on the drawn column's ~10 fF bitline within 1 ns at ss/-40 C


def summarize(nom: pd.DataFrame, mc: pd.DataFrame, grids: dict | None = None) -> pd.DataFrame:
    """Per variant: spec Vmin (read SNM row and write row), the Iread row's supply (speed, reported apart), the
    functional read floor, and the Monte Carlo Vmin = max(read mu - 5.74 sigma >= 0, write >= 0, functional read).
    A grid point a scheme has no rows for (its bench could not run there) counts as failing."""
    snm_min, _ = spec_limits("read_snm")
    i_min, _ = spec_limits("iread_ss")
    wm_min, _ = spec_limits("write_margin_negbl")
    side = {}
    for s in READS:
        d = nom[nom.scheme == s]
        vs = sorted((grids or {}).get(s, d.vdd_v.unique()))
        ok, fast, func = [], [], []
        for v in vs:
            x = d[np.isclose(d.vdd_v, v)]
            snm = x[x.figure == "read_snm_mv"]["value"].min()
            ir = x[(x.figure == "iread_ua") & (x.corner == "ss")]["value"].min()
            flips = (x[x.figure.isin(["unaccessed_state_ok", "read_state_ok"])]["value"] < 1).any()
            ok.append(bool(snm >= snm_min and not flips))
            fast.append(bool(ir >= i_min))
            func.append(bool(ir >= I_FUNC_UA and not flips))
        m = mc[mc.scheme == s]
        side[("read", s)] = (lowest(vs, ok), crossing(list(m.vdd_v), list(m.room_mv)), lowest(vs, fast),
                             lowest(vs, func))
    for s in WRITES:
        d = nom[(nom.scheme == s) & (nom.figure == "wl_write_margin_mv")]
        m = mc[mc.scheme == s]
        side[("write", s)] = (lowest(list(d.vdd_v), [x >= wm_min for x in d["value"]]),
                              crossing(list(m.vdd_v), list(m.room_mv)))
    m8 = mc[mc.scheme == "8t_core"]
    side[("write", "8t_core")] = (side[("write", "core")][0], crossing(list(m8.vdd_v), list(m8.room_mv)))
    rows = []
    for name, (label, rd, wr) in VARIANTS.items():
        wkey = "8t_core" if (rd == "8t" and wr == "core") else wr
        (vr, vr_mc, v_fast, v_func), (vw, vw_mc) = side[("read", rd)], side[("write", wkey)]
        rows.append(dict(variant=name, label=label, vmin_read_spec_v=vr, vmin_write_spec_v=vw,
                         vmin_spec_v=max(vr, vw), vmin_iread_spec_v=v_fast, vmin_func_v=v_func,
                         vmin_read_mc_v=vr_mc, vmin_write_mc_v=vw_mc, vmin_mc_v=max(vr_mc, vw_mc, v_func)))
    return pd.DataFrame(rows)


def result_rows(summary: pd.DataFrame) -> list[dict]:
    rows = []
    for _, s in summary.iterrows():
        for f in ("vmin_read_spec_v", "vmin_write_spec_v", "vmin_spec_v", "vmin_iread_spec_v", "vmin_func_v",
                  "vmin_read_mc_v", "vmin_write_mc_v", "vmin_mc_v"):
            rows.append(dict(figure=f, value=float(s[f]), unit="V", corner="all",
                             temp_c=math.nan, vdd_v=math.nan, detail=s["label"], view="next", bench="vmin",
                             assist=s["variant"], bias_v=0.0))
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.next.vmin", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build/next")
    ap.add_argument("--base", default="build", help="where the periphery results are (negative-BL level)")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--grid6", default=GRID_6T)
    ap.add_argument("--grid8", default=GRID_8T)
    ap.add_argument("--reuse", action="store_true", help="reuse <out>/vmin/nominal.csv and mc.csv (re-summarize only)")
    ap.add_argument("--redo", choices=("dc", "drawn"), default=None,
                    help="recompute only this part (the DC benches or the drawn assists' benches), keep the other")
    args = ap.parse_args(argv)
    try:
        g6, g8 = parse_range(args.grid6), parse_range(args.grid8)
        t0 = time.monotonic()
        folder = Path(args.out) / "vmin"
        if args.reuse and (folder / "nominal.csv").is_file() and (folder / "mc.csv").is_file():
            nom, mc = pd.read_csv(folder / "nominal.csv"), pd.read_csv(folder / "mc.csv")
        elif args.redo:
            drawn = {"rd_assist", "rd_vddc", "wlud"}
            keep = lambda d: d[~d.scheme.isin(drawn)] if args.redo == "drawn" else d[d.scheme.isin(drawn)]
            nom = pd.concat([keep(pd.read_csv(folder / "nominal.csv")),
                             nominal(g6, g8, Path(args.base), args.jobs, parts=(args.redo,))], ignore_index=True)
            atomic.write_csv(folder / "nominal.csv", nom)
            mc = pd.concat([keep(pd.read_csv(folder / "mc.csv")),
                            monte_carlo(nom, g6, g8, Path(args.base), args.runs, args.seed, args.jobs,
                                        parts=(args.redo,))], ignore_index=True)
            atomic.write_csv(folder / "mc.csv", mc)
        else:
            nom = nominal(g6, g8, Path(args.base), args.jobs)
            atomic.write_csv(folder / "nominal.csv", nom)
            mc = monte_carlo(nom, g6, g8, Path(args.base), args.runs, args.seed, args.jobs)
            atomic.write_csv(folder / "mc.csv", mc)
        grids = {"6t": g8, "8t": g8, "rd_assist": g6, "rd_vddc": g6, "wlud": g6}
        summ = summarize(nom, mc, grids)
        atomic.write_csv(folder / "summary.csv", summ)
        results.save(Path(args.out), "vmin", result_rows(summ), meta=dict(runs=args.runs, seed=args.seed,
                     grid6=g6, grid8=g8, eta=ETA, seconds=round(time.monotonic() - t0, 1)))
        print(summ.to_string(index=False, float_format=lambda x: f"{x:.3f}"))
    except IpmargError as exc:
        print(f"vmin: ERROR  {exc}", file=sys.stderr)
        return exc.exit_code
    return 0


if __name__ == "__main__":
    sys.exit(main())
