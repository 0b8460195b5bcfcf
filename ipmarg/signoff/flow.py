"""What the three sign-off steps share: the cell's module and layout, run folders, tool invocation, area rows."""
from __future__ import annotations

import math
import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import atomic, cells, layout_util as lu, pdk, results
from ..errors import IpmargError

REPO = Path(__file__).resolve().parents[2]
TCL_DIR = REPO / "signoff"


@dataclass
class CellSource:
    """A registered cell, its parameters, layout and schematic."""

    name: str
    mod: object
    params: object

    @classmethod
    def get(cls, name: str) -> "CellSource":
        mod = cells.get(name)
        for attr in ("default_params", "subckt", "layout"):
            if not hasattr(mod, attr):
                raise IpmargError(f"cell '{name}' has no {attr}(): it cannot be signed off yet")
        return cls(name, mod, mod.default_params())

    def layout(self):
        return self.mod.layout(self.params)

    def schematic(self) -> str:
        return self.mod.subckt(self.params)


def run_dir(out: Path, cell: str, step: str) -> Path:
    """<out>/signoff/<cell>/<step>/, emptied of the previous run's files of that step."""
    d = Path(out) / "signoff" / cell / step
    d.mkdir(parents=True, exist_ok=True)
    for f in d.iterdir():
        if f.is_file():
            f.unlink()
    return d


def tool_env() -> dict:
    env = pdk.tool_env()
    # the kit's Python scripts would otherwise drop .pyc files into the (shared) kit folder
    env.setdefault("PYTHONPYCACHEPREFIX", str(REPO / "build" / "pycache"))
    return env


def run_tool(cmd: list, cwd: Path, log: Path, timeout_s: float = 1800.0, what: str = "") -> subprocess.CompletedProcess:
    """Run an EDA tool with the kit environment; its output goes to `log`. The caller judges the result from the
    tool's reports (several of these tools exit 0 on failure)."""
    if not os.path.isabs(str(cmd[0])):
        pdk.require_tool(str(cmd[0]))
    try:
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, env=tool_env(), capture_output=True, text=True,
                              timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise IpmargError(f"{what or cmd[0]} timed out after {timeout_s:.0f} s (log {log})") from None
    atomic.write_text(log, proc.stdout + ("\n--- stderr ---\n" + proc.stderr if proc.stderr else ""))
    return proc


def magic_rc() -> Path:
    rc = pdk.tech_dir() / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise IpmargError(f"PDK incomplete: {rc} missing")
    return rc


def netgen_setup() -> Path:
    f = pdk.tech_dir() / "netgen" / "ihp-sg13g2_setup.tcl"
    if not f.is_file():
        raise IpmargError(f"PDK incomplete: {f} missing")
    return f


def tcl_str(v) -> str:
    """A Tcl word for a path or name (braced: no substitution)."""
    s = str(v)
    if any(c in s for c in "{}\\"):
        raise IpmargError(f"unsupported character in '{s}' for a Tcl script")
    return "{" + s + "}"


def write_gds(ly, top, path: Path) -> Path:
    return lu.write_gds(ly, top, path)


def area_rows(src: CellSource, ly, top) -> list[dict]:
    """The cell's prBoundary area as a result row (view post: it is the drawn layout)."""
    w, h = lu.pitch_um(top, ly)
    fig = getattr(src.mod, "AREA_FIGURE", "layout_area_um2")
    return [dict(figure=fig, value=round(w * h, 4), unit="um2", corner="all", temp_c=math.nan, vdd_v=math.nan,
                 detail=f"{src.name} prBoundary {w:g} x {h:g} um", view="post", bench="layout")]


def save_area(out: Path, src: CellSource, ly, top) -> tuple[float, float]:
    results.save(Path(out), f"layout_{src.name}", area_rows(src, ly, top),
                 meta=dict(cell=src.name, what="prBoundary area of the drawn layout"))
    return lu.pitch_um(top, ly)


class Timer:
    def __init__(self):
        self.t0 = time.monotonic()

    @property
    def s(self) -> float:
        return time.monotonic() - self.t0
