"""Replica bitline with self-timed sense enable: the BL swing at SE inside the spec window at the CI short-form
conditions (tt 27 C, ss 125 C, ff -40 C; both supplies, both read polarities), pre-layout and with every cell
extracted from its layout (the replica column with R and C); correct reads with the self-timed word line off at
the end; the planted fault (replica cell count halved) failing the spec's bl_swing row; a short fixed-seed swing
Monte Carlo (the long form, >= 200 samples a condition: `make readpath`); LVS of the column.
Full matrix: `ipmarg periph --cell replica_column [--post-layout]`."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from ipmarg import results, spec, spice
from ipmarg.cells import replica_column as cell
from ipmarg.periph import readpath
from ipmarg.periph import replica_column as bench
from ipmarg.periph.column import SHORT_PAIRS, BenchContext, CellNetlist, schematic_views
from ipmarg.periph_benches import NEEDS

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "spec" / "sg13g2_6t.yaml")
ROW = next(r for r in SPEC.rows if r.id == "bl_swing")
VDDS = [0.9, 1.2]
SHORT_N = sum(len(t) for t in SHORT_PAIRS.values())   # (corner, temperature) pairs of `periph --short`
MC_SAMPLES = 8            # short fixed-seed Monte Carlo (CI); the long form runs 200 a condition


def _run(views, out: Path, conds=None, vdds=VDDS) -> pd.DataFrame:
    """One job per (corner, temperature), all in parallel."""
    conds = conds or ROW.conditions(short=True)
    jobs, metas = [], []
    for c, t in conds:
        ctx = BenchContext([c], [t], vdds, views, out)
        job, runs = bench.build_job(ctx, c, tag=f"_{views.view}_{int(t)}C")
        jobs.append(job)
        metas.append((c, runs))
    res = spice.run_jobs(jobs)
    rows = []
    for (c, runs), r in zip(metas, res):
        rows += bench.rows_of(c, r, runs, views.view)
    return results.frame(rows)


@pytest.fixture(scope="module")
def nominal(short_forms):
    """The schematic read path over the CI short form (`ipmarg periph --cell replica_column --short`, the run
    `.ci/run` makes for the unmet list; it covers ROW.conditions(short=True))."""
    return results.frame(short_forms("periph_replica_column"))


@pytest.fixture(scope="module")
def post_layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("replica_post")
    # every cell from its layout as `ipmarg periph --post-layout` takes them: bitcell probe view, the column
    # periphery, the word-line driver, the sense amplifier and the replica column, all with R and C
    from ipmarg.commands.periph import post_views
    return _run(post_views(NEEDS["replica_column"], out), out)


@pytest.fixture(scope="module")
def halved(tmp_path_factory):
    out = tmp_path_factory.mktemp("replica_fault")
    views = schematic_views(NEEDS["replica_column"])
    p = cell.default_params()
    p = p.with_active(p.active_cells // 2)
    views.cells["replica_column"] = CellNetlist(p.name, cell.subckt(p), "pre")
    # one condition is enough for the row to fail (spec.evaluate: FAIL whatever is missing)
    return _run(views, out, conds=[("tt", 27.0)], vdds=[1.2])


def test_replica_params_and_netlist():
    p = cell.default_params()
    devs = [l for l in cell.subckt(p).splitlines() if l.startswith("X")]
    assert sum(l.split()[2] == "RWL" for l in devs if "_D" not in l and "RWLC" not in l) == 2 * p.active_cells
    n_dummy = 0
    for name in p.dummy_stack:
        mod = cell.dummy_module(name)
        n_dummy += len(mod.device_lines(mod.default_params()))
    assert len(devs) == 6 * p.rows + n_dummy + 3 + p.se_p_fingers + 3   # RWL driver + cap, SE/SEI drivers
    # no dummy sense amplifier: on RBL with BLB at VDDC and SE/SEI tied off it fed RBL in sleep, against the
    # replica cells that hold RBL at 0 there (docs/pattern.md, "Retention leakage of the block")
    assert set(p.dummy_stack) == {"write_driver", "precharge", "bl_sleep"}
    assert all(l.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") or "cap_cmim" in l for l in devs)
    # the dummies are the real cells' devices: their BL is RBL
    assert sum(" RBL " in l for l in devs if "_D" in l) >= len(p.dummy_stack)
    with pytest.raises(Exception, match="active_cells"):
        p.with_active(p.rows + 1)


def test_bl_swing_in_window_short_form(nominal):
    sw = nominal[nominal["figure"] == "bl_swing_at_se_mv"]
    assert len(sw) == SHORT_N * len(VDDS) * 2
    assert set(ROW.conditions(short=True)) <= set(zip(sw["corner"], sw["temp_c"]))
    assert sw["value"].between(ROW.lo, ROW.hi).all(), sw[["corner", "temp_c", "vdd_v", "value", "detail"]]
    v = spec.evaluate(ROW, nominal, "pre", short=True)
    assert v.status == "PASS", (v.status, v.value_text, v.worst_condition)


def test_sense_amp_reads_correctly_and_wl_self_timed(nominal):
    ok = nominal[nominal["figure"] == "sa_read_ok"]
    assert len(ok) == SHORT_N * len(VDDS) * 2 and (ok["value"] == 1).all(), ok
    # SE ends the word line through the control and the decoder (SE -> STOPB -> WLEN -> NAND3, line driver, row
    # NAND2 -> WL driver: seven stages, ~1 ns at ss/-40 C 0.9 V): within the bench's 4 ns, well before the cycle ends
    off = nominal[nominal["figure"] == "wl_off_ps"]["value"]
    assert off.notna().all() and (off > 0).all() and (off < 1500).all(), off
    # the replica word line leads the row's far-end word line (the head start that cancels the SE driver delay)
    lead = nominal[nominal["figure"] == "rwl_lead_ps"]["value"]
    assert (lead > 0).all(), lead


def test_bl_swing_in_window_post_layout(post_layout):
    sw = post_layout[post_layout["figure"] == "bl_swing_at_se_mv"]
    assert len(sw) == 3 * len(VDDS) * 2 and (sw["view"] == "post").all()
    v = spec.evaluate(ROW, post_layout, "post", short=True)
    assert v.status == "PASS", (v.status, v.value_text, v.worst_condition)
    ok = post_layout[post_layout["figure"] == "sa_read_ok"]
    assert (ok["value"] == 1).all(), ok


def test_fault_replica_count_halved_fails_bl_swing(nominal, halved):
    v = spec.evaluate(ROW, halved, "pre", short=True)
    assert v.status == "FAIL", (v.status, v.value_text)
    # the fault moves the swing up (fewer cells: RBL falls slower, SE comes later)
    a = nominal[(nominal["figure"] == "bl_swing_at_se_mv") & (nominal["corner"] == "tt") & (nominal["vdd_v"] == 1.2)]
    b = halved[halved["figure"] == "bl_swing_at_se_mv"]
    assert b["value"].min() > a["value"].max() + 40, (a["value"].tolist(), b["value"].tolist())


def test_verdict_uses_every_flag():
    """A bench result with a wrong read (sa_read_ok = 0) fails the verdict even with every swing in the window."""
    rows = [dict(figure="bl_swing_at_se_mv", value=200.0), dict(figure="sa_read_ok", value=1.0)]
    assert bench.verdict(rows)[0]
    assert not bench.verdict(rows + [dict(figure="sa_read_ok", value=0.0)])[0]
    assert not bench.verdict(rows + [dict(figure="bl_swing_at_se_mv", value=math.nan)])[0]


def test_k_for_the_tile():
    """k: every one of 256 bits inside mean +- k sigma with tile failure 1.35e-3 (two-sided)."""
    from scipy.stats import norm
    k = readpath.k_tile()
    assert 4.5 < k < 4.6
    assert math.isclose(2 * readpath.TILE_BITS * norm.sf(k), readpath.TILE_FAIL, rel_tol=1e-6)


def test_swing_monte_carlo_short(tmp_path):
    """Fixed-seed swing Monte Carlo at tt/27 C/1.2 V (cell, replica and SE-path mismatch): the samples vary (the
    mismatch is on), every sample reads right, and the mean stays in the window."""
    views = schematic_views(NEEDS["replica_column"])
    ctx = BenchContext([], [], [1.2], views, tmp_path)
    jobs = readpath.swing_jobs(ctx, "tt", 27.0, 1.2, MC_SAMPLES, readpath.SEED)
    res = spice.run_jobs([j for j, _ in jobs])
    samples = readpath.swing_samples(res, jobs, 1.2)
    rows = {r["figure"]: r["value"] for r in readpath.swing_rows(samples, "tt", 27.0, 1.2, "pre", readpath.SEED)}
    assert rows["mc_read_fail"] == 0
    assert ROW.lo < rows["mc_bl_swing_mean_mv"] < ROW.hi
    # the read cell's current varies by ~6-10 % at 1.2 V: the swing must too (a Monte Carlo without variance fails)
    assert 0.03 * rows["mc_bl_swing_mean_mv"] < rows["mc_bl_swing_sigma_mv"] < 0.3 * rows["mc_bl_swing_mean_mv"]


def test_lvs_clean(tmp_path):
    """`make lvs CELL=replica_column`: netgen with pins and sizes (DRC: the batch in tests/test_01_drc_cells.py)."""
    from _periph_common import signoff
    rc, text = signoff("lvs", "replica_column", tmp_path)
    assert rc == 0 and "PASS" in text, text
