"""Issue 14 cells: rd_assist (combined VDDc/VSSc read assist), wl_driver_ud (WL underdrive), bit8t (8T comparison
cell). Kit devices only, sizes from their YAML, layouts on the pitches they must meet, LVS clean with pins and
sizes; the 8T's read port shorted to its write word line must fail LVS. DRC of the cells, their mirrored tiles and
their planted DRC faults runs in the one batch of tests/test_01_drc_cells.py (REGISTRY), their generic mis-size
and short faults in tests/test_02_lvs_faults.py."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from ipmarg import layout_util as lu
from ipmarg.cells import REGISTRY, bit6t, bit8t, get, rd_assist, wl_driver, wl_driver_ud
from ipmarg.cells.periph_layout import bitcell_pitch
from ipmarg.signoff import lvs

NEW = ("rd_assist", "wl_driver_ud", "bit8t")


def _devices(text):
    return [l.split() for l in text.splitlines() if l.startswith("X")]


@pytest.mark.parametrize("name", NEW)
def test_registered_kit_devices_only(name):
    assert name in REGISTRY
    mod = get(name)
    models = {d[5] for d in _devices(mod.subckt(mod.default_params()))}
    assert models <= {"sg13_lv_nmos", "sg13_lv_pmos"}, models


def test_8t_core_is_the_6t_device_for_device():
    p8, p6 = bit8t.default_params(), bit6t.default_params()
    core = [l for l in bit8t.device_lines(p8) if not l.startswith(("XRPD", "XRPG"))]
    assert core == bit6t.device_lines(p6)
    rs = {d[0]: d for d in _devices(bit8t.subckt(p8))}
    assert rs["XRPD"][2] == "Q" and rs["XRPG"][2] == "RWL" and rs["XRPG"][1] == "RBL"


def test_pitches():
    w6, h6, _, _ = bitcell_pitch()
    ly, top = wl_driver_ud.layout()
    assert lu.pitch_um(top, ly)[1] == pytest.approx(h6)                  # row pitch
    ly, top = rd_assist.layout()
    assert lu.pitch_um(top, ly)[0] == pytest.approx(w6)                  # column pitch
    g = bit8t.layout_geometry()
    assert (g.w, g.h) == pytest.approx((5.36, 1.23))
    assert g.area_um2 / (w6 * h6) == pytest.approx(1.32, abs=0.01)


def _pins(ly, top):
    """{name: pin box} from the pin datatypes (Metal1..3)."""
    out = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        li_t = ly.find_layer(*lu.LAYERS[metal + ".text"])
        li_p = ly.find_layer(*lu.LAYERS[metal + ".pin"])
        if li_t is None:
            continue
        boxes = list(kdb.Region(top.begin_shapes_rec(li_p)).each()) if li_p is not None else []
        for sh in top.shapes(li_t).each():
            if sh.is_text():
                p = sh.text.trans.disp
                for b in boxes:
                    if b.bbox().contains(p):
                        out.setdefault(sh.text.string, b.bbox())
    return out


def test_wl_driver_ud_keeps_the_wl_driver_pins_where_they_were():
    a = _pins(*wl_driver.layout())
    b = _pins(*wl_driver_ud.layout())
    for name in ("WLB", "VDD", "VSS"):
        assert a[name] == b[name], name
    assert a["WL"].bottom == b["WL"].bottom and a["WL"].top == b["WL"].top      # WL row at the same height
    assert set(b) == {"WLB", "UDEN", "WL", "VDD", "VSS"}
    assert wl_driver.subckt() != wl_driver_ud.subckt()   # wl_driver itself is untouched: a separate cell


@pytest.mark.parametrize("name", NEW)
def test_lvs_clean_with_pins_and_sizes(name, tmp_path):
    mod = get(name)
    p = mod.default_params()
    ly, top = mod.layout(p)
    res = lvs.check_layout(ly, top, mod.subckt(p), name, tmp_path)
    assert res.clean, res.why()


def test_8t_rwl_shorted_to_wl_fails_lvs(tmp_path):
    """A Via2 where the RWL landing (Metal2 on the right edge) meets... the WL row: the 8T's two word lines joined."""
    p = bit8t.default_params()
    ly, top = bit8t.layout(p)
    g = bit8t.layout_geometry(p)
    # a Metal2 bridge from the RWL landing down across the WL row plus a Via2 onto it
    top.shapes(lu.layer(ly, "Metal2")).insert(lu.box(g.w - 0.1, g.h / 2 - 0.15, g.w + 0.1, g.y_rwl))
    top.shapes(lu.layer(ly, "Via2")).insert(lu.cbox(g.w, g.h / 2, 0.19))
    res = lvs.check_layout(ly, top, bit8t.subckt(p), "bit8t", tmp_path)
    assert not res.clean and ("pin matching" in res.final or sorted(res.ports_extracted) != sorted(res.ports_reference))
