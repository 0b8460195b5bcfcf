"""Where the simulation jobs run: a dask.distributed cluster (a LocalCluster on this machine by default, or an
existing scheduler given by --scheduler ADDRESS / IPMARG_SCHEDULER), or, when dask.distributed is not installed,
a plain process pool (said once on stderr).

    with cluster.Runner(workers=3, scheduler=None) as run:
        results = run.map(fn, items, label="mc samples")       # results in item order

Jobs are plain functions of picklable arguments (ipmarg.mc.tasks); each worker process keeps its own
simulator (libngspice) between jobs. Results never depend on which worker ran a job or in which order: every
job carries its own draws (per-sample seeds) and starts its simulator from a fixed state.

A worker that dies mid-run (killed, out of memory) is replaced by its nanny and its jobs run again elsewhere
(Dask retries a job on up to `distributed.scheduler.allowed-failures` = 3 dead workers); past that the run
stops with one line, and, since results are written only at the end (ipmarg.atomic), nothing half-written is
left behind. Long runs show Dask's own progress bar on stderr.
"""
from __future__ import annotations

import concurrent.futures as cf
import contextlib
import logging
import multiprocessing as mp
import os
import sys
import time
from typing import Any, Callable, Iterable

from .. import spice
from ..errors import IpmargError, SimulationError

PROGRESS_MIN_JOBS = 8        # Dask progress bar from this many jobs on (else one line per finished job)
PROGRESS_MIN_SECONDS = 0.0


def dask_available() -> bool:
    if os.environ.get("IPMARG_NO_DASK"):
        return False
    try:
        import dask.distributed  # noqa: F401
        return True
    except ImportError:
        return False


def scheduler_address(arg: str | None) -> str | None:
    return arg or os.environ.get("IPMARG_SCHEDULER") or None


def _worker_env() -> None:
    """Environment every worker inherits: one OpenMP thread, passive waiting (ngspice links libgomp), one BLAS
    thread (numpy in each of several worker processes)."""
    os.environ["OMP_NUM_THREADS"] = "1"
    os.environ["OMP_WAIT_POLICY"] = "passive"
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    os.environ.setdefault("MKL_NUM_THREADS", "1")


class Runner:
    """A pool of simulation workers for the length of a `with` block."""

    def __init__(self, workers: int | None = None, scheduler: str | None = None, quiet: bool = False,
                 warm: Callable | None = None):
        self.workers = max(1, int(workers or spice.default_workers()))
        self.address = scheduler_address(scheduler)
        self.quiet = quiet
        self.warm = warm
        self.kind = ""
        self._client = self._cluster = self._pool = None

    # -- lifetime ------------------------------------------------------------------------------------------------
    def __enter__(self) -> "Runner":
        _worker_env()
        if dask_available():
            self._start_dask()
        else:
            if self.address:
                raise IpmargError(f"--scheduler {self.address}: dask.distributed is not installed")
            self._say("dask.distributed not installed: running on a plain process pool "
                      f"({self.workers} workers)")
            self._pool = cf.ProcessPoolExecutor(max_workers=self.workers, mp_context=mp.get_context("spawn"))
            self.kind = "process pool"
        return self

    def _start_dask(self) -> None:
        import dask
        from dask.distributed import Client, LocalCluster
        # Worker processes are forked (0.7 s for three, against 4.7 s spawned on this machine): the parent holds no
        # simulator (libngspice is loaded in the workers only). IPMARG_DASK_START=spawn|forkserver overrides.
        method = os.environ.get("IPMARG_DASK_START") or ("fork" if sys.platform.startswith("linux") else "spawn")
        dask.config.set({"distributed.worker.multiprocessing-method": method,
                         "distributed.scheduler.allowed-failures": int(os.environ.get("IPMARG_ALLOWED_FAILURES", "3")),
                         "distributed.admin.tick.limit": "1h",
                         "distributed.logging.distributed": "error"})
        logging.getLogger("distributed").setLevel(logging.CRITICAL)   # failures reach the user as one line
        if self.address:
            try:
                self._client = Client(self.address, timeout="20s")
            except (OSError, TimeoutError) as exc:
                raise IpmargError(f"cannot reach the Dask scheduler at {self.address}: {exc}") from None
            n = len(self._client.scheduler_info().get("workers", {}))
            if n == 0:
                raise IpmargError(f"the Dask scheduler at {self.address} has no workers")
            self.workers = n
            self.kind = f"Dask scheduler {self.address} ({n} workers)"
        else:
            self._cluster = LocalCluster(n_workers=self.workers, threads_per_worker=1, processes=True,
                                         dashboard_address=":0", silence_logs=logging.CRITICAL)
            self._client = Client(self._cluster)
            self.kind = f"Dask LocalCluster ({self.workers} workers)"
        if self.warm is not None:   # load the simulator in every worker before the first job needs it
            with contextlib.suppress(Exception):
                self._client.run(self.warm)

    def __exit__(self, *exc) -> None:
        for name in ("distributed", "distributed.scheduler", "distributed.core", "distributed.comm"):
            logging.getLogger(name).setLevel(logging.CRITICAL)   # no tracebacks of cancelled comms at shutdown
        quick = exc[0] is not None          # failing: do not wait for workers that are being restarted
        if self._client is not None:
            with contextlib.suppress(Exception):
                self._client.close(timeout=1 if quick else 5)
        if self._cluster is not None:
            with contextlib.suppress(Exception):
                self._cluster.close(timeout=1 if quick else 5)
        if self._pool is not None:
            self._pool.shutdown(wait=True, cancel_futures=True)

    def _say(self, msg: str) -> None:
        if not self.quiet:
            spice.progress(msg)

    # -- jobs ------------------------------------------------------------------------------------------------------
    def submit(self, fn: Callable, *args, label: str = "job", priority: int = 0, **kw):
        """One job; returns a future (Dask or concurrent.futures). Higher priority runs first (Dask only)."""
        if self._client is not None:
            return self._client.submit(fn, *args, pure=False, key=f"{label}-{_uid()}", priority=priority, **kw)
        return self._pool.submit(fn, *args, **kw)

    def result(self, fut, label: str = "job"):
        return self.gather([fut], label)[0]

    def map(self, fn: Callable, items: Iterable, label: str = "jobs", progress: bool | None = None,
            on_result: Callable[[int, Any], None] | None = None) -> list:
        """fn(item) for every item, spread over the workers; results in item order."""
        items = list(items)
        futs = [self.submit(fn, it, label=label) for it in items]
        return self.gather(futs, label, progress=progress, on_result=on_result)

    def gather(self, futs: list, label: str = "jobs", progress: bool | None = None,
               on_result: Callable[[int, Any], None] | None = None) -> list:
        if not futs:
            return []
        t0 = time.monotonic()
        if self._client is not None:
            return self._gather_dask(futs, label, progress, on_result, t0)
        out = [None] * len(futs)
        index = {f: i for i, f in enumerate(futs)}
        try:
            for done, f in enumerate(cf.as_completed(futs), 1):
                out[index[f]] = f.result()
                if on_result:
                    on_result(index[f], out[index[f]])
                elif not self.quiet and len(futs) > 1:
                    spice.progress(f"[{done}/{len(futs)}] {label} ({time.monotonic() - t0:.1f} s)")
        except cf.process.BrokenProcessPool:
            for f in futs:
                f.cancel()
            raise SimulationError(f"a worker process died while running {label}: no results were written") from None
        except BaseException:
            for f in futs:
                f.cancel()
            raise
        return out

    def _gather_dask(self, futs, label, progress, on_result, t0):
        from dask.distributed import as_completed
        from distributed.scheduler import KilledWorker
        show_bar = (progress if progress is not None else len(futs) >= PROGRESS_MIN_JOBS) and not self.quiet
        out = [None] * len(futs)
        index = {f.key: i for i, f in enumerate(futs)}
        bar = None
        if show_bar:
            bar = _ProgressBar(futs, label)
        try:
            done = 0
            for f in as_completed(futs):
                i = index[f.key]
                try:
                    out[i] = f.result()
                except KilledWorker:
                    raise SimulationError(f"Dask workers died {_allowed_failures() + 1} times running one job of "
                                          f"{label} (killed or out of memory?): no results were written") from None
                done += 1
                if on_result:
                    on_result(i, out[i])
                if bar is not None:
                    bar.update(done)
                elif not self.quiet and len(futs) > 1 and not on_result:
                    spice.progress(f"[{done}/{len(futs)}] {label} ({time.monotonic() - t0:.1f} s)")
        except BaseException:
            for f in futs:
                f.cancel()
            raise
        finally:
            if bar is not None:
                bar.close()
        return out


class _ProgressBar:
    """Dask's own text progress bar (distributed.diagnostics.progressbar.TextProgressBar, what
    `dask.distributed.progress` draws), on stderr (stdout carries the result tables) and labelled, listening to
    the scheduler from a background thread while the results are gathered."""

    def __init__(self, futs, label):
        self.thread = None
        try:
            import threading
            from distributed.diagnostics.progressbar import TextProgressBar

            class _Bar(TextProgressBar):
                def _draw_bar(self, remaining, all, **kwargs):
                    frac = (1 - remaining / all) if all else 1.0
                    sys.stderr.write(f"\r[{'#' * int(self.width * frac):<{self.width}}] | {int(100 * frac)}% "
                                     f"{label}: {all - remaining}/{all} jobs | {self.elapsed:.1f} s")
                    sys.stderr.flush()

                def _draw_stop(self, **kwargs):
                    sys.stderr.write("\n")
                    sys.stderr.flush()

            self.thread = threading.Thread(target=lambda: _Bar(futs, interval="500ms", width=30, start=True),
                                           daemon=True, name="ipmarg-progress")
            self.thread.start()
        except Exception:   # noqa: BLE001 - a progress bar must never stop a run
            self.thread = None

    def update(self, done: int) -> None:
        pass

    def close(self) -> None:
        if self.thread is not None:
            self.thread.join(timeout=2.0)


def _allowed_failures() -> int:
    try:
        import dask
        return int(dask.config.get("distributed.scheduler.allowed-failures"))
    except Exception:   # noqa: BLE001
        return 3


_N = [0]


def _uid() -> str:
    _N[0] += 1
    return f"{os.getpid()}-{_N[0]}-{time.monotonic_ns()}"
