"""Result tables: one row per (condition, figure) with units, written atomically under <out>/<command>/.

Row schema (every command uses it, so `ipmarg check` can read any of them):
  figure   name with its unit where not SI (hold_snm_mv, iread_ua, ...)
  value    float in that unit
  unit     'mV', 'uA', 'nA', 'ns', 'um2', '%', '1'
  corner, temp_c, vdd_v   the condition (vdd_v NaN where the figure is not at one supply)
  detail   lobe, state or other qualifier
  view     'pre' (schematic) or 'post' (extracted layout)
  bench    the bench that measured it
  assist, bias_v   assist name ('none' without) and its bias in V
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import pandas as pd

from . import atomic

COLUMNS = ["figure", "value", "unit", "corner", "temp_c", "vdd_v", "detail", "view", "bench", "assist", "bias_v"]


def frame(rows: list[dict]) -> pd.DataFrame:
    df = pd.DataFrame(rows)
    for c in COLUMNS:
        if c not in df.columns:
            df[c] = "none" if c == "assist" else (0.0 if c == "bias_v" else ("" if c in ("detail", "bench") else math.nan))
    return df[COLUMNS + [c for c in df.columns if c not in COLUMNS]]


def save(out_dir: Path, command: str, rows: list[dict], meta: dict | None = None) -> Path:
    """Write <out>/<command>/results.csv and run.json atomically; returns the folder."""
    folder = Path(out_dir) / command
    df = frame(rows)
    atomic.write_csv(folder / "results.csv", df)
    info = dict(command=command, written=time.strftime("%Y-%m-%d %H:%M:%S"), rows=len(df), **(meta or {}))
    atomic.write_json(folder / "run.json", info)
    return folder


def load_all(out_dir: Path, view: str | None = None) -> pd.DataFrame:
    """Every results.csv under out_dir (one level of command folders, and their sub-folders)."""
    frames = [pd.read_csv(p) for p in sorted(Path(out_dir).glob("**/results.csv"))]
    if not frames:
        return frame([])
    df = pd.concat(frames, ignore_index=True)
    df["assist"] = df["assist"].fillna("none")
    df["bias_v"] = df["bias_v"].fillna(0.0)
    if view:
        df = df[df["view"] == view]
    return df
