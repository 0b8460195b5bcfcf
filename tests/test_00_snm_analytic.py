"""The rotated-axis SNM extraction against butterflies whose largest squares are known by hand."""
import numpy as np
import pytest

from ipmarg.measure.snm import brute_force_snm, butterfly_snm
from ipmarg.measure.ncurve import ncurve_figures


def pwl_inverter(x, vdd, a, b):
    """VDD below a, a straight fall to 0 between a and b, 0 above b."""
    return np.clip(vdd * (b - x) / (b - a), 0.0, vdd)


def butterfly(vdd, fa, fb, n=2001):
    x = np.linspace(0, vdd, n)
    return x, fa(x), x, fb(x)  # curve A: QB = fa(Q); curve B: Q = fb(QB)


def test_ideal_step_inverters_give_half_vdd():
    vdd = 1.0
    step = lambda x: pwl_inverter(x, vdd, 0.5 - 1e-6, 0.5 + 1e-6)
    r = butterfly_snm(*butterfly(vdd, step, step))
    assert r.snm_q0 == pytest.approx(0.5, abs=2e-3)
    assert r.snm_q1 == pytest.approx(0.5, abs=2e-3)


@pytest.mark.parametrize("a", [0.1, 0.2, 0.3, 0.4])
def test_symmetric_pwl_inverter_snm_equals_a(a):
    """For VTC points (a, VDD) and (VDD-a, 0) the lobe is symmetric about x+y=VDD and the largest square has its
    corners at (0, VDD-a) and (a, VDD): SNM = a (derivation in docs/hand_analysis.md, appendix A)."""
    vdd = 1.0
    f = lambda x: pwl_inverter(x, vdd, a, vdd - a)
    r = butterfly_snm(*butterfly(vdd, f, f))
    assert r.snm_q0 == pytest.approx(a, abs=2e-3)
    assert r.snm_q1 == pytest.approx(a, abs=2e-3)
    assert r.square_q0.side == pytest.approx(a, abs=2e-3)


def test_unity_gain_line_has_no_margin():
    vdd = 1.0
    f = lambda x: vdd - x
    r = butterfly_snm(*butterfly(vdd, f, f))
    assert abs(r.snm_q0) < 2e-3 and abs(r.snm_q1) < 2e-3


def test_asymmetric_halves_name_the_weaker_lobe_and_match_brute_force():
    """Two different inverters: the lobes differ; both agree with an exhaustive square search."""
    vdd = 1.0
    fa = lambda x: pwl_inverter(x, vdd, 0.25, 0.55)
    fb = lambda x: pwl_inverter(x, vdd, 0.35, 0.75)
    curves = butterfly(vdd, fa, fb)
    r = butterfly_snm(*curves)
    b0, b1 = brute_force_snm(*curves, vmax=vdd, n=61)
    assert r.snm_q0 == pytest.approx(b0, abs=0.02)
    assert r.snm_q1 == pytest.approx(b1, abs=0.02)
    assert abs(r.snm_q0 - r.snm_q1) > 0.05
    assert r.lobe == ("Q0" if r.snm_q0 < r.snm_q1 else "Q1")
    assert r.snm == min(r.snm_q0, r.snm_q1)


def test_monostable_butterfly_gives_a_negative_lobe():
    """A cell that can only hold Q=1 (left inverter stuck high): the Q0 lobe is gone and reads negative."""
    vdd = 1.0
    fa = lambda x: pwl_inverter(x, vdd, 0.3, 0.7)
    fb = lambda y: np.clip(0.95 - 0.2 * y, 0, vdd)  # Q stays high whatever QB is
    r = butterfly_snm(*butterfly(vdd, fa, fb))
    assert r.snm_q1 > 0.1
    assert r.snm_q0 < 0
    assert r.lobe == "Q0"


def test_ncurve_figures_on_a_cubic():
    """I(V) = k (V - a)(V - b)(V - c), the read N-curve's shape (current into the node: negative below the read
    level a, a positive hump up to the metastable point b, a negative trough up to c): peaks where dI/dV = 0."""
    a, b, c, k = 0.1, 0.45, 0.9, 1e-3
    v = np.linspace(0, 0.9, 9001)
    i = k * (v - a) * (v - b) * (v - c)
    n = ncurve_figures(v, i)
    assert n.v_a == pytest.approx(a, abs=1e-3)
    assert n.v_b == pytest.approx(b, abs=1e-3)
    assert n.svnm == pytest.approx(b - a, abs=1e-3)
    assert n.wtv == pytest.approx(c - b, abs=1e-3)
    vp, vt = sorted(r.real for r in np.roots(np.polyder(np.poly1d(k * np.poly([a, b, c])))))
    assert n.sinm == pytest.approx(k * (vp - a) * (vp - b) * (vp - c), rel=1e-3)
    assert n.wti == pytest.approx(-k * (vt - a) * (vt - b) * (vt - c), rel=1e-3)
