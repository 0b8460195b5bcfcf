"""Word-line driver, one per row (row pitch): an inverter from the decoder's active-low WLB to WL.

The word line of a 16-cell row is two pass-gate gates per cell plus the wire; one inverter sized for the far-end
edge budget (cells/wl_driver.yaml) drives it. Ports: WLB (in), WL (out), VDD, VSS.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import as_float, load_yaml, need
from . import devices as dv

CELL_NAME = "wl_driver"
DRC_TILE = (2, 1)          # sign-off also checks the mirrored abutment (ipmarg.signoff.drc)
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=wl_driver`: the post-layout bench over the full corner matrix (extracted cells)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "wl_driver", "--post-layout", "--out", "{out}"]]
PORTS = ("WLB", "WL", "VDD", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "wl_driver.yaml"


@dataclass(frozen=True)
class WlDriverParams:
    name: str
    pu: dv.Mos
    pd: dv.Mos
    edge_budget_ps: float
    source: str = ""


def load(path) -> WlDriverParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    return WlDriverParams(
        name=str(data.get("cell", CELL_NAME)),
        pu=dv.mos(devs, "pu", where + ".devices"), pd=dv.mos(devs, "pd", where + ".devices"),
        edge_budget_ps=as_float(need(data, "edge_budget_ps", where), where + ".edge_budget_ps"),
        source=str(path))


def default_params() -> WlDriverParams:
    return load(DEFAULT_YAML)


def device_lines(p: WlDriverParams) -> list[str]:
    return [dv.pmos_line("PU", "WL", "WLB", "VDD", "VDD", p.pu),
            dv.nmos_line("PD", "WL", "WLB", "VSS", "VSS", p.pd)]


def subckt(p: WlDriverParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"WL driver: PU {p.pu.w_um:g}/{p.pu.l_um:g}  PD {p.pd.w_um:g}/{p.pd.l_um:g} um")


def layout(p: WlDriverParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): ipmarg/cells/wl_driver_layout.py."""
    from .wl_driver_layout import draw
    return draw(p or default_params(), name)
