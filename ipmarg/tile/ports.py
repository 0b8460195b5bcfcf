"""The block's ports (pin-datatype shapes with their texts) and its internal net labels.

Ports, in the order of docs/block_interface.md: CLK CS WE SLEEP NBLEN A0.. D0.. Q0.. VDD VSS VDDC. The signal
pins are Metal4 stubs reaching the block's bottom edge (drawn by ipmarg/tile/wiring.py, which records them in
blk.pin_stubs); VDD/VSS are the Metal5 stripes, VSS/VDDC also the top strap's Metal5 rails. A block built without
ctrl (or without the decoder) has interim ports instead: the leaf cells' own inputs where they are.
Internal nets are labelled (texts only) with the names docs/block_interface.md fixes; each word line and bitline
at both ends, so that two names on one net show as a text short in LVS (ipmarg/tile/signoff.py).
"""
from __future__ import annotations

INTERFACE_HEAD = ("CLK", "CS", "WE", "SLEEP", "NBLEN")


def interface_order(names: list[str], cfg) -> list[str]:
    """The ports in the interface's order; interim ports (a block without ctrl) after them."""
    want = list(INTERFACE_HEAD) + [f"A{i}" for i in range(cfg.addr_bits)] + [f"D{c}" for c in range(cfg.cols)] + \
        [f"Q{c}" for c in range(cfg.cols)] + ["VDD", "VSS", "VDDC"]
    have = set(names)
    out = [n for n in want if n in have]
    return out + [n for n in names if n not in out]


def pins_and_labels(blk, sp) -> None:
    cv = sp.cv
    P = blk.parts
    names = []

    def pin(layer, name, b):
        cv.pin(layer, name, b[0], b[1], b[2], b[3], draw=False)
        if name not in names:
            names.append(name)

    for name, layer, b in getattr(blk, "pin_stubs", []):
        pin(layer, name, b)
    if not blk.has_ctrl:
        _interim(blk, pin)
    names += [n for n in ("VDD", "VSS", "VDDC") if n not in names]
    blk.ports = interface_order(names, blk.cfg)
    _labels(blk, cv)


def _interim(blk, pin) -> None:
    """Ports of a block whose control (or decoder, or data registers) is not drawn: the leaf cells' own inputs and
    outputs become the block's pins where they are."""
    P = blk.parts
    if blk.row_key == "wl_driver":
        for i, _, b in P["wl_driver"].pins("WLB", "Metal1"):
            pin("Metal1", f"WLB{i}", b)
    else:
        dec = P[blk.row_key]
        for name in [f"A{i}" for i in range(blk.cfg.addr_bits)] + ["WLEN"]:
            pin("Metal2", name, dec.pins(name, "Metal2", 0)[0][2])
    bars = [("precharge", "PCB", "PCB"), ("write_driver", "WE", "WEN")]
    if blk.cfg.has("negbl") and "boost_timing" not in P:
        bars.append(("write_driver", "BOOST", "BOOST"))
    if "data_io" in P:
        bars += [("data_io", "LT", "LT"), ("data_io", "LE", "LE")]
    if "vddc_droop" in P:
        bars += [("vddc_droop", "DROOP", "DROOP"), ("vddc_droop", "DROOPB", "DROOPB")]
    for key, name, port in bars:
        b = P[key].pins(name, "Metal3", 0)[0][2]
        pin("Metal3", port, (b[0], b[1], b[0] + 0.5, b[3]))
    if "data_io" not in P:
        for key, name, out in (("write_driver", "D", "D"), ("write_driver", "DB", "DB"),
                               ("sense_amp", "OUT", "OUT")):
            for i, _, b in P[key].pins(name, "Metal4"):
                pin("Metal4", f"{out}{i}", b)
    rep = P["replica"]
    if rep.leaf.has_pin("RWLB"):
        layer = next(p.layer for p in rep.leaf.pins if p.name == "RWLB")
        pin(layer, "RWLB", rep.pins("RWLB", layer, 0)[0][2])
    else:
        pin("Metal3", "RWL", rep.pins("RWL", "Metal3", 0)[0][2])
    if "bl_sleep" not in P:
        pin("Metal1", "SLEEP", P["vddc_header"].pins("SLEEP", "Metal1", 0)[0][2])


def _labels(blk, cv) -> None:
    from .tiler import wl_pin
    P = blk.parts
    arr = P["array"]
    x_far = arr.box()[2] - blk.lib.leaves["bit6t"].w / 2
    for i in range(blk.cfg.rows):
        b = wl_pin(blk, i)
        y = (b[1] + b[3]) / 2
        cv.label("Metal3", f"wl{i}", b[2] - 0.1, y)
        cv.label("Metal3", f"wl{i}", x_far, y)
    sa = P["sense_amp"]
    y_top = arr.box()[3] - 0.05
    for name in ("BL", "BLB"):
        for i, _, b in sa.pins(name, "Metal2"):
            cv.label("Metal2", f"{name.lower()}{i}", (b[0] + b[2]) / 2, b[3] - 0.05)
            cv.label("Metal2", f"{name.lower()}{i}", (b[0] + b[2]) / 2, y_top)
    b = sa.pins("SE", "Metal3", 0)[0][2]
    cv.label("Metal3", "se", b[0] + 0.3, (b[1] + b[3]) / 2)
    b = sa.pins("SEI", "Metal5", 0)[0][2]
    cv.label("Metal5", "sei", b[0] + 0.3, (b[1] + b[3]) / 2)
    rep = P["replica"]
    b = rep.pins("RBL", "Metal2", 0)[0][2]
    cv.label("Metal2", "rbl", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    if rep.leaf.has_pin("RWLB"):
        b = rep.pins("RWL", "Metal3", 0)[0][2]
        cv.label("Metal3", "rwl", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    if blk.has_ctrl:
        for key, name, net in (("precharge", "PCB", "pcb"), ("write_driver", "WE", "wen")):
            b = P[key].pins(name, "Metal3", 0)[0][2]
            cv.label("Metal3", net, b[0] + 0.3, (b[1] + b[3]) / 2)
    if blk.cfg.has("negbl") and "write_driver" in P and (blk.has_ctrl or "boost_timing" in P):
        b = P["write_driver"].pins("BOOST", "Metal3", 0)[0][2]
        cv.label("Metal3", "boost", b[0] + 0.3, (b[1] + b[3]) / 2)
    if "vddc_droop" in P:
        # each column's array supply behind its droop switch (docs/block_interface.md vddcol<c>): a short of a
        # word line or bitline to a column's VDDC tracks is then a text short by name, not only a pin mismatch
        for i, p, b in P["vddc_droop"].pins("VDDCOL", "Metal2"):
            cv.label(p.layer, f"vddcol{i}", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    if "data_io" in P:
        # each column's data nets between its register and its write driver / sense amplifier (named so that
        # the block LVS reports a broken column by name)
        for name, net in (("DW", "dw"), ("DWB", "dwb"), ("SAO", "out"), ("SAOB", "outb")):
            for i, p, b in P["data_io"].pins(name):
                cv.label(p.layer, f"{net}{i}", (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
