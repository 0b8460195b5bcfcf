"""The block netlister: the block's SPICE netlist from the leaf cells' own subcircuits, instance by instance as the
tiler placed them (mirrored instances are the same subcircuit: mirroring changes geometry, not connectivity).

Two forms:
  schematic  every bitline and word line one node per column / row: the LVS reference of the layout;
  rc         bitlines and word lines as ladders of per-cell R and C segments taken from the extracted bitcell
             (ipmarg/tile/rc.py): a 16-row bitline is 16 sections, node bl<c>_<r> at row r's cell, bl<c> the
             periphery end; word line wl<r>_<c> at column c's cell, wl<r> the driver end.

Net names are the ones docs/block_interface.md fixes (vddc, wl<r>, bl<c>, blb<c>, se, pcb, nbl, boost, rbl, ...);
ports are upper case in the interface's order.
"""
from __future__ import annotations

from dataclasses import dataclass, field

# the interface's port order (docs/block_interface.md); interim ports of a block without its logic follow
INTERFACE = ("CLK", "CS", "WE", "SLEEP", "NBLEN")


@dataclass
class Inst:
    name: str
    cell: str                 # subcircuit name
    nets: dict                # port -> net
    pos: tuple | None = None  # (row, column) of an array cell: its node on the RC ladders


@dataclass
class Netlist:
    name: str
    ports: list
    insts: list = field(default_factory=list)
    subckts: dict = field(default_factory=dict)     # cell -> subckt text
    order: dict = field(default_factory=dict)       # cell -> port order

    def add_cell(self, cell: str, text: str, ports: tuple) -> None:
        if cell not in self.subckts:
            self.subckts[cell] = text
            self.order[cell] = tuple(ports)

    def add(self, name: str, cell: str, pos: tuple | None = None, **nets) -> Inst:
        inst = Inst(name, cell, nets, pos)
        self.insts.append(inst)
        return inst

    def check(self) -> None:
        for i in self.insts:
            want = self.order[i.cell]
            missing = [p for p in want if p not in i.nets]
            extra = [p for p in i.nets if p not in want]
            if missing or extra:
                raise ValueError(f"{i.name} ({i.cell}): ports missing {missing} extra {extra}")

    def text(self, rc: "RcModel | None" = None, header: str = "") -> str:
        """The netlist text: every leaf subckt, then the block's .subckt."""
        self.check()
        out = [f"* {self.name}: ipmarg tile netlister ({'bitline/word-line RC ladders' if rc else 'schematic'})"]
        if header:
            out += [f"* {l}" for l in header.splitlines()]
        for cell, text in self.subckts.items():
            out += ["", text.strip()]
        out += ["", f".subckt {self.name} {' '.join(self.ports)}"]
        for i in self.insts:
            nets = dict(i.nets)
            if rc is not None:
                nets = rc.remap(i, nets)
            out.append(_card(i.name, [nets[p] for p in self.order[i.cell]], i.cell))
        if rc is not None:
            out += rc.elements()
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"


def _card(name: str, nodes: list, cell: str) -> str:
    line = f"X{name} " + " ".join(nodes) + f" {cell}"
    if len(line) <= 120:
        return line
    words, cur, lines = line.split(), "", []
    for wd in words:
        if len(cur) + len(wd) + 1 > 110:
            lines.append(cur)
            cur = "+ " + wd
        else:
            cur = (cur + " " + wd).strip() if cur else wd
    lines.append(cur)
    return "\n".join(lines)


@dataclass
class RcModel:
    """Per-cell segments of the bitlines and word lines: r (ohm) and c (F) of one cell's stretch of a bitline
    (r_bl, c_bl) and of a word line (r_wl, c_wl). Cells hang on the node at their own row/column; the segment
    resistance sits between neighbouring cells (and between the last cell and the periphery end), the segment
    capacitance to ground at each cell's node."""

    rows: int
    cols: int
    r_bl: float
    c_bl: float
    r_wl: float
    c_wl: float
    source: str = ""
    bl_end: str = "bottom"      # the periphery end of the bitlines: below row 0
    ground: str = "VSS"

    def remap(self, inst: Inst, nets: dict) -> dict:
        """Array cells connect to their own row's / column's ladder node."""
        pos = inst.pos
        if pos is None:
            return nets
        r, c = pos
        out = dict(nets)
        for port in ("BL", "BLB"):
            if port in out:
                out[port] = f"{out[port]}_{r}"
        if "WL" in out:
            out["WL"] = f"{out['WL']}_{c}"
        return out

    def elements(self) -> list[str]:
        """The ladders: bl<c>(_b) -- R -- node row 0 -- R -- row 1 ... ; wl<r> -- R -- col 0 -- R -- col 1 ..."""
        lines = [f"* RC ladders: bitline {self.r_bl:.4g} ohm + {self.c_bl * 1e15:.4g} fF a cell, word line "
                 f"{self.r_wl:.4g} ohm + {self.c_wl * 1e15:.4g} fF a cell ({self.source})"]
        for c in range(self.cols):
            for bl in (f"bl{c}", f"blb{c}"):
                prev = bl
                for r in range(self.rows):
                    node = f"{bl}_{r}"
                    lines.append(f"R{node} {prev} {node} {self.r_bl:.6g}")
                    lines.append(f"C{node} {node} {self.ground} {self.c_bl:.6g}")
                    prev = node
        for r in range(self.rows):
            prev = f"wl{r}"
            for c in range(self.cols):
                node = f"wl{r}_{c}"
                lines.append(f"R{node} {prev} {node} {self.r_wl:.6g}")
                lines.append(f"C{node} {node} {self.ground} {self.c_wl:.6g}")
                prev = node
        return lines
