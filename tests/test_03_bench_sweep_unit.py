"""ipmarg sweep without simulation: the sensitivity fit on synthetic data, bias validation, the generated decks
(each assist moves only its terminal), the bulk rewrite and the thresholds held to the specification."""
from __future__ import annotations

import re
import subprocess
import sys

import numpy as np
import pytest

from ipmarg import bitline
from ipmarg.assist import bench, defs, delay, fit
from ipmarg.cells import bit6t
from ipmarg.characterize import CellView
from ipmarg.commands.sweep import parse_biases
from ipmarg.errors import IpmargError
from ipmarg.spec import load as load_spec

SPEC = "spec/sg13g2_6t.yaml"


# ---------------------------------------------------------------- fit
def test_fit_recovers_known_slope_within_its_standard_error():
    rng = np.random.default_rng(7)
    x = np.linspace(0, 0.3, 31)
    sigma = 2.0  # mV of noise
    y = 200.0 + 550.0 * x + rng.normal(0, sigma, x.size)
    f = fit.fit_line(x, y)
    se = sigma / np.sqrt(np.sum((x - x.mean()) ** 2))  # standard error of the slope
    assert abs(f.slope - 550.0) < 4 * se
    assert abs(f.intercept - 200.0) < 4 * sigma
    assert 0.7 * sigma < f.rms_resid < 1.3 * sigma
    assert 0.99 < f.r2 < 1.0
    assert f.max_resid >= f.rms_resid
    # a curved response fits worse: R^2 must drop and the residual must show it
    g = fit.fit_line(x, 200 + 4000 * (x - 0.15) ** 2 + 100 * x)
    assert g.r2 < 0.5 and g.rms_resid > 10


def test_fit_exact_line_and_flat_response():
    f = fit.fit_line([0, 0.1, 0.2, 0.3], [1, 2, 3, 4])
    assert f.slope == pytest.approx(10.0) and f.r2 == pytest.approx(1.0) and f.rms_resid < 1e-12
    flat = fit.fit_line([0, 0.1, 0.2], [5.0, 5.0, 5.0])
    assert flat.slope == pytest.approx(0.0, abs=1e-9) and np.isnan(flat.r2)
    with pytest.raises(ValueError):
        fit.fit_line([0.1, 0.1], [1, 2])


def test_sensitivity_rows_use_only_the_300mv_window():
    rows = []
    for b in (0.0, 0.1, 0.2, 0.3, 0.4):
        val = 100 + 500 * b if b <= 0.3 else 10_000.0  # a point outside the window must not enter the fit
        rows.append(dict(figure="read_snm_mv", value=val, corner="tt", temp_c=27.0, vdd_v=0.9, view="pre",
                         assist="vddc_raise", bias_v=b))
    sens = {r["figure"]: r for r in fit.sensitivity_rows(rows)}
    s = sens["sensitivity_read_snm_mv_per_v"]
    assert s["value"] == pytest.approx(500.0) and s["unit"] == "mV/V" and "4 points" in s["detail"]
    assert sens["sensitivity_read_snm_mv_r2"]["value"] == pytest.approx(1.0)


# ---------------------------------------------------------------- bias validation
@pytest.mark.parametrize("assist,vdd,bias,words", [
    ("vddc_raise", 1.32, 0.2, "1.452"),            # VDDc 1.52 V beyond 1.32 V + 10 %
    ("wl_boost", 1.2, 0.3, "1.452"),
    ("negbl", 0.9, 0.5, "forward-biased"),          # BL at -0.5 V
    ("vddc_droop", 0.9, 0.8, "across the cell"),
    ("wl_underdrive", 0.9, 0.8, "never accessed"),
    ("negbl", 0.9, -0.1, "magnitude"),
])
def test_bias_outside_the_kit_is_refused(assist, vdd, bias, words):
    with pytest.raises(IpmargError, match=words):
        defs.check_bias(defs.get(assist), vdd, bias)


def test_bias_inside_the_kit_is_accepted_and_moves_one_terminal():
    for name, a in defs.ASSISTS.items():
        if a.moves:     # the combined assists move two terminals: tests/test_09_next_sweep.py
            continue
        lv0 = defs.check_bias(a, 0.9, 0.0).as_dict()
        lv = defs.check_bias(a, 0.9, 0.3).as_dict()
        moved = {k for k in lv if abs(lv[k] - lv0[k]) > 1e-12}
        assert moved == {a.terminal}, name
        assert lv[a.terminal] - lv0[a.terminal] == pytest.approx(0.3 * a.sign)


def test_cli_refuses_a_bias_beyond_the_kit_with_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ipmarg.cli", "sweep", "--assist", "vddc_raise", "--bias", "0:0.2:0.1",
                        "--vdd", "1.32", "--corners", "tt", "--temp", "27", "--out", str(tmp_path)],
                       capture_output=True, text=True)
    assert p.returncode != 0
    lines = [l for l in p.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and "1.32 V + 10 %" in lines[0], p.stderr
    assert not (tmp_path / "sweep").exists()  # refused before anything ran or was written


def test_cli_refuses_unknown_assist_and_bad_range(tmp_path):
    for extra in (["--assist", "vddc_lift"], ["--assist", "negbl", "--bias", "0:0.3:0.07"]):
        p = subprocess.run([sys.executable, "-m", "ipmarg.cli", "sweep", *extra, "--out", str(tmp_path)],
                           capture_output=True, text=True)
        assert p.returncode != 0 and len(p.stderr.strip().splitlines()) == 1, p.stderr


def test_bias_grid_always_starts_at_zero():
    assert parse_biases("0.1:0.3:0.1") == [0.0, 0.1, 0.2, 0.3]
    assert parse_biases("0:0.3:0.05")[3] == 0.15


# ---------------------------------------------------------------- generated decks
ROLE_SOURCES = {  # which sources of the bench play each terminal (the state setters follow the cell's rails)
    "vddc": {"vvddc", "vtvddc", "vsetq", "vsetqb", "vtsetq", "vtsetqb"},
    "vssc": {"vvss", "vtvss", "vsetq", "vsetqb", "vtsetq", "vtsetqb"},
    "wl_high": {"vwl", "vtwlh"},
    "bl_low": {"vbl", "vblb", "vtwdl"},
}
SWEPT_BY_RAILS = {"vddc": ("vfq", "vfqb"), "vssc": ("vfq", "vfqb"), "wl_high": ("vwl",), "bl_low": ()}


def _deck(assist, bias):
    p = bit6t.default_params()
    deck, _ = bench.render_deck(CellView.schematic(p), assist, "tt", [27.0], 0.9, [bias],
                                p.pass_gate.w_um, p.pass_gate.l_um)
    return deck


@pytest.mark.parametrize("name", [n for n, a in defs.ASSISTS.items() if not a.moves])
def test_each_assist_bench_moves_only_its_terminal(name):
    a = defs.get(name)
    bias = 0.2
    level = a.levels(0.9, bias).as_dict()[a.terminal]
    d0, d1 = _deck(a, 0.0).splitlines(), _deck(a, bias).splitlines()
    assert len(d0) == len(d1)
    changed = [(x, y) for x, y in zip(d0, d1) if x != y and not y.startswith("*")]
    assert changed, f"{name}: the bench does not move its terminal"
    for old, new in changed:
        m = re.match(r"alter (\w+) dc=(\S+)$", new)
        if m:
            assert m.group(1) in ROLE_SOURCES[a.terminal], f"{name} moves {m.group(1)}: {new}"
            assert float(m.group(2)) == pytest.approx(level), new
            continue
        m = re.match(r"dc (\w+) ", new)
        assert m and m.group(1) in SWEPT_BY_RAILS[a.terminal], f"{name} changes a line it must not: {new}"
        assert f"{level:.6g}" in new.split()
    # the terminal header of the point names exactly the one terminal that moved
    h0 = dict(kv.split("=") for kv in next(l for l in d0 if l.startswith("* terminals:")).split()[2:])
    h1 = dict(kv.split("=") for kv in next(l for l in d1 if l.startswith("* terminals:")).split()[2:])
    key = {"vddc": "VDDC", "vssc": "VSSC", "wl_high": "WL", "bl_low": "BL_LOW"}[a.terminal]
    assert {k for k in h0 if h0[k] != h1[k]} == {key}


def test_bench_puts_nmos_bulk_on_the_substrate_only():
    cell = bench.substrate_bulk(CellView.schematic(bit6t.default_params()))
    dev = [l.split() for l in cell.netlist.splitlines() if l.startswith("X")]
    assert len(dev) == 6
    for tok in dev:
        if "nmos" in tok[5]:
            assert tok[4] == "0"
        else:
            assert tok[4] == "VDDC"


def test_array_load_is_from_the_kit_and_in_one_place():
    c = bitline.wire_cap_per_um(bitline.BL_WIRE)
    assert 0.05e-15 < c < 1e-15  # F/um: a metal line between neighbours
    lines = bitline.bench_lines(0.2, 0.13, "bl", "blb", "wl", "hi", "lo")
    assert lines.count("sg13_lv_nmos w=0.2u l=0.13u m=15") == 4  # 15 unselected + 15 half-selected per line
    assert f"{bitline.bitline_wire_cap():.4e}" in lines


def test_sense_thresholds_follow_the_bl_swing_row():
    row = next(r for r in load_spec(SPEC).rows if r.id == "bl_swing")
    assert delay.SENSE_DV * 1e3 == pytest.approx(row.lo)
    assert delay.DROOP_DV * 1e3 == pytest.approx(row.hi)


def test_delay_thresholds_on_synthetic_waveforms():
    t = np.linspace(0, 1e-9, 1001)
    t0 = 0.1e-9
    ramp = lambda start, tau: np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    wl = 0.9 * ramp(t0, 30e-12)
    bl = 0.9 - 0.9 * ramp(t0 + 40e-12, 400e-12)
    w = {"time": t, "v(twl)": wl, "v(tbl)": bl, "v(tblb)": np.full_like(t, 0.9), "v(tq)": np.zeros_like(t),
         "v(tqb)": np.full_like(t, 0.9)}
    r = delay.read_timing(w, t0, 0.9, 0)
    assert r.tau_wl == pytest.approx(30e-12 * np.log(2), rel=0.02)
    t_sense = t0 + 40e-12 - 400e-12 * np.log(1 - 0.1 / 0.9)
    assert r.tau_read == pytest.approx(t_sense - t0, rel=0.02)
