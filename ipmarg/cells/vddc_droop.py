"""VDDc droop write assist, one per column (column pitch; placed at the array's far edge, where the column's VDDC
rails end).

The bitcell carries VDDC on two Metal2 columns and its NWell runs along the column, so a column's cells have a
supply of their own (VDDCOL) once it is joined to the array's VDDC through a switch. During a write (DROOP high):
  MH   PMOS column switch VDDC -> VDDCOL, gate DROOP: lets go of VDDCOL;
  MCk  PMOS gate capacitors, gate DROOPB, source/drain and NWell on VDDCOL: DROOPB falling (a gate delay after
       DROOP rises, so the switch is already off) pulls VDDCOL down by charge sharing with the column's own
       capacitance; the written cell's contention current then droops it further (the pull-up being overpowered
       draws from the floating rail).
DROOP low: MH ties VDDCOL to VDDC again and DROOPB rising returns the capacitor's charge.
Why a column circuit (docs/periphery.md): the rail it droops is the column's own (16 cells, its NWell), so the
level does not depend on what else hangs on VDDC (the VDDC pin may carry decoupling); and a column mux, later,
droops only the written column. Why a MOS capacitor (not cap_cmim): ~13 fF/um2 against 1.5 fF/um2; the 1 um2 gate
fits the column pitch with the switch in one strip, no MIM enclosure. Ports: VDDC, VDDCOL, DROOP, DROOPB (in).
PMOS only; one NWell on VDDCOL (the bitcell column's NWell, same net). Kit devices only.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import as_float, load_yaml, need
from ..errors import IpmargError
from . import devices as dv

CELL_NAME = "vddc_droop"
DRC_TILE = (1, 2)          # sign-off also checks the X-mirrored neighbour column (columns mirrored in X)
AREA_FIGURE = "periph_area_um2"
POST_LAYOUT_COMMANDS = [["periph", "--cell", "vddc_droop", "--post-layout", "--out", "{out}"]]
PORTS = ("VDDC", "VDDCOL", "DROOP", "DROOPB")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "vddc_droop.yaml"


@dataclass(frozen=True)
class DroopParams:
    name: str
    switch: dv.Mos
    cap: dv.Mos
    cap_fingers: int
    hold_snm_min_mv: float
    recovery_budget_ps: float
    source: str = ""

    @property
    def cap_area_um2(self) -> float:
        return self.cap_fingers * self.cap.w_um * self.cap.l_um


def load(path) -> DroopParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    try:
        nf = int(data.get("cap_fingers", 1))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: cap_fingers must be a whole number") from None
    if not 0 <= nf <= 4:
        raise IpmargError(f"{where}: cap_fingers {nf} outside 0..4")
    return DroopParams(name=str(data.get("cell", CELL_NAME)), switch=dv.mos(devs, "switch", where + ".devices"),
                       cap=dv.mos(devs, "cap", where + ".devices"), cap_fingers=nf,
                       hold_snm_min_mv=as_float(need(data, "hold_snm_min_mv", where), where + ".hold_snm_min_mv"),
                       recovery_budget_ps=as_float(need(data, "recovery_budget_ps", where), where + ".recovery_budget_ps"),
                       source=str(path))


def default_params() -> DroopParams:
    return load(DEFAULT_YAML)


def device_lines(p: DroopParams) -> list[str]:
    return [dv.pmos_line("MH", "VDDCOL", "DROOP", "VDDC", "VDDCOL", p.switch)] + [
        dv.pmos_line(f"MC{k}", "VDDCOL", "DROOPB", "VDDCOL", "VDDCOL", p.cap) for k in range(p.cap_fingers)]


def subckt(p: DroopParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"VDDc droop: switch {p.switch.w_um:g}/{p.switch.l_um:g} um, kick cap {p.cap_fingers} x "
                          f"{p.cap.w_um:g}/{p.cap.l_um:g} um PMOS gate ({p.cap_area_um2:g} um2)")


def layout(p: DroopParams | None = None, name: str | None = None):
    from .vddc_droop_layout import draw
    return draw(p or default_params(), name)
