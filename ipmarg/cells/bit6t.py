"""The 6T bitcell: parameters (from cells/bit6t.yaml), SPICE subcircuit, and (in bit6t_layout.py) layout.

Devices: PUL/PUR sg13_lv_pmos, PDL/PDR and PGL/PGR sg13_lv_nmos. Storage nodes Q (left, on BL) and QB (right,
on BLB). NMOS bodies on VSS, PMOS bodies (NWell) on VDDC.
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

from .. import pdk
from . import devices
from ..config import as_float, load_yaml, need
from ..errors import IpmargError

CELL_NAME = "bit6t"
PORTS = ("BL", "BLB", "WL", "VDDC", "VSS")          # the signed-off cell
PROBE_PORTS = PORTS + ("Q", "QB")                    # bench view: storage nodes brought out for forcing
W_MAX_UM, L_MAX_UM = 5.0, 2.0


@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float

    @property
    def aspect(self) -> float:
        return self.w_um / self.l_um


@dataclass(frozen=True)
class Bit6tParams:
    name: str
    pull_down: Device
    pass_gate: Device
    pull_up: Device
    retention_vddc_v: float
    source: str = ""

    @property
    def cell_ratio(self) -> float:
        """beta = (W/L)_PD / (W/L)_PG: read stability."""
        return self.pull_down.aspect / self.pass_gate.aspect

    @property
    def pullup_ratio(self) -> float:
        """gamma = (W/L)_PU / (W/L)_PG: writability (smaller is easier to write)."""
        return self.pull_up.aspect / self.pass_gate.aspect

    def with_devices(self, **devs) -> "Bit6tParams":
        return replace(self, **devs)

    def describe(self) -> str:
        d = lambda x: f"{x.w_um:.3g}/{x.l_um:.3g}"
        return (f"{self.name}: PD {d(self.pull_down)}  PG {d(self.pass_gate)}  PU {d(self.pull_up)} um  "
                f"cell ratio {self.cell_ratio:.2f}  pull-up ratio {self.pullup_ratio:.2f}")


def _device(data: dict, key: str, where: str) -> Device:
    """One device's W/L, checked against the kit minimums (devices.mos) and the bitcell's own maximum width."""
    m = devices.mos(data, key, where)
    if m.w_um > W_MAX_UM:
        raise IpmargError(f"impossible size: {where}.{key} W={m.w_um:g} um above {W_MAX_UM} um for a bitcell device")
    return Device(m.w_um, m.l_um)


def load(path) -> Bit6tParams:
    data = load_yaml(path)
    where = str(path)
    devs = need(data, "devices", where)
    if not isinstance(devs, dict):
        raise IpmargError(f"{where}: 'devices' must be a mapping")
    vret = as_float(need(data, "retention_vddc_v", where), f"{where}.retention_vddc_v")
    if not 0.05 <= vret <= pdk.VDD_MAX:
        raise IpmargError(f"{where}: retention_vddc_v {vret:g} V outside 0.05..{pdk.VDD_MAX} V")
    return Bit6tParams(
        name=str(data.get("cell", CELL_NAME)),
        pull_down=_device(devs, "pull_down", where + ".devices"),
        pass_gate=_device(devs, "pass_gate", where + ".devices"),
        pull_up=_device(devs, "pull_up", where + ".devices"),
        retention_vddc_v=vret,
        source=str(path),
    )


def _m(dev: Device) -> str:
    return f"w={dev.w_um:.4g}u l={dev.l_um:.4g}u"


def device_lines(p: Bit6tParams) -> list[str]:
    """The six kit devices, in LVS order: X<name> D G S B model w l."""
    return [
        f"XPUL Q QB VDDC VDDC sg13_lv_pmos {_m(p.pull_up)}",
        f"XPDL Q QB VSS VSS sg13_lv_nmos {_m(p.pull_down)}",
        f"XPGL BL WL Q VSS sg13_lv_nmos {_m(p.pass_gate)}",
        f"XPUR QB Q VDDC VDDC sg13_lv_pmos {_m(p.pull_up)}",
        f"XPDR QB Q VSS VSS sg13_lv_nmos {_m(p.pull_down)}",
        f"XPGR BLB WL QB VSS sg13_lv_nmos {_m(p.pass_gate)}",
    ]


def subckt(p: Bit6tParams, name: str | None = None, probe: bool = False) -> str:
    """SPICE subcircuit of the cell. probe=True brings Q and QB out as ports (bench view only)."""
    name = name or p.name
    ports = PROBE_PORTS if probe else PORTS
    head = f"* {p.describe()}\n.subckt {name} {' '.join(ports)}\n"
    return head + "\n".join(device_lines(p)) + f"\n.ends {name}\n"


DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "bit6t.yaml"


def default_params() -> Bit6tParams:
    return load(DEFAULT_YAML)


# ---- layout (drawn in bit6t_layout.py from the same parameters; see there for the topology)

def layout(p: Bit6tParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top Cell) of the bitcell drawn from p under logic rules; pitch on prBoundary."""
    from . import bit6t_layout
    p = p or default_params()
    ly, top, _ = bit6t_layout.draw(p, name or p.name)
    return ly, top


def layout_geometry(p: Bit6tParams | None = None):
    """The derived geometry (pitch, device rows) of the layout, without drawing it."""
    from . import bit6t_layout
    return bit6t_layout.geometry(p or default_params())


# ---- sign-off hooks (ipmarg.signoff): the 2x2 mirrored tile is DRC-checked with the cell; the prBoundary area is
# the spec's cell-area figure; `make pex CELL=bit6t` reruns the cell benches on the extracted view and holds
# every cell-level spec row post-layout.
DRC_TILE = (2, 2)
AREA_FIGURE = "cell_area_um2"
POST_LAYOUT_COMMANDS = [
    ["cell", "cells/bit6t.yaml", "--post-layout", "--out", "{out}"],
    ["sweep", "--assist", "vddc_raise,negbl", "--bias", "0:0.15:0.05", "--vdd", "0.9", "--post-layout",
     "--no-plots", "--out", "{out}"],
    # write margin with the real boost and the negative-BL level: the extracted write driver on the extracted cell
    ["periph", "--cell", "write_driver", "--post-layout", "--out", "{out}"],
    # retention leakage of the array behind the extracted header and clamp
    ["periph", "--cell", "vddc_header", "--post-layout", "--out", "{out}"],
    ["check", "--post-layout", "--results", "{out}"],
]
