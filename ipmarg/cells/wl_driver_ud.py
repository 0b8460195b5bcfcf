"""Word-line driver with a drawn underdrive level (the WL underdrive read assist, Mann Table 1 type 1,
shared/refs/mann2010_assist_margin_6t_sram.txt lines 87-105): the `wl_driver` inverter plus UD.

  XPU  WL WLB  VDD VDD sg13_lv_pmos     as wl_driver
  XPD  WL WLB  VSS VSS sg13_lv_nmos     as wl_driver
  XUD  WL UDEN VSS VSS sg13_lv_nmos     underdrive: on during reads (UDEN = 1) it pulls against the on PU

WL high = VDD - I_UD * R_PU(lin): a ratioed level, no extra supply. The static current flows only while this row's
WL is high and UDEN = 1 (one row a read). Ports: WLB UDEN WL VDD VSS (wl_driver's pins plus UDEN), same row pitch;
`wl_driver` itself is unchanged (the block uses it; the tile swaps this one in for `--assist wl_underdrive`).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import as_float, load_yaml, need
from . import devices as dv

CELL_NAME = "wl_driver_ud"
DRC_TILE = (2, 1)                  # rows mirrored in Y, as the array
AREA_FIGURE = "periph_area_um2"
POST_LAYOUT_COMMANDS = [["periph", "--cell", "wl_driver_ud", "--post-layout", "--out", "{out}"]]
PORTS = ("WLB", "UDEN", "WL", "VDD", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "wl_driver_ud.yaml"


@dataclass(frozen=True)
class WlDriverUdParams:
    name: str
    pu: dv.Mos
    pd: dv.Mos
    ud: dv.Mos
    edge_budget_ps: float
    source: str = ""


def load(path) -> WlDriverUdParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    m = lambda k: dv.mos(devs, k, where + ".devices")
    return WlDriverUdParams(name=str(data.get("cell", CELL_NAME)), pu=m("pu"), pd=m("pd"), ud=m("ud"),
                            edge_budget_ps=as_float(need(data, "edge_budget_ps", where), where + ".edge_budget_ps"),
                            source=str(path))


def default_params() -> WlDriverUdParams:
    return load(DEFAULT_YAML)


def device_lines(p: WlDriverUdParams) -> list[str]:
    return [dv.pmos_line("PU", "WL", "WLB", "VDD", "VDD", p.pu),
            dv.nmos_line("PD", "WL", "WLB", "VSS", "VSS", p.pd),
            dv.nmos_line("UD", "WL", "UDEN", "VSS", "VSS", p.ud)]


def subckt(p: WlDriverUdParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"WL driver with underdrive: PU {p.pu.w_um:g}/{p.pu.l_um:g} PD {p.pd.w_um:g}/{p.pd.l_um:g} "
                          f"UD {p.ud.w_um:g}/{p.ud.l_um:g} um")


def layout(p: WlDriverUdParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): ipmarg/cells/wl_driver_ud_layout.py."""
    from .wl_driver_ud_layout import draw
    return draw(p or default_params(), name)
