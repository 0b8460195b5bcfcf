"""The paper's qualitative findings held against our fitted sensitivities (never pass marks).

Each finding cites shared/refs/mann2010_assist_margin_6t_sram.txt by line, is evaluated at every (corner,
temperature) swept, and reports 'holds', 'does not hold' or 'holds in k of N conditions', with our numbers at the
reference condition (tt 27 C when swept) and their range over all conditions.
"""
from __future__ import annotations

from typing import Callable

import pandas as pd

REF = "shared/refs/mann2010_assist_margin_6t_sram.txt"


def _slopes(sens: pd.DataFrame, figure: str) -> dict:
    """{(corner, temp): {assist: slope}} for sensitivity_<figure>_per_v."""
    sub = sens[sens["figure"] == f"sensitivity_{figure}_per_v"]
    out: dict = {}
    for r in sub.itertuples():
        out.setdefault((r.corner, r.temp_c), {})[r.assist] = float(r.value)
    return out


def _r2(sens: pd.DataFrame, figure: str) -> dict:
    sub = sens[sens["figure"] == f"sensitivity_{figure}_r2"]
    out: dict = {}
    for r in sub.itertuples():
        out.setdefault((r.corner, r.temp_c), {})[r.assist] = float(r.value)
    return out


def _fmt(d: dict, unit: str, fmt: str = "{:.0f}") -> str:
    return ", ".join(f"{a} {fmt.format(v)}" for a, v in sorted(d.items(), key=lambda kv: -kv[1])) + f" {unit}"


def _finding(text, lines, per_cond: dict, need: set, test: Callable[[dict], bool], unit: str, fmt="{:.0f}",
             optional: frozenset = frozenset(), min_optional: int = 0):
    """Evaluate `test` on {assist: value} at every condition holding all of `need` and at least `min_optional` of
    `optional` (the others swept are passed along)."""
    def view(d):
        extra = {a: d[a] for a in optional if a in d}
        if not need <= set(d) or len(extra) < min_optional:
            return None
        return {**{a: d[a] for a in need}, **extra} if (need or optional) else dict(d)
    views = {c: v for c, v in ((c, view(d)) for c, d in per_cond.items()) if v}
    if not views:
        miss = sorted(need | set(optional))
        return dict(finding=text, paper=f"{REF}:{lines}", verdict="not evaluated",
                    ours=f"needs {', '.join(miss)} swept" if miss else "")
    conds = list(views)
    ok = [c for c in conds if test(views[c])]
    ref = ("tt", 27.0) if ("tt", 27.0) in conds else conds[0]
    verdict = ("holds" if len(ok) == len(conds) else "does not hold" if not ok
               else f"holds in {len(ok)} of {len(conds)} conditions")
    ours = f"{ref[0]} {ref[1]:g} C: " + _fmt(views[ref], unit, fmt)
    fails = [f"{c[0]}/{c[1]:g}" for c in conds if c not in ok]
    if fails and ok:
        ours += f"; not at {', '.join(fails[:6])}" + (" ..." if len(fails) > 6 else "")
    return dict(finding=text, paper=f"{REF}:{lines}", verdict=verdict, ours=ours)


def evaluate(sens_rows: list[dict]) -> list[dict]:
    sens = pd.DataFrame(sens_rows)
    if sens.empty:
        return []
    rsnm = _slopes(sens, "read_snm_mv")
    wm = _slopes(sens, "wl_write_margin_mv")
    ir = _slopes(sens, "iread_ua")
    wd = _slopes(sens, "write_delay_ns")
    hs = _slopes(sens, "half_select_snm_mv")
    wm_r2 = _r2(sens, "wl_write_margin_mv")
    rs_r2 = _r2(sens, "read_snm_mv")
    other_read = frozenset({"vssc_neg", "wl_underdrive"})
    other_write = frozenset({"vddc_droop", "vssc_raise"})
    both = {c: {**rsnm.get(c, {}), **{f"{k}(W)": v for k, v in wm.get(c, {}).items()}} for c in set(rsnm) | set(wm)}
    out = [
        _finding("+VDDc is the most effective read assist (largest read-SNM sensitivity)", "177,190", rsnm,
                 {"vddc_raise"}, lambda d: d["vddc_raise"] >= max(d.values()), "mV/V",
                 optional=other_read, min_optional=1),
        _finding("every read assist raises the read SNM (positive sensitivity per V of assist)", "177", rsnm,
                 set(), lambda d: min(d.values()) > 0, "mV/V",
                 optional=frozenset({"vddc_raise"}) | other_read, min_optional=1),
        _finding("+VDDc raises Iread only a little, WL underdrive lowers it strongly, -VSSc raises it most", "211",
                 ir, {"vddc_raise", "vssc_neg", "wl_underdrive"},
                 lambda d: 0 < d["vddc_raise"] < d["vssc_neg"] and d["wl_underdrive"] < 0
                 and abs(d["wl_underdrive"]) > d["vddc_raise"], "uA/V", "{:.1f}"),
        _finding("WL boost and negative BL are the most effective write assists", "192,213,268", wm,
                 {"wl_boost", "negbl"}, lambda d: min(d["wl_boost"], d["negbl"]) >= max(
                     v for a, v in d.items() if a not in ("wl_boost", "negbl")), "mV/V",
                 optional=other_write, min_optional=1),
        _finding("raised VSSc is the weakest write assist", "190,192", wm, {"vssc_raise"},
                 lambda d: d["vssc_raise"] <= min(d.values()), "mV/V",
                 optional=frozenset({"negbl", "wl_boost", "vddc_droop"}), min_optional=1),
        _finding("raised VSSc is the least linear write assist (lowest R^2 over 300 mV)", "190,192", wm_r2,
                 {"vssc_raise"}, lambda d: d["vssc_raise"] <= min(d.values()), "R^2", "{:.4f}",
                 optional=frozenset({"negbl", "vddc_droop"}), min_optional=1),
        _finding("WL-boost write margin is exactly linear, 1000 mV/V (the metric is VWL,max - VWL,flip)", "194", wm,
                 {"wl_boost"}, lambda d: abs(d["wl_boost"] - 1000.0) < 1.0, "mV/V"),
        _finding("WL boost and negative BL shorten the write most (most negative write-delay sensitivity)", "213",
                 wd, {"wl_boost", "negbl"}, lambda d: max(d["wl_boost"], d["negbl"]) <= min(
                     v for a, v in d.items() if a not in ("wl_boost", "negbl")), "ns/V", "{:.3f}",
                 optional=other_write, min_optional=1),
        _finding("WL boost lowers the SNM of half-selected cells; negative BL leaves it unchanged", "274,285", hs,
                 {"wl_boost", "negbl"}, lambda d: d["wl_boost"] < -10 and abs(d["negbl"]) < 10, "mV/V"),
        _finding("type 1 write assists (WL boost, -BL) beat type 2 (-VDDc, +VSSc)", "268,335", wm,
                 {"wl_boost", "negbl"}, lambda d: min(d["wl_boost"], d["negbl"]) > max(
                     v for a, v in d.items() if a not in ("wl_boost", "negbl")), "mV/V",
                 optional=other_write, min_optional=1),
        _finding("type 2 read assists (+VDDc, -VSSc) beat type 1 (WL underdrive)", "268,335", rsnm,
                 {"wl_underdrive"}, lambda d: max(v for a, v in d.items() if a != "wl_underdrive") > d["wl_underdrive"],
                 "mV/V", optional=frozenset({"vddc_raise", "vssc_neg"}), min_optional=1),
        _finding("margins are linear enough over 300 mV for a first-order model (R^2 >= 0.95 for every assist)",
                 "190", {c: {**rs_r2.get(c, {}), **wm_r2.get(c, {})} for c in set(rs_r2) | set(wm_r2)},
                 set(), lambda d: min(d.values()) >= 0.95, "R^2", "{:.4f}"),
    ]
    del both
    return out


def markdown(findings: list[dict]) -> str:
    lines = ["| paper's finding | paper | on SG13G2 | our numbers |", "|---|---|---|---|"]
    for f in findings:
        lines.append(f"| {f['finding']} | {f['paper'].split(':')[-1]} | {f['verdict']} | {f['ours']} |")
    return "\n".join(lines) + "\n"
