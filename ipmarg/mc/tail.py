"""Tail estimator: mean-shift importance sampling over the per-device standard-normal mismatch variables.

Plain Monte Carlo needs about 100/Pf samples for a 10 % relative error: 1e11 at 6 sigma. Instead:
1. Design point (FORM): the most probable failing draw z*, found by Hasofer-Lind / Rackwitz-Fiessler iterations
   with forward-difference gradients (dim + 1 simulations per iteration, one batch), then a secant line search
   that puts z* on the limit g(z) = 0.
2. Importance sampling: draws from the proposal q(z) = mean over shifts s of phi(z - s) (one shift per failing
   state: state 0 and its mirror image, state 1), each weighted by w = phi(z) / q(z). The plain estimate
   Pf = mean(1[g(z) < 0] w) is unbiased for any proposal. With the FORM hyperplane as a control variate (its Pf
   is Phi(-beta) exactly), Pf = Phi(-beta) + mean(w (1[g < 0] - 1[u.z > beta])), still unbiased, and far less
   noisy when the limit surface is nearly flat near z*. The 95 % confidence interval is the normal interval of
   the sample mean. Sampling stops when its half width is below the target relative error and the effective
   sample size of every state's failing weights, (sum w)^2 / sum w^2, is at least ESS_MIN = 200; or at the limit
   (then the result carries a warning).
3. The design-point search is restarted from further directions (multi_start); a second failure region it finds
   is reported and joins the mixture.

`evaluate(z) -> array (n, states)` is any function of standard normals: the circuit (ipmarg.mc.tasks.run) or, for
tests, an analytic limit-state function with a known answer.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np
from scipy import special

from ..errors import IpmargError

Z95 = 1.959963984540054
ESS_MIN = 200      # effective sample size below which an estimate is flagged (issue 13)
STARTS = 4         # design-point searches: from the origin and from STARTS - 1 other directions
REGION_ANGLE = 30.0   # design points further apart than this (degrees) are different failure regions
REGION_BETA = 1.5     # ... that count when their beta is within this of the smallest (Phi ratio < ~e^-(b dbeta))
BETA_SKIP = 10.0  # Phi(-10) = 7.6e-24 per state: lambda < 1e-15 for any array below 1e8 bits; beyond it the
# sampled estimate rests on a few enormous weights (seen at 17.6 sigma: a 95 % interval of 0..1.7e-61 around FORM 8.6e-70)


@dataclass
class DesignPoint:
    z: np.ndarray
    beta: float
    g0: float                     # g at the origin (nominal cell)
    sims: int
    history: list = field(default_factory=list)


@dataclass
class TailResult:
    pf: float
    ci_low: float
    ci_high: float
    n_is: int
    sims_total: int               # design-point search + importance samples
    fails: int
    ess: float                    # effective sample size of the failing weights
    beta_form: float
    pf_form: float                # Phi(-beta) of the design point (first-order estimate)
    pf_plain_is: float = math.nan  # the same samples without the control variate
    form_only: bool = False        # design point beyond BETA_SKIP: Phi(-beta) reported, not sampled
    regions: list = field(default_factory=list)   # (beta, angle to the first design point in degrees) of every
    # further failure region the multi-start search found (they join the importance-sampling mixture)

    @property
    def ess_warning(self) -> str:
        """A warning when the effective sample size of the failing weights is below ESS_MIN (the interval then
        rests on a few large weights and may be too narrow)."""
        if self.form_only or self.ess >= ESS_MIN:
            return ""
        return (f"effective sample size {self.ess:.0f} < {ESS_MIN}: the interval rests on few weights; "
                f"raise --is-max or check the design point")

    @property
    def rel_halfwidth(self) -> float:
        return (self.ci_high - self.pf) / self.pf if self.pf > 0 else math.inf

    @property
    def eta_equivalent(self) -> float:
        """The eta (Eq. 4) that gives this Pf."""
        from scipy import stats
        return float(stats.norm.isf(self.pf)) if self.pf > 0 else math.inf

    def plain_mc_sims(self, rel_err: float | None = None) -> float:
        """Plain MC samples for the same relative error: (1 - Pf) / (Pf e^2), i.e. 100/Pf at 10 %."""
        e = rel_err if rel_err is not None else self.rel_halfwidth / Z95
        return (1 - self.pf) / (self.pf * e * e) if self.pf > 0 and e > 0 else math.inf


def _phi_tail(beta: float) -> float:
    return float(0.5 * special.erfc(beta / math.sqrt(2.0)))


class LimitState:
    """g(z) = margin - limit (fails low) or limit - margin (fails high), per state; counts simulations."""

    def __init__(self, evaluate: Callable[[np.ndarray], np.ndarray], limit: float, fails_low: bool = True):
        self.evaluate, self.limit, self.fails_low = evaluate, float(limit), fails_low
        self.sims = 0

    def __call__(self, z: np.ndarray) -> np.ndarray:
        z = np.atleast_2d(z)
        m = np.asarray(self.evaluate(z), float).reshape(len(z), -1)
        self.sims += len(z)
        g = m - self.limit if self.fails_low else self.limit - m
        return np.where(np.isnan(g), -np.inf, g)  # a sample without a figure (state lost) counts as failing


def design_point(g: LimitState, dim: int, state: int = 0, h: float = 1.0, iters: int = 4, tol: float = 0.05,
                 z0: np.ndarray | None = None) -> DesignPoint:
    """HL-RF iterations with forward differences of step h (in sigmas), then a secant search on the ray."""
    z = np.zeros(dim) if z0 is None else np.asarray(z0, float)
    start = g.sims
    hist = []
    g_origin = None
    beta_prev = math.inf
    for _ in range(iters):
        pts = np.vstack([z, z + h * np.eye(dim)])
        gv = g(pts)[:, state]
        if not np.all(np.isfinite(gv)):
            gv = np.where(np.isfinite(gv), gv, np.nanmin(gv[np.isfinite(gv)]) - 1.0)
        if g_origin is None and not np.any(z):
            g_origin = float(gv[0])
        grad = (gv[1:] - gv[0]) / h
        gn2 = float(grad @ grad)
        if gn2 <= 0:
            raise IpmargError("tail estimator: the figure does not move with any mismatch variable at the design "
                              "point (flat limit state): no tail to estimate")
        z = ((grad @ z - gv[0]) / gn2) * grad          # HL-RF update
        beta = float(np.linalg.norm(z))
        hist.append(beta)
        if beta > BETA_SKIP:
            # do not simulate out there: ~30 sigma of factuo on a small device is a negative mobility, and the model
            # crashes; the linearised beta is answer enough (estimate() reports it as FORM only)
            return DesignPoint(z, beta, g_origin if g_origin is not None else float("nan"), g.sims - start, hist)
        if abs(beta - beta_prev) < tol:
            break
        beta_prev = beta
    # secant on the ray t * u: g(t u) = 0 (the linearised point need not sit exactly on the limit)
    u = z / np.linalg.norm(z)
    ts = np.array([0.9, 1.0, 1.1]) * np.linalg.norm(z)
    gs = g(ts[:, None] * u)[:, state]
    ok = np.isfinite(gs)
    if ok.sum() >= 2 and np.ptp(gs[ok]) > 0:
        coef = np.polyfit(ts[ok], gs[ok], 1)
        t = -coef[1] / coef[0] if coef[0] != 0 else ts[1]
        if 0.5 * ts[1] < t < 2.0 * ts[1]:
            z = t * u
    if g_origin is None:
        g_origin = float("nan")
    return DesignPoint(z, float(np.linalg.norm(z)), g_origin, g.sims - start, hist)


def importance_sample(g: LimitState, shifts: list[np.ndarray], rng: np.random.Generator, batch: int = 200,
                      n_max: int = 2000, rel_target: float = 0.2, n_min: int = 200, control: bool = True,
                      owners: list[int] | None = None, states: int | None = None):
    """Mixture mean-shift IS, one mixture component per state (its design point). Returns (per-state estimates
    (pf, ci_low, ci_high, rel, fails, ess), info).

    Control variate (control=True): the FORM hyperplane of state s, u.z > beta with u = z*/beta, fails with
    probability exactly Phi(-beta). Pf = Phi(-beta) + mean(w (1[g < 0] - 1[u.z > beta])) is unbiased whatever the
    surface; where the limit is nearly flat the two indicators agree on most samples and the variance collapses.
    It is used once at least MIN_DISAGREE samples fall between surface and plane, the plain estimate before."""
    S = np.array(shifts)
    m, dim = S.shape
    k = states if states is not None else m           # states estimated; shifts beyond them are extra regions
    owners = owners if owners is not None else list(range(m))
    betas = np.linalg.norm(S[:k], axis=1)
    U = S[:k] / betas[:, None]
    base = np.array([_phi_tail(b) for b in betas]) if control else np.zeros(k)
    ws, fs, ls = [], [], []
    n = 0
    start = g.sims
    while True:
        mm = min(batch, n_max - n)
        comp = rng.integers(0, m, mm)
        z = S[comp] + rng.standard_normal((mm, dim))
        # w = phi(z) / mean_j phi(z - s_j) = 1 / mean_j exp(z.s_j - |s_j|^2/2)
        expo = z @ S.T - 0.5 * np.sum(S * S, axis=1)
        mx = expo.max(axis=1, keepdims=True)
        ws.append(1.0 / (np.exp(mx[:, 0]) * np.mean(np.exp(expo - mx), axis=1)))
        fs.append(g(z)[:, :k] < 0)
        ls.append((z @ U.T > betas) if control else np.zeros((mm, k), bool))
        n += mm
        W, F, L = np.concatenate(ws), np.concatenate(fs), np.concatenate(ls)
        est = [_choose(F[:, s], L[:, s], W, base[s]) for s in range(k)]
        worst = max(e[3] for e in est)
        ess = min(e[5] for e in est)
        if n >= n_max or (n >= n_min and worst <= rel_target and ess >= ESS_MIN):
            break
    return est, dict(n=n, sims=g.sims - start, plain=[_estimate(F[:, s], np.zeros(n, bool), W, 0.0)[0]
                                                      for s in range(k)])


MIN_DISAGREE = 10  # samples where the surface and its FORM plane disagree, before the control variate is trusted


def _choose(fail, lin, w, base):
    """Control-variate estimate when enough samples tell the surface from its plane; otherwise the plain IS
    estimate (a control variate whose correction rests on a handful of samples has an unreliable interval)."""
    if base > 0 and int(np.sum(fail != lin)) >= MIN_DISAGREE:
        return _estimate(fail, lin, w, base)
    return _estimate(fail, np.zeros_like(fail), w, 0.0)


def _estimate(fail: np.ndarray, lin: np.ndarray, w: np.ndarray, base: float):
    x = (fail.astype(float) - lin) * w
    n = len(x)
    pf = float(base + x.mean())
    se = float(x.std(ddof=1) / math.sqrt(n)) if n > 1 else math.inf
    rel = Z95 * se / pf if pf > 0 else math.inf
    wf = w[fail]
    ess = float(wf.sum() ** 2 / np.sum(wf * wf)) if wf.size else 0.0
    return pf, max(pf - Z95 * se, 0.0), pf + Z95 * se, rel, int(fail.sum()), ess


def multi_start(g: LimitState, dim: int, first: DesignPoint, state: int = 0, starts: int = STARTS, h: float = 1.0,
                seed: int = 0) -> list[DesignPoint]:
    """Further design-point searches of one state, started at the first point's distance along STARTS - 1 other
    directions (random, orthogonal to the first point, seeded): a second failure region shows as a converged
    point (on the limit) at an angle to the first. Returns the distinct further regions that matter (angle >
    REGION_ANGLE, beta within REGION_BETA of the first)."""
    if starts <= 1 or not np.isfinite(first.beta) or first.beta > BETA_SKIP:
        return []
    rng = np.random.default_rng(np.random.SeedSequence([seed, 0x3D, state]))
    u0 = first.z / first.beta
    found = []
    for _ in range(starts - 1):
        v = rng.standard_normal(dim)
        v -= (v @ u0) * u0
        v /= np.linalg.norm(v)
        try:
            dp = design_point(g, dim, state=state, h=h, z0=first.beta * v)
        except IpmargError:
            continue
        if not np.isfinite(dp.beta) or dp.beta > BETA_SKIP or dp.beta > first.beta + REGION_BETA:
            continue
        gz = g(dp.z)[0, state]
        if not np.isfinite(gz) or abs(gz) > 0.05 * max(abs(first.g0), 1e-12):
            continue          # did not reach the limit: no region there
        ang = _angle(dp.z, first.z)
        if ang > REGION_ANGLE and all(_angle(dp.z, f.z) > REGION_ANGLE for f in found):
            found.append(dp)
    return found


def _angle(a: np.ndarray, b: np.ndarray) -> float:
    c = float(a @ b / (np.linalg.norm(a) * np.linalg.norm(b)))
    return math.degrees(math.acos(max(-1.0, min(1.0, c))))


def estimate(evaluate: Callable[[np.ndarray], np.ndarray], dim: int, limit: float, fails_low: bool = True,
             mirror: np.ndarray | None = None, states: int = 2, seed: int = 0, n_max: int = 2000,
             rel_target: float = 0.2, batch: int = 200, h: float = 1.0, control: bool = True,
             starts: int = STARTS) -> list[TailResult]:
    """Pf per state at the limit. With `mirror` (an index permutation mapping state 0 onto state 1) the state-1
    design point is the mirror of state 0's and costs no search; otherwise each state gets its own search.
    The design-point search is restarted from `starts` - 1 further directions; further failure regions it finds
    are reported (TailResult.regions) and join the importance-sampling mixture (one shift per region, so the
    estimate counts them). The control variate uses the first design point's plane of each state."""
    g = LimitState(evaluate, limit, fails_low)
    dps = [design_point(g, dim, state=0, h=h)]
    extra = [multi_start(g, dim, dps[0], 0, starts, h, seed)]
    for s in range(1, states):
        if mirror is not None:
            z1 = dps[0].z[mirror]
            dps.append(DesignPoint(z1, dps[0].beta, dps[0].g0, 0))
            extra.append([DesignPoint(d.z[mirror], d.beta, d.g0, 0) for d in extra[0]])
        else:
            dps.append(design_point(g, dim, state=s, h=h))
            extra.append(multi_start(g, dim, dps[s], s, starts, h, seed))
    regions = [[(d.beta, _angle(d.z, dps[s].z)) for d in extra[s]] for s in range(states)]
    if min(d.beta for d in dps) > BETA_SKIP:
        return [TailResult(_phi_tail(d.beta), _phi_tail(d.beta), _phi_tail(d.beta), 0, g.sims, 0, 0.0, d.beta,
                           _phi_tail(d.beta), form_only=True, regions=regions[s]) for s, d in enumerate(dps)]
    rng = np.random.default_rng(np.random.SeedSequence([seed, 0x15]))
    shifts = [d.z for d in dps]
    owners = list(range(states))
    for s in range(states):
        for d in extra[s]:
            shifts.append(d.z)
            owners.append(s)
    est, info = importance_sample(g, shifts, rng, batch=batch, n_max=n_max, rel_target=rel_target,
                                  control=control, owners=owners, states=states)
    out = []
    for s in range(states):
        pf, lo, hi, _, fails, ess = est[s]
        out.append(TailResult(pf, lo, hi, info["n"], g.sims, fails, ess, dps[s].beta, _phi_tail(dps[s].beta),
                              info["plain"][s], regions=regions[s]))
    return out
