"""The drawn read assists as `ipmarg sweep` assists (ipmarg/assist/defs.py: `drawn = "ipmarg.next.drawn"`).

The sweep hands every (assist, corner, supply) job here when the assist is drawn; the rows come back in the sweep's
schema (assist, bias_v, read_snm_mv, read_snm_droop_mv, iread_ua, read_delay_ns, ...), so the sensitivity fit and
the margin/delay paths treat them like the ideal-source assists.

  rd_assist            ipmarg/next/rd_bench.py: the rd_assist cell switching the column rails of 16 real cells;
                       bias b: VDDH = VDD + b/2, VSSL = -b/2 (the rails the cell switches to; the levels the
                       cells see are measured, rows rd_vddc_level_mv / rd_vssc_level_mv)
  wl_underdrive_drawn  ipmarg/next/wlud_bench.py: the wl_driver_ud cell on a 16-cell word line; the drawn circuit
                       has one underdrive level, so only two points exist: bias 0 (UDEN = 0) and the measured
                       underdrive (UDEN = 1) of each condition; the other requested biases are not simulated.
The cell under test is the sweep's cell view (schematic, or extracted with --post-layout); the assist cell is
its schematic, or its extraction when the cell view is post-layout. The drawn benches keep the cells' NMOS bodies
on their VSS port (the drawn array: the bitcell ties its p-well in every cell), where the ideal-source benches put
them on the substrate (ipmarg/assist/bench.py substrate_bulk): one of the differences docs/next_release.md explains.
"""
from __future__ import annotations

import tempfile
from pathlib import Path

from .. import spice
from ..periph.column import CellNetlist, Views, schematic_views

CELLS = {"rd_assist": "rd_assist", "wl_underdrive_drawn": "wl_driver_ud"}


def views_for(cell, assist) -> Views:
    name = CELLS[assist.name]
    v = schematic_views([name])
    v.bitcell = CellNetlist(cell.name, cell.netlist, cell.view)
    if cell.view == "post":
        from ..commands.periph import extracted
        out = Path(tempfile.mkdtemp(prefix="ipmarg_drawn_"))
        v.cells[name] = extracted(name, out)
        v.view = "post"
    return v


def build_job(cell, assist, corner, temps, vdd, biases):
    v = views_for(cell, assist)
    label = f"sweep_{assist.name}_{cell.view}_{corner}"
    if assist.name == "rd_assist":
        from . import rd_bench
        return rd_bench.build_job(v, corner, list(temps), vdd, list(biases), label=label)
    from . import wlud_bench
    return wlud_bench.build_job(v, corner, list(temps), vdd, label=label)


def analyse(res, assist, corner, groups, vdd, view) -> list[dict]:
    if assist.name == "rd_assist":
        from . import rd_bench
        return rd_bench.analyse(res, corner, groups, vdd, view, assist=assist.name, bench="sweep_drawn")
    from . import wlud_bench
    return wlud_bench.analyse(res, corner, groups, vdd, view, bench="sweep_drawn")


def run_job(cell, assist, corner, temps, vdd, biases) -> list[dict]:
    job, groups = build_job(cell, assist, corner, temps, vdd, biases)
    return analyse(spice.run_job(job), assist, corner, groups, vdd, cell.view)
