"""The block netlist of what the tiler placed, net for net (the netlister: ipmarg/tile/netlist.py). Port and net
names are those of docs/block_interface.md; a control signal is an internal net (lower case) when ctrl drives it
and a block port (upper case) in a block built without ctrl."""
from __future__ import annotations

from ..signoff.lvs import subckt_ports
from .netlist import Netlist


def _name(text: str) -> str:
    for line in text.splitlines():
        f = line.split()
        if f and f[0].lower() == ".subckt":
            return f[1]
    raise ValueError("no .subckt")


def netlist(blk) -> Netlist:
    cfg = blk.cfg
    R, C, a = cfg.rows, cfg.cols, cfg.addr_bits
    nl = Netlist(cfg.name, list(blk.ports))
    P = blk.parts
    n = blk.net
    droop = "vddc_droop" in P

    def cell(part):
        leaf = P[part].leaf
        text = leaf.spice or leaf.mod.subckt(leaf.params)
        name = _name(text)
        nl.add_cell(name, text, tuple(subckt_ports(text, name)))
        return name

    def add(inst, cellname, **nets):
        nl.add(inst, cellname, **{k: v for k, v in nets.items() if k in nl.order[cellname]})

    bit = cell("array")
    for r in range(R):
        for c in range(C):
            nl.add(f"r{r}c{c}", bit, pos=(r, c), BL=f"bl{c}", BLB=f"blb{c}", WL=f"wl{r}",
                   VDDC=f"vddcol{c}" if droop else "VDDC", VSS="VSS")
    if blk.row_key == "wl_driver":
        wl = cell("wl_driver")
        for r in range(R):
            nl.add(f"wld{r}", wl, WLB=f"WLB{r}", WL=f"wl{r}", VDD="VDD", VSS="VSS")
    else:
        dec = cell(blk.row_key)
        nets = {f"A{i}": (f"aq{i}" if blk.has_ctrl else f"A{i}") for i in range(a)}
        nets.update({f"WL{r}": f"wl{r}" for r in range(R)}, WLEN=n("wlen"), VDD="VDD", VSS="VSS")
        nl.add("dec", dec, **nets)
    if blk.has_ctrl:
        ct = cell("ctrl")
        nets = dict(CLK="CLK", CS="CS", WE="WE", SLEEP="SLEEP", SE="se", WLEN="wlen", RWLB="rwlb", PCB="pcb",
                    WEN="wen", LT="lt", LE="le", DROOP="droop", DROOPB="droopb", VDD="VDD", VSS="VSS",
                    NBLEN="NBLEN", BOOST="boost")
        nets.update({f"A{i}": f"A{i}" for i in range(a)}, **{f"AQ{i}": f"aq{i}" for i in range(a)})
        add("ctrl", ct, **nets)
    if "boost_timing" in P:
        bt = cell("boost_timing")
        add("boost", bt, WE=n("wen"), NBLEN="NBLEN", BOOST="boost", VDD="VDD", VSS="VSS")
    if droop:
        dr = cell("vddc_droop")
        for c in range(C):
            add(f"drp{c}", dr, VDDC="VDDC", VDDCOL=f"vddcol{c}", DROOP=n("droop"), DROOPB=n("droopb"))
    if "bl_sleep" in P:
        bs = cell("bl_sleep")
        for c in range(C):
            add(f"bls{c}", bs, BL=f"bl{c}", BLB=f"blb{c}", SLEEP="SLEEP", VDDC="VDDC", VSS="VSS")
    pre = cell("precharge")
    for c in range(C):
        add(f"pre{c}", pre, BL=f"bl{c}", BLB=f"blb{c}", PCB=n("pcb"), VDD="VDD", VDDC="VDDC")
    wd = cell("write_driver")
    io = "data_io" in P
    boost = ("boost" if ("boost_timing" in P or (blk.has_ctrl and P["ctrl"].leaf.has_pin("BOOST")))
             else "BOOST") if cfg.has("negbl") else "VSS"
    for c in range(C):
        add(f"wd{c}", wd, BL=f"bl{c}", BLB=f"blb{c}", D=f"dw{c}" if io else f"D{c}",
            DB=f"dwb{c}" if io else f"DB{c}", WE=n("wen"), BOOST=boost, NBL="nbl", KICK="kick", VDD="VDD", VSS="VSS")
    sa = cell("sense_amp")
    for c in range(C):
        add(f"sa{c}", sa, BL=f"bl{c}", BLB=f"blb{c}", SE="se", SEI="sei", OUT=f"out{c}" if io else f"OUT{c}",
            OUTB=f"outb{c}", VDD="VDD", VSS="VSS")
    if io:
        di = cell("data_io")
        for c in range(C):
            add(f"dio{c}", di, D=f"D{c}", SAO=f"out{c}", SAOB=f"outb{c}", LT=n("lt"), LE=n("le"), DW=f"dw{c}",
                DWB=f"dwb{c}",
                Q=f"Q{c}", VDD="VDD", VSS="VSS")
    rep = cell("replica")
    add("replica", rep, RBL="rbl", RWL="rwl" if "RWLB" in nl.order[rep] else "RWL", RWLB=n("rwlb"), PCB=n("pcb"),
        SE="se", SEI="sei", VDD="VDD", VDDC="VDDC", VSS="VSS", WE=n("wen"), BOOST=boost)
    hdr = cell("vddc_header")
    add("header", hdr, VDD="VDD", VDDC="VDDC", SLEEP="SLEEP", VSS="VSS")
    return nl
