"""Replica bitline with self-timed sense enable, one per array: a column at the bitcell's pitch.

What it is (docs/periphery.md, "Replica bitline"):
  * Replica cells: the bitcell's six devices at the bitcell's sizes (cells/bit6t.yaml), on the array supply VDDC,
    with the right storage node wired to VDDC so the left node Q is a hard 0: a replica cell with its pass gate on
    pulls RBL down through the same pass gate and pull-down as a real read and tracks the cell's current over
    corners and temperature. Rows 0..active_cells-1 have their pass gates on RWL, the others on VSS (the load of a
    column's unselected cells). The right-hand pass gate and pull-up stay, so each row loads RBL and RWL as a
    bitcell loads BL and WL.
  * Dummy column periphery: the SAME cells a main column has under its bitlines (`dummy_stack`: bitline sleep
    clamp, precharge, write driver, sense amplifier), drawn from their own layout code and their own device lines,
    on RBL (their BL) with their BLB on VDDC and their controls tied off (write driver data, WE and BOOST, the
    sense amplifier's SE and SEI, the sleep clamp's gate at VSS; the precharge on the real PCB: it is RBL's
    precharge). RBL carries the main bitline's periphery load and follows those cells when they change.
  * RWL driver: an inverter RWLB -> RWL with the word-line driver's sizes (rwl_pu, rwl_pd), loaded by the
    active cells' pass gates and a gate capacitor (rwl_cap, NMOS with source/drain on VSS): RWLB is the control's replica word-line enable, which falls with the selected row's WLB (docs:
    contract). RWL rises ahead of the far-end row WL by about one loaded word-line-driver edge; that head start
    cancels the SE driver's own delay (both are PMOS edges into a load, so they track each other over corners),
    and the time from the row WL to SE is set by the replica cells' current -- the read current itself -- so the
    swing at SE tracks the cell current instead of the PMOS corner. rwl_cap trims the head start.
  * SE driver: one skewed inverter RBL -> SE (se_p_fingers PMOS fingers, weak NMOS: it trips early on a falling
    RBL) into the sense amplifiers' tails; SEI driver: a smaller one RBL -> SEI (their isolation gates).
Ports: RBL, RWL (probes: leave unconnected), RWLB, PCB (in), SE, SEI (out), VDD, VDDC, VSS. Kit devices only.
"""
from __future__ import annotations

import importlib
from dataclasses import dataclass, replace
from pathlib import Path

from ..config import load_yaml, need
from ..errors import IpmargError
from . import bit6t
from . import devices as dv

CELL_NAME = "replica_column"
PORTS = ("RBL", "RWL", "RWLB", "PCB", "SE", "SEI", "VDD", "VDDC", "VSS")
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "replica_column.yaml"
AREA_FIGURE = "periph_area_um2"   # ipmarg.signoff: the drawn area feeds the periphery share
# `make pex CELL=replica_column` reruns the cell's bench on the extracted views (ipmarg periph --post-layout)
POST_LAYOUT_COMMANDS = [["periph", "--cell", "replica_column", "--post-layout", "--out", "{out}"]]
MOS_KEYS = ("se_p", "se_n", "sei_p", "sei_n", "rwl_pu", "rwl_pd", "rwl_cap")
ROWS_MAX = 256

# How each dummy periphery cell is tied into the replica column: its port -> the replica's net. Ports not listed
# are the cell's own inner nets (write driver NBL/KICK, sense amplifier OUT/OUTB), kept local to the dummy.
DUMMY_NETS = {
    "bl_sleep": {"BL": "RBL", "BLB": "VDDC", "SLEEP": "VSS", "VDDC": "VDDC", "VSS": "VSS"},
    "precharge": {"BL": "RBL", "BLB": "VDDC", "PCB": "PCB", "VDD": "VDD", "VDDC": "VDDC"},
    "write_driver": {"BL": "RBL", "BLB": "VDDC", "D": "VSS", "DB": "VSS", "WE": "VSS", "BOOST": "VSS",
                     "VDD": "VDD", "VSS": "VSS"},
    "sense_amp": {"BL": "RBL", "BLB": "VDDC", "SE": "VSS", "SEI": "VSS", "VDD": "VDD", "VSS": "VSS"},
}


@dataclass(frozen=True)
class ReplicaParams:
    name: str
    rows: int
    active_cells: int
    dev: dict                      # key -> dv.Mos (MOS_KEYS)
    bit: bit6t.Bit6tParams         # device sizes of the replica cells (the bitcell's)
    se_p_fingers: int = 1
    dummy_stack: tuple = ()        # periphery cells under RBL, bottom to top (as under a main column)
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


def _int(data: dict, key: str, default: int, lo: int, hi: int, where: str) -> int:
    try:
        v = int(data.get(key, default))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: {key} must be a whole number") from None
    if not lo <= v <= hi:
        raise IpmargError(f"{where}: {key} {v} outside {lo}..{hi}")
    return v


def load(path, bit: bit6t.Bit6tParams | None = None) -> ReplicaParams:
    data = load_yaml(path)
    where = str(path)
    try:
        rows, active = int(need(data, "rows", where)), int(need(data, "active_cells", where))
    except (TypeError, ValueError):
        raise IpmargError(f"{where}: rows and active_cells must be whole numbers") from None
    _check_counts(rows, active, where)
    devs = need(data, "devices", where)
    stack = data.get("dummy_stack", [])
    if not isinstance(stack, list) or any(s not in DUMMY_NETS for s in stack):
        raise IpmargError(f"{where}: dummy_stack must list cells of {', '.join(DUMMY_NETS)}")
    return ReplicaParams(name=str(data.get("cell", CELL_NAME)), rows=rows, active_cells=active,
                         dev={k: dv.mos(devs, k, where + ".devices") for k in MOS_KEYS},
                         bit=bit or bit6t.default_params(),
                         se_p_fingers=_int(data, "se_p_fingers", 1, 1, 8, where),
                         dummy_stack=tuple(stack), source=str(path))


def default_params() -> ReplicaParams:
    return load(DEFAULT_YAML)


def dummy_module(name: str):
    """The cell module of a dummy periphery cell (ipmarg.cells.<name>)."""
    from . import REGISTRY
    if name not in REGISTRY:
        raise IpmargError(f"replica_column: dummy cell '{name}' is not a registered cell")
    return importlib.import_module(REGISTRY[name])


def renamed(lines: list[str], nets: dict, prefix: str) -> list[str]:
    """Device lines of another cell with its nets mapped (`nets`) and its inner nets and device names prefixed."""
    out = []
    for line in lines:
        tok = line.split()
        model_at = max(j for j in range(1, len(tok)) if "=" not in tok[j])
        conn = [nets.get(n, f"{prefix}_{n}") for n in tok[1:model_at]]
        out.append(" ".join([f"{tok[0]}_{prefix}"] + conn + tok[model_at:]))
    return out


def replica_cell_lines(p: ReplicaParams, i: int) -> list[str]:
    """Row i's replica cell: the bitcell's device_lines with QB -> VDDC, BL -> RBL, BLB -> VDDC and the word
    line RWL (active rows) or VSS (load rows)."""
    wl = "RWL" if i < p.active_cells else "VSS"
    nets = {"Q": f"Q{i}", "QB": "VDDC", "BL": "RBL", "BLB": "VDDC", "WL": wl, "VDDC": "VDDC", "VSS": "VSS"}
    out = []
    for line in bit6t.device_lines(p.bit):
        tok = line.split()
        name, d, g, s, b = tok[:5]
        out.append(" ".join([f"{name}_{i}"] + [nets[x] for x in (d, g, s, b)] + tok[5:]))
    return out


def dummy_lines(p: ReplicaParams) -> list[str]:
    lines = []
    for k, name in enumerate(p.dummy_stack):
        mod = dummy_module(name)
        lines += renamed(mod.device_lines(mod.default_params()), DUMMY_NETS[name], f"D{k}")
    return lines


def driver_lines(p: ReplicaParams) -> list[str]:
    d = p.dev
    return [dv.pmos_line("RWLP", "RWL", "RWLB", "VDD", "VDD", d["rwl_pu"]),
            dv.nmos_line("RWLN", "RWL", "RWLB", "VSS", "VSS", d["rwl_pd"]),
            dv.nmos_line("RWLC", "VSS", "RWL", "VSS", "VSS", d["rwl_cap"]),
            *[dv.pmos_line(f"SEP{i}", "SE", "RBL", "VDD", "VDD", d["se_p"]) for i in range(p.se_p_fingers)],
            dv.nmos_line("SEN", "SE", "RBL", "VSS", "VSS", d["se_n"]),
            dv.pmos_line("SEIP", "SEI", "RBL", "VDD", "VDD", d["sei_p"]),
            dv.nmos_line("SEIN", "SEI", "RBL", "VSS", "VSS", d["sei_n"])]


def device_lines(p: ReplicaParams) -> list[str]:
    lines = []
    for i in range(p.rows):
        lines += replica_cell_lines(p, i)
    return lines + dummy_lines(p) + driver_lines(p)


def subckt(p: ReplicaParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return dv.subckt_text(name or p.name, PORTS, device_lines(p),
                          f"replica column: {p.rows} replica cells, {p.active_cells} on RWL; dummy periphery "
                          f"{', '.join(p.dummy_stack) or 'none'}")


def layout(p: ReplicaParams | None = None):
    from .replica_column_layout import layout as _layout
    return _layout(p or default_params())
