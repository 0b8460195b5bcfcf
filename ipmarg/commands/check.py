"""ipmarg check: one line per specification row, then the list of rows not yet met (failing, not measured, or
not measured at every condition asked), each with its reason. Exit 0 all pass, 1 any FAIL, 4 incomplete.

`--unmet` prints only the single list of rows not yet met over both views: every row pre-layout and the cell-level
and block rows (spec key post_layout) also post-layout (a row is met only when it passes in every view it is held in). The list is also written to
<results>/check/unmet.json (`.ci/run` prints it at its end; no release is cut while it holds a row).
"""
from __future__ import annotations

import json
import math
from pathlib import Path

from .. import atomic, results, spec as specmod

EXIT_FAIL, EXIT_INCOMPLETE = 1, 4


def _exit(statuses) -> int:
    statuses = list(statuses)
    if "FAIL" in statuses:
        return EXIT_FAIL
    return EXIT_INCOMPLETE if statuses else 0


def save_unmet(results_dir: Path, items: list, **meta) -> Path:
    path = Path(results_dir) / "check" / "unmet.json"
    atomic.write_text(path, json.dumps(dict(meta, unmet=[u.as_dict() for u in items]), indent=1) + "\n")
    return path


def print_unmet(items: list, title: str) -> None:
    print(f"{title}: {len(items)} row(s)" + ("" if items else " — every row is met"))
    for u in items:
        print(f"  {u.row.id:22s} {u.status:17s} {u.reason}")


def run(args) -> int:
    sp = specmod.load(args.spec)
    df = results.load_all(Path(args.results))
    form = "short form (tt/27, ss/125, ff/-40 + each row's worst corner)" if args.short else "full corner matrix"
    if getattr(args, "unmet", False):
        items = specmod.unmet(sp, df, args.short, post_layout=True)
        print(f"ipmarg check --unmet: {sp.path}  results: {args.results}  {form}; every row pre-layout, "
              f"cell-level and block rows also post-layout")
        print_unmet(items, "not yet met")
        save_unmet(Path(args.results), items, spec=str(sp.path), short=bool(args.short), views="pre+post")
        return _exit(u.status for u in items)
    view = "post" if args.post_layout else "pre"
    rows = [r for r in sp.rows if (r.held_post or not args.post_layout)]
    verdicts = [specmod.evaluate(r, df, view, args.short) for r in rows]
    pre = {}
    if args.post_layout:
        pre = {v.row.id: specmod.evaluate(v.row, df, "pre", args.short) for v in verdicts}
    head = (f"{'figure':52s} {'brief':>24s} {'limit in force':>16s} {'measured':>19s}"
            + (f" {'pre-layout':>12s}" if args.post_layout else "") + f"  {'worst condition':44s} {'margin':>9s}  verdict")
    print(f"ipmarg check: {sp.path}  results: {args.results}  view: {view}-layout  {form}")
    if args.post_layout:
        print(f"post-layout: the {len(rows)} rows held after extraction (cell-level and the block's); every other "
              f"row: ipmarg check")
    print(head)
    print("-" * len(head))
    for v in verdicts:
        r = v.row
        limit = r.limit_text + (" *" if r.revised else "")
        margin = "" if math.isnan(v.margin) else (f"{v.margin:+.3g}" if r.unit == "1" else f"{v.margin:+.1f}")
        extra = f" {pre[r.id].value_text or '-':>12s}" if args.post_layout else ""
        status = v.status + (f" ({v.coverage}, missing {', '.join(f'{c}/{t:g}' for c, t in v.missing)})" if v.missing else "")
        print(f"{r.figure[:52]:52s} {r.brief:>24s} {limit:>16s} {v.value_text or '-':>19s}{extra}  "
              f"{v.worst_condition[:44]:44s} {margin:>9s}  {status}")
    n = {s: sum(v.status == s for v in verdicts) for s in ("PASS", "FAIL", "NOT YET MEASURED", "INCOMPLETE")}
    print("-" * len(head))
    print("* limit revised at milestone 1 from hand analysis; reason in spec file and docs/hand_analysis.md")
    items = [specmod.Unmet(v.row, v.status, specmod.why(v)) for v in verdicts if v.status != "PASS"]
    print_unmet(items, f"not yet met ({view}-layout)")
    todo = [v.row.id for v in verdicts if v.status in ("NOT YET MEASURED", "INCOMPLETE")]
    summary = f"{n['PASS']} pass, {n['FAIL']} fail, {n['NOT YET MEASURED']} not yet measured, {n['INCOMPLETE']} incomplete"
    if n["FAIL"]:
        print(f"check: FAIL — {summary}: " + ", ".join(v.row.id for v in verdicts if v.status == "FAIL"))
        return EXIT_FAIL
    if todo:
        print(f"check: incomplete — {summary}; not measured: {', '.join(todo)}")
        return EXIT_INCOMPLETE
    print(f"check: PASS — {summary}")
    return 0
