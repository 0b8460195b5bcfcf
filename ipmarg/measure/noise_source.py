"""Noise-source SNM (Seevinck 1987): the independent cross-check of the butterfly's rotated-axis SNM.

The bench needs the inverter inputs split from the storage nodes, so it uses a bench-only copy of the cell's
devices with the gates of the left inverter on QBIN and of the right inverter on QIN (same devices, same sizes).
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from pathlib import Path

from .. import pdk, spice
from ..cells import bit6t
from ..errors import SimulationError


def split_gate_subckt(p: bit6t.Bit6tParams, name: str) -> str:
    lines = []
    for line in bit6t.device_lines(p):
        tok = line.split()
        if tok[0] in ("XPUL", "XPDL"):
            tok[2] = "QBIN"
        elif tok[0] in ("XPUR", "XPDR"):
            tok[2] = "QIN"
        lines.append(" ".join(tok))
    return f".subckt {name} BL BLB WL VDDC VSS Q QB QIN QBIN\n" + "\n".join(lines) + f"\n.ends {name}\n"


def noise_source_snm(p: bit6t.Bit6tParams, corner: str, temp_c: float, vdd: float, mode: str,
                     iterations: int = 16) -> dict:
    """{'Q0': snm, 'Q1': snm} in V; mode 'hold' (WL = 0) or 'read' (WL = VDD). Resolution vdd / 2**iterations."""
    name = f"{p.name}_split"
    out = {}
    for state in ("Q0", "Q1"):
        deck = spice.render("snm_noise_source.cir.j2", cell_name=name, corner=corner, temp_c=temp_c, vdd=vdd,
                            wl=vdd if mode == "read" else 0.0, mode=mode, state=state, iterations=iterations,
                            points=200, mos_lib=pdk.mos_lib_line(corner))
        with tempfile.TemporaryDirectory(prefix="ipmarg_ns_") as d:
            d = Path(d)
            pdk.stage_spiceinit(d)
            (d / "cell_split.sp").write_text(split_gate_subckt(p, name))
            (d / "deck.cir").write_text(deck)
            proc = subprocess.run([spice.ngspice_binary(), "-b", "deck.cir"], cwd=d, env=pdk.tool_env(),
                                  capture_output=True, text=True, timeout=600)
        m = re.search(rf"NOISE_SNM {state} (\S+) (\S+)", proc.stdout)
        if not m:
            raise SimulationError(f"noise-source SNM bench failed ({corner} {temp_c:g} C {mode} {state})")
        out[state] = 0.5 * (float(m.group(1)) + float(m.group(2)))
    return out
