"""The specification carries every row of the brief, and `ipmarg check` passes, fails and says 'incomplete'."""
import re

import pandas as pd
import pytest

from conftest import FIXTURES, ROOT, ipmarg
from ipmarg import spec as specmod
from ipmarg.results import save

SPEC = ROOT / "spec" / "sg13g2_6t.yaml"


def brief_rows():
    rows = []
    for line in (FIXTURES / "brief_spec_table.md").read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0] not in ("Figure", "---"):
            rows.append(tuple(cells))
    return rows


def test_every_brief_row_is_in_the_spec_with_the_brief_figure_beside_it():
    sp = specmod.load(SPEC)
    brief = brief_rows()
    assert len(brief) == 13
    assert [(r.figure, r.brief) for r in sp.rows] == brief


def test_revised_limits_carry_a_reason_and_unrevised_ones_say_confirmed():
    for r in specmod.load(SPEC).rows:
        assert r.reason.startswith(("revised", "confirmed")), r.id
        if r.revised:
            assert "hand analysis" in r.reason and len(r.reason) > 60, r.id


def test_revised_limits_are_only_tighter_than_the_brief():
    """A limit is revised from hand analysis, never loosened to pass: each revised lower limit is above the
    brief's number."""
    for r in specmod.load(SPEC).rows:
        if r.revised:
            brief_num = float(re.findall(r"[-\d.]+", r.brief)[0])
            assert r.lo is not None and r.lo > brief_num, r.id


def _rows(value):
    return [dict(figure="hold_snm_mv", value=value, unit="mV", corner=c, temp_c=t, vdd_v=1.2, detail="",
                 view="pre", bench="test", assist="none", bias_v=0.0)
            for c in "tt ss ff sf fs".split() for t in (-40.0, 27.0, 125.0)]


@pytest.fixture()
def mini_spec(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text("""title: t
rows:
  - {id: hold, figure: Hold, brief: ">= 200 mV", min: 200, unit: mV, reason: confirmed,
     measure: {figure: hold_snm_mv, vdd_v: 1.2, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125]}}
""")
    return p


def test_check_passes_fails_and_reports_incomplete(tmp_path, mini_spec):
    out = tmp_path / "res"
    save(out, "cell", _rows(250.0))
    ok = ipmarg("check", "--spec", mini_spec, "--results", out)
    assert ok.returncode == 0 and "PASS" in ok.stdout, ok.stdout + ok.stderr
    save(out, "cell", _rows(150.0))
    bad = ipmarg("check", "--spec", mini_spec, "--results", out)
    assert bad.returncode == 1 and "FAIL" in bad.stdout
    save(out, "cell", [r for r in _rows(250.0) if r["corner"] != "fs"])
    part = ipmarg("check", "--spec", mini_spec, "--results", out)
    assert part.returncode == 4 and "missing fs/-40" in part.stdout
    empty = ipmarg("check", "--spec", mini_spec, "--results", tmp_path / "nothing")
    assert empty.returncode == 4 and "NOT YET MEASURED" in empty.stdout


def test_real_spec_lists_unmeasured_rows_by_name(tmp_path):
    r = ipmarg("check", "--results", tmp_path)
    assert r.returncode == 4
    for row in specmod.load(SPEC).rows:
        assert row.figure[:40] in r.stdout
    assert "not yet measured" in r.stdout.splitlines()[-1]
