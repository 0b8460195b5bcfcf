"""Monte Carlo seeds (issue 9 item 7): every sample its own stream from numpy's SeedSequence, --seed reproducible,
two seeds share no sample; the kit seeds of the self-test are distinct and no longer shifted copies of each other."""
import numpy as np
import pytest

from ipmarg.errors import IpmargError
from ipmarg.mc import bench, tasks

DIM = 24


def test_two_seeds_share_no_sample():
    a = tasks.draws(11, range(3000), DIM)
    b = tasks.draws(21, range(3000), DIM)
    rows = {r.tobytes() for r in a}
    assert len(rows) == len(a)                                   # no sample repeats within a seed
    assert not rows & {r.tobytes() for r in b}                   # nor across seeds
    # the old per-sample seed 1 + (seed * 100003 + i) mod 999983 made --seed 21 sample k the --seed 11 sample k+47
    assert not np.any(np.all(np.isclose(b[:-47], a[47:], rtol=0, atol=1e-12), axis=1))
    # not even a shared coordinate: the streams are unrelated
    assert np.intersect1d(a.ravel(), b.ravel()).size == 0


def test_a_sample_is_its_own_stream_whatever_else_is_drawn():
    full = tasks.draws(11, range(40), DIM)
    alone = tasks.draws(11, [17, 3], DIM)
    np.testing.assert_array_equal(alone, full[[17, 3]])
    np.testing.assert_array_equal(tasks.draws(11, range(40), DIM), full)      # reproducible
    assert not np.array_equal(tasks.draws(12, [3], DIM)[0], full[3])


def test_draws_are_standard_normal():
    z = tasks.draws(5, range(4000), DIM).ravel()
    assert abs(z.mean()) < 0.01 and abs(z.std() - 1) < 0.01


def test_kit_seeds_are_distinct_and_not_shifted_copies():
    s11 = bench.sample_seeds(11, range(300))
    s21 = bench.sample_seeds(21, range(300))
    assert len(set(s11)) == 300 and all(1 <= s < 1_000_000 for s in s11)   # below ngspice's 1e6 (TOOLFLOW)
    assert s11[:50] == bench.sample_seeds(11, range(50))
    assert sum(x == y for x, y in zip(s21[:-47], s11[47:])) == 0
    assert len(set(s11) & set(s21)) < 5


@pytest.mark.parametrize("seed", [-1, 2 ** 64])
def test_bad_seed_is_one_error(seed):
    with pytest.raises(IpmargError, match="seed"):
        tasks.draws(seed, [0], DIM)
