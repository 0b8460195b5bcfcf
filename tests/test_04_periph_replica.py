"""Replica bitline with self-timed sense enable: the BL swing at SE inside the spec window at the CI short-form
conditions (tt 27 C, ss 125 C, ff -40 C; both supplies, both read polarities), pre-layout and with the replica
column and the sense amplifiers extracted from their layouts; correct reads; and the planted fault (replica cell
count halved) failing the spec's bl_swing row. Full matrix: `ipmarg periph --cell replica_column [--post-layout]`."""
from __future__ import annotations

from pathlib import Path

import pandas as pd
import pytest

from ipmarg import pdk, results, spec, spice
from ipmarg.cells import replica_column as cell
from ipmarg.periph import replica_column as bench
from ipmarg.periph import post
from ipmarg.periph.column import BenchContext, CellNetlist, schematic_views

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "spec" / "sg13g2_6t.yaml")
ROW = next(r for r in SPEC.rows if r.id == "bl_swing")
NEEDS = ("replica_column", "sense_amp", "precharge", "write_driver")
VDDS = [0.9, 1.2]


def _run(views, out: Path) -> pd.DataFrame:
    """One job per short-form (corner, temperature), all in parallel."""
    conds = ROW.conditions(short=True)
    jobs, metas = [], []
    for c, t in conds:
        ctx = BenchContext([c], [t], VDDS, views, out)
        job, runs = bench.build_job(ctx, c, tag=f"_{views.view}_{int(t)}C")
        jobs.append(job)
        metas.append((c, runs))
    res = spice.run_jobs(jobs)
    rows = []
    for (c, runs), r in zip(metas, res):
        rows += bench.rows_of(c, r, runs, views.view)
    return results.frame(rows)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    out = tmp_path_factory.mktemp("replica")
    return _run(schematic_views(NEEDS), out)


@pytest.fixture(scope="module")
def post_layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("replica_post")
    # every cell from its layout as `ipmarg periph --post-layout` takes them (bitcell probe view, precharge, write
    # driver, sense amplifier), the replica column through ipmarg.periph.post (capacitance only: PEX_WITH_RES)
    from ipmarg.commands.periph import post_views
    views = post_views(NEEDS, out)
    views.cells["replica_column"] = post.extracted("replica_column", out)
    return _run(views, out)


@pytest.fixture(scope="module")
def halved(tmp_path_factory):
    out = tmp_path_factory.mktemp("replica_fault")
    views = schematic_views(NEEDS)
    p = cell.default_params()
    p = p.with_active(p.active_cells // 2)
    views.cells["replica_column"] = CellNetlist(p.name, cell.subckt(p), "pre")
    return _run(views, out)


def test_replica_params_and_netlist():
    p = cell.default_params()
    devs = [l for l in cell.subckt(p).splitlines() if l.startswith("X")]
    assert sum(l.split()[2] == "RWL" for l in devs) == 2 * p.active_cells   # both pass gates of each active cell
    assert len(devs) == 6 * p.rows + 4 + p.se_p_fingers                   # 6 a cell, PRE, SEN, SEI pair, SE fingers
    assert all(l.split()[5] in ("sg13_lv_nmos", "sg13_lv_pmos") for l in devs)
    with pytest.raises(Exception, match="active_cells"):
        p.with_active(p.rows + 1)


def test_bl_swing_in_window_short_form(nominal):
    sw = nominal[nominal["figure"] == "bl_swing_at_se_mv"]
    assert len(sw) == 3 * len(VDDS) * 2
    assert sw["value"].between(ROW.lo, ROW.hi).all(), sw[["corner", "temp_c", "vdd_v", "value", "detail"]]
    v = spec.evaluate(ROW, nominal, "pre", short=True)
    assert v.status == "PASS", (v.status, v.value_text, v.worst_condition)


def test_bl_swing_in_window_post_layout(post_layout):
    sw = post_layout[post_layout["figure"] == "bl_swing_at_se_mv"]
    assert len(sw) == 3 * len(VDDS) * 2 and (sw["view"] == "post").all()
    v = spec.evaluate(ROW, post_layout, "post", short=True)
    assert v.status == "PASS", (v.status, v.value_text, v.worst_condition)
    ok = post_layout[post_layout["figure"] == "sa_read_ok"]
    assert (ok["value"] == 1).all(), ok


def test_sense_amp_reads_correctly(nominal):
    ok = nominal[nominal["figure"] == "sa_read_ok"]
    assert len(ok) == 3 * len(VDDS) * 2 and (ok["value"] == 1).all(), ok


def test_fault_replica_count_halved_fails_bl_swing(nominal, halved):
    v = spec.evaluate(ROW, halved, "pre", short=True)
    assert v.status == "FAIL", (v.status, v.value_text)
    # the fault moves the swing up at every condition (fewer cells: RBL falls slower, SE comes later)
    a = nominal[nominal["figure"] == "bl_swing_at_se_mv"]["value"].to_numpy()
    b = halved[halved["figure"] == "bl_swing_at_se_mv"]["value"].to_numpy()
    assert (b > a + 40).all()


@pytest.mark.parametrize("step", ["drc", "lvs"])
def test_signoff_clean(step, tmp_path):
    """`make drc|lvs CELL=replica_column`: the kit's full DRC deck (no density) and netgen LVS with pins and sizes."""
    from _periph_common import signoff
    rc, text = signoff(step, "replica_column", tmp_path)
    assert rc == 0 and "PASS" in text, text
