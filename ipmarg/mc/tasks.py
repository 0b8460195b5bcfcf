"""Monte Carlo jobs for the workers (cluster.Runner) and the orchestration that spreads them.

Draws: sample i of --seed s is the standard-normal vector of numpy's PCG64 generator seeded with
SeedSequence(entropy=s, spawn_key=(i,)): an independent stream per (seed, sample), the same on any worker, in any
chunk, in any order (docs/monte_carlo.md, "Seeding"). The draws are applied to the nominal library by `alter`
of the 24 per-instance parameters, scaled by the kit's own mismatch coefficients (variables.py).

Methods:
- "fast" (default): fast.Bench on the worker's shared-library ngspice, after a calibration per condition (the
  nominal cell measured the reference way, 24 + 24 one-step perturbations) that tells the fast benches where to
  look.
- "reference": the batch bench (benches/mc_cell.cir.j2, the fine-grid method the fast one is checked against),
  one ngspice process per chunk, on the same draws.
"""
from __future__ import annotations

import math
import os
import signal
import time
from dataclasses import dataclass

import numpy as np

from .. import spice
from ..characterize import CellView
from ..errors import IpmargError, SimulationError
from . import bench, fast
from .bench import Conditions, Samples
from .variables import Space

METHODS = ("fast", "reference")
SEED_MAX = 2 ** 63 - 1


def draws(seed: int, indices, dim: int) -> np.ndarray:
    """Standard normals (n, dim) of samples `indices` of `seed`: one SeedSequence child per sample."""
    if not 0 <= int(seed) <= SEED_MAX:
        raise IpmargError(f"--seed must be between 0 and 2^63-1, got {seed}")
    out = np.empty((len(list(indices)), dim))
    for k, i in enumerate(indices):
        ss = np.random.SeedSequence(entropy=int(seed), spawn_key=(int(i),))
        out[k] = np.random.Generator(np.random.PCG64(ss)).standard_normal(dim)
    return out


@dataclass(frozen=True)
class Setup:
    """What a job needs to build its bench: picklable, small."""

    cell: CellView
    cond: Conditions
    space: Space
    analyses: tuple

    def bench(self) -> fast.Bench:
        b = fast.Bench(self.cell, self.cond, self.space, self.cond.settings())
        return b


# -- jobs (run on the workers) ---------------------------------------------------------------------------------

def warm() -> None:
    """Load the worker's simulator (libngspice and the kit's OSDI models) before the first job."""
    from . import ngshared
    ngshared.session()


def job_nominal(setup: Setup) -> fast.Prediction:
    return setup.bench().nominal_prediction(setup.analyses)


def job_perturbed(args) -> list[dict]:
    setup, nom, indices = args
    return setup.bench().perturbed(nom, setup.analyses, indices)


def job_drv_differences(args):
    setup, z0, indices = args
    return setup.bench().drv_differences(z0, indices)


def _planted_kill() -> None:
    """Test hook (a planted fault): IPMARG_FAULT_KILL_WORKER=always kills the worker process running a sample
    job; =once:<file> kills only the first one (the file marks that it happened). The run must then retry the job
    on another worker or stop with one line, never leave a half-written result."""
    spec = os.environ.get("IPMARG_FAULT_KILL_WORKER")
    if not spec:
        return
    mode, _, marker = spec.partition(":")
    if mode == "once":
        try:
            os.close(os.open(marker, os.O_CREAT | os.O_EXCL | os.O_WRONLY))
        except FileExistsError:
            return
    elif mode != "always":
        return
    os.kill(os.getpid(), signal.SIGKILL)


def job_samples(args) -> dict:
    """Fast samples: args (setup, pred, indices, z). Checks once per job that ngspice holds the draws asked for."""
    _planted_kill()
    setup, pred, indices, z = args[:4]
    if z is None:                       # drawn here, from (seed, sample index): the same on any worker
        z = draws(args[4], indices, setup.space.dim)
    b = setup.bench()
    t0 = time.perf_counter()
    figs = {f: [] for f, (a, _) in bench.FIGURES.items() if a in setup.analyses}
    for k, zi in enumerate(z):
        out = b.sample(zi, setup.analyses, pred)
        if k == 0:
            check_applied(b, zi)
        for f in figs:
            figs[f].append(out[f])
    return dict(index=list(indices), z=np.asarray(z), figures={f: np.array(v) for f, v in figs.items()},
                stats=b.stats, seconds=time.perf_counter() - t0)


def check_applied(b: fast.Bench, z: np.ndarray) -> None:
    """The instance parameters ngspice simulates must be the draws (an alter on a wrong instance path, or a
    parameter the model ignores, would leave the cell without mismatch)."""
    want = b.space.to_instance(np.atleast_2d(z))[0]
    got = b.read_params()
    if not np.allclose(got, want, rtol=1e-8, atol=1e-15):
        i = int(np.argmax(np.abs(got - want) / np.maximum(np.abs(want), 1e-30)))
        name = b.space.names()[i]
        raise SimulationError(f"MC bench: {name} is {got[i]:.6g} in ngspice, the draw is {want[i]:.6g}")


def job_reference(args) -> dict:
    """Reference (batch deck) samples at given draws: one ngspice process."""
    setup, indices, z = args[:3]
    if z is None:
        z = draws(args[3], indices, setup.space.dim)
    t0 = time.perf_counter()
    job = bench.build_job(setup.cell, setup.cond, setup.space, f"ref_{setup.cond.label}_{indices[0]}-{indices[-1]}",
                          list(setup.analyses), z=np.asarray(z))
    res = spice.run_job(job)
    s = bench.analyse(res, setup.cond, setup.space, list(setup.analyses), len(indices), list(indices))
    return dict(index=list(indices), z=np.asarray(z), figures=s.figures, stats=None,
                seconds=time.perf_counter() - t0)


# -- orchestration (in the calling process) ------------------------------------------------------------------------

def chunk_size(n: int, workers: int, lo: int = 5, hi: int = 40) -> int:
    """Samples per job: about four jobs per worker (load balance), 5..40. Any chunking gives the same numbers."""
    return int(min(hi, max(lo, math.ceil(n / max(1, 4 * workers)))))


def _split(seq, parts: int) -> list[list]:
    seq = list(seq)
    parts = max(1, min(parts, len(seq)))
    k, r = divmod(len(seq), parts)
    out, i = [], 0
    for p in range(parts):
        n = k + (1 if p < r else 0)
        out.append(seq[i:i + n])
        i += n
    return [p for p in out if p]


def calibrate(runner, setups: list[Setup]) -> list[fast.Prediction]:
    """One prediction per setup; the 1 + 24 (+ 24 for DRV) evaluations of every setup spread over the workers."""
    if not setups:
        return []
    t0 = time.monotonic()
    noms = runner.map(job_nominal, setups, label="calibration (nominal)", progress=False,
                      on_result=lambda i, r: None)
    dim = setups[0].space.dim
    parts = max(1, min(4, runner.workers))
    items, owner = [], []
    for k, (s, nom) in enumerate(zip(setups, noms)):
        for p in _split(range(dim), parts):
            items.append((s, nom, p))
            owner.append(k)
    got = runner.map(job_perturbed, items, label="calibration (perturbations)", progress=False,
                     on_result=lambda i, r: None)
    rows = [[] for _ in setups]
    for k, r in zip(owner, got):
        rows[k] += r
    items, owner = [], []
    for k, (s, nom) in enumerate(zip(setups, noms)):
        z0 = _BenchMath(s.space).drv_point(nom, rows[k]) if "drv" in s.analyses else None
        if z0 is not None:
            for p in _split(range(dim), parts):
                items.append((s, z0, p))
                owner.append(k)
    drv = [None for _ in setups]
    if items:
        got = runner.map(job_drv_differences, items, label="calibration (DRV)", progress=False,
                         on_result=lambda i, r: None)
        for k, r in zip(owner, got):
            if r is None:
                continue
            drv[k] = r if drv[k] is None else (drv[k][0], drv[k][1], drv[k][2] + r[2])
    preds = [_BenchMath(s.space).combine(noms[k], rows[k], drv[k]) for k, s in enumerate(setups)]
    spice.progress(f"calibration: {len(setups)} condition(s) in {time.monotonic() - t0:.1f} s")
    return preds


class _BenchMath(fast.Bench):
    """The calibration arithmetic of fast.Bench without a simulator (for the calling process)."""

    def __init__(self, space: Space):
        self.space = space



def run(runner, cell: CellView, conds: list[Conditions], space: Space, analyses, seed: int | None = None,
        indices=None, z: np.ndarray | None = None, method: str = "fast", tag: str = "mc",
        preds: list | None = None, before_samples=None) -> tuple[list[Samples], dict]:
    """Samples of every condition: the kit's variables drawn per (seed, index), or given draws z (every condition
    sees the same draws). Returns (samples per condition, info: predictions, simulator statistics, seconds)."""
    if method not in METHODS:
        raise IpmargError(f"unknown --method '{method}': choose from {', '.join(METHODS)}")
    for c in conds:
        c.check()
    analyses = tuple(a for a in bench.ANALYSES if a in analyses)
    if z is None:
        indices = list(indices)
        draws(seed, indices[:1], space.dim)          # (checks the seed)
    else:
        z = np.atleast_2d(np.asarray(z, float))
        if z.shape[1] != space.dim:
            raise IpmargError(f"draws have {z.shape[1]} variables, the cell has {space.dim}")
        indices = list(range(len(z))) if indices is None else list(indices)
    setups = [Setup(cell, c, space, analyses) for c in conds]
    t0 = time.monotonic()
    if method == "fast" and preds is None:
        preds = calibrate(runner, setups)
    t_cal = time.monotonic() - t0
    if before_samples is not None:     # e.g. the self-test: queued behind the calibration's chain of jobs
        before_samples()
    size = chunk_size(len(indices), runner.workers)
    pos = list(range(len(indices)))
    parts = [pos[i:i + size] for i in range(0, len(pos), size)]
    items, owner = [], []
    for k, s in enumerate(setups):
        for p in parts:
            idx = [indices[j] for j in p]
            zp = None if z is None else z[p]
            if method == "fast":
                items.append((s, preds[k], idx, zp, seed))
            else:
                items.append((s, idx, zp, seed))
            owner.append(k)
    fn = job_samples if method == "fast" else job_reference
    total = len(items)
    done = [0]
    t1 = time.monotonic()

    def on_result(i, r):
        done[0] += 1
        if total < 8:
            spice.progress(f"[{done[0]}/{total}] {tag} {conds[owner[i]].label} samples {r['index'][0]}-"
                           f"{r['index'][-1]} ({time.monotonic() - t1:.1f} s)")

    got = runner.map(fn, items, label=f"{tag} samples", on_result=on_result)
    out, stats = [], fast.Stats()
    for k, c in enumerate(conds):
        mine = [r for r, o in zip(got, owner) if o == k]
        figs = {f: np.concatenate([r["figures"][f] for r in mine]) for f in mine[0]["figures"]}
        out.append(Samples(c, np.concatenate([r["index"] for r in mine]), np.concatenate([r["z"] for r in mine]),
                           figs))
        for r in mine:
            if r["stats"] is not None:
                stats.merge(r["stats"])
    info = dict(preds=preds, stats=stats, seconds_calibration=t_cal, seconds_samples=time.monotonic() - t1,
                jobs=total, chunk=size)
    return out, info
