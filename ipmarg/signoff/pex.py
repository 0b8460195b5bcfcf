"""Parasitic extraction (Magic: coupling and ground capacitance, and resistance via extresist) and the
post-layout views the benches simulate.

`probe_view(params, out_dir)` is what `ipmarg cell --post-layout` calls: the bitcell drawn from params, its
storage-node labels Q/QB made ports for this extraction only, extracted with R and C, and wrapped as
`.subckt bit6t_post BL BLB WL VDDC VSS Q QB` (the bench's probe port order) around the extracted subckt.
The wrapper only re-orders ports; no element is added.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from .. import atomic
from ..errors import IpmargError
from . import flow, lvs

PROBE_LABELS = ("Q", "QB")
# Extracted resistors below this are shorted (their nodes merged). Sub-ohm pieces (via stacks, wide straps) change
# nothing measurable (50 uA x 1 ohm = 50 uV) but, next to the benches' 1 mOhm forcing resistors and
# femtoampere leakage currents, they make ngspice accept wrong DC points (seen: DRV at ss/-40 C 60 -> 185 mV).
R_MERGE_OHM = 1.0


def merge_small_resistors(netlist: str, subckt: str, r_min: float = R_MERGE_OHM) -> tuple[str, int]:
    """Short every resistor of `subckt` below r_min ohm by merging its two nodes (a port name wins; a resistor
    between two ports is kept, so a real short between ports is never hidden). Returns (netlist, number merged)."""
    ports = set(lvs.subckt_ports(netlist, subckt))
    lines = netlist.splitlines()
    parent: dict = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    small = []
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) == 4 and f[0][:1].upper() == "R":
            try:
                r = float(f[3])
            except ValueError:
                continue
            a, b = find(f[1]), find(f[2])
            if r < r_min and not (a in ports and b in ports):
                if b in ports:
                    a, b = b, a
                if a != b:
                    parent[b] = a
                small.append(i)
    if not small:
        return netlist, 0
    drop = set(small)
    out = []
    for i, line in enumerate(lines):
        if i in drop:
            continue
        f = line.split()
        kind = f[0][:1].upper() if f else ""
        if kind in ("R", "C") and len(f) >= 4:       # name n1 n2 value
            f[1], f[2] = find(f[1]), find(f[2])
            if f[1] == f[2]:
                continue                             # shorted by the merge
            line = " ".join(f)
        elif kind == "X":                            # name nodes... model params...
            model_at = max(j for j in range(1, len(f)) if "=" not in f[j])
            line = " ".join([f[0]] + [find(t) for t in f[1:model_at]] + f[model_at:])
        out.append(line)
    return "\n".join(out) + "\n", len(small)


def stats(netlist: str) -> dict:
    """Counts of devices (X), resistors (R) and capacitors (C) in an extracted netlist."""
    n = dict(X=0, R=0, C=0)
    for line in netlist.splitlines():
        k = line[:1].upper()
        if k in n:
            n[k] += 1
    return n


def extract_cell(ly, top, run_dir: Path, probe_ports: tuple = (), with_res: bool = True) -> Path:
    gds = flow.write_gds(ly, top, Path(run_dir) / f"{top.name}.gds")
    return lvs.extract(gds, top.name, run_dir, "pex", probe_ports=probe_ports, with_res=with_res)


def wrap(netlist: str, inner: str, outer: str, ports: tuple) -> str:
    """`netlist` plus `.subckt outer <ports>` instantiating `inner` with its own port order."""
    inner_ports = lvs.subckt_ports(netlist, inner)
    missing = sorted(set(ports) - set(inner_ports))
    if missing or len(set(inner_ports)) != len(ports):
        raise IpmargError(f"extracted {inner} has ports {' '.join(inner_ports)}; the bench needs {' '.join(ports)}")
    return (netlist.rstrip() + "\n\n"
            f"* bench port order for the extracted {inner}\n"
            f".subckt {outer} {' '.join(ports)}\n"
            f"Xlayout {' '.join(inner_ports)} {inner}\n"
            f".ends {outer}\n")


def probe_view(params, out_dir: Path):
    """CellView of the bitcell extracted with parasitics, ports BL BLB WL VDDC VSS Q QB (bench order)."""
    from ..cells import bit6t
    from ..characterize import CellView

    ly, top = bit6t.layout(params, name=params.name)
    d = flow.run_dir(out_dir, params.name, "pex_probe")
    spice = extract_cell(ly, top, d, probe_ports=PROBE_LABELS, with_res=True)
    name = f"{params.name}_post"
    reduced, merged = merge_small_resistors(spice.read_text(), top.name)
    n = stats(reduced)
    text = wrap(reduced, top.name, name, bit6t.PROBE_PORTS)
    atomic.write_text(d / f"{name}.spice", text)
    print(f"post-layout view {name}: {n['X']} devices, {n['R']} R, {n['C']} C from {spice} "
          f"({merged} resistors under {R_MERGE_OHM:g} ohm shorted)", file=sys.stderr)
    return CellView(name, text, "post")


def pex_cell(name: str, out: Path, run_benches: bool = True) -> tuple[bool, str]:
    """`make pex CELL=name`: extraction with R and C, the area row, then the cell's post-layout commands
    (POST_LAYOUT_COMMANDS); returns (ok, one-line verdict)."""
    t = flow.Timer()
    src = flow.CellSource.get(name)
    ly, top = src.layout()
    d = flow.run_dir(out, name, "pex")
    spice = extract_cell(ly, top, d, with_res=getattr(src.mod, "PEX_WITH_RES", True))
    n = stats(spice.read_text())
    w, h = flow.save_area(out, src, ly, top)
    ext_ports = lvs.subckt_ports(spice.read_text(), top.name)
    ref_ports = lvs.subckt_ports(src.schematic(), top.name)
    if sorted(ext_ports) != sorted(ref_ports):
        return False, (f"PEX {name}: FAIL  extracted ports {' '.join(ext_ports)} differ from the schematic's "
                       f"{' '.join(ref_ports)} ({spice})")
    what = f"{n['X']} devices, {n['R']} R, {n['C']} C; area {w * h:.3f} um2 ({w:g} x {h:g} um)"
    commands = getattr(src.mod, "POST_LAYOUT_COMMANDS", []) if run_benches else []
    for argv in commands:
        argv = [a.replace("{out}", str(out)) for a in argv]
        print(f"pex {name}: ipmarg {' '.join(argv)}", file=sys.stderr, flush=True)
        rc = subprocess.call([sys.executable, "-m", "ipmarg.cli", *argv], cwd=flow.REPO)
        if rc != 0:
            why = "rows not yet measured post-layout (see the table)" if rc == 4 else f"exit {rc}"
            return False, f"PEX {name}: FAIL  extracted ({what}) but `ipmarg {' '.join(argv)}`: {why}"
    benches = f"; post-layout: {len(commands)} command(s) passed" if commands else ""
    return True, f"PEX {name}: PASS  extracted {spice.name}: {what}{benches} [{t.s:.0f} s]"
