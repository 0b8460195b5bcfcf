"""Where the pattern test and the views get the block: the netlister of `ipmarg tile` (pre-layout: its schematic
netlist, the LVS reference; the RC-ladder form with per-cell bitline sections of ~0.5 ohm made ngspice abort with
'timestep too small' in every integration method while the VDDc droop floats a column, so it is not the default),
its Magic R+C extraction (post-layout, the sign-off flow's `make pex CELL=sram<R>x<C>`), or a netlist file
(`--netlist`).

The four pattern faults of issue 11 are planted in the netlister's own netlist object (instance names of
ipmarg/tile/tiler.py: r<r>c<c> bitcells, wld<r> word-line drivers, wd<c> write drivers, header):
  stuck_cell    the bitcell of row STUCK[0], column STUCK[1] with its storage node Q bridged to VSS (stuck at 0)
  open_pulldown the same bitcell with its Q-side pull-down (XPDL) removed: Q is held low only dynamically
  swap_decoder  the decoder outputs of rows a and a+1 (the word-line drivers' inputs) exchanged
  boost_open    every write driver's boost capacitor opened
  no_clamp      the retention clamp devices of the VDDc header removed
  sleep_sense   the control no longer holds the replica word line on in sleep (the SLEEP input of RWLB's path tied
                to VSS): the replica bitline floats, SE/SEI droop and the sense amplifiers' isolation opens onto the
                clamped bitlines -- the block's sleep state before issue 18's mend (the retention row must fail)
They are pre-layout netlist faults (the layout faults of the block are the tile's: LVS/DRC catch those).
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import IpmargError
from .bench import BlockView

FAULTS = ("stuck_cell", "open_pulldown", "swap_decoder", "boost_open", "no_clamp", "sleep_sense")


def stuck_position(rows: int, cols: int) -> tuple[int, int]:
    return rows // 2 - 1, cols // 2


R_SHORT_OHM = 1.0   # extracted resistors below this are shorted (their nodes merged): see short_tiny_resistors


def short_tiny_resistors(text: str, name: str, r_min: float = R_SHORT_OHM) -> tuple[str, int]:
    """An extracted (flat) block netlist with every resistor below r_min ohm shorted, its two nodes merged into
    one. Magic's R extraction of the 16x16 block gives 12,000 resistors from 1.2 milliohm (via and contact arrays)
    to 0.8 Mohm: 2,800 of them below 1 ohm. Their conductances, up to 860 S beside gmin = 1e-12 S, leave the
    matrix so ill-conditioned that ngspice's gmin stepping fails at the operating point (singular-matrix
    warnings) and it falls back to source stepping: 400 s for the operating point of one run instead of 60 s.
    Shorted, the largest error is the drop across them: under a milliamp of supply current, < 1 mV each; the
    devices and every capacitor are unchanged. A resistor whose nodes are two different ports of the block is
    kept (the ports stay the block's). The node kept of a merged group is a port, else a named net (bl3, wl0, ...)
    rather than a piece (bl3.t7), so the probes and the bench's node searches find what they look for."""
    lines = text.splitlines()
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.I | re.M)
    ports = {t.lower() for t in (m.group(1).split() if m else []) if "=" not in t}
    parent: dict[str, str] = {}

    def find(x: str) -> str:
        while parent.get(x, x) != x:
            parent[x] = parent.get(parent[x], parent[x])
            x = parent[x]
        return x

    def rank(n: str):
        return (n in ports, not re.search(r"\.[tn]\d+$", n), -len(n))

    shorted = 0
    keep = []
    for ln in lines:
        t = ln.split()
        if len(t) >= 4 and t[0][:1].upper() == "R":
            try:
                val = float(t[3])
            except ValueError:
                val = None
            if val is not None and val < r_min:
                a, b = find(t[1].lower()), find(t[2].lower())
                if a in ports and b in ports and a != b:
                    keep.append(ln)
                    continue
                if a != b:
                    hi, lo = (a, b) if rank(a) >= rank(b) else (b, a)
                    parent[lo] = hi
                shorted += 1
                continue
        keep.append(ln)
    if not shorted:
        return text, 0
    out = []
    for ln in keep:
        t = ln.split()
        if t and t[0][:1].upper() in "XRC" and not ln.lstrip().startswith("*"):
            if t[0][:1].upper() == "X":
                pos = [i for i, x in enumerate(t) if "=" not in x]
                idx = pos[1:-1]
            else:
                idx = [1, 2]
            for i in idx:
                if i < len(t):
                    t[i] = find(t[i].lower())
            if t[0][:1].upper() in "RC" and t[1] == t[2]:
                continue
            ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n", shorted


def from_file(path, rows: int, cols: int, view: str = "pre", tag: str = "") -> BlockView:
    path = Path(path)
    if not path.is_file():
        raise IpmargError(f"block netlist not found: {path}")
    text = path.read_text()
    name = f"sram{rows}x{cols}"
    if not re.search(rf"^\s*\.subckt\s+{name}\b", text, re.I | re.M):
        raise IpmargError(f"{path}: no '.subckt {name}' (the block is named sram<R>x<C>, docs/block_interface.md)")
    if view == "post":
        text, _ = short_tiny_resistors(text, name)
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
    elif fault == "open_pulldown":
        r, c = stuck_position(rows, cols)
        inst = insts.get(f"r{r}c{c}")
        if inst is None:
            raise IpmargError(f"fault open_pulldown: no bitcell instance r{r}c{c}")
        new = inst.cell + "_pdl_open"
        hit = []

        def drop(ln):
            if re.match(r"^XPDL\s", ln, re.I):
                hit.append(ln)
                return None
            return ln
        txt = _variant(nl.subckts[inst.cell], inst.cell, new, drop)
        if not hit:
            raise IpmargError(f"fault open_pulldown: no pull-down XPDL in {inst.cell}")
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
    elif fault == "sleep_sense":
        c = next((i for i in nl.insts if i.name == "ctrl"), None)
        if c is None:
            raise IpmargError("fault sleep_sense: the control instance not found")
        new = c.cell + "_rwlawake"
        hit = []

        def edit(ln):
            # the gate that takes SLEEP into the replica word line's path (rws: SLEEP -> NOT SLEEP): its input on
            # VSS, so the path no longer sees the sleep
            if re.match(r"^Xrws_m[np]\d+\s", ln, re.I) and re.search(r"(?<=\s)SLEEP(?=\s)", ln):
                hit.append(ln)
                return re.sub(r"(?<=\s)SLEEP(?=\s)", "VSS", ln)
            return ln
        txt = _variant(nl.subckts[c.cell], c.cell, new, edit)
        if not hit:
            raise IpmargError("fault sleep_sense: no SLEEP input on the control's RWLB path (rws)")
        nl.add_cell(new, txt, nl.order[c.cell])
        c.cell = new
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
        text, _ = short_tiny_resistors(path.read_text(), cfg.name)
        v = BlockView(cfg.name, rows, cols, text, "post", "")
    else:
        nl = tiler.netlist(cfg)       # the netlist alone (cached per state of the sources), not the layout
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
    """(klayout.db.Layout, top cell) of the block from the tile code, filled: the layout `ipmarg tile` writes (its
    fill cell included, so that the LEF read off it obstructs the fill metal too)."""
    from ..tile import config, tiler
    blk = tiler.filled(config.make(rows, cols))
    return blk.ly, blk.top
