"""Write driver with the cap_cmim negative-BL boost: kit devices only, DRC and LVS clean; the extracted driver,
precharge and bitcells (a 16-row column) keep the boosted bitline inside the spec's negative-BL window and give the
write margin its spec row over the short form at 0.9 V; and the planted fault, the boost capacitor opened in the
layout (no Vmim: the top plate floats), is caught: LVS fails and both spec rows fail on the extracted fault. The
compact layout (boost capacitor over the devices) keeps the assist periphery's share of the 16x16 tile inside its
spec row."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from ipmarg import periphery_area, results, spec
from ipmarg.cells import write_driver as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import write_driver as bench
from ipmarg.periph.column import SHORT_PAIRS, BenchContext

from _periph_common import ROOT, signoff

SPEC = spec.load(ROOT / "spec" / "sg13g2_6t.yaml")
LEVEL = next(r for r in SPEC.rows if r.id == "negbl_level")
WM_ROW = next(r for r in SPEC.rows if r.id == "write_margin_negbl")
SHARE = next(r for r in SPEC.rows if r.id == "periphery_share")
# The write-margin row with the real boost's rows selected (assist negbl_boost; the spec row moves to it)
WM = WM_ROW if WM_ROW.measure.assist == "negbl_boost" else replace(
    WM_ROW, measure=replace(WM_ROW.measure, assist="negbl_boost", bias_v=0.0))


def test_netlist_kit_devices_only():
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    models = [d[-3] if d[-3].startswith("cap") else d[5] for d in devs]
    assert models.count("cap_cmim") == 1 and set(models) == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}


def test_assist_periphery_share_meets_spec():
    """The drawn write driver (with the other drawn cells) against the spec row, and the definition: the write
    driver and the VDDc header are the assist periphery, the base periphery only counts in the tile."""
    sh = periphery_area.periphery_share()
    assert "write_driver" in sh.cells, sh.missing
    assert set(periphery_area.ASSIST) == {"write_driver", "vddc_header"}
    assert sh.assist_um2 < sh.periphery_um2 and sh.share_pct < sh.all_share_pct
    from ipmarg.cells.periph_layout import bitcell_pitch
    assert sh.cells["write_driver"][2] == pytest.approx(bitcell_pitch()[0])      # still on the column pitch
    v = spec.evaluate(SHARE, results.frame(periphery_area.rows_for(sh)), "post", short=True)
    assert v.status == "PASS", (v.value_text, sh.table())


@pytest.mark.parametrize("step", ["drc", "lvs"])
def test_signoff_clean(step, tmp_path):
    rc, text = signoff(step, "write_driver", tmp_path)
    assert rc == 0 and "PASS" in text, text


def _bench(out: Path, pairs: dict, params=None) -> list:
    views = post_views(("precharge", "write_driver"), out, {"write_driver": params} if params else None)
    ctx = BenchContext(list(pairs), sorted({t for v in pairs.values() for t in v}), [0.9], views, out, pairs=pairs)
    return bench.bench(ctx)


@pytest.fixture(scope="module")
def post_rows(tmp_path_factory):
    return _bench(tmp_path_factory.mktemp("wd_post"), SHORT_PAIRS)


def test_post_layout_level_and_write_margin(post_rows):
    df = results.frame(post_rows)
    lv = spec.evaluate(LEVEL, df, "post", short=True)
    wm = spec.evaluate(WM, df, "post", short=True)
    assert lv.status == "PASS", (lv.value_text, lv.worst_condition)
    assert wm.status == "PASS", (wm.value_text, wm.worst_condition)
    levels = df[df["figure"] == "negbl_level_mv"]
    assert len(levels) == 6 * 2 * 2        # conditions x cap corners x (BL, BLB)
    # the boost does something: with it the margin is well above the unassisted margin in its detail
    ok, why = bench.verdict(post_rows)
    assert ok, why


def test_boost_level_follows_charge_sharing(post_rows):
    """The NBL node's kick against the charge-sharing estimate dV = -VDD Cb / (Cb + C_rest): the C_rest it
XX
    plus the precharge and write-driver junctions)."""
    cb = cell.default_params().boost_cap.cap_f() * 0.9      # bcs
    nbl = [r for r in post_rows if r["figure"] == "negbl_nbl_node_mv" and "cap bcs" in r["detail"]]
    for r in nbl:
        c_rest = cb * (1e3 * r["vdd_v"] / abs(r["value"]) - 1)
        assert 15e-15 < c_rest < 50e-15, (r["corner"], r["temp_c"], r["value"], c_rest)


@pytest.fixture(scope="module")
def fault_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("wd_fault")
    # conditions `ipmarg check --short` holds: tt/27 and the write-margin row's own worst corner sf/-40
    return _bench(out, {"tt": [27.0], "sf": [-40.0]}, cell.default_params().with_fault())


def test_fault_open_boost_cap_fails_both_rows(fault_rows):
    df = results.frame(fault_rows)
    lv = spec.evaluate(LEVEL, df, "post", short=True)
    wm = spec.evaluate(WM, df, "post", short=True)
    assert lv.status == "FAIL", (lv.status, lv.value_text)
    assert wm.status == "FAIL", (wm.status, wm.value_text)


def test_fault_open_boost_cap_fails_lvs(tmp_path):
    from ipmarg.signoff import lvs
    p = cell.default_params().with_fault()
    ly, top = cell.layout(p)
    res = lvs.check_layout(ly, top, cell.subckt(p), "write_driver", tmp_path)
    assert not res.clean
