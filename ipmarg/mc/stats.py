"""Gaussian fit of a margin distribution and the soft-fail yield of Mann 2010 §5.4.

  Pf    = 1/2 erfc(eta / sqrt2)          Eq. 4, shared/refs/mann2010_assist_margin_6t_sram.txt:239
  lambda = N (Pf0 + Pf1)                 Eq. 5, ibid. :245 (both states of the latch)
  Yield = exp(-lambda)                   Eq. 6, ibid. :249 (Poisson, no redundancy)

Convention used throughout ipmarg: Pf is ONE-sided (only the low tail of a margin fails; for DRV the high tail),
the two states enter through Eq. 5, and N is the number of bits with 1 Mb = 2**20 bits.
eta is the distance from the mean to the failure limit in sigmas: eta = (mu - limit)/sigma for a margin that fails
low, (limit - mu)/sigma for one that fails high (DRV).

The paper's 6.12 sigma for "a 10 Mb SRAM with a SNM-limited yield of 99 %" (ibid. :251): with this convention,
lambda = -ln 0.99 = 0.01005 and Pf0 = Pf1, so Pf = lambda / (2 N) and eta = Phi^-1(1 - Pf):
  N = 10 * 2**20: eta = 6.116 -> 6.12 (the paper's figure)
  N = 10 * 10**6: eta = 6.109 -> 6.11
  one state only (Pf = lambda/N, N = 10 * 2**20): eta = 6.005
so 6.12 follows from Eq. 4-6 read one-sided only with binary megabits and both states counted (or, identically,
a two-sided Pf for one state); `paper_eta_table()` prints every reading.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import special, stats

MB = 2 ** 20


def pf_of_eta(eta: float) -> float:
    """Eq. 4 (one-sided)."""
    return float(0.5 * special.erfc(eta / math.sqrt(2.0)))


def eta_of_pf(pf: float) -> float:
    return float(stats.norm.isf(pf))


def yield_of(pf0: float, pf1: float, bits: float) -> tuple[float, float]:
    """(lambda, Yield) by Eq. 5 and 6."""
    lam = bits * (pf0 + pf1)
    return float(lam), float(math.exp(-lam))


def eta_for_yield(target_yield: float, bits: float, states: int = 2, sides: int = 1) -> float:
    """eta each state needs so that exp(-lambda) = target_yield, Pf equal in every counted state/side."""
    if not 0 < target_yield < 1:
        raise ValueError("target yield must be in (0, 1)")
    lam = -math.log(target_yield)
    return eta_of_pf(lam / (bits * states * sides))


def paper_eta_table(target_yield: float = 0.99) -> list[tuple[str, float]]:
    """The eta a 10 Mb array needs for 99 % under each reading of Mann Eq. 4-6 (see the module docstring)."""
    rows = []
    for nname, n in (("10 x 2^20", 10 * MB), ("10 x 10^6", 10e6)):
        for states, sides, what in ((2, 1, "both states, one-sided Pf (Eq. 5 as written)"),
                                    (1, 1, "one state, one-sided Pf"),
                                    (2, 2, "both states, two-sided Pf")):
            rows.append((f"N = {nname}: {what}", eta_for_yield(target_yield, n, states, sides)))
    return rows


@dataclass(frozen=True)
class Fit:
    """Gaussian fit of one figure in one state."""

    n: int
    mean: float
    sigma: float
    limit: float
    fails_low: bool                 # True: fails when below the limit (margins); False: above (DRV)
    normality_stat: float           # Shapiro-Wilk W (1 = normal)
    normality_p: float
    empirical_fails: int

    @property
    def eta(self) -> float:
        if self.sigma <= 0:
            return math.inf
        d = (self.mean - self.limit) if self.fails_low else (self.limit - self.mean)
        return d / self.sigma

    @property
    def pf(self) -> float:
        return pf_of_eta(self.eta)


def fit(values, limit: float, fails_low: bool = True) -> Fit:
    v = np.asarray(values, float)
    finite = v[np.isfinite(v)]
    bad_inf = int(np.sum(~np.isfinite(v)))
    if finite.size < 3:
        raise ValueError("fewer than 3 finite samples")
    if np.ptp(finite) == 0:
        w, p = 1.0, 1.0
    else:
        w, p = stats.shapiro(finite[:5000])  # Shapiro-Wilk's p-value is defined up to 5000 samples
    fails = int(np.sum(finite < limit) if fails_low else np.sum(finite > limit)) + bad_inf
    return Fit(int(v.size), float(finite.mean()), float(finite.std(ddof=1)), float(limit), fails_low,
               float(w), float(p), fails)


def qq(values) -> tuple[np.ndarray, np.ndarray]:
    """(theoretical normal quantiles, ordered values) for a normal-quantile plot (Blom plotting positions)."""
    v = np.sort(np.asarray(values, float)[np.isfinite(values)])
    n = v.size
    q = stats.norm.ppf((np.arange(1, n + 1) - 0.375) / (n + 0.25))
    return q, v


def mean_plus_k_sigma(values, k: float = 3.0) -> float:
    v = np.asarray(values, float)
    if not np.all(np.isfinite(v)):
        return math.inf
    return float(v.mean() + k * v.std(ddof=1))
