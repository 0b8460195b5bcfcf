"""Precharge, equalize and bitline keepers, one per column (column pitch).

PCB low: PRE_L/PRE_R pull BL and BLB to VDD and EQ ties them together. The cross-coupled keepers (gate on the
other bitline) hold the unselected bitline high while the write driver pulls the selected one to ground and
below: without them the floating high bitline is discharged through the written cell's still-low node.
The keepers are sourced from VDDC, not VDD: in sleep both bitlines sit at VDDC (bl_sleep) and keepers on VDD would
be on (gate ~0.5 V, source 1.2 V) and pump VDDC up to ~1.0 V (ratio 0.75 at ff/27 C); on VDDC they are off. In
active mode VDDC = VDD through the header, so nothing else changes (docs/periphery.md, "Bitlines in sleep").
Ports: BL, BLB, PCB (in, active low), VDD, VDDC. PMOS only; one NWell on VDD.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import as_float, load_yaml, need
from . import devices as dv

CELL_NAME = "precharge"
DRC_TILE = (1, 2)          # sign-off also checks the mirrored abutment (ipmarg.signoff.drc)
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=precharge`: the post-layout bench over the full corner matrix (extracted cells)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "precharge", "--post-layout", "--out", "{out}"]]
PORTS = ("BL", "BLB", "PCB", "VDD", "VDDC")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "precharge.yaml"


@dataclass(frozen=True)
class PrechargeParams:
    name: str
    pre: dv.Mos
    eq: dv.Mos
    keeper: dv.Mos
    precharge_budget_ps: float
    restore_tolerance_mv: float
    source: str = ""


def load(path) -> PrechargeParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    return PrechargeParams(
        name=str(data.get("cell", CELL_NAME)),
        pre=dv.mos(devs, "pre", where + ".devices"), eq=dv.mos(devs, "eq", where + ".devices"),
        keeper=dv.mos(devs, "keeper", where + ".devices"),
        precharge_budget_ps=as_float(need(data, "precharge_budget_ps", where), where + ".precharge_budget_ps"),
        restore_tolerance_mv=as_float(need(data, "restore_tolerance_mv", where), where + ".restore_tolerance_mv"),
        source=str(path))


def default_params() -> PrechargeParams:
    return load(DEFAULT_YAML)


def device_lines(p: PrechargeParams) -> list[str]:
    return [dv.pmos_line("PREL", "BL", "PCB", "VDD", "VDD", p.pre),
            dv.pmos_line("PRER", "BLB", "PCB", "VDD", "VDD", p.pre),
            dv.pmos_line("EQ", "BL", "PCB", "BLB", "VDD", p.eq),
            dv.pmos_line("KPL", "BL", "BLB", "VDDC", "VDD", p.keeper),
            dv.pmos_line("KPR", "BLB", "BL", "VDDC", "VDD", p.keeper)]


def subckt(p: PrechargeParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"precharge: PRE {p.pre.w_um:g}/{p.pre.l_um:g}  EQ {p.eq.w_um:g}/{p.eq.l_um:g}  "
                          f"keepers {p.keeper.w_um:g}/{p.keeper.l_um:g} um (on VDDC)")


def layout(p: PrechargeParams | None = None, name: str | None = None):
    from .precharge_layout import draw
    p = p or default_params()
    return draw(p, name)
