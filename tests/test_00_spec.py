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


def check_inproc(capsys, *args):
    """`ipmarg check ...` in this process (the CLI's own main; a subprocess costs seconds of imports)."""
    from types import SimpleNamespace
    from ipmarg import cli
    capsys.readouterr()
    rc = cli.main(["check", *map(str, args)])
    return SimpleNamespace(returncode=rc, stdout=capsys.readouterr().out)


@pytest.fixture()
def mini_spec(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text("""title: t
rows:
  - {id: hold, figure: Hold, brief: ">= 200 mV", min: 200, unit: mV, reason: confirmed,
     measure: {figure: hold_snm_mv, vdd_v: 1.2, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125]}}
""")
    return p


def test_check_passes_fails_and_reports_incomplete(tmp_path, mini_spec, capsys):
    out = tmp_path / "res"
    save(out, "cell", _rows(250.0))
    ok = check_inproc(capsys, "--spec", mini_spec, "--results", out)
    assert ok.returncode == 0 and "PASS" in ok.stdout, ok.stdout + ok.stderr
    save(out, "cell", _rows(150.0))
    bad = check_inproc(capsys, "--spec", mini_spec, "--results", out)
    assert bad.returncode == 1 and "FAIL" in bad.stdout
    save(out, "cell", [r for r in _rows(250.0) if r["corner"] != "fs"])
    part = check_inproc(capsys, "--spec", mini_spec, "--results", out)
    assert part.returncode == 4 and "missing fs/-40" in part.stdout
    empty = check_inproc(capsys, "--spec", mini_spec, "--results", tmp_path / "nothing")
    assert empty.returncode == 4 and "NOT YET MEASURED" in empty.stdout


def test_real_spec_lists_unmeasured_rows_by_name(tmp_path):
    r = ipmarg("check", "--results", tmp_path)
    assert r.returncode == 4
    for row in specmod.load(SPEC).rows:
        assert row.figure[:40] in r.stdout
    assert "not yet measured" in r.stdout.splitlines()[-1]


# ---------------------------------------------------------------- the short forms agree with `check --short`
KNOWN_COMMANDS = ("ipmarg cell", "ipmarg sweep", "ipmarg mc", "ipmarg periph", "ipmarg pattern", "make drc")


def _periph_source(cell: str | None) -> str:
    """The source of the periphery bench module of `cell` (all of ipmarg/periph and the area share for None)."""
    from ipmarg import periph_benches
    if cell is None:
        files = list((ROOT / "ipmarg" / "periph").glob("*.py")) + [ROOT / "ipmarg" / "periphery_area.py"]
    else:
        mod = periph_benches.BENCHES[cell].split(":")[0]
        files = [ROOT / (mod.replace(".", "/") + ".py")]
    return "\n".join(f.read_text() for f in files)


def test_every_row_names_the_command_that_measures_it():
    for r in specmod.load(SPEC).rows:
        assert r.command.startswith(KNOWN_COMMANDS), (r.id, r.command)
        if r.command.startswith("ipmarg periph"):
            m = re.search(r"--cell (\S+)", r.command)
            src = _periph_source(m.group(1) if m else None)
            assert f'"{r.measure.figure}"' in src, f"{r.id}: {r.measure.figure} is not written by `{r.command}`"


def test_periph_short_form_runs_every_condition_check_short_asks_for():
    """`ipmarg periph --short` (SHORT_PAIRS) must run every (corner, temperature) that `ipmarg check --short`
    holds a periphery row at; otherwise check reports the row incomplete in CI."""
    from ipmarg.periph.column import SHORT_PAIRS
    ran = {(c, float(t)) for c, ts in SHORT_PAIRS.items() for t in ts}
    missing = {r.id: [ct for ct in r.conditions(short=True) if ct not in ran]
               for r in specmod.load(SPEC).rows if r.command.startswith("ipmarg periph")}
    assert any(r for r in missing) and not any(missing.values()), missing


def test_short_conditions_follow_the_spec():
    rows = {r.id: r for r in specmod.load(SPEC).rows}
    assert rows["retention_leakage"].conditions(short=True) == [("tt", 27.0), ("ff", 27.0)]
    assert ("sf", -40.0) in rows["write_margin_negbl"].conditions(short=True)
    assert rows["drv_mc"].conditions(short=True) == []


# ---------------------------------------------------------------- the one list of rows not yet met
def test_unmet_list_gives_each_row_its_reason(tmp_path, mini_spec, capsys):
    p = tmp_path / "spec2.yaml"
    p.write_text(mini_spec.read_text() + """  - {id: read, figure: Read, brief: ">= 80 mV", min: 80, unit: mV, level: cell, reason: confirmed,
     command: ipmarg cell cells/bit6t.yaml, measure: {figure: read_snm_mv, vdd_v: 0.9, corners: [tt], temps: [27]}}
  - {id: wake, figure: Wake, brief: "<= 20 ns", max: 20, unit: ns, reason: confirmed, command: ipmarg pattern,
     measure: {figure: wake_to_read_ns}}
""")
    out = tmp_path / "res"
    rows = [r for r in _rows(150.0) if r["corner"] != "fs"]
    rows += [dict(r, figure="read_snm_mv", vdd_v=0.9, value=100.0) for r in _rows(0) if r["corner"] == "tt"]
    save(out, "cell", rows)
    r = check_inproc(capsys, "--spec", p, "--results", out, "--unmet")
    assert r.returncode == 1, r.stdout + r.stderr
    lines = {l.split()[0]: l for l in r.stdout.splitlines() if l.startswith("  ")}
    assert set(lines) == {"hold", "read", "wake"}, r.stdout
    assert "FAIL" in lines["hold"] and "150.0 mV" in lines["hold"] and "missing fs/-40" in lines["hold"]
    # read passes pre-layout; post-layout it has no rows: the one list says so and which command measures it
    assert "NOT YET MEASURED" in lines["read"] and "post-layout" in lines["read"] and "--post-layout" in lines["read"]
    assert "pre-layout" not in lines["read"].split("post-layout")[0]
    assert "no result rows of wake_to_read_ns" in lines["wake"] and "ipmarg pattern" in lines["wake"]
    import json
    saved = json.loads((out / "check" / "unmet.json").read_text())
    assert [u["id"] for u in saved["unmet"]] == ["hold", "read", "wake"]
    # the plain table ends with the same list for its view
    t = check_inproc(capsys, "--spec", p, "--results", out)
    assert "not yet met (pre-layout): 2 row(s)" in t.stdout


def test_unmet_list_is_empty_when_every_row_is_met(tmp_path, mini_spec, capsys):
    out = tmp_path / "res"
    save(out, "cell", _rows(250.0))
    r = check_inproc(capsys, "--spec", mini_spec, "--results", out, "--unmet")
    assert r.returncode == 0 and "every row is met" in r.stdout, r.stdout


def test_short_form_steps_parse_and_cover_the_spec_commands():
    """Every step `.ci/run` runs for the unmet list is a valid command line, and every spec row's command has a
    step."""
    from ipmarg import cli, shortforms
    st = shortforms.steps("build/x")
    for name, argv in st:
        if argv[0] == "ipmarg.cli":
            cli.parser().parse_args(cli._join_negative_values(argv[1:]))
    subs = {a[1] for _, a in st if a[0] == "ipmarg.cli"} | {"drc"}   # cell_area: the pex step writes the area row
    for r in specmod.load(SPEC).rows:
        words = r.command.split()
        sub = words[1] if words[0] == "ipmarg" else words[1]
        assert sub in subs, (r.id, r.command)


def test_a_block_row_is_held_after_extraction_at_its_own_conditions(tmp_path, capsys):
    """A row with `post_layout` conditions (the block's rows: wake, retention, BL swing) is held after extraction
    too: pre-layout results alone leave it on the unmet list as not measured post-layout; post-layout rows at its
    short conditions meet it; a post-layout value outside the limit fails it; a planted fault's rows never count."""
    p = tmp_path / "spec.yaml"
    p.write_text("""title: t
rows:
  - {id: wake, figure: Wake, brief: "<= 20 ns", max: 20, unit: ns, reason: confirmed, command: ipmarg pattern,
     measure: {figure: wake_to_read_ns, corners: [tt, ss, ff], temps: [-40, 27, 125]},
     post_layout: {corners: [tt, ss, ff], temps: [27], short: [[tt, 27]]}}
""")
    row = specmod.load(p).rows[0]
    assert row.held_post and row.conditions(True, "post") == [("tt", 27.0)]
    assert row.conditions(False, "post") == [("tt", 27.0), ("ss", 27.0), ("ff", 27.0)]
    base = dict(figure="wake_to_read_ns", unit="ns", vdd_v=1.2, detail="", bench="test", assist="none", bias_v=0.0)
    pre = [dict(base, value=2.0, corner=c, temp_c=t, view="pre") for c in ("tt", "ss", "ff") for t in (-40.0, 27.0, 125.0)]
    out = tmp_path / "res"
    save(out, "pattern", pre)
    r = check_inproc(capsys, "--spec", p, "--results", out, "--unmet", "--short")
    assert r.returncode == 4 and "NOT YET MEASURED" in r.stdout and "post-layout" in r.stdout, r.stdout
    save(out, "pattern_post", [dict(base, value=3.0, corner="tt", temp_c=27.0, view="post"),
                               dict(base, value=99.0, corner="tt", temp_c=27.0, view="post", detail="x fault=f")])
    r = check_inproc(capsys, "--spec", p, "--results", out, "--unmet", "--short")
    assert r.returncode == 0, r.stdout
    save(out, "pattern_post", [dict(base, value=25.0, corner="tt", temp_c=27.0, view="post")])
    r = check_inproc(capsys, "--spec", p, "--results", out, "--unmet", "--short")
    assert r.returncode == 1 and "FAIL" in r.stdout and "post-layout" in r.stdout, r.stdout
    bad = tmp_path / "bad.yaml"
    bad.write_text(p.read_text().replace("short: [[tt, 27]]", "short: [[ss, 125]]"))
    with pytest.raises(Exception, match="post_layout"):
        specmod.load(bad)
