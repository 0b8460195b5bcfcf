"""python -m ipmarg.logic.report [results folder]: the control bench's figures per corner as markdown tables
(<folder>/periph_ctrl/results.csv and periph_ctrl_post/results.csv), the ones docs/logic_cells.md quotes."""
from __future__ import annotations

import csv
import math
import sys
from pathlib import Path

FIGS = [("clk_to_wl_ns", "CLK→WL (ns)", max), ("clk_to_q_ns", "CLK→Q (ns)", max),
        ("wl_read_pulse_ns", "WL read (ns)", min), ("se_to_wl_off_ps", "SE→WL off (ps)", max),
        ("se_to_le_ps", "SE→LE (ps)", min), ("le_after_sa_ps", "LE after SA (ps)", min),
        ("wl_write_pulse_ns", "WL write (ns)", min), ("wl_after_wen_ns", "WL after WE (ns)", min),
        ("wl_after_boost_ns", "WL after BOOST (ns)", min), ("wen_to_wl_ps", "WL−WE (ps)", max),
        ("busy_ns", "busy (ns)", max)]
SH = [("setup_a_ps", "A setup"), ("hold_a_ps", "A hold"), ("setup_d_ps", "D setup"), ("hold_d_ps", "D hold"),
      ("setup_cs_ps", "CS setup"), ("hold_cs_ps", "CS hold")]


def load(path: Path) -> list[dict]:
    with open(path) as fh:
        return [dict(r, value=float(r["value"]), temp_c=float(r["temp_c"]), vdd_v=float(r["vdd_v"]))
                for r in csv.DictReader(fh)]


def table(rows: list[dict], vdd: float) -> str:
    corners = [c for c in ("tt", "ss", "ff", "sf", "fs") if any(r["corner"] == c for r in rows)]
    head = "| corner | " + " | ".join(n for _, n, _ in FIGS) + " |"
    out = [head, "|" + "---|" * (len(FIGS) + 1)]
    for c in corners:
        cells = []
        for f, _, pick in FIGS:
            v = [r["value"] for r in rows if r["figure"] == f and r["corner"] == c and abs(r["vdd_v"] - vdd) < 1e-6
                 and not math.isnan(r["value"])]
            if not v:
                cells.append("–")
                continue
            lo, hi = min(v), max(v)
            unit_ps = f.endswith("_ps")
            fmt = (lambda x: f"{x:.0f}") if unit_ps else (lambda x: f"{x:.2f}")
            cells.append(fmt(lo) if abs(hi - lo) < (1 if unit_ps else 0.005) else f"{fmt(lo)}–{fmt(hi)}")
        out.append(f"| {c} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def sh_table(rows: list[dict]) -> str:
    out = ["| corner | VDD | " + " | ".join(n for _, n in SH) + " |", "|" + "---|" * (len(SH) + 2)]
    for c in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in (0.9, 1.2):
            cells = []
            for f, _ in SH:
                v = [r["value"] for r in rows if r["figure"] == f and r["corner"] == c and abs(r["vdd_v"] - vdd) < 1e-6]
                cells.append(f"{min(v):.0f}..{max(v):.0f}" if v else "–")
            if any(x != "–" for x in cells):
                out.append(f"| {c} | {vdd:g} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv=None) -> int:
    folder = Path((argv or sys.argv[1:] or ["build"])[0])
    for sub, what in (("periph_ctrl", "pre-layout"), ("periph_ctrl_post", "post-layout (R + C)")):
        path = folder / sub / "results.csv"
        if not path.is_file():
            continue
        rows = load(path)
        ok = [r for r in rows if r["figure"] == "ctrl_function_ok"]
        print(f"### {what}: {sum(r['value'] == 1.0 for r in ok)}/{len(ok)} conditions functional "
              f"(ranges over -40/27/125 C)\n")
        for vdd in (0.9, 1.2):
            print(f"**{vdd:g} V**\n\n{table(rows, vdd)}\n")
        print(f"setup / hold (ps, over -40/27/125 C):\n\n{sh_table(rows)}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
