"""VDDc header with retention clamp over the full matrix (5 corners x -40/27/125 C; a DC pair and one transient
per temperature, ~1 s a corner), schematic and extracted from its layout: every cell keeps its state in sleep,
the retention level sits above the DRV with margin, the array's retention leakage ratio holds the spec row at
27 C, and VDDC wakes well inside the wake budget."""
from __future__ import annotations

from pathlib import Path

import pytest

from ipmarg import results, spec
from ipmarg.cells import vddc_header as cell
from ipmarg.periph import vddc_header as bench
from ipmarg.periph import post
from ipmarg.periph.column import BenchContext, schematic_views

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec.load(ROOT / "spec" / "sg13g2_6t.yaml")
LEAK = next(r for r in SPEC.rows if r.id == "retention_leakage")
WAKE = next(r for r in SPEC.rows if r.id == "wake_time")
# DRV of the cell: <= 0.16 V nominal at the worst corner (ipmarg cell); mismatch adds ~3 sigma. The clamp must
# stay 0.2 V above a 0.2 V DRV with mismatch (docs/periphery.md): floor 0.40 V.
RETENTION_FLOOR_MV = 400.0


@pytest.fixture(scope="module", params=["pre", "post"])
def df(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"hdr_{request.param}")
    views = schematic_views(("vddc_header",))
    if request.param == "post":
        views.view = "post"
        views.cells["vddc_header"] = post.extracted("vddc_header", out)
    ctx = BenchContext(["tt", "ss", "ff", "sf", "fs"], [-40.0, 27.0, 125.0], [1.2], views, out)
    rows = bench.bench(ctx)
    ok, why = bench.verdict(rows)
    assert ok, why
    return results.frame(rows)


def test_netlist_kit_devices_only():
    devs = [l for l in cell.subckt().splitlines() if l.startswith("X")]
    assert [l.split()[5] for l in devs] == ["sg13_lv_pmos"] * cell.default_params().header_fingers + ["sg13_lv_nmos"] * 2


def test_state_held_and_level(df):
    g = lambda f: df[df["figure"] == f]
    assert (g("retention_state_ok")["value"] == 1).all()
    lv = g("retention_vddc_mv")["value"]
    assert len(lv) == 15 and lv.min() >= RETENTION_FLOOR_MV and lv.max() <= 650, lv.tolist()


def test_array_retention_leakage_ratio(df):
    m = LEAK.measure
    sel = df[(df["figure"] == "array_retention_leakage_ratio") & df["temp_c"].isin(m.temps) & df["corner"].isin(m.corners)]
    assert len(sel) == 5
    assert sel["value"].max() <= LEAK.hi, sel[["corner", "value"]]


def test_wake_and_droop(df):
    w = df[df["figure"] == "vddc_wake_ns"]["value"]
    assert w.notna().all() and w.max() < 0.25 * WAKE.hi, w.tolist()    # VDDC alone: a quarter of the read budget
    d = df[df["figure"] == "vddc_write_droop_mv"]
    assert not d["detail"].str.contains("FAILED").any()
    assert d["value"].between(0, 150).all()


@pytest.mark.parametrize("step", ["drc", "lvs"])
def test_signoff_clean(step, tmp_path):
    """`make drc|lvs CELL=vddc_header`: the kit's full DRC deck (no density) and netgen LVS with pins and sizes."""
    from _periph_common import signoff
    rc, text = signoff(step, "vddc_header", tmp_path)
    assert rc == 0 and "PASS" in text, text
