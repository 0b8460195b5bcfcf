"""Write driver with the negative-BL boost (cap_cmim + NMOS kick capacitor), driven by the drawn boost_timing cell:
kit devices only, DRC and LVS clean; on the extracted driver, precharge, boost timing and bitcells (a 16-row column)
the transient write margin (spec row write_margin_negbl: VDD - the lowest WL level at which the far-end cell is
written and stays written after the word line falls, by bisection) and the negative-BL level (row negbl_level) pass
over the short form at 0.9 V; the bench's verdict uses every flag it computes (a planted 0 fails it); the DC
"held at the peak" figure, kept as information, is never below the transient row (it is the optimistic method);
and the planted fault, the boost capacitor opened in the layout (no Vmim), is caught: LVS fails and both spec rows
fail on the extracted fault."""
from __future__ import annotations

from pathlib import Path

import pytest

from ipmarg import periphery_area, results, spec
from ipmarg.cells import write_driver as cell
from ipmarg.commands.periph import post_views
from ipmarg.periph import write_driver as bench
from ipmarg.periph.column import SHORT_PAIRS, BenchContext, row

from _periph_common import ROOT, signoff

SPEC = spec.load(ROOT / "spec" / "sg13g2_6t.yaml")
LEVEL = next(r for r in SPEC.rows if r.id == "negbl_level")
WM = next(r for r in SPEC.rows if r.id == "write_margin_negbl")
SHARE = next(r for r in SPEC.rows if r.id == "periphery_share")
NEEDS = ("precharge", "write_driver", "boost_timing")
# what `ipmarg check --short` asks of the two rows: the margin at tt/27, ss/125, ff/-40 and sf/-40 (its worst
# corner), the level also at ss/-40 and ff/125 (its extremes); the margin is bisected only where it is asked
MARGIN_PAIRS = {"tt": [27.0], "ss": [125.0], "ff": [-40.0], "sf": [-40.0]}
LEVEL_ONLY = {("ss", -40.0), ("ff", 125.0)}
MARGIN_PAIRS_LIST = [(c, t) for c, ts in MARGIN_PAIRS.items() for t in ts] + sorted(LEVEL_ONLY)


def test_netlist_kit_devices_only():
    devs = [l.split() for l in cell.subckt().splitlines() if l.startswith("X")]
    models = [d[-3] if d[-3].startswith("cap") else d[5] for d in devs]
    assert models.count("cap_cmim") == 1 and set(models) == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}
    kick = [d for d in devs if d[0].startswith("XCK")]
    assert kick and all(d[1] == d[3] == "NBL" and d[2] == "KICK" for d in kick)   # gate KICK, source/drain NBL


def test_assist_periphery_share_meets_spec():
    """The drawn write driver (with the other drawn cells) against the spec row; the write driver and the VDDc
    header are assist periphery, the base periphery only counts in the tile."""
    sh = periphery_area.periphery_share()
    assert "write_driver" in sh.cells, sh.missing
    assert {"write_driver", "vddc_header"} <= set(periphery_area.ASSIST)
    assert sh.assist_um2 < sh.periphery_um2 and sh.share_pct < sh.all_share_pct
    from ipmarg.cells.periph_layout import bitcell_pitch
    assert sh.cells["write_driver"][2] == pytest.approx(bitcell_pitch()[0])      # still on the column pitch
    v = spec.evaluate(SHARE, results.frame(periphery_area.rows_for(sh)), "post", short=True)
    assert v.status == "PASS", (v.value_text, sh.table())


# DRC: the one batch run of tests/test_01_drc_cells.py (alone, mirrored tile, placed in the block, planted faults);
# `make drc` itself is held in tests/test_01_drc_bit6t.py
@pytest.mark.parametrize("step", ["lvs"])
def test_signoff_clean(step, tmp_path):
    rc, text = signoff(step, "write_driver", tmp_path)
    assert rc == 0 and "PASS" in text, text


def _bench(out: Path, pairs: dict, level_only=frozenset(), params=None) -> list:
    views = post_views(NEEDS, out, {"write_driver": params} if params else None)
    ctx = BenchContext(list(pairs), sorted({t for v in pairs.values() for t in v}), [0.9], views, out, pairs=pairs,
                       extra={"level_only": set(level_only)})
    return bench.bench(ctx)


@pytest.fixture(scope="module")
def post_rows(short_forms):
    """The extracted write path over the CI short form (`ipmarg periph --cell write_driver --short --post-layout`,
    the run `.ci/run` makes for the unmet list)."""
    return short_forms("periph_write_driver_post")


def test_post_layout_level_and_write_margin(post_rows):
    df = results.frame(post_rows)
    lv = spec.evaluate(LEVEL, df, "post", short=True)
    wm = spec.evaluate(WM, df, "post", short=True)
    assert lv.status == "PASS", (lv.value_text, lv.worst_condition)
    assert wm.status == "PASS", (wm.value_text, wm.worst_condition)
    pairs = sum(len(t) for t in SHORT_PAIRS.values())
    levels = df[df["figure"] == "negbl_level_mv"]
    assert len(levels) == pairs * 2 * 2 * 2     # conditions x cap corners x (BL, BLB) x (WL = VDD, limit WL)
    margins = df[(df["figure"] == "wl_write_margin_mv") & (df["assist"] == "negbl_boost")]
    # bisected where `ipmarg check --short` asks for the margin row (tt/27, ss/125, ff/-40, sf/-40), level and
    # flags only at the short form's other pairs
    level_only = bench.short_level_only(SHORT_PAIRS, "post")
    assert {(c, t) for c, t in zip(margins["corner"], margins["temp_c"])} == \
        {(c, t) for c, ts in SHORT_PAIRS.items() for t in ts} - level_only
    assert len(margins) == (pairs - len(level_only)) * 2 * 2     # bisected conditions x cap corners x sides
    assert set(zip(df["corner"], df["temp_c"])) >= set(MARGIN_PAIRS_LIST)
    ok, why = bench.verdict(post_rows)
    assert ok, why


def test_transient_margin_below_dc_at_peak(post_rows):
    """The DC WL sweep with the bitline held at its peak (information) is the optimistic method: never below the
    transient row at the same condition (the boost decays; DC holds it)."""
    tr = {}
    for r in post_rows:
        if r["figure"] == "wl_write_margin_mv" and r["assist"] == "negbl_boost":
            cap = "bcs" if "cap bcs" in r["detail"] else "wcs"
            key = (r["corner"], r["temp_c"], cap)
            tr[key] = min(tr.get(key, 1e9), r["value"])
    dc = {(r["corner"], r["temp_c"], "bcs" if "cap bcs" in r["detail"] else "wcs"): r["value"]
          for r in post_rows if r["figure"] == "wl_write_margin_dc_peak_mv"}
    assert tr and set(tr) <= set(dc)
    for k, v in tr.items():
        assert dc[k] >= v - 5.0, (k, dc[k], v)


def _synthetic(flag_value: float = 1.0, flag: str = "negbl_write_at_limit_ok") -> list:
    """A bench result that passes every figure, with one flag planted to flag_value."""
    rows = []
    for side in ("BL", "BLB"):
        rows.append(row("negbl_level_mv", -180.0, "mV", "tt", 27.0, 0.9, f"{side}, cap bcs", "post", bench.BENCH))
        rows.append(row("wl_write_margin_mv", 300.0, "mV", "tt", 27.0, 0.9, f"{side}, cap bcs", "post", bench.BENCH,
                        assist="negbl_boost"))
        for f in bench.FLAGS:
            rows.append(row(f, flag_value if f == flag else 1.0, "1", "tt", 27.0, 0.9, f"{side}, cap bcs", "post",
                            bench.BENCH))
    return rows


@pytest.mark.parametrize("flag", bench.FLAGS)
def test_verdict_fails_on_a_planted_flag(flag):
    ok, why = bench.verdict(_synthetic())
    assert ok, why
    ok, why = bench.verdict(_synthetic(0.0, flag))
    assert not ok and flag in why, why
    ok, why = bench.verdict([r for r in _synthetic() if r["figure"] != flag])   # a flag not measured fails too
    assert not ok, why


@pytest.fixture(scope="module")
def fault_rows(tmp_path_factory):
    out = tmp_path_factory.mktemp("wd_fault")
    # conditions `ipmarg check --short` holds: tt/27 and the write-margin row's own worst corner sf/-40
    return _bench(out, {"tt": [27.0], "sf": [-40.0]}, params=cell.default_params().with_fault())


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
