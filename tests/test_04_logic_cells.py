"""Logic leaf cells (row_decoder, data_io, ctrl): kit devices only, the sizes and pins the tiler builds against,
LVS clean, and a planted layout fault (two decoder rows swapped) that LVS must catch. DRC of these cells (lone and
mirrored tile, main + extra + antenna rules) runs in the one batch of tests/test_01_drc_cells.py."""
from __future__ import annotations

import pytest

from ipmarg.cells import ctrl, data_io, row_decoder
from ipmarg.signoff import lvs as lvs_mod

from _periph_common import signoff

CELLS = {"row_decoder": row_decoder, "data_io": data_io, "ctrl": ctrl}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_kit_devices_only(name):
    mod = CELLS[name]
    devs = [l.split() for l in mod.subckt(mod.default_params()).splitlines() if l.startswith("X")]
    assert devs and {d[5] for d in devs} == {"sg13_lv_nmos", "sg13_lv_pmos"}


def test_decoder_pitch_and_word_lines():
    for rows in (4, 16, 32):
        b = row_decoder.build(row_decoder.params(rows))
        for r in range(rows):
            layer, x, y = b.port_xy[f"WL{r}"]
            assert layer == "Metal3" and x == pytest.approx(b.width)
            assert y == pytest.approx(b.word_y0 + 1.19 * r + 0.595)
        assert b.height == pytest.approx(max(rows * 1.19, b.height))
    assert row_decoder.build(row_decoder.params(16)).word_y0 == 0.0


def test_ctrl_sits_under_the_decoder():
    for bits in (4, 5):
        p = ctrl.for_bits(bits)
        c, d = ctrl.build(p), row_decoder.build(ctrl.decoder_params(p))
        assert c.width == pytest.approx(d.width)
        for i in range(bits):
            assert c.port_xy[f"AQ{i}"][1] == pytest.approx(d.port_xy[f"A{i}"][1])
        assert c.port_xy["WLEN"][1] == pytest.approx(d.port_xy["WLEN"][1])
        assert lvs_mod.subckt_ports(ctrl.subckt(p), p.name) == ctrl.ports(p)


def test_data_io_column_pitch():
    b = data_io.build(data_io.default_params())
    assert b.width == pytest.approx(4.21)
    for net in ("DW", "DWB", "SAO", "SAOB"):
        assert b.port_xy[net][2] > b.height - 0.3          # top edge
    for net in ("D", "Q"):
        assert b.port_xy[net][2] < 0.3                     # bottom edge
    assert {b.port_xy["LT"][0], b.port_xy["LE"][0]} == {"Metal3"}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_lvs_clean(name, tmp_path):
    rc, text = signoff("lvs", name, tmp_path)
    assert rc == 0 and "PASS" in text, text


def test_swapped_decoder_rows_fail_lvs(tmp_path):
    p = row_decoder.default_params().with_swap(5, 6)
    ly, top = row_decoder.layout(p)
    res = lvs_mod.check_layout(ly, top, row_decoder.subckt(row_decoder.default_params()), p.name, tmp_path)
    assert not res.clean, "a decoder with rows 5 and 6 crossed must fail LVS"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_routed_metal_spacing_and_area(name):
    """A quick geometric check of the router's output (the full deck runs in the DRC batch): Metal2/Metal3
    spacing (Mn.b 0.21, notches included), width (Mn.a 0.20) and area (Mn.d 0.144 um2) on the merged layers."""
    import klayout.db as kdb
    from ipmarg import layout_util as lu
    mod = CELLS[name]
    ly, top = mod.layout(mod.default_params())
    for layer in ("Metal2", "Metal3"):
        reg = kdb.Region(top.begin_shapes_rec(ly.layer(*lu.LAYERS[layer]))).merged()
        um = lambda v: int(round(v / lu.DBU_UM))
        assert reg.space_check(um(0.21), False, kdb.Metrics.Euclidian).is_empty(), f"{layer} spacing"
        assert reg.width_check(um(0.20)).is_empty(), f"{layer} width"
        small = [p for p in reg.each() if p.area() * lu.DBU_UM ** 2 < 0.144 - 1e-9]
        assert not small, f"{layer}: {len(small)} pieces below 0.144 um2"
