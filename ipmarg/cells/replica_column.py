"""Replica bitline with self-timed sense enable, one per array (a column at the bitcell's pitch).

Replica cell: the bitcell's six devices at the bitcell's sizes (cells/bit6t.yaml), with the right storage node
wired to VDD, so the left node Q is a hard 0: a replica cell with its pass gate on pulls RBL down through the
same pass gate and pull-down as a real read, and tracks the cell over corners and temperature. The right-hand
pass gate and pull-up stay (shorted to VDD) so the replica cell loads RBL and RWL as a bitcell loads BL and WL.
Rows 0..active_cells-1 have their pass gate on RWL; the others on VSS.
RBL precharge: one PMOS (gate PCB, active low). SE driver: one skewed inverter RBL -> SE (the sense amplifiers'
tails; PMOS in se_p_fingers fingers); SEI driver: a smaller one RBL -> SEI (their isolation gates), so SE's load
is the tails only.
Ports: RBL, RWL, PCB (in), SE, SEI (out), VDD, VSS. Kit devices only.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from ..config import load_yaml, need
from ..errors import IpmargError
from . import bit6t
from . import devices as dv

CELL_NAME = "replica_column"
PORTS = ("RBL", "RWL", "PCB", "SE", "SEI", "VDD", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "replica_column.yaml"
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=replica_column` reruns the cell's bench on the extracted views (ipmarg periph --post-layout)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "replica_column", "--post-layout", "--out", "{out}"]]
# Post-layout view: capacitance only. Magic's extresist ties this column's pull-down sources to the VSS port through
# a 49.8 kOhm substrate element (replica VSS floats to 0.58 V in a transient) although the metal path is there and
# LVS-clean; the wires' tens of ohms change nothing measurable here (ipmarg/periph/post.py).
PEX_WITH_RES = False
MOS_KEYS = ("precharge", "se_p", "se_n", "sei_p", "sei_n")
ROWS_MAX = 256


@dataclass(frozen=True)
class ReplicaParams:
    name: str
    rows: int
    active_cells: int
    dev: dict                      # key -> dv.Mos (MOS_KEYS)
    bit: bit6t.Bit6tParams         # device sizes of the replica cells (the bitcell's)
    se_p_fingers: int = 1
    source: str = ""

    def with_active(self, n: int) -> "ReplicaParams":
        """The same column with n active replica cells (the planted fault halves it)."""
        _check_counts(self.rows, n, "active_cells")
        return replace(self, active_cells=n)


def _check_counts(rows: int, active: int, where: str) -> None:
    if not 1 <= rows <= ROWS_MAX:
        raise IpmargError(f"{where}: rows {rows} outside 1..{ROWS_MAX}")
    if not 1 <= active <= rows:
        raise IpmargError(f"{where}: active_cells {active} outside 1..rows ({rows})")


def load(path, bit: bit6t.Bit6tParams | None = None) -> ReplicaParams:
    data = load_yaml(path)
    where = str(path)
    try:
        rows, active = int(need(data, "rows", where)), int(need(data, "active_cells", where))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: rows and active_cells must be whole numbers") from None
    _check_counts(rows, active, where)
    devs = need(data, "devices", where)
    try:
        nf = int(data.get("se_p_fingers", 1))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: se_p_fingers must be a whole number") from None
    if not 1 <= nf <= 8:
        raise IpmargError(f"{where}: se_p_fingers {nf} outside 1..8")
    return ReplicaParams(name=str(data.get("cell", CELL_NAME)), rows=rows, active_cells=active,
                         dev={k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS},
                         bit=bit or bit6t.default_params(), se_p_fingers=nf, source=str(path))


def default_params() -> ReplicaParams:
    return load(DEFAULT_YAML)


def replica_cell_lines(p: ReplicaParams, i: int) -> list[str]:
    """Row i's replica cell: the bitcell's device_lines with QB -> VDD, BL -> RBL, BLB -> VDD, VDDC -> VDD and
    the word line RWL (active rows) or VSS (load rows)."""
    wl = "RWL" if i < p.active_cells else "VSS"
    nets = {"Q": f"Q{i}", "QB": "VDD", "BL": "RBL", "BLB": "VDD", "WL": wl, "VDDC": "VDD", "VSS": "VSS"}
    out = []
    for line in bit6t.device_lines(p.bit):
        tok = line.split()
        name, d, g, s, b = tok[:5]
        out.append(" ".join([f"{name}_{i}"] + [nets[x] for x in (d, g, s, b)] + tok[5:]))
    return out


def device_lines(p: ReplicaParams) -> list[str]:
    lines = []
    for i in range(p.rows):
        lines += replica_cell_lines(p, i)
    d = p.dev
    lines += [dv.pmos_line("PRE", "RBL", "PCB", "VDD", "VDD", d["precharge"]),
              *[dv.pmos_line(f"SEP{i}", "SE", "RBL", "VDD", "VDD", d["se_p"]) for i in range(p.se_p_fingers)],
              dv.nmos_line("SEN", "SE", "RBL", "VSS", "VSS", d["se_n"]),
              dv.pmos_line("SEIP", "SEI", "RBL", "VDD", "VDD", d["sei_p"]),
              dv.nmos_line("SEIN", "SEI", "RBL", "VSS", "VSS", d["sei_n"])]
    return lines


def subckt(p: ReplicaParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"replica column: {p.rows} replica cells, {p.active_cells} on RWL")


def layout(p: ReplicaParams | None = None):
    from .replica_column_layout import layout as _layout
    return _layout(p or default_params())
