"""docs/cell_comparison.md: the 6T (no assist, with each drawn assist) and the 8T side by side
(`python -m ipmarg.next.compare --results build/next --write docs/cell_comparison.md`, `make next-compare`).

Per variant and supply, one matrix over the 15 corner/temperature pairs (5 corners x -40/27/125 C), cached under
<results>/compare/<variant>_<mV>.csv and made by the benches this kit already has:

  6T, 6T + negative-BL boost   `ipmarg cell` bench (ipmarg.characterize) on bit6t; with the boost, the write sweep's
                               low bitline at the drawn boost's level (ipmarg.next.vmin.negbl_level_v); read delay and
                               energy from the rd_assist bench at bias 0 (the same column, the assist idle)
  6T + rd_assist (+ boost)     the rd_assist bench at the cell's design point (ipmarg/next/rd_bench.py); writes run
                               with RA = 0, so the write rows are the 6T's (with the boost)
  6T + wl_driver_ud (+ boost)  the WL-underdrive bench, UDEN = 1 (ipmarg/next/wlud_bench.py); writes with UDEN = 0
  8T (+ boost)                 the 8T matrix (ipmarg/next/char8t.py, rbl8t.py); writes through the 6T core
Supplies: 0.9 V and each variant's lowest supply meeting the spec's read and write rows (ipmarg.next.vmin).
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from .. import atomic, characterize, layout_util as lu, spice
from ..cells import bit6t, bit8t, get as get_cell
from ..characterize import CellView
from ..periph.column import BenchContext, schematic_views, spec_limits
from . import char8t, rd_bench, vmin as vm, wlud_bench

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40.0, 27.0, 125.0]
ROWS_PER_COL = 16
FIGS = [  # (key, label, unit, pick for "worst", source figure by variant kind)
    ("area", "area per bit (cell + its extra periphery)", "um2", None),
    ("read", "read stability: read SNM (8T: disturb-free = hold SNM)", "mV", min),
    ("write", "write margin (WL sweep)", "mV", min),
    ("iread", "read current", "uA", min),
    ("delay", "read delay (WL on -> 100 mV)", "ns", max),
    ("leak", "standby leakage per bit (VDD = supply)", "nA", max),
    ("energy", "read energy per bit (16-bit row access)", "fJ", max),
]


def _area_um2(name: str) -> float:
    mod = get_cell(name)
    ly, top = mod.layout(mod.default_params())
    w, h = lu.pitch_um(top, ly)
    return w * h


def areas() -> dict:
    """Area per bit (um2) of each variant on a 16 x 16 tile: the cell plus the periphery that exists only because of
    the variant (assist cells, the 8T's extra read-word-line driver a row)."""
    a6, a8 = _area_um2("bit6t"), _area_um2("bit8t")
    wd = _area_um2("write_driver") / ROWS_PER_COL
    rd = _area_um2("rd_assist") / ROWS_PER_COL
    wld, wlu = _area_um2("wl_driver"), _area_um2("wl_driver_ud")
    ud = (wlu - wld) / ROWS_PER_COL
    rwl = wld / ROWS_PER_COL              # the 8T's RWL driver: one more wl_driver a row
    iso = isolation_per_bit()
    return {"6t": (a6, "cell"), "6t_negbl": (a6 + wd, "cell + write driver with boost /16"),
            "6t_rd_assist_negbl": (a6 + wd + rd + iso, "cell + write driver /16 + rd_assist /16 + the isolated p-well's "
                                   f"ring and spacing ({iso:.2f}, estimate from the kit's rules, not drawn)"),
            "6t_rd_vddc_negbl": (a6 + wd + rd, "cell + write driver /16 + rd_assist /16 (no isolation needed)"),
            "6t_wlud_negbl": (a6 + wd + ud, "cell + write driver /16 + (wl_driver_ud - wl_driver) /16"),
            "8t": (a8 + rwl, "cell + RWL driver /16"), "8t_negbl": (a8 + rwl + wd, "cell + RWL driver /16 + write driver /16")}


ISO_RING_UM = 1.05     # the kit isolbox's NWell ring a side (its model: inner p-well = (w - 2.1 um) x (l - 2.1 um))
NBL_D_UM = 2.2         # kit rule NBL.d: PWell between nBuLay and an NWell of another net (the periphery's wells)


def isolation_per_bit(rows: int = ROWS_PER_COL, cols: int = 16) -> float:
    """Area a bit pays for the isolated p-well a moving VSSc needs (the drawn cell ties its p-well to VSS in every
    cell): ring + NBL.d around the rows x cols array, spread over its bits (um2). An estimate: not drawn."""
    w6, h6 = _pitch6()
    W, H = cols * w6, rows * h6
    d = ISO_RING_UM + NBL_D_UM
    return ((W + 2 * d) * (H + 2 * d) - W * H) / (rows * cols)


def _pitch6():
    from ..cells.periph_layout import bitcell_pitch
    w, h, _, _ = bitcell_pitch()
    return w, h


# ---------------------------------------------------------------- one matrix
def _rows_6t(vdd, negbl, workers, base):
    p = bit6t.default_params()
    cell = CellView.schematic(p)
    rows, _ = characterize.characterize(p, CORNERS, TEMPS, [vdd], workers=workers, keep_curves=False)
    out = []
    for r in rows:
        k = {"read_snm_mv": "read", "iread_ua": "iread", "leakage_na": "leak", "wl_write_margin_mv": "write"}.get(r["figure"])
        if k and not (k == "write" and negbl):
            out.append((k, r["corner"], r["temp_c"], r["value"]))
    if negbl:
        jobs = []
        for c in CORNERS:
            for t in TEMPS:
                j, _ = characterize.build_job(cell, c, t, [vdd], p.retention_vddc_v, label_extra="_negbl",
                                              with_retention=False, write_bl_low=vm.negbl_level_v(base, vdd))
                jobs.append((c, t, j))
        for (c, t, _), res in zip(jobs, spice.run_jobs([j for *_, j in jobs], workers)):
            for r in characterize.analyse(res, c, t, [vdd], p.retention_vddc_v, "pre"):
                if r["figure"] == "wl_write_margin_mv":
                    out.append(("write", c, t, r["value"]))
    return out


def _rd_bias0(vdd, results, workers) -> dict:
    """{(key, corner, temp): value} of the 6T read delay and energy per bit on the rd_assist bench at bias 0."""
    f = results / "compare" / f"rd_bias0_{int(round(1000 * vdd))}mV.csv"
    if not f.is_file():
        if abs(vdd - 0.9) < 1e-9 and (results / "periph_rd_assist" / "results.csv").is_file():
            rows = pd.read_csv(results / "periph_rd_assist" / "results.csv").to_dict("records")
        else:
            views = schematic_views(["rd_assist"])
            jobs = [rd_bench.build_job(views, c, TEMPS, vdd, [0.0], label=f"rd0_{c}_{int(1000 * vdd)}") for c in CORNERS]
            rows = []
            for (c, (_, g)), res in zip(zip(CORNERS, jobs), spice.run_jobs([j for j, _ in jobs], workers)):
                rows += rd_bench.analyse(res, c, g, vdd, "pre")
        d = pd.DataFrame([r for r in rows if r["bias_v"] == 0 and r["figure"] in ("read_delay_ns", "read_energy_fj")
                          and abs(r["vdd_v"] - vdd) < 1e-6])
        atomic.write_csv(f, d)
    d = pd.read_csv(f)
    out = {}
    for _, r in d.iterrows():
        k = "delay" if r["figure"] == "read_delay_ns" else "energy"
        out[(k, r["corner"], float(r["temp_c"]))] = r["value"] / (ROWS_PER_COL if k == "energy" else 1)
    return out


def _ctx(vdd, names, workers, out):
    return BenchContext(CORNERS, TEMPS, [vdd], schematic_views(names), Path(out), workers=workers)


def matrix(variant: str, vdd: float, results: Path, base: Path, workers: int) -> pd.DataFrame:
    """(key, corner, temp_c, value) rows of one variant at one supply, cached."""
    f = results / "compare" / f"{variant}_{int(round(1000 * vdd))}mV.csv"
    if f.is_file():
        return pd.read_csv(f)
    _, rd_s, wr_s = vm.VARIANTS[variant]
    negbl = wr_s == "negbl"
    out = []
    if rd_s == "8t":
        rows = char8t.characterize8t(bit8t.default_params(), CORNERS, TEMPS, [vdd], workers=workers)
        pick = {"read_snm_mv": "read", "iread_ua": "iread", "leakage_na": "leak", "read_delay_ns": "delay",
                "read_energy_fj": "energy", "wl_write_margin_mv": "write"}
        for r in rows:
            k = pick.get(r["figure"])
            if k == "energy":
                r = dict(r, value=r["value"] / ROWS_PER_COL)
            if k and not (k == "write" and negbl):
                out.append((k, r["corner"], r["temp_c"], r["value"]))
        if negbl:
            out += [x for x in _rows_6t(vdd, True, workers, base) if x[0] == "write"]
    else:
        six = _rows_6t(vdd, negbl, workers, base)
        out += [x for x in six if x[0] in ("write", "leak")]
        if rd_s == "6t":
            out += [x for x in six if x[0] in ("read", "iread")]
        if rd_s == "6t":
            out += [(k, c, t, v) for (k, c, t), v in _rd_bias0(vdd, results, workers).items()]
        if rd_s in ("rd_assist", "rd_vddc"):
            point = rd_bench.design_point(vdd) if rd_s == "rd_assist" else rd_bench.vddc_only_point(vdd)
            if rd_s == "rd_assist" and abs(vdd - 0.9) < 1e-9 and (results / "periph_rd_assist" / "results.csv").is_file():
                rows = pd.read_csv(results / "periph_rd_assist" / "results.csv").to_dict("records")
            else:
                views = schematic_views(["rd_assist"])
                jobs = [rd_bench.build_job(views, c, TEMPS, vdd, [point], label=f"cmp_{rd_s}_{c}_{int(1000 * vdd)}")
                        for c in CORNERS]
                rows = []
                for c, (j, g), res in zip(CORNERS, jobs, spice.run_jobs([j for j, _ in jobs], workers)):
                    rows += rd_bench.analyse(res, c, g, vdd, "pre")
            for r in rows:
                if abs(r.get("bias_v", 0) - point[0]) > 1e-9 or abs(r.get("vdd_v", vdd) - vdd) > 1e-6:
                    continue
                k = {"read_snm_mv": "read", "iread_ua": "iread", "read_delay_ns": "delay", "read_energy_fj": "energy",
                     "rd_standby_leak_na": "leak_extra"}.get(r["figure"])
                if k:
                    v = r["value"] / ROWS_PER_COL if k in ("energy", "leak_extra") else r["value"]
                    out.append((k, r["corner"], r["temp_c"], v))
        elif rd_s == "wlud":   # read SNM and Iread from its bench (UDEN = 1); delay and energy = the 6T's on the rd_assist
            # bench at bias 0 (the same ideal WL driver as the other variants) plus the underdrive's own cost
            # measured on its bench (the real wl_driver_ud against UDEN = 0)
            rows = wlud_bench.bench(_ctx(vdd, ["wl_driver_ud"], workers, results)) if abs(vdd - 0.9) > 1e-9 or not \
                (results / "periph_wl_driver_ud" / "results.csv").is_file() else \
                pd.read_csv(results / "periph_wl_driver_ud" / "results.csv").to_dict("records")
            cost, e_on, e_off = {}, {}, {}
            for r in rows:
                if abs(r.get("vdd_v", vdd) - vdd) > 1e-6:
                    continue
                key = (r["corner"], r["temp_c"])
                on = r.get("bias_v", 0) > 0
                if on and r["figure"] in ("read_snm_mv", "iread_ua"):
                    out.append(({"read_snm_mv": "read", "iread_ua": "iread"}[r["figure"]], *key, r["value"]))
                elif r["figure"] == "read_delay_cost_ps":
                    cost[key] = 1e-3 * r["value"]
                elif r["figure"] == "read_energy_fj":
                    (e_on if on else e_off)[key] = r["value"]
            base6 = _rd_bias0(vdd, results, workers)
            for (k, c, t), v in base6.items():
                if k == "delay" and (c, t) in cost:
                    out.append(("delay", c, t, v + cost[(c, t)]))
                if k == "energy" and (c, t) in e_on:
                    out.append(("energy", c, t, v + (e_on[(c, t)] - e_off[(c, t)]) / ROWS_PER_COL))
    df = pd.DataFrame(out, columns=["key", "corner", "temp_c", "value"])
    # the assist cell's own standby leakage a column adds to each bit
    extra = df[df.key == "leak_extra"].set_index(["corner", "temp_c"])["value"]
    if len(extra):
        m = df.key == "leak"
        df.loc[m, "value"] = [v + extra.get((c, t), 0.0) for c, t, v in zip(df[m].corner, df[m].temp_c, df[m].value)]
        df = df[df.key != "leak_extra"]
    atomic.write_csv(f, df)
    return df


# ---------------------------------------------------------------- tables
def fmt(v, unit) -> str:
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "—"
    return f"{v:.3g}" if unit in ("nA", "fJ", "ns") else f"{v:.1f}" if unit in ("mV", "uA") else f"{v:.2f}"


def summary_table(mats: dict, ar: dict, supply: dict) -> str:
    """One row per figure, one column per variant: worst over the 15 pairs (tt/27 C in brackets)."""
    head = "| figure | unit | " + " | ".join(vm.VARIANTS[v][0] for v in mats) + " |"
    lines = [head, "|---|---|" + "---|" * len(mats)]
    lines.append("| supply | V | " + " | ".join(f"{supply[v]:.2f}" for v in mats) + " |")
    for key, label, unit, pick in FIGS:
        cells = []
        for v, df in mats.items():
            if key == "area":
                cells.append(f"{ar[v][0]:.2f}")
                continue
            d = df[df.key == key]
            if d.empty:
                cells.append("—")
                continue
            tt = d[(d.corner == "tt") & (d.temp_c == 27.0)]["value"]
            w = pick(d["value"])
            cells.append(f"{fmt(w, unit)} ({fmt(float(tt.iloc[0]), unit) if len(tt) else '—'})")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corner_table(mats: dict, key: str, unit: str, pick) -> str:
    """Variant x corner, worst over the three temperatures."""
    lines = ["| variant | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for v, df in mats.items():
        d = df[df.key == key]
        vals = [fmt(pick(d[d.corner == c]["value"]), unit) if len(d[d.corner == c]) else "—" for c in CORNERS]
        lines.append(f"| {vm.VARIANTS[v][0]} | " + " | ".join(vals) + " |")
    return "\n".join(lines)


def vmin_table(summ: pd.DataFrame, ar: dict) -> str:
    lines = ["| variant | area per bit (µm²) | read SNM row from (V) | write row from (V) | **spec Vmin** (V) | "
             "Iread row (10 µA) from (V) | read works (1 µA) from (V) | read μ−5.74σ ≥ 0 from (V) | "
             "write μ−5.74σ ≥ 0 from (V) | **lowest working VDD** (V) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    f = lambda x: "> grid" if not math.isfinite(x) else f"{x:.3f}".rstrip("0").rstrip(".")
    for v, r in summ.iterrows():
        lines.append(f"| {r['label']} | {ar[v][0]:.2f} | {f(r.vmin_read_spec_v)} | {f(r.vmin_write_spec_v)} | "
                     f"**{f(r.vmin_spec_v)}** | {f(r.vmin_iread_spec_v)} | {f(r.vmin_func_v)} | "
                     f"{f(r.vmin_read_mc_v)} | {f(r.vmin_write_mc_v)} | **{f(r.vmin_mc_v)}** |")
    return "\n".join(lines)


def cheapest(summ: pd.DataFrame, ar: dict, col: str) -> list[tuple]:
    """[(v_from, v_to, variant)]: the smallest-area variant that works at each supply (works: v >= its Vmin)."""
    grid = np.round(np.arange(0.35, 1.2001, 0.005), 3)
    seq = []
    for v in grid:
        ok = [(ar[n][0], n) for n, r in summ.iterrows() if math.isfinite(r[col]) and v >= r[col] - 1e-9]
        seq.append((v, min(ok)[1] if ok else None))
    out = []
    for v, n in seq:
        if out and out[-1][2] == n:
            out[-1] = (out[-1][0], v, n)
        else:
            out.append((v, v, n))
    return out


def answer(summ: pd.DataFrame, ar: dict) -> str:
    """The smallest working variant as the supply falls, under three readings of "working", and where the 8T takes
    over (if it does)."""
    summ = summ.copy()
    # a read that does not happen meets no row: the functional floor joins both spec readings
    summ["vmin_specf_v"] = summ[["vmin_spec_v", "vmin_func_v"]].max(axis=1)
    summ["vmin_readrow_v"] = summ[["vmin_read_spec_v", "vmin_func_v"]].max(axis=1)
    wd = _area_um2("write_driver") / ROWS_PER_COL
    ar_read = {v: (a - wd if vm.VARIANTS[v][2] == "negbl" else a, why) for v, (a, why) in ar.items()}
    lines = []
    for col, what in (("vmin_mc_v", "working with mismatch (read and write μ − 5.74σ ≥ 0, read current ≥ 1 µA at "
                                    "ss/−40 °C)"),
                      ("vmin_specf_v", "meeting the spec's read-SNM and write rows (drawn boost), the read working"),
                      ("vmin_readrow_v", "meeting the spec's read-SNM row with the read working, the write assumed "
                                         "assisted enough (areas without the write driver)"),
                      ("vmin_read_spec_v", "stability only: the spec's read-SNM row, read speed and the write set "
                                           "aside (areas without the write driver)")):
        a_use = ar_read if col in ("vmin_readrow_v", "vmin_read_spec_v") else ar
        seg = cheapest(summ, a_use, col)
        txt = "; ".join(f"{b:.3f} → {a:.3f} V: {vm.VARIANTS[n][0] + f' ({a_use[n][0]:.2f} µm²)' if n else 'nothing works'}"
                        for a, b, n in reversed(seg))
        lines.append(f"* **{what}** — {txt}.")
        eight = [a for a, b, n in seg if n and n.startswith("8t")]
        six = [a for a, b, n in seg if n and n.startswith("6t")]
        if eight and six:
            lines.append(f"  → the 8T's area pays for itself **below {min(six):.3f} V** on this reading.")
        elif eight:
            lines.append("  → the 8T is the smallest working cell at every supply of the grid on this reading.")
        else:
            lines.append("  → on this reading the 8T is never the smallest working cell.")
    return "\n".join(lines)


def fill(path: Path, blocks: dict) -> int:
    from .report import fill as _fill
    return _fill(path, blocks)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.next.compare", description=__doc__.split("\n\n")[0])
    ap.add_argument("--results", default="build/next")
    ap.add_argument("--base", default="build")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--fill", default=None, help="fill the <!-- BEGIN cmp_* --> blocks of this document")
    a = ap.parse_args(argv)
    res, base = Path(a.results), Path(a.base)
    summ = pd.read_csv(res / "vmin" / "summary.csv").set_index("variant")
    ar = areas()
    blocks = {"cmp_area": "| variant | area per bit (µm²) | what is counted |\n|---|---|---|\n" + "\n".join(
        f"| {vm.VARIANTS[v][0]} | {x:.2f} | {why} |" for v, (x, why) in ar.items())}
    for tag, title, supply in (("cmp_09", "0.9 V", {v: 0.9 for v in vm.VARIANTS}),
                               ("cmp_vmin", "each variant's spec Vmin",
                                {v: float(summ.loc[v, "vmin_spec_v"]) for v in vm.VARIANTS})):
        mats = {v: matrix(v, s, res, base, a.jobs) for v, s in supply.items() if math.isfinite(s)}
        parts = [summary_table(mats, ar, supply)]
        for key, label, unit, pick in FIGS[1:]:
            parts.append(f"{label} ({unit}), worst over −40/27/125 °C:\n\n" + corner_table(mats, key, unit, pick))
        blocks[tag] = "\n\n".join(parts)
    blocks["cmp_vmin_table"] = vmin_table(summ, ar)
    blocks["cmp_answer"] = answer(summ, ar)
    text = "\n\n".join(f"### {k}\n\n{v}" for k, v in blocks.items())
    atomic.write_text(res / "compare" / "tables.md", text + "\n")
    if a.fill:
        print(f"filled {fill(Path(a.fill), blocks)} blocks of {a.fill}")
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
