"""Kit-device sizes for the periphery leaf cells: read from a cell's YAML, checked, and written as X-cards.

Every periphery cell (cells/<name>.yaml) lists its devices as `name: {w_um, l_um}` (MOS) and its cap_cmim as
`{w_um, l_um}`; the SPICE line of each is written here so that every cell uses the same card format as the
bitcell (X<name> D G S B sg13_lv_nmos w= l=), which is what netgen compares after Magic extraction.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import pdk
from ..config import as_float, need
from ..errors import IpmargError

W_MAX_UM, L_MAX_UM = 10.0, 2.0
MIM_MIN_UM = 1.14  # MIM.a: minimum MIM width (kit DRC deck)
MIM_MAX_UM = 30.0


@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Mim:
    w_um: float
    l_um: float

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um

    def cap_f(self, carea_f_um2: float = 1.5e-15, cperim_f_um: float = 40e-18) -> float:
        """Nominal capacitance from the kit model cmim_core (CJ 1.5 fF/um2, CJSW 40 aF/um; capacitors_mod.lib)."""
        return carea_f_um2 * self.area_um2 + cperim_f_um * 2 * (self.w_um + self.l_um)


def mos(data: dict, key: str, where: str) -> Mos:
    dev = need(data, key, where)
    if not isinstance(dev, dict):
        raise IpmargError(f"{where}: '{key}' must hold w_um and l_um")
    w = as_float(need(dev, "w_um", f"{where}.{key}"), f"{where}.{key}.w_um")
    l = as_float(need(dev, "l_um", f"{where}.{key}"), f"{where}.{key}.l_um")
    if not pdk.WMIN_UM - 1e-9 <= w <= W_MAX_UM:
        raise IpmargError(f"impossible size: {where}.{key} W={w:g} um outside {pdk.WMIN_UM}..{W_MAX_UM} um")
    if not pdk.LMIN_UM - 1e-9 <= l <= L_MAX_UM:
        raise IpmargError(f"impossible size: {where}.{key} L={l:g} um outside {pdk.LMIN_UM}..{L_MAX_UM} um")
    return Mos(round(w, 4), round(l, 4))


def mim(data: dict, key: str, where: str) -> Mim:
    dev = need(data, key, where)
    if not isinstance(dev, dict):
        raise IpmargError(f"{where}: '{key}' must hold w_um and l_um")
    w = as_float(need(dev, "w_um", f"{where}.{key}"), f"{where}.{key}.w_um")
    l = as_float(need(dev, "l_um", f"{where}.{key}"), f"{where}.{key}.l_um")
    for v, n in ((w, "w_um"), (l, "l_um")):
        if not MIM_MIN_UM - 1e-9 <= v <= MIM_MAX_UM:
            raise IpmargError(f"impossible size: {where}.{key}.{n}={v:g} um outside {MIM_MIN_UM}..{MIM_MAX_UM} um (MIM.a)")
    return Mim(round(w, 4), round(l, 4))


def nmos_line(name: str, d: str, g: str, s: str, b: str, dev: Mos) -> str:
    return f"X{name} {d} {g} {s} {b} sg13_lv_nmos w={dev.w_um:.4g}u l={dev.l_um:.4g}u"


def pmos_line(name: str, d: str, g: str, s: str, b: str, dev: Mos) -> str:
    return f"X{name} {d} {g} {s} {b} sg13_lv_pmos w={dev.w_um:.4g}u l={dev.l_um:.4g}u"


def cmim_line(name: str, plus: str, minus: str, cap: Mim) -> str:
    """PLUS = MIM top plate (TopMetal1 side), MINUS = Metal5 bottom plate."""
    return f"X{name} {plus} {minus} cap_cmim w={cap.w_um:.4g}u l={cap.l_um:.4g}u"


def subckt_text(name: str, ports, lines, comment: str = "") -> str:
    head = (f"* {comment}\n" if comment else "") + f".subckt {name} {' '.join(ports)}\n"
    return head + "\n".join(lines) + f"\n.ends {name}\n"
