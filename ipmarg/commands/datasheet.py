"""ipmarg datasheet: the spec table with measured figures (post-layout beside pre-layout), from jinja2."""
from __future__ import annotations

import math
import shutil
import time
from pathlib import Path

import jinja2
import pandas as pd

from .. import atomic, pdk, results, spec as specmod
from ..cells import bit6t

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"
RERUN = {
    "cell": "ipmarg cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32",
    "sweep": "ipmarg sweep --assist negbl,vddc_droop,wl_boost,vddc_raise --bias 0:0.3:0.05",
    "mc": "ipmarg mc --runs 40 --seed 11",
    "layout": "make drc lvs pex CELL=bit6t",
    "periph": "ipmarg periph --cell all",
    "pattern": "make pattern-spec (ipmarg pattern --array 16x16 ... --wake)",
}
CORNER_FIGS = [("hold_snm_mv", 1.2, min), ("read_snm_mv", 0.9, min), ("read_svnm_mv", 0.9, min),
               ("read_sinm_ua", 0.9, min), ("read_wtv_mv", 0.9, max), ("read_wti_ua", 0.9, min),
               ("wl_write_margin_mv", 0.9, min), ("iread_ua", 0.9, min), ("drv_mv", None, max),
               ("leakage_na", 1.2, max), ("retention_leakage_ratio", None, max)]


ROW_COMMAND = {  # spec row id -> the command that reruns its measurement (then `ipmarg check`)
    "read_snm_vddc_raise": "ipmarg sweep --assist vddc_raise --bias 0:0.3:0.05",
    "write_margin_negbl": "ipmarg periph --cell write_driver [--post-layout]",
    "negbl_level": "ipmarg periph --cell write_driver [--post-layout]",
    "drv_mc": RERUN["mc"],
    "retention_leakage": "make pattern-spec (ipmarg pattern --array 16x16 --retention [--post-layout]); ipmarg periph --cell vddc_header [--post-layout]",
    "wake_time": RERUN["pattern"] + " [--post-layout]",
    "bl_swing": "ipmarg periph --cell replica_column [--post-layout]; make pattern-spec (the block's reads)",
    "cell_area": RERUN["layout"],
    "periphery_share": "ipmarg periph --cell all",
}


def _command(row: specmod.SpecRow) -> str:
    return ROW_COMMAND.get(row.id, RERUN["cell"] + " [--post-layout]")


def _next_release(df):
    """Rows of the next-release blocks' datasheet section (issue 14), empty when none were measured."""
    from ..next.datasheet import section
    return section(df)


def _read_path(df):
    """The read-yield section (issue 9 item 4: ipmarg/periph/readpath.py), empty when not measured."""
    from ..periph.readpath import datasheet_section
    return datasheet_section(df)


def run(args) -> int:
    sp = specmod.load(args.spec)
    df = results.load_all(Path(args.results))
    verdicts, todo = [], []
    for r in sp.rows:
        has_post = not specmod.select(df, r, "post").empty
        post = specmod.evaluate(r, df, "post", False) if (has_post or r.held_post) else None
        pre = specmod.evaluate(r, df, "pre", False)
        use = post if (post is not None and post.status != "NOT YET MEASURED") else pre
        if use is post and pre.status == "FAIL" and post.status != "FAIL":
            use = pre   # a row is met only where it passes in every view it is measured in (as `ipmarg check`)
        if r.measure.figure == "cell_area_um2":
            use, pre = specmod.evaluate(r, df, "post", False), specmod.Verdict(r, "")
        other = pre if use is post else post
        status = use.status
        if r.held_post and post is not None and post.status != "PASS" and use is pre and pre.status == "PASS":
            # held after extraction too (as `ipmarg check`): a row passing before extraction only is not met
            status = f"{post.status} after extraction"
        if use.status == "NOT YET MEASURED" or status != use.status:
            todo.append(f"{r.figure} ({r.bench})" + (" after extraction" if status != use.status else ""))
        verdicts.append(dict(
            figure=r.figure, brief=r.brief, limit=r.limit_text + (" *" if r.revised else ""),
            measured=(use.value_text + (" (post)" if use is post else (" (pre)" if post is not None else ""))) or "—",
            pre=(other.value_text + (" (post)" if other is post else " (pre)"))
            if (other is not None and other.value_text) else ("not measured (post)" if other is post else ""),
            condition=use.worst_condition, status=status,
            margin="" if math.isnan(use.margin) else f"{use.margin:+.3g}", reason=r.reason.replace("\n", " "),
            command=_command(r)))
    cell = df[(df.bench == "cell_char") & (df.view == "pre")]
    corners = [c for c in pdk.CORNERS if c in set(cell.corner)]
    table = []
    for fig, vdd, worst in CORNER_FIGS:
        d = cell[cell.figure == fig]
        if vdd is not None:
            d = d[(d.vdd_v - vdd).abs() < 1e-6]
        if d.empty:
            continue
        vals = {c: f"{worst(d[d.corner == c].value):.3g}" if len(d[d.corner == c]) else "—" for c in corners}
        table.append(dict(name=fig, unit=d.unit.iloc[0], vdd=f"{vdd:g} V" if vdd else "—", vals=vals))
    out = Path(args.out)
    plot_dir = out.parent / "datasheet_plots"
    plots = []
    for src in (Path(args.results) / "cell" / "plots" / "butterfly_tt.png", Path(args.results) / "cell" / "plots" / "ncurve_tt.png"):
        if src.is_file():
            plot_dir.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(src, plot_dir / src.name)
            plots.append(f"{plot_dir.name}/{src.name}")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True)
    text = env.get_template("datasheet.md.j2").render(
        title=sp.title, date=time.strftime("%Y-%m-%d"), spec_path=args.spec, results=args.results,
        temperature_note="all at 27 °C unless noted; worst corner over tt, ss, ff, sf, fs and −40..125 °C",
        cell=bit6t.default_params().describe(), verdicts=verdicts, corners=corners, corner_table=table,
        plots=plots, todo=todo, next_release=_next_release(df), read_path=_read_path(df))
    atomic.write_text(out, text)
    print(f"wrote {out} ({len(verdicts)} spec rows, {len(todo)} not yet measured)")
    return 0
