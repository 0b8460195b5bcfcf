"""Registry of the periphery benches run by `ipmarg periph --cell NAME`.

BENCHES maps a cell name (as in ipmarg.cells.REGISTRY) to "module:function" of its bench. The function takes an
ipmarg.periph.column.BenchContext and returns result rows (ipmarg/results.py schema); the command saves them
under <out>/periph_<cell>/ (or periph_<cell>_post/). NEEDS lists the other cells whose netlists the bench
instantiates (the command builds their views, schematic or extracted, alongside). Add a cell: one line in each.
A bench module may also define `verdict(rows) -> (ok, text)`: the command prints PASS/FAIL and exits 1 on FAIL.
"""
from __future__ import annotations

import importlib

from .errors import IpmargError

BENCHES = {
    "wl_driver": "ipmarg.periph.wl_driver:bench",
    "precharge": "ipmarg.periph.precharge:bench",
    "write_driver": "ipmarg.periph.write_driver:bench",
    "boost_timing": "ipmarg.periph.boost_timing:bench",
    "vddc_header": "ipmarg.periph.vddc_header:bench",
    "replica_column": "ipmarg.periph.replica_column:bench",
    "sense_amp": "ipmarg.periph.sense_amp:bench",
    "vddc_droop": "ipmarg.periph.vddc_droop:bench",
    "ctrl": "ipmarg.logic.bench:bench",
    # next-release blocks (issue 14): ipmarg/next/
    "rd_assist": "ipmarg.next.rd_bench:bench",
    "wl_driver_ud": "ipmarg.next.wlud_bench:bench",
}

NEEDS = {
    "wl_driver": ("wl_driver",),
    "precharge": ("precharge", "write_driver"),
    "write_driver": ("precharge", "write_driver", "boost_timing"),
    "boost_timing": ("precharge", "write_driver", "boost_timing"),
    "vddc_header": ("vddc_header", "precharge", "bl_sleep"),
    "replica_column": ("replica_column", "sense_amp", "precharge", "write_driver", "bl_sleep", "wl_driver"),
    "sense_amp": ("sense_amp",),
    "vddc_droop": ("vddc_droop", "precharge", "write_driver"),
    "ctrl": ("ctrl", "row_decoder", "data_io"),
    "rd_assist": ("rd_assist",),
    "wl_driver_ud": ("wl_driver_ud",),
}


# Supplies a bench runs at when --vdd is not given. The negative-BL boost is the low-voltage write assist: it
# is specified at 0.9 V (spec rows write_margin_negbl, negbl_level); at 1.2 V BOOST stays low.
DEFAULT_VDDS = {"write_driver": "0.9", "boost_timing": "0.9", "rd_assist": "0.9", "wl_driver_ud": "0.9"}


def default_vdds(name: str) -> str:
    return DEFAULT_VDDS.get(name, "0.9,1.2")


def verdict(name: str):
    """The bench module's `verdict(rows) -> (ok, one line)` if it has one (the command exits 1 on a FAIL)."""
    mod, _ = BENCHES[name].split(":")
    return getattr(importlib.import_module(mod), "verdict", None)


def get(name: str):
    """The bench function of cell `name`."""
    if name not in BENCHES:
        raise IpmargError(f"no periphery bench for '{name}': choose from {', '.join(BENCHES)} or all")
    mod, func = BENCHES[name].split(":")
    return getattr(importlib.import_module(mod), func)
