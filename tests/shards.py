"""`make test`: the test files in TEST_JOBS pytest processes at once (default 2, one a core of the smallest CI
machine), so that a core does not sit idle while the other runs a one-process bench. Not a test file.

    python tests/shards.py [pytest options]          every tests/test_*.py, split into TEST_JOBS shards
    python tests/shards.py [options] tests/test_x.py  named files or node ids: one pytest process, as pytest does

The files are split by their measured run time (tests/durations.json: seconds a file, from a CI run's JUnit report;
a file not in it counts as the median), longest first onto the least loaded shard. Each shard's lines are printed as
they come, prefixed [k]; its own log is kept. Every shard shares one results folder of the CI short forms
(IPMARG_SHORT_RESULTS: the one `.ci/run` filled, or a fresh one for this run, in which a step runs once, under a
lock, when the first test asks for it) and has its own --basetemp. JUNIT_DIR, if set, receives junit-<k>.xml.
The last line sums the shards' pytest summaries; the exit code is the first failing shard's, else 0.
"""
from __future__ import annotations

import json
import os
import re
import statistics
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
DURATIONS = TESTS / "durations.json"


def partition(files: list[Path], weights: dict, n: int) -> list[list[Path]]:
    """Longest processing time first: each file onto the shard with the least total so far."""
    known = [weights[f.name] for f in files if f.name in weights]
    default = statistics.median(known) if known else 1.0
    w = {f: float(weights.get(f.name, default)) for f in files}
    shards: list[list[Path]] = [[] for _ in range(n)]
    load = [0.0] * n
    for f in sorted(files, key=lambda f: (-w[f], f.name)):
        k = load.index(min(load))
        shards[k].append(f)
        load[k] += w[f]
    return [sorted(s) for s in shards if s]


COUNT = re.compile(r"(\d+) (passed|failed|errors?|skipped|xfailed|xpassed|deselected|warnings?)")


def summary(lines: list[str]) -> dict:
    for ln in reversed(lines):
        got = COUNT.findall(ln)
        if got and (" in " in ln or "no tests ran" in ln):
            out: dict = {}
            for num, word in got:
                word = {"error": "errors", "warning": "warnings"}.get(word, word)
                out[word] = out.get(word, 0) + int(num)
            return out
    return {}


def main(argv: list[str]) -> int:
    named = [a for a in argv if not a.startswith("-") and (a.startswith("tests") or ".py" in a or "::" in a)]
    py = [sys.executable, "-m", "pytest"]
    if named:
        return subprocess.call(py + argv, cwd=ROOT)
    n = max(1, int(os.environ.get("TEST_JOBS", "2")))
    files = sorted(TESTS.glob("test_*.py"))
    weights = {k: v for k, v in (json.loads(DURATIONS.read_text()) if DURATIONS.is_file() else {}).items()
               if not k.startswith("_")}
    shards = partition(files, weights, n)
    env = dict(os.environ)
    work = Path(tempfile.mkdtemp(prefix="ipmarg-test-"))
    env.setdefault("IPMARG_SHORT_RESULTS", str(work / "short_forms"))
    Path(env["IPMARG_SHORT_RESULTS"]).mkdir(parents=True, exist_ok=True)
    junit = os.environ.get("JUNIT_DIR")
    t0 = time.monotonic()
    print(f"make test: {len(files)} files in {len(shards)} shard(s) (TEST_JOBS={n}); "
          f"short forms in {env['IPMARG_SHORT_RESULTS']}", flush=True)
    procs, logs, threads = [], [], []
    lock = threading.Lock()
    for k, shard in enumerate(shards, 1):
        est = sum(float(weights.get(f.name, 0)) for f in shard)
        print(f"[{k}] {len(shard)} files, ~{est / 60:.0f} min measured: {' '.join(f.stem for f in shard)}", flush=True)
        extra = [f"--basetemp={work / f'tmp{k}'}"]
        if junit:
            Path(junit).mkdir(parents=True, exist_ok=True)
            extra += [f"--junitxml={Path(junit) / f'junit-{k}.xml'}", "-o", "junit_family=xunit2"]
        p = subprocess.Popen(py + argv + extra + [str(f) for f in shard], cwd=ROOT, env=env, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        lines: list[str] = []

        def pump(p=p, k=k, lines=lines):
            for ln in p.stdout:
                lines.append(ln.rstrip("\n"))
                with lock:
                    print(f"[{k}] {ln}", end="", flush=True)
        th = threading.Thread(target=pump, daemon=True)
        th.start()
        procs.append(p)
        logs.append(lines)
        threads.append(th)
    codes = [p.wait() for p in procs]
    for th in threads:
        th.join()
    total: dict = {}
    for lines in logs:
        for word, num in summary(lines).items():
            total[word] = total.get(word, 0) + num
    order = ["failed", "passed", "skipped", "xfailed", "xpassed", "errors", "deselected", "warnings"]
    text = ", ".join(f"{total[w]} {w}" for w in order if total.get(w))
    # exit 5 is pytest's "no tests collected": a shard whose files a -k filter deselected whole
    rc = next((c for c in codes if c not in (0, 5)), 0) or (5 if all(c == 5 for c in codes) else 0)
    if any(not summary(lines) for lines in logs):
        rc = rc or 3
        text += "; a shard printed no summary"
    print(f"make test: shards exited {codes}", flush=True)
    print(f"==== {text or 'no tests ran'} in {time.monotonic() - t0:.0f}s ({len(shards)} shards) ====", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
