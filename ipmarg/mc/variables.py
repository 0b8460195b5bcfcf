"""The per-device mismatch variables of the cell, exactly as the kit's `_mismatch` library draws them.

sg13g2_moslv_mod_mismatch.lib gives every sg13_lv_nmos/pmos instance four independent draws (agauss with sigma 1):
  delvto = A_vt / sqrt(m W L)      * z1      (A_vt = *_delvto_mm, W and L in um)
  factuo = 1 + A_u / sqrt(m W L)   * z2
  w      = W + dW * z3,  l = L + dL * z4
The coefficients are read from the kit's sg13g2_moslv_mismatch.lib, not copied. A sample is a vector of
4 x (number of devices) standard normals; importance sampling works in that space.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from .. import pdk
from ..cells import bit6t
from ..errors import IpmargError

PARAMS = ("delvto", "factuo", "w", "l")        # PSP instance parameters the kit varies
SHORT = {"delvto": "dvt", "factuo": "fu", "w": "w", "l": "l"}
_KEYS = {"delvto": "delvto_mm", "factuo": "factuo_mm", "w": "dw_mm", "l": "dl_mm"}


@lru_cache(maxsize=1)
def kit_coefficients() -> dict:
    """{'nmos': {'delvto': 0.0039, 'factuo': 0.005, 'w': 4e-9, 'l': 2e-9}, 'pmos': {...}} from the kit file."""
    path = pdk.models_dir() / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise IpmargError(f"PDK incomplete: {path} missing (mismatch coefficients)")
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M)}
    out = {}
    for dev in ("nmos", "pmos"):
        try:
            out[dev] = {p: vals[f"sg13g2_lv_{dev}_{_KEYS[p]}"] for p in PARAMS}
        except KeyError as exc:
            raise IpmargError(f"{path.name}: mismatch parameter {exc} not found") from None
    return out


@dataclass(frozen=True)
class Device:
    name: str        # instance name inside the cell (XPDL, ...)
    kind: str        # nmos / pmos
    role: str        # PD / PG / PU
    w_um: float
    l_um: float

    @property
    def inst(self) -> str:
        """ngspice path of the PSP instance inside cell instance X0 of the benches."""
        return f"n.x0.{self.name.lower()}.nsg13_lv_{self.kind}"

    def sigma(self, param: str) -> float:
        """One-sigma of the parameter in the units the instance takes (V, 1, m, m)."""
        c = kit_coefficients()[self.kind][param]
        if param in ("delvto", "factuo"):
            return c / math.sqrt(self.w_um * self.l_um)
        return c

    def nominal(self, param: str) -> float:
        return {"delvto": 0.0, "factuo": 1.0, "w": self.w_um * 1e-6, "l": self.l_um * 1e-6}[param]


def cell_devices(params: bit6t.Bit6tParams) -> list[Device]:
    """The six devices in the order of bit6t.device_lines (the order of the variable vector)."""
    size = {"PU": params.pull_up, "PD": params.pull_down, "PG": params.pass_gate}
    out = []
    for line in bit6t.device_lines(params):
        name, model = line.split()[0], line.split()[5]
        role = name[1:3]
        kind = "pmos" if model.endswith("pmos") else "nmos"
        out.append(Device(name, kind, role, size[role].w_um, size[role].l_um))
    return out


@dataclass(frozen=True)
class Space:
    """The standard-normal variable space of one cell: index i -> (device, parameter)."""

    devices: tuple

    @classmethod
    def of(cls, params: bit6t.Bit6tParams) -> "Space":
        return cls(tuple(cell_devices(params)))

    @property
    def entries(self) -> list[tuple[Device, str]]:
        return [(d, p) for d in self.devices for p in PARAMS]

    @property
    def dim(self) -> int:
        return len(self.entries)

    def names(self) -> list[str]:
        """Vector names in the bench (xpdl_dvt, ...): ngspice vector names, lower case."""
        return [f"{d.name.lower()}_{SHORT[p]}" for d, p in self.entries]

    def probes(self) -> list[tuple[str, str, str]]:
        return [(n, d.inst, p) for n, (d, p) in zip(self.names(), self.entries)]

    def sigmas(self) -> np.ndarray:
        return np.array([d.sigma(p) for d, p in self.entries])

    def nominals(self) -> np.ndarray:
        return np.array([d.nominal(p) for d, p in self.entries])

    def to_instance(self, z: np.ndarray) -> np.ndarray:
        """Standard normals (n, dim) -> instance parameter values (n, dim)."""
        return self.nominals() + np.atleast_2d(z) * self.sigmas()

    def to_normal(self, values: np.ndarray) -> np.ndarray:
        """Instance parameter values read back from ngspice (n, dim) -> standard normals."""
        return (np.atleast_2d(values) - self.nominals()) / self.sigmas()

    def mirror(self) -> np.ndarray:
        """Index permutation swapping the left and right half-cells (L <-> R): state 0 <-> state 1."""
        names = [d.name for d in self.devices]
        perm = []
        for d, p in self.entries:
            twin = d.name[:-1] + ("R" if d.name.endswith("L") else "L")
            perm.append(names.index(twin) * len(PARAMS) + PARAMS.index(p))
        return np.array(perm)
