"""Leaf cells: one cell a file, each with its parameters, its SPICE subcircuit and its klayout.db layout.

Every cell module exposes:
  CELL_NAME                       the subcircuit / layout top-cell name
  default_params()                its parameters (from cells/<name>.yaml where it has one)
  subckt(params) -> str           the signed-off SPICE subcircuit (the LVS reference; kit devices only)
  layout(params) -> (klayout.db.Layout, klayout.db.Cell)   the drawn layout (added with the layout work)
Sign-off (`make drc|lvs|pex CELL=<name>`) finds cells through REGISTRY.
"""
from __future__ import annotations

import importlib

from ..errors import IpmargError

REGISTRY = {
    "bit6t": "ipmarg.cells.bit6t",
    "precharge": "ipmarg.cells.precharge",
    "wl_driver": "ipmarg.cells.wl_driver",
    "write_driver": "ipmarg.cells.write_driver",
    "boost_timing": "ipmarg.cells.boost_timing",
    "vddc_header": "ipmarg.cells.vddc_header",
    "sense_amp": "ipmarg.cells.sense_amp",
    "replica_column": "ipmarg.cells.replica_column",
    "bl_sleep": "ipmarg.cells.bl_sleep",
    "vddc_droop": "ipmarg.cells.vddc_droop",
    "row_decoder": "ipmarg.cells.row_decoder",
    "data_io": "ipmarg.cells.data_io",
    "ctrl": "ipmarg.cells.ctrl",
    # next-release blocks (issue 14, docs/next_release.md)
    "rd_assist": "ipmarg.cells.rd_assist",
    "wl_driver_ud": "ipmarg.cells.wl_driver_ud",
    "bit8t": "ipmarg.cells.bit8t",
}


def get(name: str):
    """The module of cell `name`."""
    if name not in REGISTRY:
        raise IpmargError(f"unknown cell '{name}': choose from {', '.join(sorted(REGISTRY))}")
    return importlib.import_module(REGISTRY[name])
