"""Combined VDDc/VSSc read assist: switched rails for the column's cell supply and cell ground (Mann Table 1,
type 2 read assists +VDDc and -VSSc, shared/refs/mann2010_assist_margin_6t_sram.txt lines 87-105, 115-117).

  XHDR  VDDC RA   VDD  VDDH sg13_lv_pmos    header: VDDC = VDD while RA = 0
  XBST  VDDC RAB  VDDH VDDH sg13_lv_pmos    boost:  VDDC = VDDH (VDD + a) while RA = 1
  XFTR  VSSC RAB  VSS  VSS  sg13_lv_nmos    footer: VSSC = VSS while RA = 0
  XUND  VSSC RA   VSSL VSS  sg13_lv_nmos    under:  VSSC = VSSL (-b) while RA = 1

Why switched rails and not charge-shared kicks (docs/next_release.md has the numbers): VDDc carries no read
current, so a cap_cmim kick would hold, but VSSc carries the read current of the accessed cell for the whole
read (25 uA x 0.3 ns = 7.5 fC a column): holding -100 mV within 30 mV takes ~250 fF, a 165 um2 MIM a column.
Both halves are therefore switches from two block rails (VDDH, VSSL), the read assist's only cost in the cell.
PMOS bulks on VDDH (the highest rail: VDDC at VDDH must not forward-bias the header's drain), NMOS bulks on VSS
(the substrate). Kit devices only. Ports: RA RAB VDD VDDH VSS VSSL VDDC VSSC.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..config import as_float, load_yaml, need
from ..errors import IpmargError
from . import devices as dv

CELL_NAME = "rd_assist"
PORTS = ("RA", "RAB", "VDD", "VDDH", "VSS", "VSSL", "VDDC", "VSSC")
DRC_TILE = (1, 2)                  # columns mirrored in X (VSSC shared on the edges, as the bitcell's VSS)
AREA_FIGURE = "periph_area_um2"
POST_LAYOUT_COMMANDS = [["periph", "--cell", "rd_assist", "--post-layout", "--out", "{out}"]]
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "rd_assist.yaml"
MOS_KEYS = ("header", "boost", "footer", "under")


@dataclass(frozen=True)
class RdAssistParams:
    name: str
    dev: dict                 # key -> dv.Mos
    vddh_offset_v: float
    vssl_v: float
    source: str = ""


def load(path) -> RdAssistParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    a = as_float(need(data, "vddh_offset_v", where), where + ".vddh_offset_v")
    b = as_float(need(data, "vssl_v", where), where + ".vssl_v")
    if not 0.0 <= a <= 0.3 or not -0.3 <= b <= 0.0:
        raise IpmargError(f"{where}: vddh_offset_v {a:g} V outside 0..0.3 or vssl_v {b:g} V outside -0.3..0 V")
    return RdAssistParams(name=str(data.get("cell", CELL_NAME)),
                          dev={k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS},
                          vddh_offset_v=a, vssl_v=b, source=str(path))


def default_params() -> RdAssistParams:
    return load(DEFAULT_YAML)


def device_lines(p: RdAssistParams) -> list[str]:
    d = p.dev
    return [dv.pmos_line("HDR", "VDDC", "RA", "VDD", "VDDH", d["header"]),
            dv.pmos_line("BST", "VDDC", "RAB", "VDDH", "VDDH", d["boost"]),
            dv.nmos_line("FTR", "VSSC", "RAB", "VSS", "VSS", d["footer"]),
            dv.nmos_line("UND", "VSSC", "RA", "VSSL", "VSS", d["under"])]


def subckt(p: RdAssistParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    d = p.dev
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"VDDc/VSSc read assist: PMOS {d['header'].w_um:g}/{d['boost'].w_um:g} um, "
                          f"NMOS {d['footer'].w_um:g}/{d['under'].w_um:g} um")


def layout(p: RdAssistParams | None = None, name: str | None = None):
    from .rd_assist_layout import draw
    return draw(p or default_params(), name)
