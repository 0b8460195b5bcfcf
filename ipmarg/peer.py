"""The kit's SRAM bitcell as a read-only peer: its transistor sizes are read at run time from the kit's CDL
(nothing of it is copied into the repository) and run through the same cell benches as ours."""
from __future__ import annotations

import re
from pathlib import Path

from . import pdk
from .cells import bit6t
from .errors import IpmargError

PEER_CDL = "RM_IHPSG13_1P_64x64_c2_bm_bist.cdl"
PEER_CELL_RE = re.compile(r"^\.SUBCKT\s+(\S*1P_BITKIT_CELL)\b", re.I)


def peer_cdl() -> Path:
    path = pdk.pdk_root() / pdk.PDK_NAME / "libs.ref" / "sg13g2_sram" / "cdl" / PEER_CDL
    if not path.is_file():
        raise IpmargError(f"peer bitcell netlist not found: {path}")
    return path


def _val(tok: str) -> float:
    m = re.match(r"([\d.eE+-]+)([un]?)$", tok)
    if not m:
        raise IpmargError(f"cannot read size '{tok}' in the peer CDL")
    scale = {"u": 1.0, "n": 1e-3, "": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def peer_params(retention_vddc_v: float = 0.55) -> tuple[bit6t.Bit6tParams, str]:
    """Sizes of the kit's 1-port bitcell: pull-down = NMOS with source on VSS, pass gate = NMOS on a bitline,
    pull-up = PMOS. Returns (params, subckt name)."""
    lines = peer_cdl().read_text().splitlines()
    name, body = None, []
    for i, line in enumerate(lines):
        m = PEER_CELL_RE.match(line)
        if m:
            name = m.group(1)
            for l in lines[i + 1:]:
                if l.upper().startswith(".ENDS"):
                    break
                body.append(l)
            break
    if not name:
        raise IpmargError(f"no 1P_BITKIT_CELL subcircuit in {peer_cdl().name}")
    pd = pg = pu = None
    for l in body:
        tok = l.split()
        if not tok or tok[0][0] not in "Mm":
            continue
        d, g, s = tok[1:4]
        kv = dict(t.split("=", 1) for t in tok if "=" in t)
        dev = bit6t.Device(round(_val(kv["w"]), 4), round(_val(kv["l"]), 4))
        if "pmos" in l:
            pu = dev
        elif "VSS" in (s.upper(), d.upper()):
            pd = dev
        else:
            pg = dev
    if not (pd and pg and pu):
        raise IpmargError(f"could not identify PD/PG/PU in {name}")
    return bit6t.Bit6tParams(name="peer_sram", pull_down=pd, pass_gate=pg, pull_up=pu,
                             retention_vddc_v=retention_vddc_v, source=f"{PEER_CDL}:{name}"), name
