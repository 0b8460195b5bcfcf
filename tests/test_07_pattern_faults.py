"""The block's planted faults (ipmarg/pattern/faultcases.py), every one of them in CI: those the checks catch must be
caught (the check's own verdict, exit 1, never a run that errored), and those no check catches today stay in as
listed misses with their measured outcome (`.ci/run` prints the list; a miss does not fail CI, a case that stops
being reported does). The runs are the CI short form `faults` (ipmarg/shortforms.py): one run of each case."""
from __future__ import annotations

import re

import pytest

from ipmarg import results
from ipmarg import spec as specmod
from ipmarg.pattern import faultcases
from ipmarg.pattern.block import stuck_position

from conftest import ROOT

# the cases the catalogue must keep (issue 30): a miss is never dropped nor swapped for a case that passes
MUST_CATCH = {"stuck_cell", "swap_decoder", "sleep_sense"}
LISTED_MISSES = {"open_pulldown", "boost_open", "no_clamp"}


@pytest.fixture(scope="module")
def outcomes(short_forms):
    short_forms("faults", expect_rows=False)
    got = faultcases.load(short_forms.out)
    assert got, f"no {faultcases.OUTCOMES} under {short_forms.out}"
    return got, short_forms.out


def test_catalogue_keeps_every_case():
    by = {c.name: c for c in faultcases.CASES}
    assert MUST_CATCH | LISTED_MISSES <= set(by), sorted(by)
    assert all(by[n].expect == "caught" for n in MUST_CATCH)
    # a miss may become `caught` (a check that now sees it), never leave the catalogue
    assert all(by[n].expect in faultcases.EXPECT for n in LISTED_MISSES)


def test_every_case_ran_and_each_must_catch_case_was_caught(outcomes):
    got, _ = outcomes
    fails, misses, caught = faultcases.verdict(got)
    assert not fails, fails
    assert len(misses) + len(caught) == len(faultcases.CASES)
    for c in faultcases.CASES:
        o = got[c.name]
        assert o["form"] == "short" and o["outcome"] in ("caught", "not caught"), o
        assert o["measured"] and "no rows" not in o["measured"], o


def test_listed_misses_carry_their_measured_outcome(outcomes):
    """The misses as measured: the opened pull-down and the opened boost capacitors pass every step of the pattern;
    without the clamp VDDC sits far below its clamped level in sleep while the retention state stays valid."""
    got, out = outcomes
    _, misses, _ = faultcases.verdict(got)
    for n in LISTED_MISSES:
        if got[n]["outcome"] == "not caught":
            assert any(m.startswith(f"not caught: {n} -- ") for m in misses), misses
    if got["no_clamp"]["outcome"] == "not caught":
        df = results.load_all(out / "faults" / "no_clamp")
        vddc = df[df.figure == "retention_block_vddc_mv"]["value"]
        assert len(vddc) == 1 and 100 < vddc.iloc[0] < 350, vddc     # clamped: 504-563 mV (docs/pattern.md)
        assert f"VDDC {vddc.iloc[0]:.0f} mV" in got["no_clamp"]["measured"]


def test_stuck_cell_fails_on_its_own_bit(outcomes):
    """Q of r(R/2-1)c(C/2) bridged to VSS: the read of 1s on that word returns 0 on that bit alone."""
    got, out = outcomes
    assert got["stuck_cell"]["outcome"] == "caught"
    row, col = stuck_position(8, 8)
    log = (out / "faults" / "stuck_cell" / "run.log").read_text()
    assert re.search(rf"read A={row}:.*bits \[{col}\]", log), log[-2000:]
    df = results.load_all(out / "faults" / "stuck_cell")
    assert df[df.figure == "pattern_pass"]["value"].iloc[0] == 0.0


def test_sleep_sense_fails_the_retention_row(outcomes):
    """The block's sleep state before issue 18's mend (RWLB no longer held in sleep): at ff/27 C the array's own
    ratio could pass, but the block draws far more asleep than idle: the row's figure is infinite, exit 1."""
    got, out = outcomes
    assert got["sleep_sense"]["outcome"] == "caught"
    df = results.load_all(out / "faults" / "sleep_sense")
    leak = {r.id: r for r in specmod.load(ROOT / "spec" / "sg13g2_6t.yaml").rows}["retention_leakage"]
    ratio = df[df.figure == "array_retention_leakage_ratio"]["value"]
    assert len(ratio) == 1 and ratio.iloc[0] > leak.hi, ratio
    ok = df[df.figure == "retention_state_ok"]
    assert ok["value"].iloc[0] == 0.0 and "asleep" in ok["detail"].iloc[0] and "RBL" in ok["detail"].iloc[0], ok
    assert specmod.evaluate(leak, df, "pre", short=False).status == "NOT YET MEASURED"   # a fault's rows never count


@pytest.mark.parametrize("plant, want", [
    ("drop", "no outcome recorded"),
    ("errored", "the run errored"),
    ("missed", "NOT caught"),
])
def test_verdict_fails_on_a_lost_errored_or_missed_case(plant, want):
    """The list's own verdict, on outcomes edited by hand: a case left out, a run that errored and a must-catch
    case that passed each fail; a miss alone does not."""
    base = {c.name: dict(name=c.name, outcome="caught" if c.expect == "caught" else "not caught", rc=1 if
                         c.expect == "caught" else 0, measured="m", log="l") for c in faultcases.CASES}
    fails, misses, _ = faultcases.verdict(base)
    assert not fails and len(misses) == len(LISTED_MISSES)
    bad = {k: dict(v) for k, v in base.items()}
    if plant == "drop":
        bad.pop("no_clamp")
    elif plant == "errored":
        bad["open_pulldown"].update(outcome="errored", rc=3)
    else:
        bad["stuck_cell"].update(outcome="not caught", rc=0)
    fails, _, _ = faultcases.verdict(bad)
    assert any(want in f for f in fails), fails
