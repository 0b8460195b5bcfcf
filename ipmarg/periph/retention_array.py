"""Netlist of the 16x16 array that the retention bench (ipmarg/periph/vddc_header.py) puts behind the VDDc header:
256 instances of the bitcell's probe view (schematic or extracted; one instance a cell, no m= multipliers), each
column's bitlines as a chain of wire segments (ipmarg/periph/column.py), and at the foot of every column the drawn
precharge cell and the bitline sleep clamp (bl_sleep). Everything on VDDC (cells, keepers, sleep clamps) meets at
the header's VDDC node.

Data: cell (r, c) stores Q = 1 where r + c is even (a checkerboard, so every bitline sees both states); row 0 is the
row the bench writes (to Q = 0 on every column). Nodes: `bl<c>_<r>` / `blb<c>_<r>` at row r's cell (r = 1..16;
`bl<c>_0` is the periphery end, `bl<c>_16` the far end), `q<r>_<c>` / `qb<r>_<c>`, word lines `wl0` (row 0) and
`wloff` (rows 1..15, held low by their drivers).
"""
from __future__ import annotations

from .column import CellNetlist, Views, bitline_segment, load_text

N = 16


def stores_one(r: int, c: int) -> bool:
    return (r + c) % 2 == 0


def write_row_value(r: int, c: int) -> bool:
    """Q after the bench's row write: row 0 is written to Q = 0; the others keep theirs."""
    return False if r == 0 else stores_one(r, c)


def array_lines(v: Views, n: int = N) -> list[str]:
    """Cells, bitline RC, precharge and sleep clamps; the header is instantiated by the deck."""
    bc: CellNetlist = v.bitcell
    with_c = bc.view != "post"
    seg = bitline_segment(with_c)
    lines = [f"* {n}x{n} array, {n * n} instances of {bc.name} ({bc.view}-layout); {load_text('bitline', with_c)}"]
    for c in range(n):
        lines.append(f"* column {c}")
        for r in range(n):
            for side in ("bl", "blb"):
                a, b = f"{side}{c}_{r}", f"{side}{c}_{r + 1}"
                lines.append(f"R{side}{c}_{r} {a} {b} {seg.r_ohm:.4g}")
                if with_c:
                    lines.append(f"C{side}{c}_{r} {b} 0 {seg.c_f:.4e}")
            wl = "wl0" if r == 0 else "wloff"
            lines.append(bc.inst(f"c{r}_{c}", dict(BL=f"bl{c}_{r + 1}", BLB=f"blb{c}_{r + 1}", WL=wl, VDDC="vddc",
                                                   VSS="vss", Q=f"q{r}_{c}", QB=f"qb{r}_{c}")))
        lines.append(v.cells["precharge"].inst(f"pre{c}", dict(BL=f"bl{c}_0", BLB=f"blb{c}_0", PCB="pcb", VDD="vdd",
                                                                 VDDC="vddc")))
        lines.append(v.cells["bl_sleep"].inst(f"bls{c}", dict(BL=f"bl{c}_0", BLB=f"blb{c}_0", SLEEP="sleep",
                                                                VDDC="vddc", VSS="vss")))
        # write-driver stand-in of the bench's row write (an ideal switch, bench element): BL to ground
        lines.append(f"Swr{c} bl{c}_0 0 wen 0 swwr")
    return lines


def state_setter_lines(n: int = N) -> list[str]:
    """Bench switches (closed while v(vset) > 0.5) tying each cell's stored-high node to VDDC and its stored-low node
    to VSS through 1 kOhm: the DC analyses sweep vset from 1 to 0 and carry the state by continuation (an operating
    point from node sets alone can land on the metastable solution of all 256 cells at once)."""
    out = [".model swst sw vt=0.5 vh=0 ron=1e3 roff=1e15"]
    for r in range(n):
        for c in range(n):
            hi, lo = (f"q{r}_{c}", f"qb{r}_{c}") if stores_one(r, c) else (f"qb{r}_{c}", f"q{r}_{c}")
            out += [f"Sh{r}_{c} {hi} vddc vset 0 swst", f"Sl{r}_{c} {lo} vss vset 0 swst"]
    return out


def nodeset_line(n: int = N, vhi: str = "0.5") -> str:
    """.nodeset of every storage node at the stored data (near the sleep level; the DC solutions continue)."""
    parts = [f"v(vddc)={vhi}"] + [f"v({b}{c}_{r})={vhi}" for c in range(n) for b in ("bl", "blb") for r in (0, n)]
    for r in range(n):
        for c in range(n):
            one = stores_one(r, c)
            parts += [f"v(q{r}_{c})={vhi if one else 0}", f"v(qb{r}_{c})={0 if one else vhi}"]
    out, line = [], ".nodeset"
    for p in parts:
        if len(line) + len(p) > 110:
            out.append(line)
            line = "+"
        line += " " + p
    out.append(line)
    return "\n".join(out)


def storage_vectors(n: int = N) -> list[str]:
    return [f"v({x}{r}_{c})" for r in range(n) for c in range(n) for x in ("q", "qb")]


def state_margin(d: dict, after_write: bool, n: int = N) -> float:
    """Smallest margin (stored-high node minus stored-low node, at the last sample of the wrdata columns d) over
    all cells; negative if any cell holds the wrong state."""
    worst = float("inf")
    for r in range(n):
        for c in range(n):
            one = write_row_value(r, c) if after_write else stores_one(r, c)
            q, qb = float(d[f"v(q{r}_{c})"][-1]), float(d[f"v(qb{r}_{c})"][-1])
            worst = min(worst, q - qb if one else qb - q)
    return worst
