"""The fast Monte Carlo benches (ipmarg/mc/fast.py) against the fine-grid reference benches (benches/mc_cell.cir.j2)
on a fixed-seed set of samples: every figure within 1 mV (1 % for Iread) of the reference; the samples do not
depend on chunking or order; a coarse butterfly grid (planted) is caught; ngspice must hold the draws asked for."""
import numpy as np
import pytest

from ipmarg.cells import bit6t
from ipmarg.characterize import CellView
from ipmarg.errors import SimulationError
from ipmarg.mc import bench, cluster, fast, tasks
from ipmarg.mc.variables import Space

SEED = 11
TOL = {"hold_snm": 1.0, "read_snm": 1.0, "wl_write_margin": 1.0, "drv": 1.0}   # mV
IREAD_REL = 0.01


@pytest.fixture(scope="module")
def cell():
    p = bit6t.default_params()
    return CellView.schematic(p), Space.of(p)


@pytest.fixture(scope="module")
def runner():
    with cluster.Runner(2, warm=tasks.warm, quiet=True) as r:
        yield r


def _max_diff(a, b, f):
    d = np.abs(a.figures[f] - b.figures[f])
    if f == "iread":
        return float(np.max(d / np.abs(b.figures[f])))
    if f == "drv":   # a DRV is per cell: the larger state (the other one survives to the bottom of the sweep)
        return float(np.max(np.abs(a.figures[f].max(axis=1) - b.figures[f].max(axis=1))))
    return float(d.max())


@pytest.fixture(scope="module")
def tt_pair(cell, runner):
    cv, space = cell
    cond = bench.Conditions()
    fastr, info = tasks.run(runner, cv, [cond], space, bench.ANALYSES, seed=SEED, indices=range(16))
    ref, _ = tasks.run(runner, cv, [cond], space, bench.ANALYSES, seed=SEED, indices=range(16), method="reference")
    return fastr[0], ref[0], info


@pytest.mark.parametrize("figure", list(bench.FIGURES))
def test_fast_figures_equal_the_reference_at_tt(tt_pair, figure):
    new, ref, _ = tt_pair
    np.testing.assert_array_equal(new.index, ref.index)
    np.testing.assert_array_equal(new.z, ref.z)           # the same draws
    d = _max_diff(new, ref, figure)
    assert d <= (IREAD_REL if figure == "iread" else TOL[figure]), (figure, d)


def test_fast_figures_equal_the_reference_at_a_worst_corner(cell, runner):
    """sf, -40 C (the write margin's worst corner) and fs, 125 C (read SNM's), a few samples each."""
    cv, space = cell
    for corner, temp, an in (("sf", -40.0, ["write", "iread"]), ("fs", 125.0, ["read", "drv"])):
        cond = bench.Conditions(corner, temp)
        new, _ = tasks.run(runner, cv, [cond], space, an, seed=SEED, indices=range(6))
        ref, _ = tasks.run(runner, cv, [cond], space, an, seed=SEED, indices=range(6), method="reference")
        for f in new[0].figures:
            d = _max_diff(new[0], ref[0], f)
            assert d <= (IREAD_REL if f == "iread" else TOL[f]), (corner, f, d)


def test_fast_is_cheaper_than_the_reference(tt_pair):
    _, _, info = tt_pair
    st = info["stats"]
    pts = sum(st.points.values()) / st.samples
    # the reference: 4 x 201 butterfly points, ~460 write, ~300 DRV, 112 Iread points per sample
    assert pts < 250, st.points


def test_samples_do_not_depend_on_chunking_or_order(cell, runner, tt_pair):
    cv, space = cell
    new, _, _ = tt_pair
    again, _ = tasks.run(runner, cv, [bench.Conditions()], space, bench.ANALYSES, seed=SEED, indices=[13, 2, 7],
                         preds=tt_pair[2]["preds"])
    for f in new.figures:
        np.testing.assert_array_equal(again[0].figures[f], new.figures[f][[13, 2, 7]], err_msg=f)


def test_a_coarse_butterfly_grid_is_caught(cell, tt_pair):
    """Planted fault: butterflies on an 11-node grid instead of 201 (no refinement): the comparison must fail."""
    cv, space = cell
    _, ref, info = tt_pair
    cond = bench.Conditions()
    b = fast.Bench(cv, cond, space, cond.settings())
    b.apply(ref.z[0])
    b.anchor()
    fine = 1e3 * np.array(b.butterfly_full("read")[:2])
    old = fast.GRID
    try:
        fast.GRID = 10
        coarse = 1e3 * np.array(b.butterfly_full("read")[:2])
    finally:
        fast.GRID = old
    assert np.max(np.abs(fine - ref.figures["read_snm"][0])) <= 0.05
    assert np.max(np.abs(coarse - ref.figures["read_snm"][0])) > 1.0, coarse


def test_draws_that_do_not_land_are_refused(cell):
    """Planted fault: the bench's parameter list sends the W draws to delvto (after the delvto draw): ngspice then
    holds other values than the draws, and the per-job check refuses the run."""
    cv, space = cell
    cond = bench.Conditions()
    b = fast.Bench(cv, cond, space, cond.settings())
    z = tasks.draws(SEED, [5], space.dim)[0]
    b.probes = [(n, i, "delvto" if p == "w" else p) for n, i, p in space.probes()]
    b.apply(z)
    b.probes = space.probes()
    with pytest.raises(SimulationError, match="in ngspice, the draw is"):
        tasks.check_applied(b, z)
