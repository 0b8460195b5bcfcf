"""Latch sense amplifier, schematic and extracted from its layout: resolves the bottom of the BL-swing window
(100 mV, both polarities) at the CI short-form conditions, and its input offset under the kit's mismatch
(30-sample fixed-seed MC, tt 27 C) stays below the smallest swing the replica may deliver; the offset in situ
(the column's floating bitlines, the real SE/SEI from the replica column, kick-back included) in a short fixed-seed
form, and the read-yield arithmetic. Full matrix: `ipmarg periph --cell sense_amp [--post-layout]`; the in-situ
offset with 200 samples at tt/27, ss/125, ff/-40 and the read yield: `make readpath`."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from ipmarg import pdk, results, spec, spice
from ipmarg.cells import sense_amp as cell
from ipmarg.periph import sense_amp as bench
from ipmarg.periph import post
from ipmarg.periph.column import BenchContext, schematic_views

ROOT = Path(__file__).resolve().parents[1]
SWING = next(r for r in spec.load(ROOT / "spec" / "sg13g2_6t.yaml").rows if r.id == "bl_swing")
VDDS = [0.9, 1.2]
MC_RUNS = 30


@pytest.fixture(scope="module", params=["pre", "post"])
def rows(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"sa_{request.param}")
    views = schematic_views(("sense_amp",))
    if request.param == "post":
        views.view = "post"
        views.cells["sense_amp"] = post.extracted("sense_amp", out)
    jobs, metas = [], []
    for c, t in pdk.EXTREME_CORNERS:
        ctx = BenchContext([c], [t], VDDS, views, out)
        job, runs = bench.resolve_job(ctx, c)
        job.label += f"_{views.view}_{int(t)}C"
        jobs.append(job)
        metas.append((c, runs))
    ctx = BenchContext(["tt"], [27.0], VDDS, views, out)
    mcs = [bench.mc_job(ctx, v, MC_RUNS) for v in VDDS]
    res = spice.run_jobs(jobs + mcs)
    got = []
    for (c, runs), r in zip(metas, res):
        for run in runs:
            a = bench.analyse_resolve(r[run["file"]], run)
            got.append(dict(figure="sa_resolve_ok", value=float(a["ok"]), corner=c, temp_c=run["temp_c"],
                            vdd_v=run["vdd"], resolve_ps=1e12 * a["resolve"]))
    for v, job, r in zip(VDDS, mcs, res[len(jobs):]):
        got += bench.offset_rows(r[job.outputs[0]]["offset_v"], v, views.view)
    return results.frame(got)


def test_floor_is_the_spec_window_bottom():
    assert math.isclose(bench.SWING_FLOOR_V * 1e3, SWING.lo)


def test_resolves_100mv_short_form(rows):
    ok = rows[rows["figure"] == "sa_resolve_ok"]
    assert len(ok) == len(pdk.EXTREME_CORNERS) * len(VDDS) * 2
    assert (ok["value"] == 1).all(), ok
    assert (ok["resolve_ps"] < bench.RESOLVE_BUDGET_PS).all(), ok[["corner", "temp_c", "vdd_v", "resolve_ps"]]


def test_offset_below_min_swing(rows):
    g = lambda f: rows[rows["figure"] == f]["value"].to_numpy()
    sigma, o3, omax = g("sa_offset_sigma_mv"), g("sa_offset_3sigma_mv"), g("sa_offset_max_abs_mv")
    # the Monte Carlo has variance: the latch pair's Pelgrom sigma is A_VT * sqrt(2 / (W L)) = 12.3 mV
    n = cell.default_params().dev["latch_n"]
    expect = pdk.AVT_NMOS_MV_UM * math.sqrt(2 / (n.w_um * n.l_um))
    assert ((sigma > 0.5 * expect) & (sigma < 2.5 * expect)).all(), (sigma, expect)
    assert (o3 < SWING.lo).all() and (omax < SWING.lo).all(), (o3, omax)


def test_offset_in_situ_short(tmp_path):
    """The offset with the real SE edge and the column's bitline capacitance (4 fixed-seed samples, tt/27 C, 1.2 V):
    within the bisection range, of the latch pair's Pelgrom size, and below the window's bottom."""
    from ipmarg.periph import readpath
    from ipmarg.periph_benches import NEEDS
    views = schematic_views(NEEDS["replica_column"])
    ctx = BenchContext([], [], [1.2], views, tmp_path)
    jobs = readpath.offset_jobs(ctx, "tt", 27.0, 1.2, 4, readpath.SEED)
    off = readpath.offset_samples(spice.run_jobs(jobs), jobs)
    assert off.size == 4
    rows = {r["figure"]: r["value"] for r in readpath.offset_rows(off, "tt", 27.0, 1.2, "pre", readpath.SEED)}
    assert rows["sa_offset_col_pinned"] == 0
    assert rows["sa_offset_col_max_abs_mv"] < SWING.lo
    assert len(set(np.round(off, 5))) > 1          # the mismatch is on


def test_read_yield_arithmetic():
    """z = (swing - offset) / sqrt(sigma_s^2 + sigma_o^2) on the worse polarity; the tile's sigma is lower."""
    from ipmarg.periph import readpath
    sw = dict(q0_mean=200.0, q0_sigma=20.0, q1_mean=180.0, q1_sigma=20.0)
    z, zt, which = readpath.read_yield(sw, dict(mean=10.0, sigma=15.0))
    assert which == "Q=1" and math.isclose(z, 170.0 / 25.0)
    assert 0 < zt < z


def test_lvs_clean(tmp_path):
    """`make lvs CELL=sense_amp`: netgen LVS with pins and sizes (DRC: the batch in tests/test_01_drc_cells.py)."""
    from _periph_common import signoff
    rc, text = signoff("lvs", "sense_amp", tmp_path)
    assert rc == 0 and "PASS" in text, text
