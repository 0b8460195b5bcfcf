"""Markdown tables for docs/next_release.md from the results (`python -m ipmarg.next.report --results build/next`):
per-corner tables of the drawn read assist, the WL underdrive and the 8T, and the drawn-against-ideal sensitivity
table of the sweep. Each table is printed under the command that measured its rows."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import pandas as pd

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TEMPS = [-40.0, 27.0, 125.0]


def _load(p: Path) -> pd.DataFrame:
    return pd.read_csv(p) if p.is_file() else pd.DataFrame()


def grid(d: pd.DataFrame, figs: list, fmt: str = "{:.1f}") -> str:
    """figure rows x (corner, temp) columns."""
    cols = [(c, t) for c in CORNERS for t in TEMPS]
    head = "| figure | " + " | ".join(f"{c} {t:g}" for c, t in cols) + " |"
    lines = [head, "|---|" + "---|" * len(cols)]
    for f, label in figs:
        x = d[d.figure == f]
        vals = []
        for c, t in cols:
            v = x[(x.corner == c) & (x.temp_c == t)]["value"]
            vals.append(fmt.format(float(v.iloc[0])) if len(v) and math.isfinite(float(v.iloc[0])) else "—")
        lines.append(f"| {label} | " + " | ".join(vals) + " |")
    return "\n".join(lines)


def rd_tables(res: Path, post: bool) -> str:
    d = _load(res / ("periph_rd_assist" + ("_post" if post else "")) / "results.csv")
    if d.empty:
        return ""
    on, off = d[d.bias_v > 0], d[(d.bias_v == 0) & (d.bench == "periph_rd_assist")]
    base = off.set_index(["corner", "temp_c", "figure"])["value"]
    g = on.copy()
    extra = []
    for fig in ("read_snm_mv", "iread_ua", "read_delay_ns"):
        x = on[on.figure == fig].copy()
        x["value"] = [v - base.get((c, t, fig), math.nan) for c, t, v in zip(x.corner, x.temp_c, x.value)]
        x["figure"] = fig + "_gain"
        extra.append(x)
    g = pd.concat([g] + extra)
    figs = [("rd_vddc_level_mv", "VDDc at the cell (mV)"), ("rd_vssc_level_mv", "VSSc at the cell (mV)"),
            ("rd_assist_settle_ps", "settling (ps)"), ("read_snm_mv", "read SNM (mV)"),
            ("read_snm_mv_gain", "read SNM gain (mV)"), ("read_snm_droop_mv", "read SNM with droop (mV)"),
            ("half_select_hold_snm_mv", "unaccessed cells' hold SNM (mV)"), ("iread_ua", "Iread (uA)"),
            ("iread_ua_gain", "Iread gain (uA)"), ("read_delay_ns", "read delay (ns)"),
            ("read_energy_fj", "read energy / 16-bit row (fJ)"), ("assist_energy_fj", "of it the assist (fJ)"),
            ("rd_standby_leak_na", "assist standby leakage / column (nA)")]
    cmd = "ipmarg periph --cell rd_assist" + (" --post-layout" if post else "")
    return f"`{cmd}` (VDD 0.9 V, VDDH = VDD + 0.1 V, VSSL = -0.1 V):\n\n" + grid(g, figs, "{:.3g}")


def ud_tables(res: Path, post: bool) -> str:
    d = _load(res / ("periph_wl_driver_ud" + ("_post" if post else "")) / "results.csv")
    if d.empty:
        return ""
    on = d[d.bias_v > 0]
    off = d[(d.bias_v == 0)]
    figs = [("wl_underdrive_mv", "WL underdrive, settled (mV)"), ("wl_level_at_sense_mv", "WL at sense enable (mV)"),
            ("read_snm_gain_mv", "read SNM gain (mV)"), ("read_snm_mv", "read SNM with it (mV)"),
            ("iread_ua", "Iread with it (uA)"), ("iread_cost_ua", "Iread cost (uA)"),
            ("read_delay_ns", "read delay with it (ns)"), ("read_delay_cost_ps", "read-delay cost (ps)"),
            ("ud_current_ua", "UD static current (uA)"), ("read_energy_fj", "read energy / 16-bit row (fJ)"),
            ("write_margin_loss_mv", "write-margin loss if UDEN stayed on (mV)")]
    cmd = "ipmarg periph --cell wl_driver_ud" + (" --post-layout" if post else "")
    e0 = off[off.figure == "read_energy_fj"].copy()
    e0["figure"] = "read_energy_off_fj"
    return (f"`{cmd}` (VDD 0.9 V; UDEN = 1 unless noted):\n\n"
            + grid(pd.concat([on, e0]), figs + [("read_energy_off_fj", "read energy, UDEN = 0 (fJ)")], "{:.3g}"))


def t8_tables(res: Path, post: bool, vdd: float = 0.9) -> str:
    d = _load(res / ("cell8t" + ("_post" if post else "")) / "results.csv")
    if d.empty:
        return ""
    d = d[(d.vdd_v - vdd).abs() < 1e-6]
    figs = [("hold_snm_mv", "hold SNM (mV)"), ("read_snm_mv", "read SNM, disturb-free (mV)"),
            ("read_snm_minus_hold_mv", "read minus hold SNM (mV)"), ("wl_write_margin_mv", "write margin (mV)"),
            ("iread_ua", "read-stack current (uA)"), ("rbl_leak_unsel_na", "RBL leakage, unselected (nA)"),
            ("cells_per_rbl", "cells per RBL (10x on/off)"), ("leakage_na", "standby leakage (nA)"),
            ("read_delay_ns", "read delay, 100 mV (ns)"), ("read_delay_half_ns", "read delay, VDD/2 (ns)"),
            ("read_energy_fj", "read energy / 16-bit row (fJ)"), ("wport_read_snm_mv", "SNM through WL (write half-select, mV)")]
    cmd = ("ipmarg cell cells/bit8t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2"
           + (" --post-layout" if post else ""))
    out = f"`{cmd}` (VDD {vdd:g} V):\n\n" + grid(d, figs, "{:.4g}")
    drv = _load(res / ("cell8t" + ("_post" if post else "")) / "results.csv")
    drv = drv[drv.figure == "drv_mv"]
    if len(drv):
        out += f"\n\nDRV (no mismatch) worst {drv['value'].max():.1f} mV ({drv.loc[drv['value'].idxmax(), 'corner']}/" \
               f"{drv.loc[drv['value'].idxmax(), 'temp_c']:g} °C)."
    return out


def mc8t_table(res: Path) -> str:
    d = _load(res / "mc8t" / "results.csv")
    if d.empty:
        return ""
    lines = ["| figure | condition | value | unit | |", "|---|---|---|---|---|"]
    for _, r in d.iterrows():
        lines.append(f"| {r['figure']} | {r['corner']}/{r['temp_c']:g} °C, {r['vdd_v']:g} V | {r['value']:.4g} | "
                     f"{r['unit']} | {r['detail'] if isinstance(r['detail'], str) else ''} |")
    meta = ""
    rj = res / "mc8t" / "run.json"
    if rj.is_file():
        import json
        m = json.loads(rj.read_text())
        meta = f" ({m.get('runs')} samples, seed {m.get('seed')})"
    return f"`python -m ipmarg.next.mc8t --runs 40 --seed 11`{meta}:\n\n" + "\n".join(lines)


def sweep_table(res: Path) -> str:
    d = _load(res / "sweep" / "results.csv")
    if d.empty:
        return ""
    s = d[d.figure.str.startswith("sensitivity_") & ~d.figure.str.endswith(("_r2", "_resid_rms"))]
    figs = [("sensitivity_read_snm_mv_per_v", "read SNM mV/V"), ("sensitivity_iread_ua_per_v", "Iread uA/V"),
            ("sensitivity_read_delay_ns_per_v", "read delay ns/V")]
    lines = ["| assist | " + " | ".join(f"{l} tt 27 | range" for _, l in figs) + " |",
             "|---|" + "---|---|" * len(figs)]
    for a in ("vddc_raise", "vddc_vssc", "rd_assist", "wl_underdrive", "wl_underdrive_drawn"):
        x = s[s.assist == a]
        if x.empty:
            continue
        cells = []
        for f, _ in figs:
            y = x[x.figure == f]
            tt = y[(y.corner == "tt") & (y.temp_c == 27.0)]["value"]
            cells += [f"{float(tt.iloc[0]):.3g}" if len(tt) else "—",
                      f"{y['value'].min():.3g} … {y['value'].max():.3g}" if len(y) else "—"]
        lines.append(f"| {a} | " + " | ".join(cells) + " |")
    return ("`ipmarg sweep --assist vddc_raise,vddc_vssc,rd_assist,wl_underdrive,wl_underdrive_drawn --bias "
            "0:0.3:0.05 --vdd 0.9` (15 pairs; `make next-sweep`):\n\n" + "\n".join(lines))


def fill(path: Path, blocks: dict) -> int:
    """Replace the text between '<!-- BEGIN name -->' and '<!-- END name -->' in a document by blocks[name]."""
    import re
    text = path.read_text()
    n = 0
    for name, body in blocks.items():
        pat = re.compile(rf"(<!-- BEGIN {re.escape(name)} -->\n).*?(<!-- END {re.escape(name)} -->)", re.S)
        text, k = pat.subn(lambda m: m.group(1) + (body or "(not measured yet)") + "\n" + m.group(2), text)
        n += k
    from .. import atomic
    atomic.write_text(path, text)
    return n


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.next.report")
    ap.add_argument("--results", default="build/next")
    ap.add_argument("--fill", default=None, help="a document with <!-- BEGIN name --> ... <!-- END name --> blocks")
    a = ap.parse_args(argv)
    res = Path(a.results)
    blocks = {"rd_pre": rd_tables(res, False), "rd_post": rd_tables(res, True), "ud_pre": ud_tables(res, False),
              "ud_post": ud_tables(res, True), "8t_pre": t8_tables(res, False), "8t_post": t8_tables(res, True),
              "sweep": sweep_table(res), "mc8t": mc8t_table(res)}
    if a.fill:
        print(f"filled {fill(Path(a.fill), blocks)} blocks of {a.fill}")
        return 0
    for name, text in blocks.items():
        if text:
            print(f"#### {name}\n\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
