"""VDDc header with retention clamp, shared by the array.

HDR0..n (PMOS fingers, gate SLEEP): VDD -> VDDC in active mode (SLEEP low). In sleep (SLEEP high) the header is off and the
array's leakage pulls VDDC down until the clamp carries it: CL1 (VDD -> M) and CL2 (M -> VDDC) are diode-connected
NMOS (gate on drain), so VDDC settles near VDD - Vgs1 - Vgs2 at the leakage current, in subthreshold. The clamp
conducts nothing in active mode (VDDC = VDD, Vds = 0). Why two diodes, not one: one NMOS diode leaves VDDC at
0.80..0.88 V, where the retention leakage is hardly below its 1.2 V value (docs/periphery.md has the sweep).
Ports: VDD, VDDC, SLEEP (in), VSS (clamp bodies). Kit devices only.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import load_yaml, need
from ..errors import IpmargError
from . import devices as dv

CELL_NAME = "vddc_header"
PORTS = ("VDD", "VDDC", "SLEEP", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "vddc_header.yaml"
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=vddc_header` reruns the cell's bench on the extracted views (ipmarg periph --post-layout)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "vddc_header", "--post-layout", "--out", "{out}"]]
MOS_KEYS = ("header", "clamp")


@dataclass(frozen=True)
class HeaderParams:
    name: str
    dev: dict   # key -> dv.Mos
    header_fingers: int = 1
    source: str = ""

    @property
    def header_w_um(self) -> float:
        return self.header_fingers * self.dev["header"].w_um


def load(path) -> HeaderParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    try:
        nf = int(data.get("header_fingers", 1))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: header_fingers must be a whole number") from None
    if not 1 <= nf <= 8:
        raise IpmargError(f"{where}: header_fingers {nf} outside 1..8")
    return HeaderParams(name=str(data.get("cell", CELL_NAME)),
                        dev={k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS}, header_fingers=nf,
                        source=str(path))


def default_params() -> HeaderParams:
    return load(DEFAULT_YAML)


def device_lines(p: HeaderParams) -> list[str]:
    d = p.dev
    return [dv.pmos_line(f"HDR{i}", "VDDC", "SLEEP", "VDD", "VDD", d["header"]) for i in range(p.header_fingers)] + [
            dv.nmos_line("CL1", "VDD", "VDD", "M", "VSS", d["clamp"]),
            dv.nmos_line("CL2", "M", "M", "VDDC", "VSS", d["clamp"])]


def subckt(p: HeaderParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    h, c = p.dev["header"], p.dev["clamp"]
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"VDDc header {p.header_fingers} x {h.w_um:g}/{h.l_um:g} um, clamp 2 x NMOS diode {c.w_um:g}/{c.l_um:g} um")


def layout(p: HeaderParams | None = None):
    from .vddc_header_layout import layout as _layout
    return _layout(p or default_params())
