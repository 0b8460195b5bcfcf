"""Netlist rendering (jinja2 templates of plain ngspice decks) and the ngspice runner.

A bench is rendered once per batch (one corner, all temperatures and supplies), run by one `ngspice -b`
process, and writes its vectors with `wrdata`; batches run in parallel processes.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

import jinja2
import numpy as np

from . import pdk
from .errors import IpmargError, SimulationError

BENCH_DIR = Path(__file__).parent / "benches"
_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(BENCH_DIR)),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
_ENV.filters["num"] = lambda x: f"{float(x):.6g}"

_FAIL_PATTERNS = re.compile(
    r"(iteration limit reached|Timestep too small|singular matrix|no convergence|"
    r"DC solution failed|Error:|error on line|could not find|unknown subckt|Fatal)",
    re.IGNORECASE,
)


_ABORTED = re.compile(r"^\s*(run simulation\(s\) aborted|doAnalyses: .*(Timestep too small|iteration limit))",
                      re.IGNORECASE | re.MULTILINE)


_TRAN_STOP = re.compile(r"^\s*\.?tran\s+\S+\s+(\S+)", re.IGNORECASE | re.MULTILINE)
_ABORT_TIME = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix (72n, 0.5u, 1meg, 2.9e-07)."""
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def _aborted_at_its_end(log: str, deck: str) -> bool:
    """True when every abort is a transient's 'Timestep too small' at that transient's stop time: ngspice shrinks
    the last step to land on tstop and may give up a few 1e-23 s short of it -- the waveform is whole. Any other
    abort (earlier in time, a DC or iteration-limit failure) is not."""
    if re.search(r"iteration limit|DC solution failed|singular matrix", log, re.IGNORECASE):
        return False
    times = [float(t) for t in _ABORT_TIME.findall(log)]
    stops = []
    for t in _TRAN_STOP.findall(deck):
        try:
            stops.append(spice_number(t))
        except ValueError:
            continue
    return bool(times) and bool(stops) and all(any(abs(t - s) <= 1e-6 * s for s in stops) for t in times)


def render(template: str, **ctx) -> str:
    """Render benches/<template> with ctx; every name in the template must be given."""
    try:
        return _ENV.get_template(template).render(**ctx)
    except jinja2.UndefinedError as exc:  # a programming error, but say which bench
        raise IpmargError(f"bench {template}: {exc}") from None


@dataclass
class Job:
    """One ngspice process: a deck and the wrdata files it must produce."""

    label: str
    deck: str
    outputs: Sequence[str]
    extra_files: dict = field(default_factory=dict)  # name -> text, written beside the deck
    timeout_s: float = 1800.0


def read_wrdata(path: Path) -> dict:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale: name -> array."""
    with open(path) as fh:
        header = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header):
        raise SimulationError(f"{path.name}: {data.shape[1]} columns, header has {len(header)}")
    return {name: data[:, i] for i, name in enumerate(header)}


def _first_failure(text: str) -> str:
    for line in text.splitlines():  # a convergence message says most
        if re.search(r"converge|iteration limit|timestep too small", line, re.I):
            return line.strip()
    for line in text.splitlines():
        if _FAIL_PATTERNS.search(line):
            return line.strip()
    return ""


def ngspice_binary() -> str:
    return pdk.require_tool(os.environ.get("IPMARG_NGSPICE", "ngspice"))


def run_job(job: Job, keep_dir: Path | None = None) -> dict:
    """Run one deck; return {output name: {column: array}}. Raises SimulationError with one line."""
    exe = ngspice_binary()
    run_dir = Path(tempfile.mkdtemp(prefix="ipmarg_"))
    try:
        pdk.stage_spiceinit(run_dir)
        (run_dir / "deck.cir").write_text(job.deck)
        for name, text in job.extra_files.items():
            (run_dir / name).write_text(text)
        try:
            proc = subprocess.run(
                [exe, "-b", "deck.cir"], cwd=run_dir, env=pdk.tool_env(), capture_output=True,
                text=True, timeout=job.timeout_s,
            )
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice timed out after {job.timeout_s:.0f} s in {job.label}") from None
        log = proc.stdout + proc.stderr
        (run_dir / "ngspice.log").write_text(log)
        missing = [o for o in job.outputs if not (run_dir / o).is_file() or (run_dir / o).stat().st_size == 0]
        # An analysis that aborts (transient "Timestep too small", a DC op that fails) leaves ngspice running the
        # rest of the .control block: wrdata writes what the aborted run reached and ngspice exits 0. Those
        # files are not results: a figure read from a truncated waveform is wrong without a word.
        if _ABORTED.search(log) and not _aborted_at_its_end(log, job.deck):
            why = _first_failure(log) or _ABORTED.search(log).group(0)
            raise SimulationError(f"ngspice did not converge in {job.label} (an analysis aborted): {why}")
        if proc.returncode != 0 or missing:
            why = _first_failure(log) or f"exit code {proc.returncode}"
            what = f"missing {missing[0]}" if missing else "failed"
            if re.search(r"converge|iteration limit|timestep too small|singular", why, re.I):
                raise SimulationError(f"ngspice did not converge in {job.label} ({what}): {why}")
            raise SimulationError(f"ngspice failed in {job.label} ({what}): {why}")
        return {o: read_wrdata(run_dir / o) for o in job.outputs}
    finally:
        if keep_dir is not None:
            keep_dir.mkdir(parents=True, exist_ok=True)
            dest = keep_dir / job.label
            shutil.rmtree(dest, ignore_errors=True)
            shutil.copytree(run_dir, dest)
        if not os.environ.get("IPMARG_KEEP_RUNS"):
            shutil.rmtree(run_dir, ignore_errors=True)


def default_workers() -> int:
    return max(1, min(len(os.sched_getaffinity(0)), int(os.environ.get("IPMARG_JOBS", "64"))))


def progress(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


def run_jobs(jobs: Iterable[Job], workers: int | None = None,
             on_done: Callable[[Job, dict, float], None] | None = None, keep_dir: Path | None = None,
             runner=None) -> list[dict]:
    """Run jobs in parallel ngspice processes; results in job order; one progress line per finished job.
    runner: an ipmarg.mc.cluster.Runner (Dask workers, local or remote) to run them on instead of local threads."""
    jobs = list(jobs)
    if runner is not None:
        t0 = time.monotonic()
        count = [0]

        def _done(i, res):
            count[0] += 1
            if on_done:
                on_done(jobs[i], res, time.monotonic() - t0)
            else:
                progress(f"[{count[0]}/{len(jobs)}] {jobs[i].label} done ({time.monotonic() - t0:.1f} s)")

        return runner.map(run_job, jobs, label="ngspice jobs", progress=False, on_result=_done)
    workers = workers or default_workers()
    results: list = [None] * len(jobs)
    t0 = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(workers, max(1, len(jobs)))) as pool:
        futs = {pool.submit(run_job, j, keep_dir): i for i, j in enumerate(jobs)}
        done = 0
        for fut in as_completed(futs):
            i = futs[fut]
            try:
                results[i] = fut.result()
            except BaseException:
                for f in futs:
                    f.cancel()
                raise
            done += 1
            dt = time.monotonic() - t0
            if on_done:
                on_done(jobs[i], results[i], dt)
            else:
                progress(f"[{done}/{len(jobs)}] {jobs[i].label} done ({dt:.1f} s)")
    return results
