"""The short form of every command a specification row names (spec/sg13g2_6t.yaml `command`), at the conditions
`ipmarg check --short` asks for, into one results folder; then the single list of rows not yet met.

`python -m ipmarg.shortforms --out build/ci` (`make short-forms`; `.ci/run` runs it before `make test`, whose
spec-row tests read its rows, and prints the list at its end). Each step writes a log <out>/logs/<step>.log. A step
whose own verdict fails goes on (its rows show in the list with their reason); a step that crashes (a Python
traceback, or an exit code other than 0, 1, 4) is named in <out>/crashed.txt and makes the exit code 3. Exit 0
otherwise: the list (`ipmarg check --short --unmet`) is the gate, and `.ci/run` fails while it holds a row.

The periphery benches run one cell at a time so that one cell's crash does not hide the others' rows; only those a
spec row names (the others' short forms are in the test suite).
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import time
from pathlib import Path

from . import atomic

REPO = Path(__file__).resolve().parents[1]
CONDITIONS = ["--corners", "tt,ss,ff,sf,fs", "--temp", "-40,27,125"]
PATTERN_CONDITIONS = "tt/27,ss/125,ff/-40"   # spec.SHORT_CONDITIONS: the conditions `ipmarg check --short` holds
RETENTION_CONDITIONS = "tt/27,ff/27"         # the retention row's short conditions (its worst corner ff/27)


# periphery benches that write a spec row's figure beside the command the row names: the VDDc header bench (256
# bitcells behind the drawn header, clamp, precharge and bitline clamps) writes array_retention_leakage_ratio
# beside the whole block's measurement (ipmarg pattern --retention)
ROW_COMPONENT_BENCHES = ("vddc_header",)


# steps run at the same time as another one (step -> the step it runs beside), where the other leaves a core idle:
# the extracted block's pattern step spends ~460 s on its wake search, one ngspice run after another, while its
# second worker idles once the pattern and the retention run at tt/27 are done (measured in CI on two cores); the
# retention run at ff/27 fills that core
ALONGSIDE = {"pattern_post_retention": "pattern_post"}


def spec_periph_cells(spec_path: Path | None = None) -> list[str]:
    """The periphery cells whose bench a specification row names (`command: ipmarg periph --cell X`), in the
    spec's order, and the component benches that write a row's figure too (ROW_COMPONENT_BENCHES). The other
    periphery benches are not spec rows: their short forms run in the test suite (tests/test_04_periph_*.py,
    each asserting its own verdict), not again here."""
    from . import spec as specmod
    sp = specmod.load(spec_path or REPO / "spec" / "sg13g2_6t.yaml")
    cells = []
    for r in sp.rows:
        w = r.command.split()
        if w[:2] == ["ipmarg", "periph"] and "--cell" in w:
            c = w[w.index("--cell") + 1]
            if c not in cells:
                cells.append(c)
    return cells + [c for c in ROW_COMPONENT_BENCHES if c not in cells]


def steps(out: str) -> list[tuple[str, list[str]]]:
    """(step name, argv after `python -m`) in order. Pre-layout first, then the extraction and the cell-level rows
    after it (the rows `ipmarg check --post-layout` holds)."""
    ip = ["ipmarg.cli"]
    periph = spec_periph_cells()
    s = [("cell", ip + ["cell", "cells/bit6t.yaml", *CONDITIONS, "--vdd", "0.9,1.2", "--no-plots", "--out", out]),
         ("sweep_vddc_raise", ip + ["sweep", "--assist", "vddc_raise", "--bias", "0:0.1:0.1", "--vdd", "0.9",
                                    *CONDITIONS, "--no-plots", "--out", out]),
         ("mc", ip + ["mc", "--runs", "40", "--seed", "11", "--no-plots", "--out", out])]
    s += [(f"periph_{c}", ip + ["periph", "--cell", c, "--short", "--out", out]) for c in periph]
    # the block: the 16x16 write/sleep/wake/read pattern at the short conditions with the wake row, and the block's
    # retention leakage at the conditions the retention row asks for (tt/27, ff/27). The pattern's sleep is 100 ns:
    # it checks the entry into and the exit from sleep with the data kept (VDDC falls only ~40 mV/us at tt/27, 4 mV
    # in 100 ns and 20 mV in 500 ns: neither reaches the retention level); the deepest sleep -- the DC retention
    # state, VDDC at the clamp -- is where every wake run starts, and its first read must be right
    SLEEP_NS = "100"
    blk = ["pattern", "--array", "16x16"]
    s += [("pattern_wake", ip + blk + ["--cycles", "4", "--seq", "write,sleep,wake,read", "--sleep-ns", SLEEP_NS,
                                       "--wake", "--conditions", PATTERN_CONDITIONS, "--jobs", "2", "--no-plots",
                                       "--out", out]),
          ("pattern_retention", ip + blk + ["--seq", "none", "--retention", "--conditions", RETENTION_CONDITIONS,
                                            "--jobs", "2", "--out", out])]
    # the block's planted faults, caught and listed misses (ipmarg/pattern/faultcases.py; tests/test_07_pattern_faults)
    s += [("faults", ["ipmarg.pattern.faultcases", "--out", out, "--jobs", "2"])]
    s += [("pex_bit6t", ["ipmarg.signoff", "pex", "--cell", "bit6t", "--no-benches", "--out", out]),
          ("cell_post", ip + ["cell", "cells/bit6t.yaml", "--post-layout", *CONDITIONS, "--vdd", "0.9,1.2",
                              "--no-plots", "--out", out]),
          ("sweep_vddc_raise_post", ip + ["sweep", "--assist", "vddc_raise", "--bias", "0:0.1:0.1", "--vdd", "0.9",
                                          *CONDITIONS, "--post-layout", "--no-plots", "--out", out])]
    # the periphery benches that feed cell-level rows (write margin, negative-BL level, retention), extracted
    s += [(f"periph_{c}_post", ip + ["periph", "--cell", c, "--short", "--post-layout", "--out", out])
          for c in ("write_driver", "vddc_header") if c in periph]
    # the block after extraction (Magic R+C of the whole 16x16 block): the pattern, the wake row and the retention
    # row at tt/27, the retention row at ff/27 too (the rows' post-layout short conditions in the spec)
    pex = f"{out}/signoff/sram16x16/pex/sram16x16.pex.spice"
    post = ip + blk + ["--post-layout", "--netlist", pex]
    s += [("pex_sram16x16", ["ipmarg.signoff", "pex", "--cell", "sram16x16", "--no-benches", "--out", out]),
          ("pattern_post", post + ["--cycles", "2", "--seq", "write,sleep,wake,read", "--sleep-ns", SLEEP_NS, "--wake",
                                   "--retention", "--conditions", "tt/27", "--jobs", "2", "--no-plots", "--out", out]),
          ("pattern_post_retention", post + ["--seq", "none", "--retention", "--conditions", "ff/27", "--jobs", "1",
                                             "--out", out])]
    return s


def _status(out: Path) -> dict:
    import json
    f = out / "steps.json"
    try:
        return json.loads(f.read_text()) if f.is_file() else {}
    except (OSError, ValueError):
        return {}


def run_steps(out: Path, only: list | None = None) -> list[str]:
    """Run every step (or those in `only`); each step's exit and time go to <out>/steps.json (merged with earlier
    runs into the same folder), the crashed ones to <out>/crashed.txt. Returns the crashed ones (one line each)."""
    logs = out / "logs"
    logs.mkdir(parents=True, exist_ok=True)
    names = [n for n, _ in steps(str(out))]
    if only:
        unknown = [n for n in only if n not in names]
        if unknown:
            raise SystemExit(f"python -m ipmarg.shortforms: unknown step(s) {', '.join(unknown)}; see --list")
    todo = [(n, a) for n, a in steps(str(out)) if not only or n in only]
    argv_of = dict(todo)
    done: set = set()
    for name, argv in todo:
        if name in done:
            continue
        # a step that leaves a core idle runs with its partner (ALONGSIDE), both at once
        group = [name] + [m for m, with_ in ALONGSIDE.items() if with_ == name and m in argv_of and m not in done]
        running = []
        for n in group:
            log = logs / f"{n}.log"
            fh = open(log, "w")
            p = subprocess.Popen([sys.executable, "-m", *argv_of[n]], cwd=REPO, stdout=fh, stderr=subprocess.STDOUT)
            running.append((n, p, fh, log, time.monotonic()))
        pending = list(running)
        while pending:                  # each step's own time: recorded as it ends, in the order they end
            ended = [x for x in pending if x[1].poll() is not None]
            if not ended:
                time.sleep(0.5)
                continue
            n, p, fh, log, t0 = ended[0]
            pending.remove(ended[0])
            rc = p.returncode
            fh.close()
            done.add(n)
            text = log.read_text(errors="replace")
            crash = rc not in (0, 1, 4) or "Traceback (most recent call last)" in text
            secs = time.monotonic() - t0
            print(f"short-forms: {n:24s} exit {rc}{' CRASHED' if crash else ''} in {secs:5.0f} s"
                  f"{' (alongside ' + name + ')' if n != name else ''}  ({' '.join(argv_of[n][1:])})", flush=True)
            last = [l for l in text.strip().splitlines() if l.strip()][-1:] or [""]
            with _locked(out, "steps"):         # another process may record its own step meanwhile
                st = _status(out)
                st[n] = dict(rc=rc, crashed=crash, seconds=round(secs, 1), last=last[0][:200])
                atomic.write_json(out / "steps.json", st)
    with _locked(out, "steps"):
        st = _status(out)
        crashed = [f"{n}: exit {v['rc']}: {v['last'][:160]} (log {logs / (n + '.log')})" for n, v in st.items()
                   if v.get("crashed")]
        atomic.write_text(out / "crashed.txt", "".join(c + "\n" for c in crashed))
    return crashed


class _locked:
    """An exclusive lock on <out>/.<name>.lock for the block's duration (fcntl: released if the process dies)."""

    def __init__(self, out: Path, name: str):
        self.path = Path(out) / f".{name}.lock"

    def __enter__(self):
        import fcntl
        self.fh = open(self.path, "w")
        fcntl.flock(self.fh, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exc):
        self.fh.close()


def step_status(out: Path, name: str) -> dict:
    """Step `name`'s record in <out>/steps.json: rc, crashed, seconds, last line of its log."""
    return _status(Path(out))[name]


def ensure(out: Path, name: str) -> Path:
    """The results folder `out` holding step `name` run to its end (run now if it has not run there yet); a step
    that crashed raises. For the tests: they read the short forms' rows instead of running the same bench again."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # `make test` runs its shards at once on one shared folder: the second shard to ask for a step waits for the
    # first one's run instead of running it again
    with _locked(out, name):
        if name not in _status(out):
            run_steps(out, [name])
    v = _status(out)[name]
    if v.get("crashed"):
        raise RuntimeError(f"short form {name} crashed (exit {v['rc']}): {v['last']} (log {out / 'logs' / (name + '.log')})")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.shortforms", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build/ci")
    ap.add_argument("--only", default=None, help="comma list of step names (default all)")
    ap.add_argument("--list", action="store_true", help="print the steps and exit")
    args = ap.parse_args(argv)
    out = Path(args.out)
    if args.list:
        for name, a in steps(str(out)):
            print(f"{name:24s} python -m {' '.join(a)}")
        return 0
    t0 = time.monotonic()
    crashed = run_steps(out, args.only.split(",") if args.only else None)
    print(f"short-forms: done in {time.monotonic() - t0:.0f} s; results in {out}", flush=True)
    if crashed:
        print("short-forms: CRASHED steps:\n  " + "\n  ".join(crashed), flush=True)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
