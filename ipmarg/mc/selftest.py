"""Mismatch self-test: does the kit's `_mismatch` library really vary each instance, by the amount it promises?

A matched pair of each cell device (PD, PG, PU at the cell's W/L) is diode-connected at equal constant current;
over many kit draws, sigma(delta-Vgs) of a pair must match the Pelgrom expectation A_vt * sqrt(2) / sqrt(W L)
(A_vt read from the kit's sg13g2_moslv_mismatch.lib). The drawn delvto of each instance is read back as well.
A Monte Carlo whose mismatch is silently off (plain corner library, mm_ok=0, one seed for every sample) fails here:
`ipmarg mc` runs this first and refuses to report otherwise.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

from .. import pdk, spice
from ..cells import bit6t
from ..errors import IpmargError
from .bench import sample_seeds
from .variables import kit_coefficients

I_PER_SQUARE = 100e-9       # constant-current threshold definition: 100 nA x W/L
SELFTEST_SAMPLES = 300      # sigma of a 300-sample sigma estimate: 4 %
SEED_OFFSET = 7919          # the self-test draws from its own seed stream, not the cell samples'
# Pass band of measured/expected sigma: the chi-square 99.9 % interval of the estimate, widened by the few per cent
# that factuo, W and L mismatch add to delta-Vgs at this current. A missing sqrt(2) (one device of the pair not
# varying) is a ratio of 0.71 and fails; mismatch off is a ratio of 0.
MODEL_TOLERANCE = 0.08


@dataclass(frozen=True)
class Pair:
    role: str
    kind: str
    w_um: float
    l_um: float

    @property
    def tag(self) -> str:
        return self.role.lower()

    @property
    def current(self) -> float:
        return I_PER_SQUARE * self.w_um / self.l_um

    @property
    def avt_mv_um(self) -> float:
        return 1e3 * kit_coefficients()[self.kind]["delvto"]

    @property
    def expected_sigma_dvt_mv(self) -> float:
        """Pelgrom: sigma(delta-Vt) of a pair = A_vt * sqrt(2) / sqrt(W L)."""
        return self.avt_mv_um * math.sqrt(2.0) / math.sqrt(self.w_um * self.l_um)


@dataclass(frozen=True)
class PairResult:
    pair: Pair
    n: int
    sigma_dvgs_mv: float        # measured sigma(delta-Vgs) of the pair
    sigma_dvt_drawn_mv: float   # sigma of the drawn delvto difference (read back from the instances)
    band: tuple                 # pass band of the ratio measured / expected

    @property
    def ratio(self) -> float:
        return self.sigma_dvgs_mv / self.pair.expected_sigma_dvt_mv

    @property
    def ok(self) -> bool:
        return self.band[0] <= self.ratio <= self.band[1]

    def line(self) -> str:
        p = self.pair
        return (f"{p.role} {p.kind} {p.w_um:g}/{p.l_um:g} um: sigma(dVt) measured {self.sigma_dvgs_mv:5.2f} mV, "
                f"drawn {self.sigma_dvt_drawn_mv:5.2f} mV, Pelgrom {p.avt_mv_um:g} mV.um x sqrt2/sqrt(WL) = "
                f"{p.expected_sigma_dvt_mv:5.2f} mV (ratio {self.ratio:.3f}, band {self.band[0]:.2f}..{self.band[1]:.2f}) "
                f"{'ok' if self.ok else 'FAIL'}")


def pairs_of(params: bit6t.Bit6tParams) -> list[Pair]:
    return [Pair("PD", "nmos", params.pull_down.w_um, params.pull_down.l_um),
            Pair("PG", "nmos", params.pass_gate.w_um, params.pass_gate.l_um),
            Pair("PU", "pmos", params.pull_up.w_um, params.pull_up.l_um)]


def ratio_band(n: int, conf: float = 0.999) -> tuple[float, float]:
    """Interval of s/sigma for n samples (chi-square, n-1 dof) at confidence conf, widened by MODEL_TOLERANCE."""
    lo = math.sqrt(stats.chi2.ppf((1 - conf) / 2, n - 1) / (n - 1))
    hi = math.sqrt(stats.chi2.ppf(1 - (1 - conf) / 2, n - 1) / (n - 1))
    return lo * (1 - MODEL_TOLERANCE), hi * (1 + MODEL_TOLERANCE)


def build_job(params: bit6t.Bit6tParams, corner: str, temp_c: float, seed: int, n: int,
              mos_lib: str | None = None, indices=None) -> spice.Job:
    """mos_lib overrides the library line (tests use it to plant 'mismatch off'); indices: a part of the n
    draws (every draw has its own kit seed, so parts run in parallel and pool into the same n draws)."""
    seeds = sample_seeds(seed + SEED_OFFSET, range(n))
    if indices is not None:
        seeds = [seeds[i] for i in indices]
    deck = spice.render(
        "mc_pairs.cir.j2", corner=corner, temp_c=temp_c, vdd=pdk.VDD_NOMINAL, i_per_square=I_PER_SQUARE,
        mos_lib=mos_lib or pdk.mos_lib_line(corner, mismatch=True), pairs=pairs_of(params),
        seeds=seeds, outfile="pairs.txt")
    return spice.Job(f"mc_selftest_{corner}_{temp_c:g}C", deck, ["pairs.txt"])


def analyse(table: dict, params: bit6t.Bit6tParams) -> list[PairResult]:
    out = []
    for p in pairs_of(params):
        t = p.tag
        dvgs = 1e3 * (table[f"vgs_{t}a"] - table[f"vgs_{t}b"])
        dvt = 1e3 * (table[f"dvt_{t}a"] - table[f"dvt_{t}b"])
        n = len(dvgs)
        out.append(PairResult(p, n, float(np.std(dvgs, ddof=1)), float(np.std(dvt, ddof=1)), ratio_band(n)))
    return out


def run(params: bit6t.Bit6tParams, corner: str, temp_c: float, seed: int, n: int = SELFTEST_SAMPLES,
        mos_lib: str | None = None) -> list[PairResult]:
    job = build_job(params, corner, temp_c, seed, n, mos_lib)
    return analyse(spice.run_job(job)["pairs.txt"], params)


def run_part(params, corner, temp_c, seed, n, indices, mos_lib=None) -> dict:
    """The pair table of a part of the n draws (a job for cluster.Runner)."""
    return spice.run_job(build_job(params, corner, temp_c, seed, n, mos_lib, indices))["pairs.txt"]


def submit(runner, params, corner, temp_c, seed, n: int = SELFTEST_SAMPLES, parts: int | None = None) -> list:
    """The self-test as `parts` jobs on the runner, at low priority (the samples first: the self-test only has
    to be done before anything is reported); `collect` pools and analyses them."""
    parts = max(1, min(parts or runner.workers, 6))
    size = -(-n // parts)
    return [runner.submit(run_part, params, corner, temp_c, seed, n, list(range(i, min(n, i + size))),
                          label="self-test", priority=-10) for i in range(0, n, size)]


def collect(runner, futs, params) -> list[PairResult]:
    tables = runner.gather(futs, "self-test", progress=False, on_result=lambda i, r: None)
    pooled = {k: np.concatenate([t[k] for t in tables]) for k in tables[0]}
    return analyse(pooled, params)


def require(results: list[PairResult]) -> None:
    """Raise (one line) unless every pair matches its Pelgrom expectation."""
    bad = [r for r in results if not r.ok]
    if bad:
        r = bad[0]
        raise IpmargError(f"mismatch self-test failed, refusing to report: {r.pair.role} sigma(dVt) "
                          f"{r.sigma_dvgs_mv:.2f} mV against Pelgrom {r.pair.expected_sigma_dvt_mv:.2f} mV "
                          f"(ratio {r.ratio:.2f} outside {r.band[0]:.2f}..{r.band[1]:.2f}): is mismatch off?")


def check_draws(z: np.ndarray) -> None:
    """Guard on the cell samples themselves: every variable must vary, pooled with unit variance."""
    if len(z) < 2:
        return
    sd = np.std(z, axis=0, ddof=1)
    if np.any(sd < 1e-6):
        raise IpmargError("mismatch is off for part of the cell: a device parameter is identical in every sample")
    pooled = float(np.sqrt(np.mean(sd ** 2)))
    n = z.size
    lo, hi = ratio_band(n)
    if not lo <= pooled <= hi:
        raise IpmargError(f"cell mismatch draws have pooled sigma {pooled:.3f} of the kit's (band {lo:.2f}..{hi:.2f})")
