"""Column data register, one a column (column pitch 4.21 um): the write-data latch and the read-data output latch.

  input latch  D -> DW (= D) and DWB (= NOT D), for write_driver D and DB; transparent while LT = 1 (the control
               closes it at the rising CLK edge and keeps it closed for the whole access);
  output latch SAO / SAOB (sense_amp OUT / OUTB) -> Q; transparent while LE = 1 (a pulse on reads, after the
               sense amplifier has resolved), so Q changes only after a read and holds until the next one. Both
               sense-amplifier outputs drive the latch: its low side pulls one node down (the amplifier's output
               inverters are small: a local inverter of OUT, fighting the latch through the other pass gate, lost).
Both latches are the logic template's one-row jam latch (logic_gates.JLATCH: NMOS pass gates on one enable into
a weak cross-coupled pair); the input latch's DB comes from an inverter of D; an inverter drives Q.
Ports: D SAO SAOB LT LE DW DWB Q VDD VSS. Kit devices only.
"""
from __future__ import annotations

from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..config import load_yaml
from . import logic_block as lb
from . import logic_gates as lg

CELL_NAME = "data_io"
AREA_FIGURE = "logic_area_um2"
DRC_TILE = (1, 2)          # sign-off also checks the mirrored abutment (columns mirrored in x)
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "data_io.yaml"
PORTS = ("D", "SAO", "SAOB", "LT", "LE", "DW", "DWB", "Q", "VDD", "VSS")
COLUMN_W = 4.21


@dataclass(frozen=True)
class DataIoParams:
    name: str = CELL_NAME
    source: str = ""


def load(path) -> DataIoParams:
    data = load_yaml(path)
    return DataIoParams(str(data.get("cell", CELL_NAME)), str(path))


def default_params() -> DataIoParams:
    return load(DEFAULT_YAML)


def gates() -> list:
    I = lb.Inst
    return [I("inv1", "qd", {"A": "qxb", "Y": "Q"}, flip=True),         # Q = NOT qxb = the latched SAO
            I("inv1", "din", {"A": "D", "Y": "db"}),                      # the input latch's DB
            I("jlatch", "lout", {"D": "SAO", "DB": "SAOB", "G": "LE", "X": "qx", "XB": "qxb"}),
            I("jlatch", "lin", {"D": "D", "DB": "db", "G": "LT", "X": "DW", "XB": "DWB"})]


def rows() -> list:
    """Bottom to top: the Q driver, the D and SAO inverters; the output latch; the input latch."""
    g = {x.name: x for x in gates()}
    return [[g["qd"], g["din"]], [g["lout"]], [g["lin"]]]


# Metal3 bars across the column on the rail levels (they abut into the row lines) and the pins the tile reaches
# (tile.md: DWB, DW and SAO at the top edge near x = 0.335, 1.305, 3.08; D and Q at the bottom edge)
BAR_Y = {"LE": 3.07, "LT": 5.89}
PIN_X = {"D": 1.64, "Q": 0.41, "DWB": 0.335, "DW": 1.305, "SAO": 3.08, "SAOB": 2.46}


@lru_cache(maxsize=4)
def build(p: DataIoParams) -> lb.Built:
    return lb.cached("data_io", p, lambda: _build(p))


def _build(p: DataIoParams) -> lb.Built:
    ports = [lb.Port("D", "b", PIN_X["D"]), lb.Port("SAO", "t", PIN_X["SAO"]), lb.Port("SAOB", "t", PIN_X["SAOB"])]
    ports += [lb.Port(n, "lr", y) for n, y in BAR_Y.items()]
    ports += [lb.Port("DW", "t", PIN_X["DW"]), lb.Port("DWB", "t", PIN_X["DWB"]), lb.Port("Q", "b", PIN_X["Q"])]
    spec = lb.BlockSpec(p.name, rows(), ports, width=COLUMN_W, rail_inset=0.0, left_tap=False,
                        strap_xs={"VSS": 0.0, "VDD": COLUMN_W}, tap_xs=(COLUMN_W,),
                        nwell_overhang=0.1)
    b = lb.build(spec)
    b.ports = list(PORTS)
    return b


def subckt(p: DataIoParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return lb.schematic(name or p.name, gates(), list(PORTS), "column data register: input and output latch")


def layout(p: DataIoParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): the routed cell (a fresh copy)."""
    p = p or default_params()
    return lb.copy_cell(build(p), name)
