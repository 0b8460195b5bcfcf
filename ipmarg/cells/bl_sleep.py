"""Bitline sleep clamp, one per column (column pitch): in sleep both bitlines are tied to VDDC.

SLEEP high: SLL (BL -> VDDC) and SLR (BLB -> VDDC), NMOS with their gates on SLEEP, hold the bitlines at the
retention level of the array supply. SLEEP low: both off, the precharge owns the bitlines.
Why VDDC (docs/periphery.md, "Bitlines in sleep"): bitlines left at VDD keep one pass gate a cell leaking at
Vds = VDD (array ratio 0.52 at ff/27 C); bitlines at 0 V draw the precharge PMOS leakage from VDD to ground
(+0.14 at ff, +0.44 at sf). At VDDC the pass gates see Vds = VDDC and the precharge leakage flows into VDDC, which
the array draws anyway, so it costs nothing from VDD. (The precharge keepers are sourced from VDDC for the same
reason: on VDD they would turn on with both bitlines at VDDC.)
Ports: BL, BLB, SLEEP (in, active high), VDDC, VSS (bodies). Kit devices only.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import load_yaml, need
from . import devices as dv

CELL_NAME = "bl_sleep"
DRC_TILE = (1, 2)          # sign-off also checks the mirrored abutment (ipmarg.signoff.drc)
AREA_FIGURE = "periph_area_um2"
# `make pex CELL=bl_sleep`: the retention bench of the 16x16 array with the extracted clamps, header, precharge
POST_LAYOUT_COMMANDS = [["periph", "--cell", "vddc_header", "--post-layout", "--out", "{out}"]]
PORTS = ("BL", "BLB", "SLEEP", "VDDC", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "bl_sleep.yaml"


@dataclass(frozen=True)
class BlSleepParams:
    name: str
    clamp: dv.Mos
    source: str = ""


def load(path) -> BlSleepParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    return BlSleepParams(name=str(data.get("cell", CELL_NAME)), clamp=dv.mos(devs, "clamp", where + ".devices"),
                         source=str(path))


def default_params() -> BlSleepParams:
    return load(DEFAULT_YAML)


def device_lines(p: BlSleepParams) -> list[str]:
    return [dv.nmos_line("SLL", "BL", "SLEEP", "VDDC", "VSS", p.clamp),
            dv.nmos_line("SLR", "BLB", "SLEEP", "VDDC", "VSS", p.clamp)]


def subckt(p: BlSleepParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"bitline sleep clamp: 2 x NMOS {p.clamp.w_um:g}/{p.clamp.l_um:g} um, BL/BLB -> VDDC at SLEEP")


def layout(p: BlSleepParams | None = None, name: str | None = None):
    from .bl_sleep_layout import draw
    return draw(p or default_params(), name)
