"""Parasitic extraction of the bitcell and the post-layout cell benches: every cell-level spec row measured by
`ipmarg cell` holds after extraction, and the extracted view stays close to the schematic (same benches)."""
from __future__ import annotations

import pandas as pd
import pytest

from conftest import ROOT
from ipmarg import results, spec as specmod
from ipmarg.cells import bit6t
from ipmarg import shortforms
from ipmarg.signoff import pex


@pytest.fixture(scope="module")
def post(short_forms):
    """`make pex CELL=bit6t` without its benches, then the post-layout cell matrix at 0.9 and 1.2 V: the CI short
    forms `pex_bit6t` and `cell_post` (the same commands, run once)."""
    short_forms("pex_bit6t", expect_rows=False)
    assert shortforms.step_status(short_forms.out, "pex_bit6t")["rc"] == 0
    short_forms("cell_post")
    return short_forms.out


def test_extraction_has_parasitics_and_bench_ports(post):
    spice = (post / "signoff" / "bit6t" / "pex" / "bit6t.pex.spice").read_text()
    n = pex.stats(spice)
    assert n["X"] == 6 and n["R"] > 0 and n["C"] > 0
    view = (post / "signoff" / "bit6t" / "pex_probe" / "bit6t_post.spice").read_text()
    from ipmarg.signoff.lvs import subckt_ports
    assert subckt_ports(view, "bit6t_post") == list(bit6t.PROBE_PORTS)
    assert sorted(subckt_ports(view, "bit6t")) == sorted(bit6t.PROBE_PORTS)


def test_small_resistor_merge_never_joins_ports():
    net = (".subckt c A B\nR1 A A.t0 0.05\nR2 A.t0 n1 10\nR3 A B 0.01\nC1 A.t0 B 1f\n"
           "X1 n1 A.t0 B B sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    out, merged = pex.merge_small_resistors(net, "c", 1.0)
    assert merged == 1
    assert "R3 A B 0.01" in out                      # a resistor between two ports is kept
    assert "R2 A n1 10" in out and "X1 n1 A B B sg13_lv_nmos" in out and "C1 A B 1f" in out


def test_post_layout_cell_rows_meet_spec(post):
    sp = specmod.load(ROOT / "spec" / "sg13g2_6t.yaml")
    # the extracted cell benches and the cell layout's own rows (area), not the other short forms' rows
    df = pd.concat([results.load_all(post / "cell_post"), results.load_all(post / "layout_bit6t")], ignore_index=True)
    measured = {}
    for row in sp.rows:
        if row.level != "cell":
            continue
        v = specmod.evaluate(row, df, "post", False)
        if v.status != "NOT YET MEASURED":   # the assisted rows come from `ipmarg sweep`, not from this bench
            measured[row.id] = v
            assert v.status == "PASS", f"{row.id}: {v.value_text} against {row.limit_text} at {v.worst_condition}"
    for rid in ("hold_snm_tt", "hold_snm_worst", "read_snm", "iread_ss", "cell_area"):
        assert rid in measured, f"{rid} not measured post-layout"
    # the spec's retention row is the array behind the header (test_04_periph_vddc_header holds it post-layout);
    # the extracted cell's own ratio at 27 C must meet the same limit
    cell = df[(df.figure == "retention_leakage_ratio") & (df.view == "post") & (df.temp_c == 27)]
    row = next(r for r in sp.rows if r.id == "retention_leakage")
    assert len(cell) == 5 and (cell.value <= row.hi).all(), cell[["corner", "value"]]


def test_post_layout_close_to_schematic(post, cell_results):
    """Same benches on schematic and extraction: the DC figures move by parasitic R only (< 5 mV, < 2 %)."""
    pre = pd.read_csv(cell_results / "cell" / "results.csv")
    postdf = pd.read_csv(post / "cell_post" / "results.csv")
    assert set(postdf.view) == {"post"}
    m = pre.merge(postdf, on=["figure", "corner", "temp_c", "vdd_v"], suffixes=("_pre", "_post"))
    for fig, tol in (("hold_snm_mv", 5.0), ("read_snm_mv", 5.0), ("wl_write_margin_mv", 5.0), ("drv_mv", 5.0)):
        d = (m[m.figure == fig].value_post - m[m.figure == fig].value_pre).abs()
        assert len(d) and d.max() < tol, f"{fig}: post-layout moved by {d.max():.2f} mV"
    ir = m[m.figure == "iread_ua"]
    assert ((ir.value_post - ir.value_pre).abs() / ir.value_pre).max() < 0.02
