"""Write driver with capacitive negative-bitline boost, one per column (column pitch).

Data path (dual-rail data D/DB from the column's data latch): DB high selects BL, D high selects BLB; the
selected bitline is pulled through the
write-enable device into NBL, which the clamp holds at VSS while BOOST is low. At BOOST the kick inverter pulls
KICK from VDD to 0: KICK is both the clamp's gate (the clamp lets go) and the cap_cmim's bottom plate, so NBL and
the selected bitline go below ground by about  dV = -VDD * Cb / (Cb + C_NBL + C_BL)  (charge sharing;
docs/periphery.md). One inverter does both: a separate, earlier clamp release measured no better (within 2 %).
NBL and KICK are ports: in a tile the columns' KICK plates (Metal5) abut into one strip and NBL can be strapped on
TopMetal1 (all columns of a 16-bit word are written together), so their caps and kick inverters work in parallel.
The capacitor sits over the devices (write_driver_layout.py).
Ports: BL, BLB, D, DB, WE, BOOST (in), NBL, KICK (shared), VDD, VSS.
"""
from __future__ import annotations

from dataclasses import dataclass, field, replace
from pathlib import Path

from ..config import load_yaml, need
from ..errors import IpmargError
from . import devices as dv

CELL_NAME = "write_driver"
DRC_TILE = (1, 2)          # sign-off also checks the mirrored abutment (ipmarg.signoff.drc)
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=write_driver`: the post-layout bench over the full corner matrix (extracted cells)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "write_driver", "--post-layout", "--out", "{out}"]]
PORTS = ("BL", "BLB", "D", "DB", "WE", "BOOST", "NBL", "KICK", "VDD", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "write_driver.yaml"
MOS_KEYS = ("sel", "we", "clamp", "kick_inv_p", "kick_inv_n")
# MOS capacitor beside the MIM (optional, `kick_mos` + `kick_mos_fingers` in the YAML): NMOS, gate KICK,
# source/drain NBL. While KICK is high its channel holds an inversion charge, which leaves into NBL when KICK falls:
# a second kick capacitor, 8x denser than the MIM, whose charge follows the MOS corner and not the MIM's, so the
# kick's spread over the cap_cmim corners shrinks (docs/periphery.md, "Sizing the capacitor").
CAP_KEYS = ("kick_mos",)


@dataclass(frozen=True)
class WriteDriverParams:
    name: str
    dev: dict            # key -> Mos (MOS_KEYS, and the optional MOS capacitors of CAP_KEYS)
    boost_cap: dv.Mim
    open_boost_cap: bool = False   # planted fault: the layout leaves the cap's top plate unconnected
    source: str = ""
    fingers: dict = field(default_factory=dict)   # CAP_KEYS key -> number of gates (0: not drawn)

    def with_fault(self) -> "WriteDriverParams":
        return replace(self, open_boost_cap=True)


def load(path) -> WriteDriverParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    dev = {k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS}
    fingers = {}
    for k in CAP_KEYS:
        if k in devs:
            dev[k] = dv.mos(devs, k, where + ".devices")
            try:
                fingers[k] = int(data.get(f"{k}_fingers", 1))
            except (TypeError, ValueError):
                raise IpmargError(f"{where}: {k}_fingers must be a whole number") from None
            if not 1 <= fingers[k] <= 8:
                raise IpmargError(f"{where}: {k}_fingers {fingers[k]} outside 1..8")
    return WriteDriverParams(name=str(data.get("cell", CELL_NAME)), dev=dev,
                             boost_cap=dv.mim(data, "boost_cap", where), source=str(path), fingers=fingers)


def default_params() -> WriteDriverParams:
    return load(DEFAULT_YAML)


def device_lines(p: WriteDriverParams) -> list[str]:
    d = p.dev
    return [dv.nmos_line("SELL", "BL", "DB", "X", "VSS", d["sel"]),
            dv.nmos_line("SELR", "BLB", "D", "X", "VSS", d["sel"]),
            dv.nmos_line("WEN", "X", "WE", "NBL", "VSS", d["we"]),
            dv.nmos_line("CLAMP", "NBL", "KICK", "VSS", "VSS", d["clamp"]),
            dv.pmos_line("KIP", "KICK", "BOOST", "VDD", "VDD", d["kick_inv_p"]),
            dv.nmos_line("KIN", "KICK", "BOOST", "VSS", "VSS", d["kick_inv_n"]),
            dv.cmim_line("CB", "NBL", "KICK", p.boost_cap)] + [
        dv.nmos_line(f"CK{i}", "NBL", "KICK", "NBL", "VSS", d["kick_mos"]) for i in range(p.fingers.get("kick_mos", 0))]


def subckt(p: WriteDriverParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"write driver, negative-BL boost cap {p.boost_cap.w_um:g}x{p.boost_cap.l_um:g} um "
                          f"({1e15 * p.boost_cap.cap_f():.2f} fF nominal)")


def layout(p: WriteDriverParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): ipmarg/cells/write_driver_layout.py (the fault variant with
    p.with_fault())."""
    from .write_driver_layout import draw
    return draw(p or default_params(), name)
