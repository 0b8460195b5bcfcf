"""The tail estimator and the yield arithmetic without a simulator: analytic limit-state functions with known Pf.

The real-circuit comparison against 1e4 brute-force samples runs by `make mc-validate` (too slow for CI);
docs/monte_carlo.md records its numbers."""
import math

import numpy as np
import pytest
from scipy import integrate, stats as sst

from ipmarg.mc import stats, tail

DIM = 24  # 6 devices x 4 kit mismatch variables


def _covers(r, exact):
    """exact inside the 95 % interval (a zero-width interval of an exact estimate to rounding)."""
    return r.ci_low * (1 - 1e-9) <= exact <= r.ci_high * (1 + 1e-9)


def _direction(seed=1):
    a = np.random.default_rng(seed).standard_normal(DIM)
    return a / np.linalg.norm(a)


def test_eq4_to_6_and_the_papers_6p12_sigma():
    assert stats.pf_of_eta(3.0) == pytest.approx(sst.norm.sf(3.0), rel=1e-12)
    lam, y = stats.yield_of(1e-9, 2e-9, 1e6)
    assert lam == pytest.approx(3e-3) and y == pytest.approx(math.exp(-3e-3))
    table = dict(stats.paper_eta_table())
    # Eq. 5 as written (both states, one-sided) with binary megabits reproduces Mann's 6.12; decimal gives 6.11
    assert round(table["N = 10 x 2^20: both states, one-sided Pf (Eq. 5 as written)"], 2) == 6.12
    assert round(table["N = 10 x 10^6: both states, one-sided Pf (Eq. 5 as written)"], 2) == 6.11
    assert round(table["N = 10 x 2^20: one state, one-sided Pf"], 2) == 6.00
    # the eta a 99 % yield needs, fed back through Eq. 4-6, gives 99 %
    eta = stats.eta_for_yield(0.99, 2 ** 20)
    assert stats.yield_of(stats.pf_of_eta(eta), stats.pf_of_eta(eta), 2 ** 20)[1] == pytest.approx(0.99, abs=1e-9)


def test_gaussian_fit_eta_and_direction():
    v = np.random.default_rng(0).normal(100.0, 10.0, 4000)
    low = stats.fit(v, 40.0, fails_low=True)
    assert low.eta == pytest.approx(6.0, rel=0.05) and low.normality_p > 1e-3
    high = stats.fit(v, 130.0, fails_low=False)
    assert high.eta == pytest.approx(3.0, rel=0.05)
    assert high.empirical_fails == int(np.sum(v > 130.0))


def test_linear_limit_at_6_sigma_both_states():
    """g = beta -/+ a.z: Pf per state is Phi(-6) = 9.87e-10; 1e11 plain samples would be needed. The interval
    must cover it ~95 % of the time, without bias. (A flat limit never separates from its FORM plane, so the
    control variate, which would be exact here, is not trusted: its interval would have zero width.)"""
    a, beta = _direction(), 6.0
    f = lambda z: np.column_stack((beta - z @ a, beta + z @ a))
    exact = sst.norm.sf(beta)
    res = tail.estimate(f, DIM, 0.0, states=2, seed=3)
    for r in res:
        assert r.ci_high > r.ci_low and r.beta_form == pytest.approx(beta, abs=1e-6)
    assert res[0].sims_total < 5000
    hits, ratio = 0, []
    for seed in range(20):
        for r in tail.estimate(f, DIM, 0.0, states=2, seed=seed, n_max=1000, rel_target=0.0):
            hits += _covers(r, exact)
            ratio.append(r.pf / exact)
    assert hits >= 34, hits                          # of 40 intervals; binomial(40, 0.95) >= 34 w.p. > 0.98
    assert np.mean(ratio) == pytest.approx(1.0, abs=0.05)


def test_curved_limit_coverage_of_the_confidence_interval():
    """g = b - z1 + c (z2^2 - 1) in 24 dimensions: exact Pf by quadrature. Over 40 independent runs the 95 %
    interval must cover the exact value about 95 % of the time and the estimates must average to it."""
    b, c = 4.0, 0.15
    f = lambda z: (b - z[:, 0] + c * (z[:, 1] ** 2 - 1))[:, None]
    exact = integrate.quad(lambda t: sst.norm.pdf(t) * sst.norm.sf(b + c * (t * t - 1)), -12, 12)[0]
    hits, ests = 0, []
    for seed in range(40):
        r = tail.estimate(f, DIM, 0.0, states=1, seed=seed, n_max=400, rel_target=0.0)[0]
        hits += _covers(r, exact)
        ests.append(r.pf)
    assert hits >= 33, hits                          # binomial(40, 0.95): >= 33 with probability > 0.99
    assert np.mean(ests) == pytest.approx(exact, rel=0.05)
    # FORM alone is off here (curvature): the sampling is doing work
    assert abs(sst.norm.sf(r.beta_form) / exact - 1) > 0.05


def test_mirror_design_point_and_a_margin_that_fails_high():
    """State 1 is the mirror image of state 0 (L <-> R swap); an upper limit (DRV-like) is handled."""
    a = _direction(2)
    perm = np.roll(np.arange(DIM), DIM // 2)
    f = lambda z: np.column_stack((50 + 10 * (z @ a), 50 + 10 * (z[:, perm] @ a)))
    res = tail.estimate(f, DIM, 95.0, fails_low=False, mirror=perm, states=2, seed=5)
    exact = sst.norm.sf(4.5)
    for r in res:
        assert _covers(r, exact)
    assert res[1].beta_form == pytest.approx(4.5, abs=1e-6)


def test_a_wrong_weight_is_caught():
    """Planted fault: importance samples without their likelihood-ratio weights must miss the known Pf."""
    a, beta = _direction(), 5.0
    g = tail.LimitState(lambda z: (beta - z @ a)[:, None], 0.0)
    dp = tail.design_point(g, DIM)
    z = dp.z + np.random.default_rng(0).standard_normal((2000, DIM))
    unweighted = float(np.mean(g(z)[:, 0] < 0))
    assert not 0.5 < unweighted / sst.norm.sf(beta) < 2.0


def test_a_far_design_point_is_not_simulated():
    """Hold SNM sits ~40 sigma from 0 mV: the search stops at the linearised beta (FORM only) instead of asking the
    simulator for 40-sigma devices (a negative mobility that crashes the model)."""
    a = _direction(3)
    seen = []

    def f(z):
        seen.append(np.linalg.norm(z, axis=1).max())
        return np.column_stack((40 - z @ a, 40 + z @ a))

    res = tail.estimate(f, DIM, 0.0, states=2, seed=1)
    assert all(r.form_only for r in res) and res[0].beta_form == pytest.approx(40, rel=1e-6)
    assert max(seen) <= 1.0 + 1e-9 and res[0].sims_total == 2 * (DIM + 1)  # one search per state
