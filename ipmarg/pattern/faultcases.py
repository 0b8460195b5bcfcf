"""The block's planted faults and what each one's check did: one catalogue, run in CI (short form) and by
`make pattern-faults` (long form), with every outcome kept -- the faults the checks catch and the ones they miss.

    python -m ipmarg.pattern.faultcases --out DIR [--long] [--only a,b] [--jobs 2]   run, write DIR/faults/outcomes.json
    python -m ipmarg.pattern.faultcases --report --out DIR                          print the list from outcomes.json

A case is *caught* when its check's own verdict fails (exit 1), never when the run errors out (exit 2 or 3 caught
nothing). Each case says what is expected of it: `caught`, or `miss` -- a planted fault no check of the block
catches today. A miss stays in the catalogue and in CI as a listed miss with its measured outcome ("not caught:
no_clamp -- VDDC 205 mV in sleep ..."): it does not fail CI while it is a miss; it is never dropped or swapped for
a case that passes. CI fails when a `caught` case is not caught, when any case errors or leaves no outcome, or when
a case named here is missing from the outcomes (the list stopped being reported). A `miss` that is caught one day
is reported as "now caught" (the catalogue's expectation is then stale: change it to `caught`).

Exit code: 0 when every case ran and every `caught` case was caught; 1 otherwise; 2 on bad input.
"""
from __future__ import annotations

import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import atomic
from .block import stuck_position

REPO = Path(__file__).resolve().parents[2]
OUTCOMES = "faults/outcomes.json"


@dataclass(frozen=True)
class Case:
    name: str            # the case (the fault's name, or fault@variant)
    fault: str           # ipmarg pattern --fault
    expect: str          # "caught" or "miss"
    kind: str            # "pattern" (8x8 write/read pattern) or "retention" (16x16 block asleep)
    short: tuple         # the CI form: conditions (and for "pattern" the pattern file's steps)
    long: tuple          # make pattern-faults
    why: str             # what the check sees (caught) or why it misses (miss)


# the short patterns (10 ns accesses): the faulted bitcell's word written with 1s and read, then with 0s and read (both
# polarities of the cell); for the decoder fault the two exchanged rows written and read
def short_pattern(rows: int, cols: int, fault: str) -> str:
    r, _ = stuck_position(rows, cols)
    ones, zeros = "1" * cols, "0" * cols
    if fault == "swap_decoder":
        a, b = rows // 2, rows // 2 + 1
        steps = [("write", a, ones), ("write", b, zeros), ("read", a, ones), ("read", b, zeros)]
    else:
        steps = [("write", r, ones), ("read", r, ones), ("write", r, zeros), ("read", r, zeros)]
    head = (f"# ipmarg pattern 1\n# planted-fault short form of {fault} (ipmarg/pattern/faultcases.py)\nrows {rows}\n"
            f"cols {cols}\nclock_ns 10\nsetup_ns 2.5\nslew_ns 0.1\n# op   addr data ns\n")
    return head + "".join(f"{op:8s} {ad} {d}\n" for op, ad, d in steps)


CASES = (
    Case("stuck_cell", "stuck_cell", "caught", "pattern", ("tt/27/1.2",), ("sf/-40/1.2",),
         "Q of r(R/2-1)c(C/2) bridged to VSS: a read of 1 on that bit returns 0"),
    Case("swap_decoder", "swap_decoder", "caught", "pattern", ("tt/27/1.2",), ("sf/-40/1.2",),
         "rows R/2 and R/2+1 exchanged at the decoder: the word line of the other row rises"),
    Case("open_pulldown", "open_pulldown", "miss", "pattern", ("tt/27/1.2",), ("sf/-40/1.2",),
         "the Q-side pull-down of r(R/2-1)c(C/2) removed: Q is held low only dynamically and reads back right "
         "within a 10 ns cycle; no row of the block holds a cell's static hold"),
    Case("boost_open", "boost_open", "miss", "pattern", ("sf/-40/0.9",), ("sf/-40/0.9",),
         "every write driver's boost capacitor opened: at 0.9 V (NBLEN = 1) the cell still writes at the full word "
         "line; the negative-BL level and write-margin rows of the write driver's bench and LVS catch it, the "
         "block's pattern does not"),
    Case("no_clamp", "no_clamp", "miss", "retention", ("tt/27",), ("tt/27", "ff/27"),
         "the VDDc header's retention clamp removed: VDDC falls below the clamp level but stays above the cell's "
         "DRV, every cell keeps its data and the retention ratio only falls; no row of the block bounds VDDC from "
         "below"),
    Case("sleep_sense", "sleep_sense", "caught", "retention", ("ff/27",), ("tt/27", "ff/27"),
         "the replica word line not held on in sleep: the block draws far more asleep than idle, "
         "retention_state_ok = 0, the row's figure infinite"),
)
EXPECT = ("caught", "miss")


def _argv(c: Case, out: Path, long: bool) -> list[str]:
    conds = ",".join(c.long if long else c.short)
    if c.kind == "retention":
        return ["pattern", "--array", "16x16", "--seq", "none", "--retention", "--fault", c.fault,
                "--conditions", conds, "--jobs", "1", "--out", str(out)]
    if long:
        return ["pattern", "--array", "8x8", "--seq", "write,sleep,wake,read", "--data", "march", "--fault",
                c.fault, "--conditions", conds, "--jobs", "1", "--no-plots", "--out", str(out)]
    pat = out / "short.pat"
    atomic.write_text(pat, short_pattern(8, 8, c.fault))
    return ["pattern", "--array", "8x8", "--pattern", str(pat), "--fault", c.fault, "--conditions", conds,
            "--jobs", "1", "--no-plots", "--out", str(out)]


def _measured(c: Case, out: Path) -> str:
    """The case's measured outcome in a few words, from the rows its run wrote."""
    from .. import results
    df = results.load_all(out)
    if df.empty:
        return "no rows written"
    parts = []
    for cond, g in df.groupby(["corner", "temp_c", "vdd_v"]):
        tag = f"{cond[0]}/{cond[1]:g} C/{cond[2]:g} V"

        def val(fig):
            v = g[g.figure == fig]["value"]
            return float(v.iloc[0]) if len(v) else float("nan")
        if c.kind == "retention":
            parts.append(f"{tag}: VDDC {val('retention_block_vddc_mv'):.0f} mV in sleep, array ratio "
                         f"{val('array_retention_leakage_ratio'):.3g}, block {val('block_sleep_current_na'):.4g} nA "
                         f"asleep / {val('block_idle_current_na'):.4g} nA idle, retention_state_ok "
                         f"{val('retention_state_ok'):g}")
        else:
            failed = val("pattern_failed_steps")
            steps = len(g[g.figure == "pattern_pass"])
            parts.append(f"{tag}: pattern_pass {val('pattern_pass'):g}, {failed:g} step(s) failed"
                         if steps else f"{tag}: no pattern verdict")
    return "; ".join(parts)


def run_case(c: Case, out: Path, long: bool = False) -> dict:
    d = Path(out) / "faults" / c.name
    d.mkdir(parents=True, exist_ok=True)
    argv = _argv(c, d, long)
    t0 = time.monotonic()
    with open(d / "run.log", "w") as fh:
        rc = subprocess.call([sys.executable, "-m", "ipmarg.cli", *argv], cwd=REPO, stdout=fh,
                             stderr=subprocess.STDOUT)
    text = (d / "run.log").read_text(errors="replace")
    errored = rc not in (0, 1) or "Traceback (most recent call last)" in text
    caught = rc == 1 and not errored
    outcome = "errored" if errored else ("caught" if caught else "not caught")
    return dict(name=c.name, fault=c.fault, expect=c.expect, outcome=outcome, rc=rc, form="long" if long else "short",
                measured=_measured(c, d), why=c.why, command="ipmarg " + " ".join(argv),
                seconds=round(time.monotonic() - t0, 1), log=str(d / "run.log"))


def verdict(outcomes: dict, cases=CASES) -> tuple[list[str], list[str], list[str]]:
    """(failures, misses, caught lines). Failures: a case of the catalogue without an outcome, a case that errored,
    a `caught` case not caught."""
    fails, misses, caught = [], [], []
    for c in cases:
        o = outcomes.get(c.name)
        if o is None:
            fails.append(f"{c.name}: no outcome recorded (the case did not run or its result was lost)")
            continue
        if o["outcome"] == "errored":
            fails.append(f"{c.name}: the run errored (exit {o['rc']}): it caught nothing; log {o['log']}")
        elif c.expect == "caught" and o["outcome"] != "caught":
            fails.append(f"{c.name}: NOT caught (exit {o['rc']}; {o['measured']})")
        elif o["outcome"] == "caught":
            caught.append(f"{c.name}: caught{' (listed as a miss: now caught, change its expect)' if c.expect == 'miss' else ''}"
                          f" -- {o['measured']}")
        else:
            misses.append(f"not caught: {c.name} -- {o['measured']}; {c.why}")
    return fails, misses, caught


def report(outcomes: dict) -> int:
    fails, misses, caught = verdict(outcomes)
    print(f"planted faults of the block: {len(CASES)} case(s), {len(caught)} caught, {len(misses)} listed miss(es)")
    for ln in caught:
        print(f"  {ln}")
    print(f"planted faults not caught (listed misses, measured; they do not fail CI): {len(misses)}")
    for ln in misses:
        print(f"  {ln}")
    for ln in fails:
        print(f"  FAIL {ln}")
    return 1 if fails else 0


def load(out: Path) -> dict:
    f = Path(out) / OUTCOMES
    if not f.is_file():
        return {}
    return json.loads(f.read_text())


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.pattern.faultcases", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build")
    ap.add_argument("--long", action="store_true", help="the long forms (make pattern-faults)")
    ap.add_argument("--only", default=None, help="comma list of case names (default all)")
    ap.add_argument("--jobs", type=int, default=2, help="cases run at once (default 2)")
    ap.add_argument("--report", action="store_true", help="print the list from the outcomes already recorded")
    args = ap.parse_args(argv)
    out = Path(args.out)
    if args.report:
        return report(load(out))
    names = [c.name for c in CASES]
    only = args.only.split(",") if args.only else names
    bad = [n for n in only if n not in names]
    if bad:
        print(f"faultcases: unknown case(s) {', '.join(bad)}: choose from {', '.join(names)}", file=sys.stderr)
        return 2
    todo = [c for c in CASES if c.name in only]
    # the 16x16 retention runs first (the longest), then the 8x8 patterns
    todo.sort(key=lambda c: c.kind != "retention")
    got = load(out)

    def one(c):
        o = run_case(c, out, args.long)
        print(f"faultcases: {c.name:14s} expect {c.expect:6s} -> {o['outcome']} (exit {o['rc']}, {o['seconds']:.0f} s): "
              f"{o['measured']}", flush=True)
        return o
    with ThreadPoolExecutor(max(1, args.jobs)) as ex:
        for o in ex.map(one, todo):
            got[o["name"]] = o
    atomic.write_json(out / OUTCOMES, got)
    return report(got)


if __name__ == "__main__":
    sys.exit(main())
