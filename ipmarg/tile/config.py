"""What `ipmarg tile` builds: rows x cols and the assists whose periphery is in the block, checked before anything is
written (bad input is one error line and a non-zero exit)."""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..errors import IpmargError

ASSISTS = ("negbl", "vddc_droop", "sleep")
SIZE_MIN, SIZE_MAX = 4, 32
NAME_RE = re.compile(r"^sram(\d+)x(\d+)$")


@dataclass(frozen=True)
class TileConfig:
    rows: int
    cols: int
    assists: tuple = ASSISTS

    @property
    def name(self) -> str:
        return f"sram{self.rows}x{self.cols}"

    @property
    def addr_bits(self) -> int:
        return self.rows.bit_length() - 1

    def has(self, assist: str) -> bool:
        return assist in self.assists

    @property
    def tag(self) -> str:
        """Folder name: the block name, plus the assist set when it is not the full one."""
        if set(self.assists) == set(ASSISTS):
            return self.name
        return self.name + "_" + ("-".join(self.assists) if self.assists else "noassist")


def _size(v, what: str) -> int:
    try:
        n = int(v)
    except (TypeError, ValueError):
        raise IpmargError(f"--{what} must be a whole number, got '{v}'") from None
    if str(v).strip() not in (str(n),) and not isinstance(v, int):
        raise IpmargError(f"--{what} must be a whole number, got '{v}'")
    if n < SIZE_MIN or n > SIZE_MAX or n & (n - 1):
        raise IpmargError(f"--{what} {n}: must be a power of two from {SIZE_MIN} to {SIZE_MAX} (4, 8, 16, 32)")
    return n


def parse_assists(text: str | None) -> tuple:
    if text is None:
        return ASSISTS
    items = [a.strip() for a in str(text).split(",") if a.strip()]
    if str(text).strip().lower() in ("", "none"):
        return ()
    bad = [a for a in items if a not in ASSISTS]
    if bad:
        raise IpmargError(f"--assist: unknown assist '{bad[0]}': choose any of {', '.join(ASSISTS)} (comma list) or none")
    if len(set(items)) != len(items):
        raise IpmargError(f"--assist: '{text}' names an assist twice")
    return tuple(a for a in ASSISTS if a in items)


def make(rows, cols, assists=None) -> TileConfig:
    return TileConfig(_size(rows, "rows"), _size(cols, "cols"), parse_assists(assists))


def from_name(name: str, assists=None) -> TileConfig:
    """sram16x16 -> TileConfig(16, 16)."""
    m = NAME_RE.match(name)
    if not m:
        raise IpmargError(f"block name '{name}' is not sram<rows>x<cols>")
    return make(int(m.group(1)), int(m.group(2)), assists)
