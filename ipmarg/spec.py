"""The specification (spec/sg13g2_6t.yaml) read into typed rows, and each row held against result rows."""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import pdk
from .config import load_yaml, need
from .errors import IpmargError

SHORT_CONDITIONS = ((("tt", 27.0), ("ss", 125.0), ("ff", -40.0)))


@dataclass(frozen=True)
class Measure:
    figure: str
    vdd_v: float | None = None
    corners: tuple = ()
    temps: tuple = ()
    assist: str = "none"
    bias_v: float = 0.0
    short_extra: tuple = ()  # (corner, temp) pairs the short form adds: the row's own worst corner


@dataclass(frozen=True)
class SpecRow:
    id: str
    figure: str
    brief: str
    unit: str
    lo: float | None
    hi: float | None
    level: str
    bench: str
    reason: str
    measure: Measure
    command: str = ""     # the command whose results hold the row (spec key `command`)
    # spec key `post_layout`: the row is also held after extraction, at these (corner, temp) pairs (full form) and
    # these (short form). A cell-level row without the key is held after extraction at its own conditions.
    post: tuple | None = None
    post_short: tuple = ()

    @property
    def held_post(self) -> bool:
        """Held after extraction too (ipmarg check --post-layout, the unmet list, the datasheet)."""
        return (self.level == "cell" or self.post is not None) and self.measure.figure != "cell_area_um2"

    @property
    def limit_text(self) -> str:
        u = "" if self.unit == "1" else f" {self.unit}"
        if self.lo is not None and self.hi is not None:
            return f"{self.lo:g} to {self.hi:g}{u}"
        return (f">= {self.lo:g}{u}" if self.lo is not None else f"<= {self.hi:g}{u}")

    @property
    def revised(self) -> bool:
        return self.reason.lower().startswith("revised")

    def conditions(self, short: bool, view: str = "pre") -> list[tuple]:
        m = self.measure
        if view == "post" and self.post is not None:
            return list(self.post_short if short else self.post)
        if not m.corners:
            return []
        full = [(c, float(t)) for c in m.corners for t in (m.temps or [27.0])]
        if not short:
            return full
        want = [ct for ct in SHORT_CONDITIONS if ct in full] + [ct for ct in m.short_extra if ct in full]
        if not want:
            want = full[:1]
        return list(dict.fromkeys(want))


@dataclass(frozen=True)
class Spec:
    title: str
    rows: tuple
    design_array_bits: float
    path: str = ""


def load(path) -> Spec:
    data = load_yaml(path)
    rows = []
    seen = set()
    for i, r in enumerate(need(data, "rows", str(path))):
        where = f"{path} row {i + 1}"
        rid = str(need(r, "id", where))
        if rid in seen:
            raise IpmargError(f"{where}: duplicate id '{rid}'")
        seen.add(rid)
        m = need(r, "measure", where)
        for c in m.get("corners", []) or []:
            pdk.check_corner(c)
        lo, hi = r.get("min"), r.get("max")
        if lo is None and hi is None:
            raise IpmargError(f"{where}: a row needs min and/or max")
        post, post_short = None, ()
        if r.get("post_layout") is not None:
            pl = r["post_layout"]
            pairs = lambda v: tuple((pdk.check_corner(str(c)), float(t)) for c, t in (v or []))
            post = tuple((pdk.check_corner(str(c)), float(t)) for c in pl.get("corners", []) or []
                         for t in (pl.get("temps") or [27.0])) + pairs(pl.get("extra"))
            post_short = pairs(pl.get("short"))
            if not post or not post_short or not set(post_short) <= set(post):
                raise IpmargError(f"{where}: post_layout needs corners (and temps) and a short list inside them")
        rows.append(SpecRow(
            id=rid, figure=str(need(r, "figure", where)), brief=str(need(r, "brief", where)),
            unit=str(r.get("unit", "")), lo=None if lo is None else float(lo), hi=None if hi is None else float(hi),
            level=str(r.get("level", "block")), bench=str(r.get("bench", "")), reason=str(need(r, "reason", where)),
            measure=Measure(
                figure=str(need(m, "figure", where + " measure")),
                vdd_v=None if m.get("vdd_v") is None else float(m["vdd_v"]),
                corners=tuple(m.get("corners", []) or []), temps=tuple(float(t) for t in (m.get("temps", []) or [])),
                assist=str(m.get("assist", "none")), bias_v=float(m.get("bias_v", 0.0)),
                short_extra=tuple((str(c), float(t)) for c, t in (m.get("short_extra", []) or [])),
            ),
            command=str(r.get("command", "") or ""),
            post=post, post_short=post_short,
        ))
    return Spec(str(data.get("title", "")), tuple(rows), float(data.get("design_array_bits", 2**20)), str(path))


@dataclass
class Verdict:
    row: SpecRow
    status: str  # PASS, FAIL, NOT YET MEASURED, INCOMPLETE
    value_text: str = ""
    worst_condition: str = ""
    margin: float = math.nan
    view: str = ""
    coverage: str = ""
    pre_value_text: str = ""
    missing: list = field(default_factory=list)
    worst_value: float = math.nan


def select(df: pd.DataFrame, row: SpecRow, view: str | None) -> pd.DataFrame:
    m = row.measure
    sel = df[df["figure"] == m.figure]
    # a run with a planted fault (detail "... fault=<name>", ipmarg pattern --fault) is a check of the checks, never
    # a figure of the design
    sel = sel[~sel["detail"].astype(str).str.contains("fault=", regex=False)]
    sel = sel[sel["assist"].astype(str) == m.assist]
    if m.assist != "none":
        sel = sel[np.isclose(sel["bias_v"].astype(float), m.bias_v, atol=1e-6)]
    if m.vdd_v is not None:
        sel = sel[np.isclose(sel["vdd_v"].astype(float), m.vdd_v, atol=1e-6)]
    if m.corners:
        sel = sel[sel["corner"].isin(m.corners)]
    if m.temps:
        sel = sel[sel["temp_c"].astype(float).isin(m.temps)]
    if view is not None and len(sel):
        pick = sel[sel["view"] == view]
        sel = pick
    return sel


def _fmt(v: float, unit: str) -> str:
    if not math.isfinite(v):
        return str(v)
    a = abs(v)
    s = f"{v:.3g}" if (a < 10 and a != 0) else f"{v:.1f}" if a < 1000 else f"{v:.0f}"
    return s if unit == "1" else f"{s} {unit}"


def evaluate(row: SpecRow, df: pd.DataFrame, view: str, short: bool) -> Verdict:
    sel = select(df, row, view)
    if sel.empty and view == "post" and not row.held_post:
        sel = select(df, row, "pre")   # a row not held after extraction shows its one view
    if sel.empty and view == "pre" and row.measure.figure == "cell_area_um2":
        sel = select(df, row, "post")  # area exists only as drawn
    if sel.empty:
        return Verdict(row, "NOT YET MEASURED", view=view)
    want = row.conditions(short, view)
    have = {(c, float(t)) for c, t in zip(sel["corner"], sel["temp_c"])}
    missing = [ct for ct in want if ct not in have]
    if want:
        sel = sel[[(c, float(t)) in set(want) for c, t in zip(sel["corner"], sel["temp_c"])]]
    vals = sel["value"].astype(float).to_numpy()
    def cond(i):
        c, t, v, d = (sel[k].iloc[i] for k in ("corner", "temp_c", "vdd_v", "detail"))
        parts = [str(c)] if isinstance(c, str) and c not in ("", "all") else []
        if pd.notna(t):
            parts.append(f"{t:g}C")
        if pd.notna(v):
            parts.append(f"{v:g}V")
        if isinstance(d, str) and d:
            parts.append(d)
        return " ".join(parts)
    if len(vals) == 0:
        return Verdict(row, "INCOMPLETE", view=view, missing=missing, coverage=f"0/{len(want)}")
    margins, worst_i = [], None
    if row.lo is not None:
        i = int(np.nanargmin(vals)) if np.isfinite(vals).any() else 0
        margins.append((vals[i] - row.lo, i))
    if row.hi is not None:
        i = int(np.nanargmax(vals)) if np.isfinite(vals).any() else 0
        margins.append((row.hi - vals[i], i))
    margin, worst_i = min(margins, key=lambda x: x[0] if math.isfinite(x[0]) else -math.inf)
    if not np.isfinite(vals).all():
        margin = -math.inf
        worst_i = int(np.flatnonzero(~np.isfinite(vals))[0])
    if row.lo is not None and row.hi is not None:
        value_text = f"{_fmt(np.nanmin(vals), row.unit)} .. {_fmt(np.nanmax(vals), row.unit)}"
    else:
        value_text = _fmt(vals[worst_i], row.unit)
    status = "PASS" if margin >= 0 else "FAIL"
    if status == "PASS" and missing:
        status = "INCOMPLETE"
    coverage = f"{len(want) - len(missing)}/{len(want)} conditions" if want else f"{len(vals)} values"
    return Verdict(row, status, value_text, cond(worst_i), float(margin), view, coverage, missing=missing,
                   worst_value=float(vals[worst_i]))


# ---------------------------------------------------------------- the one list of rows not yet met
STATUS_ORDER = ("FAIL", "NOT YET MEASURED", "INCOMPLETE")


@dataclass
class Unmet:
    """A row that is not met: failing, not measured, or not measured at every condition asked, with the reason."""

    row: SpecRow
    status: str            # the worst over the views: FAIL > NOT YET MEASURED > INCOMPLETE
    reason: str            # one line: per view, what is wrong and which command measures it

    def line(self) -> str:
        return f"{self.row.id}: {self.status} — {self.reason}"

    def as_dict(self) -> dict:
        return dict(id=self.row.id, figure=self.row.figure, limit=self.row.limit_text, status=self.status,
                    reason=self.reason, command=self.row.command)


def _filters(row: SpecRow) -> str:
    m = row.measure
    f = [m.figure]
    if m.assist != "none":
        f.append(f"assist={m.assist} bias={m.bias_v:g} V")
    if m.vdd_v is not None:
        f.append(f"{m.vdd_v:g} V")
    return " ".join(f)


def why(v: Verdict) -> str:
    """The reason a verdict is not a pass, in one line ('' for PASS)."""
    r = v.row
    cmd = r.command + (" --post-layout" if v.view == "post" and r.command.startswith("ipmarg ") else "")
    run = f"; measured by `{cmd}`" if cmd else ""
    miss = ", ".join(f"{c}/{t:g}" for c, t in v.missing)
    if v.status == "PASS":
        return ""
    if v.status == "FAIL":
        where = f" at {v.worst_condition}" if v.worst_condition else ""
        m = "" if math.isnan(v.margin) else f", margin {v.margin:+.3g}"
        extra = f" (also missing {miss})" if miss else ""
        return f"{v.value_text}{where} against {r.limit_text}{m}{extra}"
    if v.status == "NOT YET MEASURED":
        return f"no result rows of {_filters(r)}{run}"
    # INCOMPLETE
    if v.value_text:
        return f"passes where measured ({v.value_text}, {v.coverage}) but missing {miss}{run}"
    return f"none of the asked conditions measured, missing {miss}{run}"


def unmet(spec: Spec, df: pd.DataFrame, short: bool, post_layout: bool = True) -> list[Unmet]:
    """The single list of rows not yet met. Every row is held pre-layout; with post_layout, the cell-level rows
    and the rows with post-layout conditions (the block's) are held after extraction too (`ipmarg check
    --post-layout`), and a row is met only when it passes in every view it is held in."""
    out = []
    for r in spec.rows:
        views = ["pre"] + (["post"] if post_layout and r.held_post else [])
        bad = [(vw, evaluate(r, df, vw, short)) for vw in views]
        bad = [(vw, v) for vw, v in bad if v.status != "PASS"]
        if not bad:
            continue
        status = min((v.status for _, v in bad), key=STATUS_ORDER.index)
        if len(views) == 1:
            reason = why(bad[0][1])
        elif len(bad) == 2 and bad[0][1].status == bad[1][1].status == "NOT YET MEASURED":
            reason = f"pre- and post-layout: {why(bad[0][1])} (and --post-layout)"
        else:
            reason = "; ".join(f"{vw}-layout {v.status.lower()}: {why(v)}" for vw, v in bad)
        out.append(Unmet(r, status, reason))
    return out
