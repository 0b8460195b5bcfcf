"""`make test`: the test files on TEST_JOBS workers at once (default 2, one a core of the smallest CI machine), so
that a core does not sit idle while the other runs a one-process bench. Not a test file.

    python tests/shards.py [pytest options]          every tests/test_*.py, on TEST_JOBS workers
    python tests/shards.py [options] tests/test_x.py  named files or node ids: one pytest process, as pytest does

A queue of pytest runs, longest first by measured run time (tests/durations.json: seconds a file, from a CI run's
JUnit reports; a file not in it counts as the median): a file of over a minute is a run of its own, the lighter ones
are packed into runs of about a minute. Each worker takes the next run when its last one ends (a fixed split of the
files left one core idle for 4.6 of 25.7 minutes in CI). Lines are printed as they come, prefixed [worker]. Every
run shares one results folder of the CI short forms (IPMARG_SHORT_RESULTS: the one `.ci/run` filled, or a fresh one
for this call, in which a step runs once, under a lock, when the first test asks for it) and has its own --basetemp.
JUNIT_DIR, if set, receives junit-<run>.xml. The last line sums the runs' pytest summaries; the exit code is the
first failing run's, else 0 (5 only when no run collected a test).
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


def batches(files: list[Path], weights: dict, light_s: float = 60.0) -> list[list[Path]]:
    """The work queue, longest first: a file of more than `light_s` measured seconds alone, the lighter ones packed
    into batches of about `light_s` (each batch is one pytest process: its start-up costs a few seconds)."""
    known = [weights[f.name] for f in files if f.name in weights]
    default = statistics.median(known) if known else 1.0
    w = {f: float(weights.get(f.name, default)) for f in files}
    heavy = [[f] for f in files if w[f] > light_s]
    out, cur, load = [], [], 0.0
    for f in sorted((f for f in files if w[f] <= light_s), key=lambda f: (-w[f], f.name)):
        if cur and load + w[f] > light_s:
            out.append(cur)
            cur, load = [], 0.0
        cur.append(f)
        load += w[f]
    if cur:
        out.append(cur)
    q = heavy + out
    return sorted(q, key=lambda b: -sum(w[f] for f in b))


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
    queue = batches(files, weights)
    env = dict(os.environ)
    work = Path(tempfile.mkdtemp(prefix="ipmarg-test-"))
    env.setdefault("IPMARG_SHORT_RESULTS", str(work / "short_forms"))
    Path(env["IPMARG_SHORT_RESULTS"]).mkdir(parents=True, exist_ok=True)
    junit = os.environ.get("JUNIT_DIR")
    if junit:
        Path(junit).mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    print(f"make test: {len(files)} files in {len(queue)} pytest runs on {n} workers (TEST_JOBS={n}), longest "
          f"first; short forms in {env['IPMARG_SHORT_RESULTS']}", flush=True)
    lock = threading.Lock()
    logs: list[list[str]] = []
    codes: list[int] = []

    def worker(k: int):
        while True:
            with lock:
                if not queue:
                    return
                batch = queue.pop(0)
                i = len(logs)
                lines: list[str] = []
                logs.append(lines)
                print(f"[{k}] run {i + 1}: {' '.join(f.stem for f in batch)}", flush=True)
            extra = [f"--basetemp={work / f'tmp{i + 1}'}"]
            if junit:
                extra += [f"--junitxml={Path(junit) / f'junit-{i + 1}.xml'}", "-o", "junit_family=xunit2"]
            p = subprocess.Popen(py + argv + extra + [str(f) for f in batch], cwd=ROOT, env=env, text=True,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
            for ln in p.stdout:
                lines.append(ln.rstrip("\n"))
                with lock:
                    print(f"[{k}] {ln}", end="", flush=True)
            rc = p.wait()
            with lock:
                codes.append(rc)
    threads = [threading.Thread(target=worker, args=(k,)) for k in range(1, n + 1)]
    for th in threads:
        th.start()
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
        text += "; a pytest run printed no summary"
    print(f"make test: the {len(codes)} pytest runs exited {sorted(set(codes))}", flush=True)
    print(f"==== {text or 'no tests ran'} in {time.monotonic() - t0:.0f}s ({len(codes)} pytest runs on {n} "
          f"workers) ====", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
