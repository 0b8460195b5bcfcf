"""Where the pattern test and the views get the block: the netlister of `ipmarg tile` (pre-layout: its schematic
netlist, the LVS reference; the RC-ladder form with per-cell bitline sections of ~0.5 ohm made ngspice abort with
'timestep too small' in every integration method while the VDDc droop floats a column, so it is not the default),
its Magic R+C extraction (post-layout, the sign-off flow's `make pex CELL=sram<R>x<C>`), or a netlist file
(`--netlist`).

The four pattern faults of issue 11 are planted in the netlister's own netlist object (instance names of
ipmarg/tile/tiler.py: r<r>c<c> bitcells, wld<r> word-line drivers, wd<c> write drivers, header):
  stuck_cell    the bitcell of row STUCK[0], column STUCK[1] with its storage node Q bridged to VSS (stuck at 0)
  swap_decoder  the decoder outputs of rows a and a+1 (the word-line drivers' inputs) exchanged
  boost_open    every write driver's boost capacitor opened
  no_clamp      the retention clamp devices of the VDDc header removed
They are pre-layout netlist faults (the layout faults of the block are the tile's: LVS/DRC catch those).
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import IpmargError
from .bench import BlockView

FAULTS = ("stuck_cell", "swap_decoder", "boost_open", "no_clamp")


def stuck_position(rows: int, cols: int) -> tuple[int, int]:
    return rows // 2 - 1, cols // 2


def from_file(path, rows: int, cols: int, view: str = "pre", tag: str = "") -> BlockView:
    path = Path(path)
    if not path.is_file():
        raise IpmargError(f"block netlist not found: {path}")
    text = path.read_text()
    name = f"sram{rows}x{cols}"
    if not re.search(rf"^\s*\.subckt\s+{name}\b", text, re.I | re.M):
        raise IpmargError(f"{path}: no '.subckt {name}' (the block is named sram<R>x<C>, docs/block_interface.md)")
    v = BlockView(name, rows, cols, text, view, tag)
    v.check_ports()
    return v


def _variant(text: str, old: str, new: str, edit) -> str:
    """A renamed copy of subckt `old` with its body lines passed through edit(line) -> line | None."""
    m = re.search(rf"^\.subckt\s+{re.escape(old)}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise IpmargError(f"fault: subckt {old} not in the block netlist")
    lines = m.group(0).splitlines()
    out = [re.sub(rf"^(\.subckt\s+){re.escape(old)}\b", rf"\g<1>{new}", lines[0], flags=re.I)]
    for ln in lines[1:-1]:
        e = edit(ln)
        if e is not None:
            out.append(e)
    out.append(f".ends {new}")
    return "\n".join(out)


def plant(nl, fault: str, rows: int, cols: int) -> None:
    """Plant a pattern fault in a tile Netlist object (ipmarg/tile/netlist.py) in place."""
    insts = {i.name: i for i in nl.insts}
    if fault == "stuck_cell":
        r, c = stuck_position(rows, cols)
        inst = insts.get(f"r{r}c{c}")
        if inst is None:
            raise IpmargError(f"fault stuck_cell: no bitcell instance r{r}c{c}")
        new = inst.cell + "_q_vss"
        # every device terminal on Q goes to VSS: a bridge of the storage node to the ground rail (stuck at 0).
        # (An opened pull-down instead leaves Q held only dynamically: it reads correctly within a cycle and is not
        # a fault a write/read pattern of nanosecond cycles can catch -- docs/pattern.md.)
        txt = _variant(nl.subckts[inst.cell], inst.cell, new,
                       lambda ln: re.sub(r"(?<=\s)Q(?=\s)", "VSS", ln) if re.match(r"^X", ln, re.I) else ln)
        nl.add_cell(new, txt, nl.order[inst.cell])
        inst.cell = new
    elif fault == "swap_decoder":
        a, b = rows // 2, rows // 2 + 1
        da, db = insts.get(f"wld{a}"), insts.get(f"wld{b}")
        if da is not None and db is not None:   # separate word-line drivers: exchange their inputs
            key = next(k for k in da.nets if k.upper() != "WL" and k.upper() not in ("VDD", "VSS"))
            da.nets[key], db.nets[key] = db.nets[key], da.nets[key]
        else:                                   # the decoder drives the word lines: exchange its two outputs
            dec = next((i for i in nl.insts if i.cell.lower().startswith("row_decoder")), None)
            if dec is None or f"WL{a}" not in dec.nets:
                raise IpmargError("fault swap_decoder: no word-line driver wld<r> nor row_decoder instance found")
            dec.nets[f"WL{a}"], dec.nets[f"WL{b}"] = dec.nets[f"WL{b}"], dec.nets[f"WL{a}"]
    elif fault == "boost_open":
        wds = [i for i in nl.insts if re.fullmatch(r"wd\d+", i.name)]
        if not wds:
            raise IpmargError("fault boost_open: write-driver instances wd<c> not found")
        old = wds[0].cell
        new = old + "_capopen"
        txt = _variant(nl.subckts[old], old, new, lambda ln: None if re.match(r"^XCB\b", ln, re.I) else ln)
        nl.add_cell(new, txt, nl.order[old])
        for i in wds:
            i.cell = new
    elif fault == "no_clamp":
        h = insts.get("header")
        if h is None:
            raise IpmargError("fault no_clamp: the VDDc header instance not found")
        new = h.cell + "_noclamp"
        txt = _variant(nl.subckts[h.cell], h.cell, new, lambda ln: None if re.match(r"^XCL\d", ln, re.I) else ln)
        nl.add_cell(new, txt, nl.order[h.cell])
        h.cell = new
    else:
        raise IpmargError(f"unknown fault '{fault}': choose from {', '.join(FAULTS)}")


def from_tile(rows: int, cols: int, post_layout: bool = False, fault: str | None = None, out: Path = Path("build"),
              rc_ladders: bool = False) -> BlockView:
    """The block from the tile code: the RC-ladder netlist (pre) or the extraction (post)."""
    if fault is not None and fault not in FAULTS:
        raise IpmargError(f"unknown fault '{fault}': choose from {', '.join(FAULTS)}")
    try:
        from ..tile import config, tiler
    except ImportError:
        raise IpmargError("the block (ipmarg/tile) is not built yet: give a netlist with --netlist FILE") from None
    cfg = config.make(rows, cols)
    if post_layout:
        if fault:
            raise IpmargError("the pattern faults are planted in the pre-layout netlist: drop --post-layout")
        from ..tile import signoff
        ok, verdict = signoff.pex_block(cfg.name, Path(out))
        if not ok:
            raise IpmargError(verdict)
        path = Path(out) / "signoff" / cfg.name / "pex" / f"{cfg.name}.pex.spice"
        text = path.read_text()
        v = BlockView(cfg.name, rows, cols, text, "post", "")
    else:
        blk = tiler.build(cfg)
        nl = blk.netlist
        if fault:
            plant(nl, fault, rows, cols)
        model = None
        if rc_ladders:
            from ..tile import rc
            model = rc.derive(rows, cols, Path(out) / "tile" / "bitcell_rc")
        v = BlockView(cfg.name, rows, cols, nl.text(rc=model), "pre", fault or "")
    v.check_ports()
    return v


def layout(rows: int, cols: int):
    """(klayout.db.Layout, top cell) of the block from the tile code."""
    from ..tile import config, tiler
    blk = tiler.build(config.make(rows, cols))
    return blk.ly, blk.top
