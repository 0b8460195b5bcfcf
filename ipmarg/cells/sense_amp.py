"""Latch-type sense amplifier with PMOS isolation, one per column (column pitch).

SE low: the tail (TAILL + TAILR, one per side, gate SE) is off; with SEI low ISOL/ISOR (PMOS) pass BL and BLB
onto the latch nodes SBL and SBLB. SE high turns the cross-coupled pair on and SBL/SBLB regenerate from the
captured differential; SEI, a copy of SE from its own driver (ipmarg/cells/replica_column.py), opens the
isolation. Why two inputs: the isolation gates and their wiring were more than half of SE's load, and SE's edge
sets the BL swing at sense enable (docs/periphery.md). Output inverters on both nodes load them equally:
OUT = NOT SBLB (high when BL > BLB, i.e. the cell stores Q = 1), OUTB = NOT SBL.
Ports: BL, BLB, SE, SEI (in), OUT, OUTB, VDD, VSS. Kit devices only.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import load_yaml, need
from . import devices as dv

CELL_NAME = "sense_amp"
PORTS = ("BL", "BLB", "SE", "SEI", "OUT", "OUTB", "VDD", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "sense_amp.yaml"
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=sense_amp` reruns the cell's bench on the extracted views (ipmarg periph --post-layout)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "sense_amp", "--post-layout", "--out", "{out}"]]
MOS_KEYS = ("iso", "latch_n", "latch_p", "tail", "out_p", "out_n")


@dataclass(frozen=True)
class SenseAmpParams:
    name: str
    dev: dict   # key -> dv.Mos (MOS_KEYS)
    source: str = ""


def load(path) -> SenseAmpParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    return SenseAmpParams(name=str(data.get("cell", CELL_NAME)),
                          dev={k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS}, source=str(path))


def default_params() -> SenseAmpParams:
    return load(DEFAULT_YAML)


def device_lines(p: SenseAmpParams) -> list[str]:
    d = p.dev
    return [dv.pmos_line("ISOL", "SBL", "SEI", "BL", "VDD", d["iso"]),
            dv.pmos_line("ISOR", "SBLB", "SEI", "BLB", "VDD", d["iso"]),
            dv.pmos_line("LPL", "SBL", "SBLB", "VDD", "VDD", d["latch_p"]),
            dv.pmos_line("LPR", "SBLB", "SBL", "VDD", "VDD", d["latch_p"]),
            dv.nmos_line("LNL", "SBL", "SBLB", "TAIL", "VSS", d["latch_n"]),
            dv.nmos_line("LNR", "SBLB", "SBL", "TAIL", "VSS", d["latch_n"]),
            dv.nmos_line("TAILL", "TAIL", "SE", "VSS", "VSS", d["tail"]),
            dv.nmos_line("TAILR", "TAIL", "SE", "VSS", "VSS", d["tail"]),
            dv.pmos_line("OPR", "OUT", "SBLB", "VDD", "VDD", d["out_p"]),
            dv.nmos_line("ONR", "OUT", "SBLB", "VSS", "VSS", d["out_n"]),
            dv.pmos_line("OPL", "OUTB", "SBL", "VDD", "VDD", d["out_p"]),
            dv.nmos_line("ONL", "OUTB", "SBL", "VSS", "VSS", d["out_n"])]


def subckt(p: SenseAmpParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    n = p.dev["latch_n"]
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"latch sense amplifier, latch NMOS {n.w_um:g}/{n.l_um:g} um")


def layout(p: SenseAmpParams | None = None):
    from .sense_amp_layout import layout as _layout
    return _layout(p or default_params())
