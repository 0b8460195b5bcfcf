"""Bad input: one clear error line, a non-zero exit, and earlier results left untouched."""
import os
import stat

import pytest

from conftest import CASES, ipmarg


@pytest.fixture(scope="module")
def good_out(tmp_path_factory):
    out = tmp_path_factory.mktemp("good")
    ipmarg("cell", "cells/bit6t.yaml", "--corners", "tt", "--temp", "27", "--vdd", "0.9", "--out", out,
           "--no-plots", check=True)
    return out


def _bad(good_out, *args, env=None, expect):
    before = (good_out / "cell" / "results.csv").read_bytes()
    r = ipmarg(*args, "--out", good_out, env=env)
    assert r.returncode != 0
    lines = [l for l in r.stderr.strip().splitlines() if "error" in l.lower()]
    assert len(lines) == 1 and lines[0].startswith("ipmarg") and expect in lines[0], r.stderr
    assert "Traceback" not in r.stderr
    assert (good_out / "cell" / "results.csv").read_bytes() == before
    return lines[0]


def write(tmp_path, text):
    p = tmp_path / "c.yaml"
    p.write_text(text)
    return p


GOOD = """cell: bit6t
devices:
  pull_down: {w_um: 0.70, l_um: 0.13}
  pass_gate: {w_um: 0.20, l_um: 0.13}
  pull_up:   {w_um: 0.15, l_um: 0.18}
retention_vddc_v: 0.55
"""


def test_missing_yaml(good_out):
    _bad(good_out, "cell", "cells/nonexistent.yaml", expect="file not found")


def test_malformed_yaml(good_out, tmp_path):
    _bad(good_out, "cell", write(tmp_path, "cell: [unclosed\ndevices: {"), expect="malformed YAML")


def test_unknown_corner(good_out):
    _bad(good_out, "cell", "cells/bit6t.yaml", "--corners", "tt,xx", expect="unknown corner 'xx'")


@pytest.mark.parametrize("bad,expect", [("w_um: -0.70", "impossible size"), ("w_um: 0.10", "impossible size")])
def test_negative_or_subminimum_width(good_out, tmp_path, bad, expect):
    _bad(good_out, "cell", write(tmp_path, GOOD.replace("w_um: 0.70", bad)), expect=expect)


def test_subminimum_length(good_out, tmp_path):
    _bad(good_out, "cell", write(tmp_path, GOOD.replace("l_um: 0.18", "l_um: 0.10")), expect="impossible size")


def test_temperature_out_of_range(good_out):
    _bad(good_out, "cell", "cells/bit6t.yaml", "--corners", "tt", "--temp", "27,175", expect="out of range")


def test_missing_ngspice(good_out):
    _bad(good_out, "cell", "cells/bit6t.yaml", "--corners", "tt", "--temp", "27", "--vdd", "0.9",
         env={"IPMARG_NGSPICE": "ngspice-not-installed"}, expect="not found")


def test_ngspice_non_convergence(good_out):
    """A stand-in ngspice (tests/cases/ngspice_no_convergence.sh) that fails the way ngspice does."""
    exe = CASES / "ngspice_no_convergence.sh"
    os.chmod(exe, os.stat(exe).st_mode | stat.S_IXUSR)
    msg = _bad(good_out, "cell", "cells/bit6t.yaml", "--corners", "tt", "--temp", "27", "--vdd", "0.9",
               env={"IPMARG_NGSPICE": str(exe)}, expect="did not converge")
    assert "tt" in msg


def test_missing_pdk(good_out, tmp_path):
    _bad(good_out, "cell", "cells/bit6t.yaml", "--corners", "tt", "--temp", "27", "--vdd", "0.9",
         env={"PDK_ROOT": str(tmp_path / "no_pdk")}, expect="PDK not found")


def test_aborted_transient_is_an_error_not_a_result(monkeypatch):
    """ngspice exits 0 after an aborted transient and wrdata still writes the part that ran: the runner must not
    hand that truncated waveform to a bench (tests/cases/ngspice_tran_aborted.sh plays that ngspice)."""
    from ipmarg import spice
    from ipmarg.errors import SimulationError
    exe = CASES / "ngspice_tran_aborted.sh"
    os.chmod(exe, os.stat(exe).st_mode | stat.S_IXUSR)
    monkeypatch.setenv("IPMARG_NGSPICE", str(exe))
    job = spice.Job("aborted_tran", "* deck\n.end\n", ["tran.txt"])
    with pytest.raises(SimulationError, match="aborted.*Timestep too small"):
        spice.run_job(job)


def test_a_transient_that_gives_up_on_its_stop_time_is_whole(monkeypatch):
    """ngspice may give up the last, shrinking step a few 1e-23 s before tstop ("Timestep too small" at tstop):
    that waveform is whole and is a result; the same message earlier in the run is not (test above)."""
    from ipmarg import spice
    exe = CASES / "ngspice_tran_aborted.sh"
    os.chmod(exe, os.stat(exe).st_mode | stat.S_IXUSR)
    monkeypatch.setenv("IPMARG_NGSPICE", str(exe))
    got = spice.run_job(spice.Job("tran_at_its_end", "* deck\n.tran 1p 7.13484n\n.end\n", ["tran.txt"]))
    assert float(got["tran.txt"]["time"][-1]) == pytest.approx(7.13484e-9)
    with pytest.raises(spice.SimulationError):
        spice.run_job(spice.Job("tran_cut_short", "* deck\n.tran 1p 290n\n.end\n", ["tran.txt"]))
