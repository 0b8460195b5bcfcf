"""Monte Carlo on dask.distributed (issue 13, part 3): the same fixed-seed table on 1 worker, on 3 workers of a
scheduler given by address, and on the plain process pool; a worker killed mid-run is replaced and its job retried
(identical table); a worker that dies every time stops the run with one line and writes no result."""
import logging
import os

import numpy as np
import pytest

from conftest import ipmarg
from ipmarg.cells import bit6t
from ipmarg.characterize import CellView
from ipmarg.errors import SimulationError
from ipmarg.mc import bench, cluster, report, tasks
from ipmarg.mc.variables import Space

SEED, RUNS = 7, 12
ANALYSES = ("read", "write", "drv")
FIGS = ("read_snm", "wl_write_margin", "drv")


def _table(runner) -> tuple[str, dict]:
    p = bit6t.default_params()
    cv, space = CellView.schematic(p), Space.of(p)
    smp, _ = tasks.run(runner, cv, [bench.Conditions()], space, ANALYSES, seed=SEED, indices=range(RUNS))
    limits = report.default_limits(p)
    fits = report.fits_of(smp[0], list(FIGS), limits)
    return report.table(fits, 2 ** 20, bench.Conditions(), limits, SEED), smp[0].figures


@pytest.fixture(scope="module")
def one_worker():
    with cluster.Runner(1, warm=tasks.warm, quiet=True) as r:
        assert r.kind.startswith("Dask LocalCluster (1 ")
        return _table(r)


def test_three_workers_of_a_scheduler_give_the_same_table(one_worker):
    from dask.distributed import LocalCluster
    with LocalCluster(n_workers=3, threads_per_worker=1, processes=True, dashboard_address=":0",
                      silence_logs=logging.CRITICAL) as lc:
        with cluster.Runner(scheduler=lc.scheduler_address, quiet=True) as r:
            assert r.workers == 3 and "scheduler" in r.kind
            table, figs = _table(r)
    assert table == one_worker[0]
    for f in FIGS:
        np.testing.assert_array_equal(figs[f], one_worker[1][f], err_msg=f)


def test_the_plain_process_pool_gives_the_same_table(one_worker, monkeypatch, capsys):
    monkeypatch.setenv("IPMARG_NO_DASK", "1")
    with cluster.Runner(2) as r:
        assert r.kind == "process pool"
        table, figs = _table(r)
    assert "dask.distributed not installed: running on a plain process pool" in capsys.readouterr().err
    assert table == one_worker[0]
    for f in FIGS:
        np.testing.assert_array_equal(figs[f], one_worker[1][f], err_msg=f)


def test_a_worker_killed_mid_run_is_replaced_and_its_job_retried(one_worker, monkeypatch, tmp_path):
    """Planted fault: the first sample job kills its worker process (SIGKILL); Dask's nanny starts a new one and the
    job runs again: the table is the one of the undisturbed run."""
    marker = tmp_path / "killed"
    monkeypatch.setenv("IPMARG_FAULT_KILL_WORKER", f"once:{marker}")
    with cluster.Runner(2, warm=tasks.warm, quiet=True) as r:
        table, figs = _table(r)
    assert marker.exists()                      # a worker did die
    assert table == one_worker[0]


def test_a_worker_that_always_dies_stops_the_run_with_one_line_and_no_result(tmp_path):
    out = tmp_path / "out"
    (out / "mc").mkdir(parents=True)
    r = ipmarg("mc", "--runs", "8", "--figures", "read_snm", "--jobs", "2", "--no-plots", "--out", out,
               env={"IPMARG_FAULT_KILL_WORKER": "always", "IPMARG_ALLOWED_FAILURES": "1"}, timeout=600)
    assert r.returncode != 0
    err = [l for l in r.stderr.splitlines() if "error" in l.lower()]
    assert len(err) == 1 and err[0].startswith("ipmarg mc: error:") and "died 2 times" in err[0], r.stderr[-2000:]
    assert "Traceback" not in r.stderr
    assert not any((out / "mc").iterdir())       # nothing written, not even a part


def test_a_killed_pool_worker_is_one_error(monkeypatch, tmp_path):
    """Without Dask a dead worker breaks the pool: one clear error, no retry."""
    monkeypatch.setenv("IPMARG_NO_DASK", "1")
    monkeypatch.setenv("IPMARG_FAULT_KILL_WORKER", "always")
    with pytest.raises(SimulationError, match="worker process died"):
        with cluster.Runner(2, quiet=True) as r:
            _table(r)
