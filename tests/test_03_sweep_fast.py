"""The fast assist-sweep benches (ipmarg/assist/fast.py) against the batch reference deck
(benches/sweep_assist.cir.j2): every figure within 1 mV (margins) or 1 % (delays, currents) at tt/27 C and at an
extreme corner, for a read and a write assist; a planted coarse write-margin grid is caught."""
import pytest

from ipmarg.assist import bench_speed, defs
from ipmarg.assist import fast as afast
from ipmarg.cells import bit6t
from ipmarg.commands import sweep
from ipmarg.mc import cluster, tasks

BIASES = [0.0, 0.15, 0.3]
CONDS = [("tt", [27.0]), ("fs", [125.0])]


@pytest.fixture(scope="module")
def both():
    p = bit6t.default_params()
    assists = [defs.get("vddc_raise"), defs.get("negbl")]
    with cluster.Runner(2, warm=tasks.warm, quiet=True) as r:
        ref = sweep.run_sweep(p, assists, BIASES, CONDS, [0.9], method="reference", runner=r)
        new = sweep.run_sweep(p, assists, BIASES, CONDS, [0.9], method="fast", runner=r)
    return ref, new


def test_every_figure_within_1mv_or_1_percent(both):
    ref, new = both
    cmp = bench_speed.compare(ref, new)
    assert cmp["rows"] == len(ref) == len(new)
    assert not cmp["failures"], cmp["failures"][:5]
    per = cmp["per_figure"]
    # margins agree far better than the limit: the same grid nodes, interpolated the same way
    for f in ("read_snm_mv", "wl_write_margin_mv", "half_select_snm_mv", "column_hold_snm_mv"):
        assert per[f][0] < 0.1, (f, per[f])


def test_a_coarse_write_grid_is_caught(both):
    """Planted fault: the write trip on a 10 mV WL grid instead of the deck's 2 mV: the check must fail."""
    ref, _ = both
    p = bit6t.default_params()
    old = afast.WL_STEP
    try:
        afast.WL_STEP = 0.01
        with cluster.Runner(1, warm=tasks.warm, quiet=True) as r:
            bad = sweep.run_sweep(p, [defs.get("negbl")], BIASES, CONDS[:1], [0.9], method="fast", runner=r)
    finally:
        afast.WL_STEP = old
    cmp = bench_speed.compare([x for x in ref if x["assist"] == "negbl" and x["corner"] == "tt"], bad)
    assert any(k[0] == "wl_write_margin_mv" for k, _, _ in cmp["failures"]), cmp["per_figure"]
