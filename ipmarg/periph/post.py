"""Post-layout views and layout-area rows of the periphery cells vddc_header, replica_column and sense_amp: each
cell's layout extracted by Magic (ipmarg.signoff.pex.extract_cell) as a CellNetlist the benches instantiate by port
name. Nothing is added to the extracted netlist.

With R and C, except where the cell module sets PEX_WITH_RES = False (replica_column: Magic's `extresist` ties the
sources of its 16 pull-downs to the VSS port through a 49.8 kOhm element, the substrate node that carries the VSS
name, and the replica's VSS floats to 0.58 V in the transient, while the metal path (VSS columns, a Via1 at every
cell) is there and LVS-clean; its wire resistance is tens of ohms against tens of fF, a few ps, so capacitance
only is the faithful view there).
"""
from __future__ import annotations

import sys
from pathlib import Path

from .. import atomic, layout_util as lu
from ..cells import get as get_cell
from ..signoff import flow, pex
from .column import CellNetlist, Views, row, schematic_views



def extracted(name: str, out: Path) -> CellNetlist:
    """The cell `name` drawn from its default parameters, extracted with R and C under <out>/signoff/<name>/."""
    mod = get_cell(name)
    ly, top = mod.layout(mod.default_params())
    d = flow.run_dir(out, name, "pex_bench")
    spice = pex.extract_cell(ly, top, d, with_res=getattr(mod, "PEX_WITH_RES", True))
    text, merged = pex.merge_small_resistors(spice.read_text(), top.name)
    atomic.write_text(d / f"{top.name}_post.spice", text)
    n = pex.stats(text)
    print(f"post-layout {name}: {n['X']} devices, {n['R']} R, {n['C']} C ({merged} R under "
          f"{pex.R_MERGE_OHM:g} ohm merged)", file=sys.stderr)
    return CellNetlist(top.name, text, "post")


def post_views(cell_names, out: Path) -> Views:
    """Views with each named cell extracted; the bitcell's probe view stays the schematic one unless the caller
    sets it (the bitcell's own post-layout view belongs to the bitcell flow)."""
    v = schematic_views(cell_names)
    v.view = "post"
    for n in cell_names:
        v.cells[n] = extracted(n, out)
    return v


def area_row(name: str, bench: str, view: str) -> dict:
    """periph_area_um2 of the cell's drawn layout (prBoundary), detail = the cell name."""
    mod = get_cell(name)
    ly, top = mod.layout(mod.default_params())
    w, h = lu.pitch_um(top, ly)
    r = row("periph_area_um2", round(w * h, 4), "um2", "all", float("nan"), None, name, view, bench)
    r["pitch"] = f"{w:g} x {h:g} um"
    return r
