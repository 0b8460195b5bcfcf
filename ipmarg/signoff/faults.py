"""Planted layout faults of the bitcell, each of which its check must catch (a check that cannot fail is a defect).

  wl_vddc_short   a Via2 where the WL row (Metal3) crosses the VDDC column (Metal2)     -> LVS must fail
  poly_space      the pass-gate poly end cap lengthened 0.02 um toward the Q gate pad,
                  two gate polys 0.16 um apart, below Gat.b = 0.18 um                   -> DRC must fail (Gat.b)
  pd_width        both pull-downs drawn 0.65 um wide instead of the schematic's 0.70 um
                  (-7 %; the kit's netgen setup tolerates 1 %)                      -> LVS property error

`python -m ipmarg.signoff fault NAME` runs one and prints whether it was caught (exit 0 only if caught).
"""
from __future__ import annotations

from pathlib import Path

from .. import layout_util as lu
from ..cells import bit6t
from ..layout_util import R
from . import drc, flow, lvs

FAULTS = ("wl_vddc_short", "poly_space", "pd_width")
POLY_CUT_UM = 0.02


def _add(ly, top, name: str, b) -> None:
    top.shapes(lu.layer(ly, name)).insert(b)


def wl_vddc_short(params=None):
    """(layout, top) with WL shorted to VDDC by one Via2 (DRC-clean, a pure connectivity fault)."""
    p = params or bit6t.default_params()
    ly, top = bit6t.layout(p)
    g = bit6t.layout_geometry(p)
    _add(ly, top, "Via2", lu.cbox(g.cl, g.h / 2, R.via))
    return ly, top


def poly_space(params=None):
    """(layout, top) with the PG end cap 0.02 um longer: 0.16 um to the Q gate pad (Gat.b 0.18)."""
    p = params or bit6t.default_params()
    ly, top = bit6t.layout(p)
    g = bit6t.layout_geometry(p)
    x0 = g.xni + R.gat_endcap
    _add(ly, top, "GatPoly", lu.box(x0 - 0.01, g.ypg[0], x0 + POLY_CUT_UM, g.ypg[1]))
    return ly, top


def pd_width(params=None, w_um: float = 0.65):
    """(layout, top) drawn with both pull-downs at w_um; the LVS reference stays the schematic's."""
    p = params or bit6t.default_params()
    bad = p.with_devices(pull_down=bit6t.Device(w_um, p.pull_down.l_um))
    return bit6t.layout(bad, name=p.name)


def run(name: str, out: Path) -> tuple[bool, str]:
    """Plant fault `name`, run the check that must catch it; returns (caught, one-line verdict)."""
    p = bit6t.default_params()
    d = flow.run_dir(out, "bit6t", f"fault_{name}")
    if name == "poly_space":
        ly, top = poly_space(p)
        res = drc.check_layout(ly, top, "bit6t", d)
        caught = res.counts.get("Gat.b", 0) > 0
        found = ", ".join(f"{r} {n}" for r, n in sorted(res.counts.items())) or "no errors"
        return caught, f"fault {name}: {'CAUGHT' if caught else 'MISSED'}  DRC found {found}"
    if name in ("wl_vddc_short", "pd_width"):
        ly, top = wl_vddc_short(p) if name == "wl_vddc_short" else pd_width(p)
        res = lvs.check_layout(ly, top, bit6t.subckt(p), "bit6t", d)
        caught = (not res.clean) and (bool(res.property_errors) if name == "pd_width" else True)
        return caught, f"fault {name}: {'CAUGHT' if caught else 'MISSED'}  LVS {res.why() or 'clean'}"
    raise ValueError(name)
