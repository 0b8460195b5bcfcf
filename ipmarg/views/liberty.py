"""Liberty of the block per corner (ipmarg/templates/liberty_block.lib.j2): the data a characterization gives
(ipmarg.views.char) and the kit's naming convention (`<cell>_<typ|slow|fast>_<1p20V>_<25C|m40C>`; the two skewed
corners keep their own names, sf/fs)."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import atomic
from ..errors import IpmargError
from .render import render

# the Liberty corners of issue 12: (MOS corner, temperature C, VDD V)
LIB_CORNERS = (("tt", 27.0, 1.2), ("ss", 125.0, 1.08), ("ff", -40.0, 1.32), ("sf", 27.0, 1.2), ("fs", 27.0, 1.2),
               ("tt", 27.0, 0.9))
PROCESS_NAME = {"tt": "typ", "ss": "slow", "ff": "fast", "sf": "sf", "fs": "fs"}


def corner_name(corner: str, temp_c: float, vdd_v: float) -> str:
    """typ_1p20V_27C, slow_1p08V_125C, fast_1p32V_m40C, ... (the kit's SRAM Liberty convention)."""
    t = f"m{int(round(-temp_c))}C" if temp_c < 0 else f"{int(round(temp_c))}C"
    return f"{PROCESS_NAME[corner]}_{vdd_v:.2f}V_{t}".replace(".", "p")


@dataclass
class LibData:
    name: str                 # sram16x16
    rows: int
    cols: int
    corner: str
    temp_c: float
    vdd_v: float
    nblen: int
    view: str                 # pre | post
    area: float               # um2 (LEF SIZE)
    slews: list               # ns (20-80 %)
    loads: list               # pF
    clkq_rise: list           # [slew][load] ns
    clkq_fall: list
    tr_rise: list             # Q transition [slew][load] ns
    tr_fall: list
    setup: dict               # pin -> ns (A, D, WE, CS)
    hold: dict
    min_high: float
    min_low: float
    min_period: float
    cap: dict                 # pin -> pF (CLK CS WE SLEEP NBLEN A D)
    leak_active_nw: float
    leak_sleep_nw: float
    e_read_pj: float
    e_write_pj: float
    e_idle_pj: float
    t_wake: float = 0.0       # ns, SLEEP fall to the first access edge (from the wake search)
    time_unit: str = "1ns"
    extra: dict = field(default_factory=dict)

    @property
    def abits(self) -> int:
        return self.rows.bit_length() - 1

    @property
    def oc_name(self) -> str:
        return corner_name(self.corner, self.temp_c, self.vdd_v)

    @property
    def lib_name(self) -> str:
        return f"{self.name}_{self.oc_name}"

    @property
    def max_transition(self) -> float:
        return max(self.slews)

    def clkq_at(self, slew: float, load: float, edge: str = "max") -> float:
        """Bilinear interpolation in the clock-to-Q tables (what STA computes), for the tests."""
        import numpy as np
        out = []
        for tab in (self.clkq_rise, self.clkq_fall):
            t = np.asarray(tab, float)
            col = [np.interp(load, self.loads, t[i]) for i in range(len(self.slews))]
            out.append(float(np.interp(slew, self.slews, col)))
        return max(out) if edge == "max" else (out[0] if edge == "rise" else out[1])

    def save(self, path: Path) -> None:
        atomic.write_json(Path(path), asdict(self))

    @classmethod
    def load(cls, path: Path) -> "LibData":
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, TypeError, ValueError) as exc:
            raise IpmargError(f"characterization data {path}: {exc}") from None


def liberty_text(d: LibData) -> str:
    for k in ("A", "D", "WE", "CS"):
        if k not in d.setup or k not in d.hold:
            raise IpmargError(f"{d.lib_name}: setup/hold of {k} missing")
    return render("liberty_block.lib.j2", d=d, none_cond=None)
