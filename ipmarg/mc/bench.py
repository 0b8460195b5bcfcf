"""Monte Carlo samples of the cell: render benches/mc_cell.cir.j2 in fixed-size chunks (one ngspice process per
chunk, a `.control` loop over its samples), run the chunks in parallel, and turn the appended wrdata tables into
per-sample figures.

Reproducibility: every sample has its own draws, a function of (--seed, sample index) only (tasks.draws for
explicit draws, sample_seeds for the kit's), so a sample's draws do not depend on the chunking or on the number
of workers. This batch bench is the reference ("--method reference") the fast benches (fast.py) are checked
against, on the same explicit draws.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace

import numpy as np

from .. import pdk, spice
from ..characterize import CellView
from ..errors import IpmargError, SimulationError
from ..measure import iread, snm
from .variables import Space

R_ON, R_OFF = "1e-3", "1e15"
WL_START = -0.2
ASSISTS = ("none", "vddc_raise", "negbl", "wl_boost", "vddc_droop")
ANALYSES = ("hold", "read", "iread", "write", "drv")
SENTINEL = 9.0     # WL at flip when the cell never flips (V)
# Coarse/fine sweeps of the write flip and the DRV loss point (V): the coarse sweep brackets the fold, the fine one
# resolves it to FINE_STEP; quantisation of a margin would otherwise defeat the tail estimator's gradients.
FINE_STEP = 0.0005
WRITE_SWEEP = dict(coarse=0.01, fine=FINE_STEP, back=0.025, ahead=0.015)
DRV_SWEEP = dict(top=0.70, bottom=0.01, coarse=0.01, fine=FINE_STEP, ahead=0.025, back=0.015)
CHUNK = 20  # samples per ngspice process; small enough to spread 40 samples over 2 workers

# figure -> (analysis, unit, states); state 0/1 follow Mann's SNM0/SNM1, WM0/WM1 (Eq. 5 sums both)
FIGURES = {
    "hold_snm": ("hold", "mV"),
    "read_snm": ("read", "mV"),
    "wl_write_margin": ("write", "mV"),
    "iread": ("iread", "uA"),
    "drv": ("drv", "mV"),
}
STATE_MEANING = {
    "hold_snm": ("lobe Q=0", "lobe Q=1"),
    "read_snm": ("lobe Q=0", "lobe Q=1"),
    "wl_write_margin": ("write 0 into Q (Q held 1)", "write 1 into Q (QB held 1)"),
    "iread": ("Q=0 read on BL", "Q=1 read on BLB"),
    "drv": ("lobe Q=0 vanishes", "lobe Q=1 vanishes"),
}


@dataclass(frozen=True)
class Conditions:
    corner: str = "tt"
    temp_c: float = 27.0
    vdd: float = 0.9
    hold_vdd: float = pdk.VDD_NOMINAL
    assist: str = "none"
    bias_v: float = 0.0

    def check(self) -> "Conditions":
        pdk.check_corner(self.corner)
        pdk.check_temp(self.temp_c)
        pdk.check_vdd(self.vdd)
        pdk.check_vdd(self.hold_vdd)
        if self.assist not in ASSISTS:
            raise IpmargError(f"unknown assist '{self.assist}': choose from {', '.join(ASSISTS[1:])}")
        if not 0.0 <= self.bias_v <= 0.4:
            raise IpmargError(f"assist bias {self.bias_v:g} V outside 0..0.4 V")
        if self.assist in ("vddc_raise", "wl_boost"):
            pdk.check_vdd(self.vdd + self.bias_v)
        return self

    def bias(self, name: str) -> float:
        return self.bias_v if self.assist == name else 0.0

    @property
    def label(self) -> str:
        a = "" if self.assist == "none" else f"_{self.assist}{self.bias_v:g}"
        return f"{self.corner}_{self.temp_c:g}C_{self.vdd:g}V{a}".replace(".", "p").replace("-", "m")

    def settings(self) -> dict:
        """Bench levels. Read assist acts on read SNM and Iread; write assists on the write margin (Mann §3)."""
        vddc_read = self.vdd + self.bias("vddc_raise")
        wl_max = self.vdd + self.bias("wl_boost")
        return dict(
            hold=dict(vdd=self.hold_vdd, step=self.hold_vdd / 200, bl=self.hold_vdd),
            read=dict(vddc=vddc_read, step=vddc_read / 200),
            write=dict(vddc=self.vdd - self.bias("vddc_droop"), bl_low=-self.bias("negbl"), wl_max=wl_max,
                       wl_end=wl_max + 0.4, **WRITE_SWEEP),
            drv=dict(DRV_SWEEP),
        )


SEED_SPACE = 999983  # ngspice prints '$&s' of integers above 999999 as 1.23457E+09, and setseed then reads 1:
# every ngspice seed must stay below 1e6 (TOOLFLOW "Seeds"; a trap found while building this bench)


def sample_seeds(seed: int, indices) -> list[int]:
    """ngspice seeds for the kit's own draws (mc_source; the self-test and the kit-draw checks): numpy's
    SeedSequence of --seed picks them without replacement from 1..SEED_SPACE, so they are distinct within a run
    and unrelated between --seed values (the former 1 + (seed * 100003 + i) mod 999983 made --seed 21 sample k
    the --seed 11 sample k + 47). ngspice's 20-bit seeds cannot promise that two runs share no seed; the cell
    samples of `ipmarg mc` therefore draw their variables in numpy (tasks.draws), one stream per sample."""
    if seed < 0:
        raise IpmargError(f"--seed must be >= 0, got {seed}")
    indices = [int(i) for i in indices]
    if not indices:
        return []
    n = max(indices) + 1
    if n > SEED_SPACE:
        raise IpmargError(f"at most {SEED_SPACE} kit-seeded samples per run")
    rng = np.random.Generator(np.random.PCG64(np.random.SeedSequence(entropy=int(seed), spawn_key=(0x5EED,))))
    pool, seen = [], set()
    while len(pool) < n:     # the stream's values in order, repeats skipped: the first k are the same for any n
        for v in rng.integers(1, SEED_SPACE + 1, size=1024).tolist():
            if v not in seen:
                seen.add(v)
                pool.append(v)
    return [pool[i] for i in indices]


def _files(analyses) -> dict:
    names = {"params": "params.txt", "params_end": "params_end.txt", "scalars": "scalars.txt"}
    per = {"hold": ("hold_a", "hold_b"), "read": ("read_a", "read_b"), "iread": ("iread_0", "iread_1"),
           "write": (), "drv": ()}
    for a in analyses:
        for f in per[a]:
            names[f] = f"{f}.txt"
    return names


def build_job(cell: CellView, cond: Conditions, space: Space, label: str, analyses, seeds=None,
              z: np.ndarray | None = None, overrides: dict | None = None) -> spice.Job:
    """One chunk: seeds (kit mismatch, mc_source per sample) or z (explicit standard normals, nominal library).
    overrides: {analysis: {setting: value}} on top of cond.settings() (tests: hold butterflies with BL = 0)."""
    source = "kit" if z is None else "explicit"
    files = _files(analyses)
    explicit, targets = {}, []
    if z is not None:
        vals = space.to_instance(z)
        for i, (name, inst, par) in enumerate(space.probes()):
            explicit[f"e_{name}"] = [f"{x:.10g}" for x in vals[:, i]]
            targets.append((f"e_{name}", inst, par))
        n = len(vals)
    else:
        n = len(seeds)
    deck = spice.render(
        "mc_cell.cir.j2", cell_name=cell.name, corner=cond.corner, temp_c=cond.temp_c, vdd=cond.vdd,
        mos_lib=pdk.mos_lib_line(cond.corner, mismatch=(source == "kit")), cell_include="cell.sp",
        source=source, samples=list(seeds) if seeds is not None else list(range(n)), explicit=explicit,
        explicit_targets=targets, param_probes=space.probes(), analyses=tuple(analyses), files=files,
        r_on=R_ON, r_off=R_OFF, wl_start=WL_START, sentinel=SENTINEL, **_settings(cond, overrides),
    )
    return spice.Job(label, deck, list(files.values()), extra_files={"cell.sp": cell.netlist}, timeout_s=3600)


def _settings(cond: Conditions, overrides: dict | None) -> dict:
    st = cond.settings()
    for k, v in (overrides or {}).items():
        st[k] = dict(st[k], **v)
    return st


def _blocks(table: dict, n_expected: int, what: str) -> list[dict]:
    """Split an appended wrdata table into its sweeps (each restarts its scale)."""
    cols = list(table)
    x = table[cols[0]]
    dx = np.diff(x)
    falling = len(x) > 1 and dx[0] < 0
    starts = np.concatenate(([0], np.nonzero(dx > 0 if falling else dx < 0)[0] + 1, [len(x)]))
    out = [{c: table[c][s:e] for c in cols} for s, e in zip(starts[:-1], starts[1:])]
    if len(out) != n_expected:
        raise SimulationError(f"MC bench {what}: {len(out)} sweeps written, {n_expected} expected "
                              "(a sample's analysis did not complete)")
    return out


def _snm_pair(a: dict, b: dict, ya: str, yb: str) -> tuple[float, float]:
    r = snm.butterfly_snm(a["v-sweep"], a[ya], b["v-sweep"], b[yb])
    return r.snm_q0, r.snm_q1


@dataclass
class Samples:
    """Per-sample figures (value arrays in the unit of FIGURES, shape (n, 2) = states 0/1) and draws z (n, dim)."""

    cond: Conditions
    index: np.ndarray
    z: np.ndarray
    figures: dict = field(default_factory=dict)

    def merged(self, other: "Samples") -> "Samples":
        figs = {k: np.concatenate((self.figures[k], other.figures[k])) for k in self.figures}
        return replace(self, index=np.concatenate((self.index, other.index)), z=np.concatenate((self.z, other.z)),
                       figures=figs)


def analyse(res: dict, cond: Conditions, space: Space, analyses, n: int, index, overrides=None) -> Samples:
    st = _settings(cond, overrides)
    p0, p1 = res["params.txt"], res["params_end.txt"]
    names = space.names()
    if len(p0[names[0]]) != n or len(p1[names[0]]) != n:
        raise SimulationError(f"MC bench: {len(p0[names[0]])} of {n} samples completed")
    v0 = np.column_stack([p0[k] for k in names])
    v1 = np.column_stack([p1[k] for k in names])
    # all analyses of a sample must have seen one set of draws (alter/dc do not re-draw; only mc_source does)
    if not np.allclose(v0, v1, rtol=1e-9, atol=1e-15):
        raise SimulationError("MC bench: device draws changed within a sample")
    figs = {}
    B = lambda f, k=1: _blocks(res[f"{f}.txt"], n * k, f)
    if "hold" in analyses:
        a, b = B("hold_a"), B("hold_b")
        figs["hold_snm"] = 1e3 * np.array([_snm_pair(a[i], b[i], "v(qb)", "v(q)") for i in range(n)])
    if "read" in analyses:
        a, b = B("read_a"), B("read_b")
        figs["read_snm"] = 1e3 * np.array([_snm_pair(a[i], b[i], "v(qb)", "v(q)") for i in range(n)])
    if "iread" in analyses:
        a, b = B("iread_0"), B("iread_1")
        i0 = [iread.iread_from_sweep(s)[0] for s in a]
        i1 = [-float(s["i(vblb)"][-1]) if s["v(q)"][-1] > s["v(qb)"][-1] else 0.0 for s in b]
        i0 = [v if s["v(q)"][-1] < s["v(qb)"][-1] else 0.0 for v, s in zip(i0, a)]  # a read upset reads nothing
        figs["iread"] = 1e6 * np.column_stack((i0, i1))
    sc = res["scalars.txt"]
    if "write" in analyses:
        w = st["write"]
        flips = np.column_stack((sc["wflip0"], sc["wflip1"]))
        # no flip up to the end of the sweep: the margin is at most VWL,max - VWL,end (negative), as write_margin.py
        flips = np.where(flips >= SENTINEL / 2, w["wl_end"], flips)
        figs["wl_write_margin"] = 1e3 * (w["wl_max"] - flips)
    if "drv" in analyses:
        loss = np.column_stack((sc["drvloss0"], sc["drvloss1"]))
        # never lost down to the bottom of the sweep: DRV is at most the bottom
        figs["drv"] = 1e3 * np.where(loss <= 0, st["drv"]["bottom"], loss)
    return Samples(cond, np.asarray(index), space.to_normal(v0), figs)


def samples_table(samples: Samples):
    """Per-sample figures and draws as a DataFrame (written beside the results for re-analysis)."""
    import pandas as pd
    cols = {"sample": samples.index}
    for f, v in samples.figures.items():
        for s in range(v.shape[1]):
            cols[f"{f}_{s}_{FIGURES[f][1].lower()}"] = v[:, s]
    return pd.DataFrame(cols)


def chunks(indices, size: int = CHUNK):
    indices = list(indices)
    return [indices[i:i + size] for i in range(0, len(indices), size)]


def run_kit(cell: CellView, cond: Conditions, space: Space, seed: int, indices, analyses=ANALYSES,
            workers: int | None = None, chunk: int = CHUNK, tag: str = "mc") -> Samples:
    """Plain Monte Carlo with the kit's mismatch draws, samples `indices` of seed `seed`."""
    cond.check()
    parts = chunks(indices, chunk)
    jobs = [build_job(cell, cond, space, f"{tag}_{cond.label}_s{p[0]}-{p[-1]}", analyses, seeds=sample_seeds(seed, p))
            for p in parts]
    return _run(jobs, parts, cond, space, analyses, workers)


def run_explicit(cell: CellView, cond: Conditions, space: Space, z: np.ndarray, analyses, workers: int | None = None,
                 chunk: int = CHUNK, tag: str = "is") -> Samples:
    """Samples at given standard-normal draws z (n, dim), applied with alter on the nominal library."""
    cond.check()
    z = np.atleast_2d(z)
    if z.shape[1] != space.dim:
        raise IpmargError(f"draws have {z.shape[1]} variables, the cell has {space.dim}")
    parts = chunks(range(len(z)), chunk)
    jobs = [build_job(cell, cond, space, f"{tag}_{cond.label}_{p[0]}-{p[-1]}", analyses, z=z[p]) for p in parts]
    return _run(jobs, parts, cond, space, analyses, workers)


def _run(jobs, parts, cond, space, analyses, workers) -> Samples:
    done = [0]
    total = sum(len(p) for p in parts)

    def on_done(job, res, dt):
        done[0] += len(parts[jobs.index(job)])
        spice.progress(f"[{done[0]:>5}/{total}] {job.label} ({dt:.1f} s)")

    results = spice.run_jobs(jobs, workers, on_done=on_done)
    out = None
    for res, p in zip(results, parts):
        s = analyse(res, cond, space, analyses, len(p), p)
        out = s if out is None else out.merged(s)
    return out


def describe_conditions(cond: Conditions) -> str:
    a = "no assist" if cond.assist == "none" else f"{cond.assist} {1e3 * cond.bias_v:.0f} mV"
    return f"{cond.corner} {cond.temp_c:g} C, VDD {cond.vdd:g} V (hold at {cond.hold_vdd:g} V), {a}"

