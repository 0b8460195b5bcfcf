"""Issue 14 assists in `ipmarg sweep`: the combined assist moves VDDc up and VSSc down by half the bias each (ideal
sources, vddc_vssc), the drawn rd_assist is simulated by its own bench through the sweep's dispatch, and both give a
read-SNM sensitivity of the same sign and size, with Iread rising (docs/next_release.md explains the difference)."""
from __future__ import annotations

import pytest

from ipmarg.assist import bench, defs, fit
from ipmarg.cells import bit6t
from ipmarg.characterize import CellView
from ipmarg.commands import sweep


def test_combined_assist_moves_both_rails_by_half_the_bias():
    for name in ("vddc_vssc", "rd_assist"):
        a = defs.get(name)
        lv0, lv = a.levels(0.9, 0.0).as_dict(), a.levels(0.9, 0.2).as_dict()
        moved = {k: lv[k] - lv0[k] for k in lv if abs(lv[k] - lv0[k]) > 1e-12}
        assert moved == pytest.approx({"vddc": 0.1, "vssc": -0.1}), name
    with pytest.raises(Exception, match="between"):
        defs.check_bias(defs.get("vddc_vssc"), 1.2, 0.4)        # 1.6 V across the cell: refused


def test_ideal_deck_moves_vddc_and_vssc_sources():
    p = bit6t.default_params()
    deck, _ = bench.render_deck(CellView.schematic(p), defs.get("vddc_vssc"), "tt", [27.0], 0.9, [0.2],
                                p.pass_gate.w_um, p.pass_gate.l_um)
    assert "alter vvddc dc=1" in deck and "alter vvss dc=-0.1" in deck


def test_drawn_assists_dispatch_to_their_benches():
    p = bit6t.default_params()
    job, _ = bench.build_job(CellView.schematic(p), defs.get("rd_assist"), "tt", [27.0], 0.9, [0.0, 0.2],
                             p.pass_gate.w_um, p.pass_gate.l_um)
    assert "drawn VDDc/VSSc read-assist bench" in job.deck and "rd_assist" in job.extra_files["cells.sp"]
    job, _ = bench.build_job(CellView.schematic(p), defs.get("wl_underdrive_drawn"), "tt", [27.0], 0.9, [0.0],
                             p.pass_gate.w_um, p.pass_gate.l_um)
    assert "drawn WL-underdrive bench" in job.deck and "wl_driver_ud" in job.extra_files["cells.sp"]


@pytest.fixture(scope="module")
def sens():
    p = bit6t.default_params()
    rows = sweep.run_sweep(p, [defs.get("vddc_vssc"), defs.get("rd_assist")], [0.0, 0.1, 0.2], [("tt", [27.0])],
                           [0.9], workers=2)
    return rows, fit.sensitivity_rows(rows)


def _slope(s, assist, fig):
    (v,) = [r["value"] for r in s if r["assist"] == assist and r["figure"] == f"sensitivity_{fig}_per_v"]
    return v


def test_drawn_and_ideal_sensitivities_agree_in_sign_and_size(sens):
    rows, s = sens
    for fig in ("read_snm_mv", "iread_ua"):
        ideal, drawn = _slope(s, "vddc_vssc", fig), _slope(s, "rd_assist", fig)
        assert ideal > 0 and drawn > 0, (fig, ideal, drawn)
        assert 0.6 < drawn / ideal < 1.4, (fig, ideal, drawn)
    assert _slope(s, "rd_assist", "read_delay_ns") < 0
    lv = [r for r in rows if r["assist"] == "rd_assist" and r["figure"] == "rd_vssc_level_mv" and r["bias_v"] == 0.2]
    assert -100 < lv[0]["value"] < -80                               # VSSL -0.1 V, reached at >= 80 %
