"""LVS of the bitcell (Magic extraction vs the schematic netlist from bit6t.subckt, netgen with the kit setup) and
the planted faults it must catch; cap_cmim devices (the write driver's boost) are compared with their sizes too."""
from __future__ import annotations

import subprocess
import sys

from conftest import ROOT
from ipmarg import layout_util as lu
from ipmarg.cells import bit6t
from ipmarg.signoff import faults, lvs


def test_lvs_bitcell_matches_uniquely(tmp_path):
    proc = subprocess.run([sys.executable, "-m", "ipmarg.signoff", "lvs", "--cell", "bit6t", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = proc.stdout.strip().splitlines()[-1]
    assert proc.returncode == 0, line
    assert line.startswith("LVS bit6t: PASS  circuits match uniquely")
    d = tmp_path / "signoff" / "bit6t" / "lvs"
    ext = (d / "bit6t.lvs.spice").read_text()
    # the extracted cell has exactly the signed-off ports, and the bodies are tied by the in-cell taps
    assert sorted(lvs.subckt_ports(ext, "bit6t")) == sorted(bit6t.PORTS)
    devices = [l.split() for l in ext.splitlines() if l.startswith("X")]
    assert len(devices) == 6
    assert {d[4] for d in devices if d[5] == "sg13_lv_nmos"} == {"VSS"}
    assert {d[4] for d in devices if d[5] == "sg13_lv_pmos"} == {"VDDC"}


def test_lvs_catches_wl_shorted_to_vddc(tmp_path):
    caught, verdict = faults.run("wl_vddc_short", tmp_path)
    assert caught, verdict
    assert "pin matching" in verdict or "ports" in verdict


def test_lvs_reports_property_error_for_mis_sized_pull_down(tmp_path):
    """Both pull-downs 0.65 um instead of 0.70 um: the topology still matches uniquely, so netgen's final line alone
    would read as a pass; the check must fail on the property error."""
    p = bit6t.default_params()
    ly, top = faults.pd_width(p)
    res = lvs.check_layout(ly, top, bit6t.subckt(p), "bit6t", tmp_path)
    assert res.final == "Circuits match uniquely."
    assert res.property_errors and any("delta=" in e for e in res.property_errors)
    assert not res.clean


def _cmim(tmp_path, w_ref_um):
    """A 5 x 5 um MIM capacitor drawn with ipmarg's helpers and its reference netlist at width w_ref_um."""
    s = lu.Shapes()
    s.rect("Metal5", -0.6, -0.6, 5.6, 5.6)
    s.rect("MIM", 0, 0, 5, 5)
    s.rect("TopMetal1", 0, 0, 5, 5)
    for i in range(3):
        for j in range(3):
            s.add("Vmim", lu.cbox(0.9 + 1.6 * i, 0.9 + 1.6 * j, 0.42))
    lu.pin(s, "TopMetal1", "PLUS", 1, 1, 4, 4, draw_metal=False)
    lu.pin(s, "Metal5", "MINUS", -0.6, -0.6, -0.1, 5.6, draw_metal=False)
    ly = lu.new_layout()
    top = ly.create_cell("cmim_check")
    s.insert(ly, top)
    ref = f".subckt cmim_check PLUS MINUS\nXC1 PLUS MINUS cap_cmim w={w_ref_um}u l=5u\n.ends cmim_check\n"
    return lvs.check_layout(ly, top, ref, "cmim_check", tmp_path)


def test_lvs_handles_cap_cmim(tmp_path):
    good = _cmim(tmp_path / "good", 5.0)
    assert good.clean, good.why()
    bad = _cmim(tmp_path / "bad", 4.5)
    assert not bad.clean and bad.property_errors, bad.why()
