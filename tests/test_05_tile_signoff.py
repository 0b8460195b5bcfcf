"""Sign-off of the whole 16x16 block (`make drc lvs pex CELL=sram16x16`): the kit's full DRC deck with its extra,
antenna and density rules on the filled block, flat LVS against the netlister's netlist, Magic R+C extraction --
and the three block-level faults, each of which its check must catch.
CI budget (2 cores): about 10 minutes, the full DRC run most of it."""
import re

import pytest

from conftest import ROOT


def _run(*args, timeout=3000):
    import subprocess
    import sys
    return subprocess.run([sys.executable, "-m", "ipmarg.signoff", *args], cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout)


@pytest.fixture(scope="module")
def out(tmp_path_factory):
    return tmp_path_factory.mktemp("block")


def test_drc_full_deck_density_clean(out):
    r = _run("drc", "--cell", "sram16x16", "--out", str(out))
    assert r.returncode == 0, r.stdout + r.stderr
    assert "PASS  0 errors" in r.stdout and "density" in r.stdout and "antenna" in r.stdout


def test_lvs_flat_clean(out):
    r = _run("lvs", "--cell", "sram16x16", "--out", str(out))
    assert r.returncode == 0, r.stdout + r.stderr
    assert "circuits match uniquely" in r.stdout and "no black box" in r.stdout
    report = (out / "signoff" / "sram16x16" / "lvs" / "sram16x16.lvs.txt").read_text()
    assert "Final result: Circuits match uniquely." in report
    assert "Flattening unmatched subcell" not in report.split("Subcircuit summary")[-1]


def test_pex_rc_extraction(short_forms):
    """The block's Magic R+C extraction: the CI short form `pex_sram16x16` (`ipmarg.signoff pex --cell sram16x16`,
    the same command; its netlist is the one the extracted block's pattern, wake and retention runs simulate)."""
    from ipmarg import shortforms
    short_forms("pex_sram16x16", expect_rows=False)
    step = shortforms.step_status(short_forms.out, "pex_sram16x16")
    assert step["rc"] == 0, step
    log = (short_forms.out / "logs" / "pex_sram16x16.log").read_text()
    m = re.search(r"(\d+) devices, (\d+) R, (\d+) C", log)
    assert m and int(m.group(1)) > 1900 and int(m.group(2)) > 100 and int(m.group(3)) > 1000, log[-2000:]
    spice = (short_forms.out / "signoff" / "sram16x16" / "pex" / "sram16x16.pex.spice").read_text()
    assert ".subckt sram16x16" in spice


@pytest.mark.parametrize("fault, signature", [
    ("wl_vddc_short", "text short: vddcol8 = wl8"),   # the array VDDC behind column 8's droop switch
    ("swap_wl", "text short: wl"),
    ("poly_space", "Gat.b"),
])
def test_block_fault_caught(out, fault, signature):
    from pathlib import Path
    from ipmarg.tile import signoff
    caught, verdict = signoff.fault_block("sram16x16", fault, Path(out))
    assert caught, verdict
    assert signature in verdict, verdict


# Issue 28: a bit6t device just past / just inside the kit setup's W and L tolerance and two ports swapped in a
# subcircuit line, each a patch of tests/cases/lvs_faults/ on a COPY of the block's LVS reference; netgen only
# (about 1 s a case), against the extraction test_lvs_flat_clean made: the block is extracted once.
@pytest.fixture(scope="module")
def block_extraction(out):
    from ipmarg.tile import signoff
    d = out / "signoff" / "sram16x16" / "lvs"
    if not (d / "sram16x16.lvs.spice").is_file():      # run without test_lvs_flat_clean: extract here, once
        r = _run("lvs", "--cell", "sram16x16", "--out", str(out))
        assert r.returncode == 0, r.stdout + r.stderr
    assert not signoff.text_shorts(d / "sram16x16.ext")   # run_lvs's other verdict: the layout's, unchanged here
    return d


@pytest.mark.parametrize("patch, expect", [
    ("block_bit6t_w_past.patch", "past"),            # "Circuits match uniquely." + 256 x w (delta=1.42%, cutoff=1%)
    ("block_bit6t_w_inside.patch", "inside"),
    ("block_bit6t_l_past.patch", "past"),
    ("block_bit6t_l_inside.patch", "inside"),
    ("block_write_driver_ports_swapped.patch", "pin matching"),   # "Top level cell failed pin matching."
    ("block_sense_amp_ports_swapped.patch", "pin matching"),
])
def test_block_reference_planted(block_extraction, tmp_path, patch, expect):
    import _lvs_cases as lc
    d = block_extraction
    res, planted = lc.run_case(patch, d / "sram16x16.schematic.spice", d / "sram16x16.lvs.spice", "sram16x16",
                               tmp_path)
    print(f"{patch}: {lc.check(res, planted, expect)}")
