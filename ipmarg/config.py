"""YAML files read into typed dataclasses, with one clear error line for each kind of bad input."""
from __future__ import annotations

from pathlib import Path

import yaml

from .errors import IpmargError


def load_yaml(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise IpmargError(f"file not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        mark = getattr(exc, "problem_mark", None)
        where = f" line {mark.line + 1}" if mark else ""
        raise IpmargError(f"malformed YAML in {path}{where}: {getattr(exc, 'problem', exc)}") from None
    if not isinstance(data, dict):
        raise IpmargError(f"malformed YAML in {path}: expected a mapping at top level")
    return data


def need(data: dict, key: str, where: str):
    if key not in data:
        raise IpmargError(f"{where}: missing key '{key}'")
    return data[key]


def as_float(value, what: str) -> float:
    try:
        return float(value)
    except (TypeError, ValueError):
        raise IpmargError(f"{what}: '{value}' is not a number") from None


def parse_list(text: str, conv=float, what: str = "list") -> list:
    """'tt,ss' or '-40,27,125' -> list; one error line on a bad item."""
    items = [s.strip() for s in str(text).split(",") if s.strip()]
    if not items:
        raise IpmargError(f"empty {what}")
    out = []
    for s in items:
        try:
            out.append(conv(s))
        except ValueError:
            raise IpmargError(f"bad {what} item '{s}'") from None
    return out


def parse_range(text: str, what: str = "range") -> list[float]:
    """'0:0.3:0.05' -> [0, 0.05, ..., 0.3] (end included); a plain list '0,0.1' is accepted too."""
    if ":" not in text:
        return parse_list(text, float, what)
    parts = text.split(":")
    if len(parts) != 3:
        raise IpmargError(f"bad {what} '{text}': use start:stop:step")
    a, b, s = (as_float(p, what) for p in parts)
    if s <= 0 or b < a:
        raise IpmargError(f"bad {what} '{text}': need start <= stop and step > 0")
    n = int(round((b - a) / s))
    if abs(a + n * s - b) > 1e-9 * max(1.0, abs(b)):
        raise IpmargError(f"bad {what} '{text}': (stop-start) is not a whole number of steps")
    return [round(a + i * s, 9) for i in range(n + 1)]
