"""`ipmarg cell` on the bitcell: figures against the spec, the two-method SNM cross-check, the cell-ratio-1 fault."""
import pandas as pd
import pytest

from conftest import CASES, ROOT, ipmarg
from ipmarg.cells import bit6t
from ipmarg.measure.noise_source import noise_source_snm


def table(out):
    return pd.read_csv(out / "cell" / "results.csv")


def test_cell_results_have_every_figure_at_every_condition(cell_results):
    df = table(cell_results)
    for fig in ("hold_snm_mv", "read_snm_mv", "read_svnm_mv", "read_sinm_ua", "read_wtv_mv", "read_wti_ua",
                "wl_write_margin_mv", "iread_ua", "leakage_na"):
        got = df[df.figure == fig]
        assert len(got) == 5 * 3 * 2, fig
        assert got["value"].notna().all()
    for fig in ("drv_mv", "retention_leakage_ratio"):
        assert len(df[df.figure == fig]) == 15
    assert set(df["unit"]) >= {"mV", "uA", "nA", "1"}


def test_cell_meets_its_cell_level_rows_over_the_full_matrix(cell_results):
    r = ipmarg("check", "--results", cell_results / "cell")
    assert r.returncode in (0, 4), r.stdout  # 4: rows of later benches not yet measured here
    for figure in ("Hold SNM at 1.2 V, TT", "Hold SNM at 1.2 V, worst corner", "Read SNM at 0.9 V, no assist",
                   "Iread at 0.9 V, SS"):
        line = next(l for l in r.stdout.splitlines() if l.startswith(figure))
        assert line.rstrip().endswith("PASS"), line


def test_cell_retention_leakage_ratio_at_27c(cell_results):
    """The per-cell figure behind the array row (the array row itself comes from the header bench)."""
    df = table(cell_results)
    ratio = df[(df.figure == "retention_leakage_ratio") & (df.temp_c == 27)]
    assert len(ratio) == 5
    assert (ratio.value <= 0.5).all(), ratio[["corner", "value"]]
    assert (ratio.value > 0.05).all()  # a sleep level that saved 20x would mean the state was lost


def test_physics_trends(cell_results):
    """Read SNM below hold SNM; Iread grows with VDD; the write-limited corner is sf, read-limited fs."""
    df = table(cell_results)
    key = ["corner", "temp_c", "vdd_v"]
    hold = df[df.figure == "hold_snm_mv"].set_index(key)["value"]
    read = df[df.figure == "read_snm_mv"].set_index(key)["value"]
    assert (read < hold).all()
    ir = df[df.figure == "iread_ua"].set_index(key)["value"]
    assert (ir.xs(1.2, level="vdd_v") > ir.xs(0.9, level="vdd_v")).all()
    wm = df[(df.figure == "wl_write_margin_mv") & (df.vdd_v == 0.9)]
    assert wm.loc[wm.value.idxmin(), "corner"] == "sf"
    rs = df[(df.figure == "read_snm_mv") & (df.vdd_v == 0.9)]
    assert rs.loc[rs.value.idxmin(), "corner"] == "fs"


@pytest.mark.parametrize("mode,vdd", [("hold", 1.2), ("read", 0.9)])
def test_butterfly_snm_agrees_with_noise_source_method_within_5mv(cell_results, mode, vdd):
    df = table(cell_results)
    ns = noise_source_snm(bit6t.default_params(), "tt", 27.0, vdd, mode)
    for lobe in ("q0", "q1"):
        bf = df[(df.figure == f"{mode}_snm_{lobe}_mv") & (df.corner == "tt") & (df.temp_c == 27) & (df.vdd_v == vdd)]
        assert len(bf) == 1
        assert abs(bf["value"].iloc[0] - 1e3 * ns[lobe.upper()]) < 5.0, (mode, lobe, bf["value"].iloc[0], ns)


def test_planted_fault_cell_ratio_1_fails_the_read_snm_row(tmp_path):
    """Brief: 'Pull-down shrunk to cell ratio 1: read SNM must fail its limit.'"""
    p = bit6t.load(CASES / "bit6t_ratio1.yaml")
    assert p.cell_ratio == pytest.approx(1.0)
    out = tmp_path / "ratio1"
    ipmarg("cell", CASES / "bit6t_ratio1.yaml", "--corners", "tt,ss,ff,fs", "--temp", "-40,27,125",
           "--vdd", "0.9,1.2", "--out", out, "--no-plots", check=True)
    r = ipmarg("check", "--short", "--results", out)
    assert r.returncode == 1, r.stdout
    line = next(l for l in r.stdout.splitlines() if l.startswith("Read SNM at 0.9 V, no assist"))
    assert "FAIL" in line
    # and the sized cell passes the same row at the same conditions (the fault is what fails it)
    good = tmp_path / "good"
    ipmarg("cell", "cells/bit6t.yaml", "--corners", "tt,ss,ff,fs", "--temp", "-40,27,125", "--vdd", "0.9,1.2",
           "--out", good, "--no-plots", check=True)
    g = ipmarg("check", "--short", "--results", good)
    assert next(l for l in g.stdout.splitlines() if l.startswith("Read SNM at 0.9 V, no assist")).rstrip().endswith("PASS")
