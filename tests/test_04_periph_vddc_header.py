"""Retention row on the real 16x16 array: 256 bitcell instances (no multipliers) behind the VDDc header and its
clamp, the bitlines clamped to VDDC in sleep by the drawn bl_sleep cells, the precharge cells (keepers on VDDC).
CI runs the conditions `ipmarg check --short` holds the row at (27 C: tt and the worst corner ff), schematic at ff
and extracted (bitcell, header, precharge, bl_sleep) at both; ~1 min a deck. The full matrix runs in `make periph`.
"""
from __future__ import annotations

import copy
from pathlib import Path

import pytest

from ipmarg import results, spec
from ipmarg.cells import bl_sleep, vddc_header as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import vddc_header as bench
from ipmarg.periph.column import BenchContext, schematic_views

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "spec" / "sg13g2_6t.yaml")
LEAK = next(r for r in SPEC.rows if r.id == "retention_leakage")
WAKE = next(r for r in SPEC.rows if r.id == "wake_time")
NEEDS = ("vddc_header", "precharge", "bl_sleep")
# The retention level stays 0.1 V above the worst DRV mean + 3 sigma of the Monte Carlo (0.20 V, fs/125 C,
# docs/monte_carlo.md); at 27 C it sits near 0.5 V.
RETENTION_FLOOR_MV = 300.0


def _ctx(views, out, pairs):
    return BenchContext(list(pairs), sorted({t for ts in pairs.values() for t in ts}), [1.2], views, out,
                        workers=2, pairs=pairs)


@pytest.fixture(scope="module", params=["pre", "post"])
def rows(request, short_forms):
    """The 16x16 retention bench over the CI short form, schematic and with every cell extracted (the runs
    `.ci/run` makes for the unmet list: `ipmarg periph --cell vddc_header --short [--post-layout]`)."""
    rows = short_forms("periph_vddc_header" + ("_post" if request.param == "post" else ""))
    assert {r["view"] for r in rows} == {request.param}
    ok, why = bench.verdict(rows)
    assert ok, why
    return rows


def test_netlists_kit_devices_only():
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    assert [d[5] for d in devs] == ["sg13_lv_pmos"] * cell.default_params().header_fingers + ["sg13_lv_nmos"] * 2
    sl = [l.split() for l in bl_sleep.subckt().splitlines() if l.startswith("X")]
    # BL -> VDDC and BLB -> VDDC, gates on SLEEP
    assert [(d[1], d[2], d[3], d[5]) for d in sl] == [("BL", "SLEEP", "VDDC", "sg13_lv_nmos"),
                                                      ("BLB", "SLEEP", "VDDC", "sg13_lv_nmos")]


def test_array_is_256_instances(tmp_path):
    """The deck holds one instance per cell (no m= multipliers), 16 precharge and 16 bl_sleep cells."""
    ctx = _ctx(schematic_views(NEEDS), tmp_path, {"ff": [27.0]})
    job, _ = bench.build_job(ctx, "ff", [27.0])
    arr = job.extra_files["array.sp"]
    cells = [l for l in arr.splitlines() if l.startswith("Xc")]
    assert len(cells) == 256 and not any(" m=" in l for l in arr.splitlines())
    assert sum(l.startswith("Xpre") for l in arr.splitlines()) == 16
    assert sum(l.startswith("Xbls") for l in arr.splitlines()) == 16


def test_retention_ratio_at_spec_conditions(rows):
    df = results.frame(rows)
    sel = df[(df["figure"] == "array_retention_leakage_ratio") & (df["temp_c"] == 27.0)]
    assert len(sel) >= 1
    assert sel["value"].max() <= LEAK.hi, sel[["corner", "view", "value"]]
    # the sleep state is the designed one: bitlines at VDDC
    bl = df[df["figure"] == "retention_bl_mv"]["value"].to_numpy()
    lv = df[df["figure"] == "retention_vddc_mv"]["value"].to_numpy()
    assert abs(bl - lv).max() < 5.0
    assert lv.min() >= RETENTION_FLOOR_MV


def test_states_and_wake(rows):
    df = results.frame(rows)
    for f in ("retention_state_ok", "array_write_ok"):
        assert (df[df["figure"] == f]["value"] == 1).all(), f
    w = df[df["figure"] == "array_wake_ns"]["value"]
    assert w.notna().all() and w.max() < 0.25 * WAKE.hi
    assert (df[df["figure"] == "bl_restore_ns"]["value"] <= df[df["figure"] == "array_wake_ns"]["value"].max()).all()


def test_verdict_uses_every_flag(rows):
    """A bench result whose flag is 0 fails the verdict (every flag the bench computes)."""
    assert bench.verdict(rows)[0]
    for flag in ("retention_state_ok", "array_write_ok"):
        bad = copy.deepcopy(rows)
        next(r for r in bad if r["figure"] == flag)["value"] = 0.0
        assert not bench.verdict(bad)[0], flag


# DRC: the one batch run of tests/test_01_drc_cells.py (alone, mirrored tile, placed in the block, planted faults);
# `make drc` itself is held in tests/test_01_drc_bit6t.py
@pytest.mark.parametrize("step", ["lvs"])
@pytest.mark.parametrize("name", ["vddc_header", "bl_sleep"])
def test_signoff_clean(step, name, tmp_path):
    """`make drc|lvs CELL=...`: the kit's full DRC deck (no density) and netgen LVS with pins and sizes."""
    from _periph_common import signoff
    rc, text = signoff(step, name, tmp_path)
    assert rc == 0 and "PASS" in text, text
