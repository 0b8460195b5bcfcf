"""Boost timing of the negative-bitline write assist: one cell per block, from the control's write-enable pulse to
the BOOST line of every write driver (ipmarg/cells/write_driver.py).

    BOOST = WE & NBLEN & DLY,  DLY = the replica node RB discharged below the detector's trip

Replica of the bitline discharge: RB is recharged to VDD by REP_PRE while WE is low; when WE rises it is pulled to
ground through three NMOS in series (REP_WE gate WE, REP_SEL and REP_CL gate NBLEN), the same stack as the write
driver's select, write-enable and clamp devices, into a MOS load (REP_CAP, gate RB). The detector (DET, an
inverter skewed to trip near ground: strong NMOS, weak PMOS) raises DLY once RB is low; the NAND and three
inverters (a tapered buffer: BOOST drives the kick inverters of every column) then raise BOOST. So the kick follows the bitline's own discharge across corners (slow NMOS: later kick)
instead of a fixed delay. WE falling ends BOOST through the NAND at once (a gate delay) and recharges RB for the
next cycle. NBLEN low (supplies above 1.0 V) keeps RB high, so BOOST stays low: a plain write.
Why this input (not a bitline-low detect): the bitline goes below ground during the kick, a detector on it would
see the kick itself; WE is a logic signal the control already has. Ports: WE, NBLEN (in), BOOST (out), VDD, VSS.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import load_yaml, need
from ..errors import IpmargError
from . import devices as dv

CELL_NAME = "boost_timing"
PORTS = ("WE", "NBLEN", "BOOST", "VDD", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "boost_timing.yaml"
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
POST_LAYOUT_COMMANDS = [["periph", "--cell", "boost_timing", "--post-layout", "--out", "{out}"]]
MOS_KEYS = ("rep_pre", "rep_we", "rep_sel", "rep_cl", "rep_cap", "det_n", "det_p", "buf_n", "buf_p", "drv_n",
            "drv_p")


@dataclass(frozen=True)
class BoostTimingParams:
    name: str
    dev: dict                 # key -> dv.Mos
    rep_cap_fingers: int = 1
    drv_fingers: int = 2
    buf_fingers: int = 1
    source: str = ""


def _count(data: dict, key: str, default: int, where: str, hi: int = 8) -> int:
    try:
        n = int(data.get(key, default))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: {key} must be a whole number") from None
    if not 1 <= n <= hi:
        raise IpmargError(f"{where}: {key} {n} outside 1..{hi}")
    return n


def load(path) -> BoostTimingParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    return BoostTimingParams(name=str(data.get("cell", CELL_NAME)),
                             dev={k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS},
                             rep_cap_fingers=_count(data, "rep_cap_fingers", 1, where),
                             drv_fingers=_count(data, "drv_fingers", 2, where, hi=16),
                             buf_fingers=_count(data, "buf_fingers", 1, where), source=str(path))


def default_params() -> BoostTimingParams:
    return load(DEFAULT_YAML)


def device_lines(p: BoostTimingParams) -> list[str]:
    d = p.dev
    lines = [dv.pmos_line("REP_PRE", "RB", "WE", "VDD", "VDD", d["rep_pre"]),
             dv.nmos_line("REP_WE", "RB", "WE", "R1", "VSS", d["rep_we"]),
             dv.nmos_line("REP_SEL", "R1", "NBLEN", "R2", "VSS", d["rep_sel"]),
             dv.nmos_line("REP_CL", "R2", "NBLEN", "VSS", "VSS", d["rep_cl"])]
    lines += [dv.nmos_line(f"REP_CAP{i}", "VSS", "RB", "VSS", "VSS", d["rep_cap"]) for i in range(p.rep_cap_fingers)]
    lines += [dv.nmos_line("DET_N", "DLY", "RB", "VSS", "VSS", d["det_n"]),
              dv.pmos_line("DET_P", "DLY", "RB", "VDD", "VDD", d["det_p"])]
    for i in range(p.buf_fingers):
        lines += [dv.nmos_line(f"BUF_N{i}", "B1", "DLY", "VSS", "VSS", d["buf_n"]),
                  dv.pmos_line(f"BUF_P{i}", "B1", "DLY", "VDD", "VDD", d["buf_p"])]
    for i in range(p.drv_fingers):
        lines += [dv.nmos_line(f"DRV_N{i}", "BOOST", "B1", "VSS", "VSS", d["drv_n"]),
                  dv.pmos_line(f"DRV_P{i}", "BOOST", "B1", "VDD", "VDD", d["drv_p"])]
    return lines


def subckt(p: BoostTimingParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          "boost timing: BOOST = WE & NBLEN & (replica bitline discharged)")


def layout(p: BoostTimingParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): ipmarg/cells/boost_timing_layout.py."""
    from .boost_timing_layout import draw
    return draw(p or default_params(), name)
