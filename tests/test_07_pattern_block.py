"""The brief's transistor-level pattern on the 8x8 block (`ipmarg pattern --array 8x8 --seq write,sleep,wake,read`,
here 8 accesses and a 100 ns sleep): the whole block -- decoder, control, column periphery, array -- as the tiler netlists it, in
ngspice, every write and read checked word by word and the word line of every access probed.

Here: the 8x8 block at tt/27 C at 1.2 V and at 0.9 V (NBLEN = 1, the negative-bitline write mode), and -- from the
CI short forms (ipmarg/shortforms.py) -- the 16x16 block's write/sleep/wake/read pattern at the short conditions with
the wake row and the BL swing of its reads, its retention leakage, and the extracted block. The planted faults of
the block (caught and listed misses) are in tests/test_07_pattern_faults.py."""
from __future__ import annotations

import math

import pytest

from ipmarg import results
from ipmarg import spec as specmod

from conftest import ROOT, ipmarg

SPEC = ROOT / "spec" / "sg13g2_6t.yaml"

CONDITIONS = "tt/27/1.2,tt/27/0.9"


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    out = tmp_path_factory.mktemp("pattern8x8")
    # 8 accesses (4 words written, a 100 ns sleep, the wake, the 4 words read), as long as the checks below need
    # (the sleep's entry and exit with the data kept; VDDC falls ~40 mV/us, so no pattern sleep of a CI length
    # reaches the retention level, which the 16x16 block's wake runs start from): the brief's 24 cycles with 2 us
    # sleeps run in `make pattern` (344 s on two cores against 165 s for 8 accesses with a 500 ns sleep)
    r = ipmarg("pattern", "--array", "8x8", "--cycles", "8", "--seq", "write,sleep,wake,read", "--sleep-ns", "100",
               "--conditions", CONDITIONS, "--jobs", "2", "--no-plots", "--out", out)
    return r, results.load_all(out)


def _value(df, figure, vdd, detail=None):
    m = df[(df.figure == figure) & (df.vdd_v == vdd)]
    if detail:
        m = m[m.detail.str.endswith(detail)]
    assert len(m) == 1, (figure, vdd, detail, m)
    return float(m["value"].iloc[0])


def test_brief_pattern_runs_and_passes(run):
    r, df = run
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    for vdd in (1.2, 0.9):
        assert _value(df, "pattern_pass", vdd) == 1.0
        assert _value(df, "pattern_failed_steps", vdd) == 0.0


@pytest.mark.parametrize("vdd", [1.2, 0.9])
def test_access_and_cycle_inside_the_clock(run, vdd):
    """Every read's clock-to-Q and every access's busy time (word line and SE back low, bitlines restored) fit in
    the 10 ns clock of the pattern with room: a block that reads right only because the reader samples late fails."""
    _, df = run
    acc = _value(df, "access_time_ns", vdd)
    busy = _value(df, "cycle_time_ns", vdd)
    assert math.isfinite(acc) and 0.2 < acc < 5.0, acc
    assert math.isfinite(busy) and busy < 9.0, busy


def test_negative_bitline_only_in_the_0p9v_mode(run):
    """NBLEN = 1 below 1.0 V: the 0.9 V writes drive the written bitline below ground; the array keeps its data."""
    _, df = run
    assert _value(df, "pattern_negbl_mv", 0.9, "most negative") < -50.0


# ---------------------------------------------------------------- the 16x16 block (CI short forms pattern_*)
ROWS = {r.id: r for r in specmod.load(SPEC).rows}
WAKE = ROWS["wake_time"]
LEAK = ROWS["retention_leakage"]
SWING = ROWS["bl_swing"]


@pytest.fixture(scope="module")
def block16(short_forms):
    import pandas as pd
    return pd.DataFrame(short_forms("pattern_wake", "pattern"))


@pytest.fixture(scope="module")
def retention16(short_forms):
    import pandas as pd
    return pd.DataFrame(short_forms("pattern_retention"))


@pytest.fixture(scope="module")
def block16_post(short_forms):
    """The whole 16x16 block after Magic R+C extraction: the pattern, the wake row and the retention row at tt/27,
    the retention row at ff/27 (short forms pex_sram16x16, pattern_post, pattern_post_retention)."""
    import pandas as pd
    short_forms("pex_sram16x16", expect_rows=False)
    return pd.DataFrame(short_forms("pattern_post") + short_forms("pattern_post_retention"))


def test_block16_pattern_passes_at_the_short_conditions(block16):
    """write, sleep, wake, read on the whole 16x16 block at every condition `ipmarg check --short` holds the wake
    row at: every access passes, the word line of each access is the addressed one."""
    df = block16
    want = set(WAKE.conditions(short=True))
    got = df[df.figure == "pattern_pass"]
    assert {(c, float(t)) for c, t in zip(got.corner, got.temp_c)} >= want, got
    assert (got["value"] == 1.0).all(), got
    assert (df[df.figure == "pattern_failed_steps"]["value"] == 0.0).all()


def test_block16_wake_row_measured_within_its_limit(block16):
    df = block16
    w = df[df.figure == "wake_to_read_ns"]
    assert {(c, float(t)) for c, t in zip(w.corner, w.temp_c)} >= set(WAKE.conditions(short=True))
    assert w["value"].map(math.isfinite).all(), w
    assert (w["value"] > 0.3).all() and (w["value"] <= WAKE.hi).all(), w[["corner", "temp_c", "value"]]
    assert specmod.evaluate(WAKE, df, "pre", short=True).status == "PASS"


def test_block16_reads_give_a_swing_at_se(block16):
    """Every read of the schematic block: SE fires with the bitlines already apart (information: the schematic has
    no wire capacitance, so the row is held on the extracted block, test_block16_after_extraction). Before the
    control's replica word line took the decoder's gate path SE fired with 1-6 mV on the bitlines."""
    sw = block16[block16.figure == "pattern_bl_swing_at_se_mv"]
    assert len(sw) == 2 * len(WAKE.conditions(short=True)), sw
    assert (sw["value"] > SWING.lo).all(), sw[["corner", "temp_c", "value", "detail"]]
    assert block16[block16.figure == "bl_swing_at_se_mv"].empty


def test_block16_retention_leakage_is_held_by_the_row(retention16):
    """The block's retention leakage: the current fed into the array's retention domain in the block's own DC
    sleep state over active idle, at the row's short conditions; the sleep state is the designed one (VDDC at the
    clamp's level, the bitlines clamped to it, SE and SEI high, RBL at 0); the block's whole VDD current is
    written beside it."""
    df = retention16
    r = df[df.figure == "array_retention_leakage_ratio"]
    assert {(c, float(t)) for c, t in zip(r.corner, r.temp_c)} == set(LEAK.conditions(short=True)), r
    assert r["value"].map(math.isfinite).all() and (r["value"] > 0).all(), r
    for f in ("block_sleep_current_na", "block_idle_current_na", "array_retention_feed_sleep_na",
              "array_retention_feed_idle_na", "block_retention_leakage_ratio"):
        v = df[df.figure == f]["value"]
        assert len(v) == len(r) and (v > 0).all(), f
    vddc = df[df.figure == "retention_block_vddc_mv"]["value"]
    bl = df[df.figure == "retention_block_bl_max_mv"]["value"]
    assert vddc.between(350, 700).all() and (bl.to_numpy() - vddc.to_numpy() < 20).all(), (vddc, bl)
    assert (df[df.figure == "retention_state_ok"]["value"] == 1.0).all()
    v = specmod.evaluate(LEAK, df, "pre", short=True)
    assert (v.status == "FAIL") == bool((r["value"] > LEAK.hi).any()), (v.status, r["value"].tolist())
    assert v.status == "PASS", (v.status, v.value_text, v.worst_condition)


def test_block16_after_extraction(block16_post):
    """The whole block extracted (Magic R+C, 2,900 devices, 12,000 R, 12,000 C): the write/sleep/wake/read pattern
    passes, and the wake, retention and BL-swing rows are met at their post-layout short conditions."""
    df = block16_post
    assert (df["view"] == "post").all()
    p = df[df.figure == "pattern_pass"]
    assert len(p) == 1 and p["value"].iloc[0] == 1.0, p
    for row in (WAKE, LEAK, SWING):
        v = specmod.evaluate(row, df, "post", short=True)
        assert v.status == "PASS", (row.id, v.status, v.value_text, v.worst_condition, v.missing)
