"""ipmarg sweep on the real cell, short form: the sign of each assist's sensitivity, read SNM with droop never above
the clamped read SNM, and the two assisted specification rows at tt/27 and the extreme corners."""
from __future__ import annotations

import dataclasses

import math
from pathlib import Path

import pandas as pd
import pytest

from ipmarg import results
from ipmarg import spec as specmod
from ipmarg.assist import defs, fit
from ipmarg.cells import bit6t
from ipmarg.commands import sweep

SPEC = "spec/sg13g2_6t.yaml"
SHORT = [("tt", [27.0]), ("ss", [125.0]), ("ff", [-40.0]), ("sf", [-40.0]), ("fs", [125.0])]
BIASES = [0.0, 0.1, 0.15, 0.3]


@pytest.fixture(scope="module")
def sweep_rows():
    p = bit6t.default_params()
    # the issue-14 combined and drawn assists have their own tests (tests/test_09_next_sweep.py)
    singles = [a for a in defs.ASSISTS.values() if not a.moves and not a.drawn]
    all_tt = sweep.run_sweep(p, singles, BIASES, [("tt", [27.0])], [0.9])
    spec_assists = [defs.get("vddc_raise"), defs.get("negbl")]
    extremes = sweep.run_sweep(p, spec_assists, [0.0, 0.1, 0.15], SHORT[1:], [0.9])
    rows = all_tt + extremes
    return rows, fit.sensitivity_rows(rows)


def _slope(sens, assist, figure, corner="tt", temp=27.0):
    hit = [r for r in sens if r["assist"] == assist and r["figure"] == f"sensitivity_{figure}_per_v"
           and r["corner"] == corner and r["temp_c"] == temp]
    assert len(hit) == 1, (assist, figure)
    return hit[0]["value"]


@pytest.mark.parametrize("assist,figure,sign", [
    ("vddc_raise", "read_snm_mv", +1),     # read SNM rises with VDDc raise
    ("vssc_neg", "read_snm_mv", +1),
    ("wl_underdrive", "read_snm_mv", +1),
    ("wl_underdrive", "iread_ua", -1),     # ... and costs read current
    ("wl_underdrive", "read_delay_ns", +1),
    ("vssc_neg", "iread_ua", +1),
    ("negbl", "wl_write_margin_mv", +1),   # write margin rises with negative BL
    ("vddc_droop", "wl_write_margin_mv", +1),
    ("wl_boost", "wl_write_margin_mv", +1),
    ("vssc_raise", "wl_write_margin_mv", +1),
    ("negbl", "write_delay_ns", -1),
    ("wl_boost", "write_delay_ns", -1),
    ("wl_boost", "half_select_snm_mv", -1),   # boosted WL upsets the half-selected cells (Mann Fig. 13)
    ("vssc_raise", "half_select_snm_mv", -1),
    ("vddc_droop", "column_hold_snm_mv", -1),
])
def test_sign_of_each_sensitivity_on_the_real_cell(sweep_rows, assist, figure, sign):
    s = _slope(sweep_rows[1], assist, figure)
    assert math.copysign(1, s) == sign and abs(s) > 1e-3, f"{assist} {figure}: {s:g} per V"


def test_negative_bl_leaves_half_selected_cells_and_wl_boost_is_exactly_linear(sweep_rows):
    sens = sweep_rows[1]
    assert abs(_slope(sens, "negbl", "half_select_snm_mv")) < 1.0
    assert _slope(sens, "wl_boost", "wl_write_margin_mv") == pytest.approx(1000.0, abs=0.5)


def test_read_snm_with_droop_never_above_clamped_and_difference_reported(sweep_rows):
    df = pd.DataFrame(sweep_rows[0])
    key = ["assist", "corner", "temp_c", "vdd_v", "bias_v"]
    clamped = df[df["figure"] == "read_snm_mv"].set_index(key)["value"]
    droop = df[df["figure"] == "read_snm_droop_mv"].set_index(key)["value"]
    loss = df[df["figure"] == "read_snm_droop_loss_mv"].set_index(key)["value"]
    assert len(clamped) >= 3 * len(BIASES) and set(clamped.index) == set(droop.index) == set(loss.index)
    for k in clamped.index:
        assert math.isfinite(droop[k]), k
        assert droop[k] <= clamped[k] + 1e-9, (k, droop[k], clamped[k])
        assert loss[k] == pytest.approx(clamped[k] - droop[k], abs=1e-9)
    # the droop row says which bitline levels it used: 300 mV of differential, the largest swing at sense enable
    details = df[df["figure"] == "read_snm_droop_mv"]["detail"]
    assert details.str.contains("at dBL=300 mV").all()


def _verdict(rows, row_id):
    df = results.frame(rows)
    row = next(r for r in specmod.load(SPEC).rows if r.id == row_id)
    if row_id == "write_margin_negbl":
        # the spec row now reads the real cap_cmim boost (assist negbl_boost, periphery bench); the sweep's ideal
        # negative bitline at the design level (-150 mV) is held against the same limit
        row = dataclasses.replace(row, measure=dataclasses.replace(row.measure, assist="negbl", bias_v=0.15))
    return specmod.evaluate(row, df, "pre", short=True)


@pytest.mark.parametrize("row_id", ["read_snm_vddc_raise", "write_margin_negbl"])
def test_assisted_spec_rows_hold_at_short_corners(sweep_rows, row_id):
    v = _verdict(sweep_rows[0], row_id)
    assert not v.missing, v.missing
    assert v.status == "PASS", (row_id, v.value_text, v.worst_condition)


def test_write_row_fails_without_the_negative_bitline(sweep_rows):
    """Planted fault: the boost does not reach the bitline (BL stays at 0 V): the negbl row must fail."""
    opened = [dict(r, bias_v=0.15) for r in sweep_rows[0]
              if r["assist"] == "negbl" and r["bias_v"] == 0.0]
    v = _verdict(opened, "write_margin_negbl")
    assert v.status == "FAIL", (v.value_text, v.worst_condition)


def test_cli_writes_tables_and_plots(tmp_path):
    from ipmarg.cli import main
    rc = main(["sweep", "--assist", "vddc_raise,negbl", "--bias", "0:0.1:0.1", "--corners", "tt", "--temp", "27",
               "--out", str(tmp_path)])
    assert rc == 0
    d = Path(tmp_path) / "sweep"
    for name in ("results.csv", "sensitivity.csv", "sensitivity.json", "margin_delay_read.csv",
                 "margin_delay_write.json", "paper_trends.md", "window.json", "plots/margin_delay_read.png",
                 "plots/margin_delay_write.png", "plots/sensitivity.png"):
        assert (d / name).is_file() and (d / name).stat().st_size > 0, name
    read = pd.read_csv(d / "margin_delay_read.csv")
    assert set(read["bias_v"]) == {0.0, 0.1} and read["delay_ns"].gt(0).all() and read["margin_mv"].gt(0).all()


def test_read_row_fails_with_a_cell_ratio_1_pull_down():
    """Planted fault (brief): pull-down shrunk to cell ratio 1: +100 mV of VDDc must not rescue the read row."""
    weak = bit6t.load("tests/cases/bit6t_ratio1.yaml")
    rows = sweep.run_sweep(weak, [defs.get("vddc_raise")], [0.0, 0.1], [("fs", [125.0])], [0.9])
    v = _verdict(rows, "read_snm_vddc_raise")
    assert v.status == "FAIL", (v.value_text, v.worst_condition)
