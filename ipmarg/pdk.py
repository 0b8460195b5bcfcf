"""The process kit and its corners in one place: $PDK_ROOT is read here and nowhere else."""
from __future__ import annotations

import os
import shutil
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import IpmargError

PDK_NAME = "ihp-sg13g2"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
EXTREME_CORNERS = (("tt", 27.0), ("ss", 125.0), ("ff", -40.0))  # the short form CI runs
TEMP_MIN_C, TEMP_MAX_C = -55.0, 150.0
VDD_NOMINAL = 1.2
VDD_MAX = 1.32  # kit's lv devices: 1.2 V +10 %
# Kit Pelgrom coefficients for delvto as used by the mismatch libraries (TOOLFLOW.md, sg13g2_moslv_mismatch.lib)
AVT_NMOS_MV_UM = 3.9
AVT_PMOS_MV_UM = 2.2
LMIN_UM = 0.13
WMIN_UM = 0.15


@dataclass(frozen=True)
class Condition:
    """One simulation condition; every result row carries it."""

    corner: str
    temp_c: float
    vdd_v: float

    @property
    def tag(self) -> str:
        t = f"m{int(-self.temp_c)}" if self.temp_c < 0 else f"{int(self.temp_c)}"
        return f"{self.corner}_{t}C_{self.vdd_v:.2f}V".replace(".", "p")


@lru_cache(maxsize=1)
def pdk_root() -> Path:
    """$PDK_ROOT, checked once; one clear error if it is unset or does not hold ihp-sg13g2."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IpmargError("PDK_ROOT is not set: export PDK_ROOT to the folder that holds ihp-sg13g2")
    lib = Path(root) / PDK_NAME / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not lib.is_file():
        raise IpmargError(f"PDK not found: {lib} does not exist (PDK_ROOT={root})")
    return Path(root)


def tech_dir() -> Path:
    return pdk_root() / PDK_NAME / "libs.tech"


def models_dir() -> Path:
    return tech_dir() / "ngspice" / "models"


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise IpmargError(f"unknown corner '{corner}': choose from {','.join(CORNERS)}")
    return corner


def check_temp(temp_c: float) -> float:
    if not TEMP_MIN_C <= temp_c <= TEMP_MAX_C:
        raise IpmargError(f"temperature {temp_c:g} C out of range {TEMP_MIN_C:g}..{TEMP_MAX_C:g} C")
    return temp_c


def check_vdd(vdd: float) -> float:
    if not 0.0 < vdd <= VDD_MAX * 1.1 + 1e-9:
        raise IpmargError(f"supply {vdd:g} V out of range 0..{VDD_MAX * 1.1:.3f} V (1.32 V + 10 %)")
    return vdd


def mos_lib_line(corner: str, mismatch: bool = False) -> str:
    """The one .lib line that loads a MOS corner (with per-instance mismatch when asked)."""
    check_corner(corner)
    return f".lib cornerMOSlv.lib mos_{corner}{'_mismatch' if mismatch else ''}"


def cap_lib_line(corner: str = "typ") -> str:
    """cap_cmim corners: typ, bcs, wcs. MOS corners map: tt->typ, ff->bcs... kept explicit by the caller."""
    if corner not in ("typ", "bcs", "wcs"):
        raise IpmargError(f"unknown cap corner '{corner}': choose typ, bcs or wcs")
    return f".lib cornerCAP.lib cap_{corner}"


def tool_env() -> dict:
    """Environment for ngspice, klayout, magic and netgen: PDK_ROOT and PDK set for this kit."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK_NAME
    # ngspice 45 links libgomp; with several ngspice processes per core the OpenMP threads spin-wait and a
    # 3 s deck takes minutes. One thread, passive waiting: parallelism comes from processes instead.
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "passive"
    return env


def stage_spiceinit(run_dir: Path) -> None:
    """ngspice reads .spiceinit from the deck's folder: it loads the PSP103 OSDI models."""
    src = tech_dir() / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise IpmargError(f"PDK incomplete: {src} missing")
    shutil.copyfile(src, Path(run_dir) / ".spiceinit")


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise IpmargError(f"{name} not found on PATH")
    return path
