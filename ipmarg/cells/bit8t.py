"""The 8T comparison cell: the 6T core (write port WL/BL/BLB) plus a decoupled read stack.

Devices: the 6T core exactly as ipmarg/cells/bit6t.py names them (XPUL XPDL XPGL XPUR XPDR XPGR), and
  XRPD  RN  Q   VSS  VSS  sg13_lv_nmos   read pull-down, gate on the storage node Q
  XRPG  RBL RWL RN  VSS   sg13_lv_nmos   read pass gate, gate on the read word line
A read raises RWL only (WL stays 0): the storage nodes see the gate of RPD and nothing else, so the read is
disturb-free and the read SNM is the hold SNM. RBL is precharged high; Q = 1 discharges it (single-ended).
NMOS bodies on VSS, PMOS bodies on VDDC. Layout in bit8t_layout.py (the 6T core drawn by bit6t_layout, the read
column beside it); sizes in cells/bit8t.yaml.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import bit6t, devices as dv
from .bit6t import Bit6tParams, Device
from ..config import load_yaml, need

CELL_NAME = "bit8t"
PORTS = ("BL", "BLB", "WL", "RBL", "RWL", "VDDC", "VSS")      # the signed-off cell
PROBE_PORTS = PORTS + ("Q", "QB")                              # bench view
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "bit8t.yaml"
DRC_TILE = (2, 2)                # sign-off also checks the 2x2 tile mirrored in X and Y
AREA_FIGURE = "cell8t_area_um2"
# `make pex CELL=bit8t`: the cell matrix on the extracted probe view
POST_LAYOUT_COMMANDS = [["cell", "cells/bit8t.yaml", "--corners", "tt,ss,ff,sf,fs", "--temp", "-40,27,125",
                         "--vdd", "0.9,1.2", "--post-layout", "--no-plots", "--out", "{out}"]]


@dataclass(frozen=True)
class Bit8tParams:
    core: Bit6tParams
    read_pd: Device
    read_pg: Device
    name: str = CELL_NAME
    source: str = ""

    # the 6T fields the shared benches read
    @property
    def pull_down(self):
        return self.core.pull_down

    @property
    def pass_gate(self):
        return self.core.pass_gate

    @property
    def pull_up(self):
        return self.core.pull_up

    @property
    def retention_vddc_v(self) -> float:
        return self.core.retention_vddc_v

    def describe(self) -> str:
        d = lambda x: f"{x.w_um:.3g}/{x.l_um:.3g}"
        return (f"{self.name}: core PD {d(self.pull_down)} PG {d(self.pass_gate)} PU {d(self.pull_up)} um, "
                f"read stack RPD {d(self.read_pd)} RPG {d(self.read_pg)} um")


def load(path) -> Bit8tParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    core = bit6t.load(path)            # the core's keys and checks are the 6T's
    rd = lambda k: Device(*(lambda m: (m.w_um, m.l_um))(dv.mos(devs, k, where + ".devices")))
    return Bit8tParams(core=core, read_pd=rd("read_pd"), read_pg=rd("read_pg"),
                       name=str(data.get("cell", CELL_NAME)), source=str(path))


def default_params() -> Bit8tParams:
    return load(DEFAULT_YAML)


def _m(d: Device) -> str:
    return f"w={d.w_um:.4g}u l={d.l_um:.4g}u"


def device_lines(p: Bit8tParams) -> list[str]:
    return bit6t.device_lines(p.core) + [f"XRPD RN Q VSS VSS sg13_lv_nmos {_m(p.read_pd)}",
                                         f"XRPG RBL RWL RN VSS sg13_lv_nmos {_m(p.read_pg)}"]


def subckt(p: Bit8tParams | None = None, name: str | None = None, probe: bool = False) -> str:
    p = p or default_params()
    name = name or p.name
    ports = PROBE_PORTS if probe else PORTS
    return f"* {p.describe()}\n.subckt {name} {' '.join(ports)}\n" + "\n".join(device_lines(p)) + f"\n.ends {name}\n"


def probe6_subckt(p: Bit8tParams, name: str) -> str:
    """The 8T as the 6T benches see it (ports BL BLB WL VDDC VSS Q QB): the same eight devices, the read port idle
    (RWL on VSS, RBL on VDDC: precharged, unselected). Flat, so the Monte Carlo benches reach every device as
    X0.<name> (ipmarg.mc.variables); a netlist view of the cell, no element added."""
    lines = [l.replace(" RBL ", " VDDC ").replace(" RWL ", " VSS ") for l in device_lines(p)]
    return (f"* {p.describe()} -- read port idle (RWL = VSS, RBL = VDDC)\n.subckt {name} {' '.join(bit6t.PROBE_PORTS)}\n"
            + "\n".join(lines) + f"\n.ends {name}\n")


def layout(p: Bit8tParams | None = None, name: str | None = None):
    from . import bit8t_layout
    p = p or default_params()
    ly, top, _ = bit8t_layout.draw(p, name or p.name)
    return ly, top


def layout_geometry(p: Bit8tParams | None = None):
    from . import bit8t_layout
    return bit8t_layout.geometry(p or default_params())
