"""Issue 14 benches, short forms on the EXTRACTED cells (bitcell probe view and the assist cell, Magic R+C):

* rd_assist at fs/125 C (the 6T's read-SNM corner), 0.9 V: the rails reach >= 80 % of their steps before the word
  line, the read SNM with the drawn assist meets the assisted read-SNM row (195 mV) and gains >= 40 mV on the same
  bench at bias 0, Iread rises, every read is right and no unaccessed cell of the column flips; planted fault: the
  VSSL switch ("under") mis-sized to 0.15 um -> the VSSc step falls short and the bench verdict FAILS.
* wl_driver_ud at ss/-40 C and fs/125 C: the underdrive tracks the corner (deeper at fs than at ss), the read SNM
  gains everywhere, Iread with the underdrive stays >= the iread_ss row (10 uA), the verdict passes.
* bit8t through `ipmarg cell`: the disturb-free read SNM equals the hold SNM, the read-stack current meets the
  Iread floor, its rows never reach the 6T spec check; its Monte Carlo (ipmarg mc's run_kit) has variance.
Full matrices: `make next-benches`, post-layout `make next-signoff` (docs/next_release.md)."""
from __future__ import annotations

from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from ipmarg.cells import bit8t, rd_assist as rd_cell
from ipmarg.cells.devices import Mos
from ipmarg.characterize import CellView
from ipmarg.commands.periph import extracted, post_views
from ipmarg.mc import bench as mcb
from ipmarg.next import rd_bench, vmin, wlud_bench
from ipmarg.periph.column import BenchContext, spec_limits

from conftest import ipmarg

VDD = 0.9


@pytest.fixture(scope="module")
def rd_views(tmp_path_factory):
    return post_views(("rd_assist",), tmp_path_factory.mktemp("rd_post"))


def _rd_rows(views, corner="fs", temp=125.0):
    job, groups = rd_bench.build_job(views, corner, [temp], VDD, [0.0, rd_bench.design_point(VDD)])
    from ipmarg import spice
    return rd_bench.analyse(spice.run_job(job), corner, groups, VDD, views.view)


@pytest.fixture(scope="module")
def rd_rows(rd_views):
    return _rd_rows(rd_views)


def _get(rows, fig, on=True):
    return [r["value"] for r in rows if r["figure"] == fig and (r["bias_v"] > 0) == on]


def test_rd_assist_reaches_its_levels_and_gains_read_snm(rd_rows):
    lim, _ = spec_limits("read_snm_vddc_raise")
    (snm1,), (snm0,) = _get(rd_rows, "read_snm_mv"), _get(rd_rows, "read_snm_mv", False)
    assert snm1 >= lim and snm1 - snm0 >= 40, (snm0, snm1)
    assert _get(rd_rows, "rd_step_fraction")[0] >= rd_bench.STEP_FRACTION_MIN
    assert _get(rd_rows, "rd_assist_settle_ps")[0] < 1e12 * (rd_bench.TIMES["wl"] - rd_bench.TIMES["ra"])
    assert _get(rd_rows, "iread_ua")[0] > _get(rd_rows, "iread_ua", False)[0]
    assert _get(rd_rows, "unaccessed_state_ok") == [1.0]
    assert _get(rd_rows, "half_select_hold_snm_mv")[0] > 300
    assert _get(rd_rows, "read_snm_droop_mv")[0] <= snm1 + 1e-6
    ok, why = rd_bench.verdict(rd_rows)
    assert ok, why


def test_rd_assist_mis_sized_under_switch_fails(rd_views, tmp_path):
    """Planted fault: the VSSL switch drawn at 0.15 um (2.0 um in the schematic): the read current's IR drop eats
    the VSSc step, the bench's verdict fails."""
    p = rd_cell.default_params()
    bad = replace(p, dev=dict(p.dev, under=Mos(0.15, 0.13), footer=Mos(0.15, 0.13)))
    views = post_views(("rd_assist",), tmp_path)
    views.cells["rd_assist"] = extracted("rd_assist", tmp_path, params=bad, tag="pex_fault")
    rows = _rd_rows(views)
    ok, why = rd_bench.verdict(rows)
    assert not ok and "step" in why, why


@pytest.fixture(scope="module")
def ud_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("ud_post")
    views = post_views(("wl_driver_ud",), out)
    pairs = {"ss": [-40.0], "fs": [125.0]}
    ctx = BenchContext(list(pairs), [-40.0, 125.0], [VDD], views, out, pairs=pairs)
    from ipmarg.next import common
    old = common.NEXT_SHORT
    common.NEXT_SHORT = pairs
    try:
        return wlud_bench.bench(ctx)
    finally:
        common.NEXT_SHORT = old


def test_wl_underdrive_tracks_the_corner_and_keeps_iread(ud_rows):
    u = {r["corner"]: r["value"] for r in ud_rows if r["figure"] == "wl_underdrive_mv" and r.get("bias_v", 0) > 0}
    assert 40 < u["ss"] < u["fs"] < 200, u                          # deepest where the read SNM is worst
    assert all(r["value"] > 10 for r in ud_rows if r["figure"] == "read_snm_gain_mv")
    i_min, _ = spec_limits("iread_ss")
    assert min(_get(ud_rows, "iread_ua")) >= i_min
    assert all(r["value"] > 0 for r in ud_rows if r["figure"] == "read_delay_cost_ps")
    ok, why = wlud_bench.verdict(ud_rows)
    assert ok, why


def test_8t_cell_matrix_disturb_free(tmp_path):
    p = ipmarg("cell", "cells/bit8t.yaml", "--corners", "tt", "--temp", "27,125", "--vdd", "0.9", "--jobs", "2",
               "--out", tmp_path, check=True)
    d = pd.read_csv(tmp_path / "cell8t" / "results.csv")
    assert set(d.view) == {"8t"} and not (tmp_path / "cell").exists()
    diff = d[d.figure == "read_snm_minus_hold_mv"]["value"]
    assert len(diff) == 2 and diff.abs().max() < 0.5                 # the read port does not disturb the cell
    snm_min, _ = spec_limits("read_snm")
    assert d[d.figure == "read_snm_mv"]["value"].min() > snm_min + 100
    i_min, _ = spec_limits("iread_ss")
    assert d[d.figure == "iread_ua"]["value"].min() >= i_min
    assert d[d.figure == "cells_per_rbl"]["value"].min() >= 16
    assert (d[d.figure == "read_state_ok"]["value"] == 1).all()
    # the 6T specification never selects the 8T's rows
    chk = ipmarg("check", "--results", tmp_path)
    assert "8t" not in chk.stdout.lower().split("results:")[0]


def test_8t_monte_carlo_has_variance():
    p = bit8t.default_params()
    view = CellView("bit8t_probe6", bit8t.probe6_subckt(p, "bit8t_probe6"), "pre")
    s = mcb.run_kit(view, mcb.Conditions("tt", 27.0, VDD, hold_vdd=VDD), vmin._space8(p), 11, range(12),
                    ("hold", "write"), 2)
    hold, wm = s.figures["hold_snm"], s.figures["wl_write_margin"]
    assert 2 < np.std(hold[:, 0]) < 25 and 5 < np.std(wm[:, 0]) < 60     # Pelgrom-sized spreads, not zero
    assert len(vmin._space8(p).devices) == 8
