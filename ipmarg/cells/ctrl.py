"""Control and timing of the block: one rising CLK edge starts a self-timed access (docs/block_interface.md).

Signals (ports in subckt order): CLK CS WE SLEEP A0..A<a-1> SE | AQ0..AQ<a-1> WLEN RWLB PCB WEN LT LE DROOP DROOPB
VDD VSS.

  ACT    the cycle flop (edge-triggered, six NANDs with asynchronous clear): set by CLK rising while CS = 1,
         cleared by DONE or SLEEP. A rising edge with CS = 0 or while ACT is still set starts nothing.
  LT     the address, WE and data latches are transparent while LT = NOR(CLK, ACT) = 1: they close at the rising
         CLK edge and stay closed for the whole access, whatever CLK does meanwhile.
  PCB    precharge off (high) while ACT, WLEN or WEN is high, and in sleep (PCB = ACT | WLEN | WEN | SLEEP): it
         falls only after the word line and the write enable are off.
  WLEN   word-line enable to the row decoder: ACT & PCB & NOT (SE | WSTOP). Reads: the replica's SE ends it
         (self-timed); writes: WSTOP, a chain of `write_stages` stk3l stages (three L = 0.44 um devices in series)
         after WEN.
  RWLB   replica word line (active low, into the replica column's own driver) = NAND2(x, x), x = NAND2(NAND3(WLEN,
         read, read), NOT SLEEP): low for a read's word line through the decoder's own gate sequence from WLEN
         (NAND3, line driver, row NAND2), so RWL rises with the row word line; low in sleep, where the replica
         cells then hold RBL at 0, so SE and SEI stay high (sense amplifiers latched, isolation off).
  WEN    write enable to the write drivers (and boost_timing's WE): WE latched & ACT & PCB, delayed by a copy of
         the decoder path so that it rises with the word line; it falls only when ACT falls, after the word line.
  LE     output-latch enable: SE delayed by `sense_stages` stk2 stages (the sense amplifier resolves) & read & ACT;
         DONE_r follows LE by `latch_stages` stk2 stages (the latch captures), clearing ACT, which closes LE.
  DROOP  the VDDC droop write assist's command (vddc_droop): with WEN (a twin driver); DROOPB = NOT DROOP, one
         stage later (a pre-driver and an eight-finger inverter: ~0.25 pF of MOS-capacitor gates).
  DONE   DONE_r | DONE_w (DONE_w: WSTOP + `write_done_stages` stk2: the word line is off before WEN falls).
  (SLEEP itself, from the pin, drives the VDDC header and the bitline sleep devices: no gate in between.)
Kit devices only (the logic template's gates); ideal elements live in the bench (ipmarg/logic/bench.py).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..config import load_yaml, need
from ..errors import IpmargError
from . import logic_block as lb
from . import logic_gates as lg
from . import row_decoder

CELL_NAME = "ctrl"
AREA_FIGURE = "logic_area_um2"
# `make pex CELL=ctrl`: the control + decoder + registers bench on the extracted cells, full matrix
POST_LAYOUT_COMMANDS = [["periph", "--cell", "ctrl", "--post-layout", "--out", "{out}"]]
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "ctrl.yaml"
INPUTS = ("CLK", "CS", "WE", "SLEEP")
OUTPUTS = ("WLEN", "RWLB", "PCB", "WEN", "BOOST", "LT", "LE", "DROOP", "DROOPB")


@dataclass(frozen=True)
class CtrlParams:
    name: str
    bits: int
    write_stages: int = 3
    write_done_stages: int = 1
    sense_stages: int = 1
    latch_stages: int = 1
    source: str = ""


def load(path) -> CtrlParams:
    data = load_yaml(path)
    where = str(path)
    vals = {}
    for k in ("address_bits", "write_stages", "write_done_stages", "sense_stages", "latch_stages"):
        v = need(data, k, where)
        if not isinstance(v, int) or not 0 <= v <= 16:
            raise IpmargError(f"{where}: {k} must be a whole number 0..16")
        vals[k] = v
    if not 2 <= vals["address_bits"] <= 5:
        raise IpmargError(f"{where}: address_bits {vals['address_bits']} outside 2..5 (4..32 rows)")
    return CtrlParams(str(data.get("cell", CELL_NAME)), vals["address_bits"], vals["write_stages"],
                      vals["write_done_stages"], vals["sense_stages"], vals["latch_stages"], where)


def default_params() -> CtrlParams:
    return load(DEFAULT_YAML)


def for_bits(bits: int, base: CtrlParams | None = None) -> CtrlParams:
    """The control of an array with 2**bits rows (cell name ctrl<bits> unless 4)."""
    from dataclasses import replace
    base = base or default_params()
    return replace(base, bits=bits, name=CELL_NAME if bits == 4 else f"{CELL_NAME}{bits}")


def ports(p: CtrlParams) -> list:
    return (list(INPUTS) + ["NBLEN"] + [f"A{i}" for i in range(p.bits)] + ["SE"] + [f"AQ{i}" for i in range(p.bits)]
            + list(OUTPUTS) + ["VDD", "VSS"])


def _chain(src: str, gate: str, n: int, pre: str) -> tuple[list, str]:
    """n stages of `gate` after src (an inverter added for an odd n): the output follows src, delayed."""
    I = lb.Inst
    out, net = [], src
    for k in range(n):
        out.append(I(gate, f"{pre}{k}", {"A": net, "Y": f"{pre}_{k}"}))
        net = f"{pre}_{k}"
    if n % 2:
        out.append(I("inv1", f"{pre}p", {"A": net, "Y": f"{pre}_p"}))
        net = f"{pre}_p"
    return out, net


def gates(p: CtrlParams) -> dict:
    """The gate instances by function group (the layout places each group together)."""
    I = lb.Inst
    g = {}
    # latch enables: transparent while CLK low and no access
    g["lt"] = [I("nor2", "ltn", {"A": "CLK", "B": "ACT", "Y": "lt_x"}),
               I("inv1", "lti", {"A": "lt_x", "Y": "lt_b"}),
               I("inv4", "ltd", {"A": "lt_b", "Y": "LT"})]
    # the cycle flop (positive edge, asynchronous clear CLRB)
    g["flop"] = [I("nand2", "f1", {"A": "f4", "B": "f2", "Y": "f1"}),
                 I("nand3", "f2", {"A": "f1", "B": "CLRB", "C": "CLK", "Y": "f2"}),
                 I("nand3", "f3", {"A": "f2", "B": "CLK", "C": "f4", "Y": "f3"}),
                 I("nand3", "f4", {"A": "f3", "B": "CLRB", "C": "CS", "Y": "f4"}),
                 I("nand2", "f5", {"A": "f2", "B": "ACTB", "Y": "ACT"}),
                 I("nand3", "f6", {"A": "ACT", "B": "f3", "C": "CLRB", "Y": "ACTB"})]
    # address and WE latches (jam latches on LT) with their DB inverters; the outputs are the latch nodes (their
    # loads are a few gates; they settle while the latch is transparent, before the clock edge)
    g["latches"] = []
    for i in range(p.bits):
        g["latches"] += [I("inv1", f"lad{i}", {"A": f"A{i}", "Y": f"adb{i}"}, flip=True),
                         I("jlatch", f"la{i}", {"D": f"A{i}", "DB": f"adb{i}", "G": "LT", "X": f"AQ{i}",
                                                "XB": f"axb{i}"})]
    g["latches"] += [I("inv1", "lwed", {"A": "WE", "Y": "wedb"}, flip=True),
                     I("jlatch", "lwe", {"D": "WE", "DB": "wedb", "G": "LT", "X": "WEQ", "XB": "WEQB"})]
    # precharge: off while ACT | WLEN | WEN | SLEEP
    g["pcb"] = [I("nor2", "pn1", {"A": "ACT", "B": "WLEN", "Y": "pc1"}),
                I("nor2", "pn2", {"A": "WEN", "B": "SLEEP", "Y": "pc2"}),
                I("nand2", "pnd", {"A": "pc1", "B": "pc2", "Y": "pcb_i"}),
                I("inv1", "pi1", {"A": "pcb_i", "Y": "pcb_b"}),
                I("inv4", "pdrv", {"A": "pcb_b", "Y": "PCB"})]
    # (the word-line gating takes pcb_i, the precharge's command before its driver: the decoder path after it is
    # longer than the driver's edge; the bench checks PCB rises before the word line)
    # word-line enable, replica word line
    g["wlen"] = [I("nor2", "sn", {"A": "SE", "B": "WSTOP", "Y": "STOPB"}),
                 I("nand3", "wn", {"A": "ACT", "B": "pcb_i", "C": "STOPB", "Y": "wlen_b"}),
                 I("inv2", "wdrv", {"A": "wlen_b", "Y": "WLEN"}),
                 # RWLB (the replica word line, active low): the decoder's own path from WLEN to a row's WLB, gate
                 # for gate -- NAND3 (the low-address line's gate), then its line driver (here a NAND2 whose second
                 # input is NOT SLEEP, an inverter when awake) loaded by two row-gate inputs, then the row gate
                 # NAND2 (both inputs on the line: its series pull-down as the row's) -- so RWL rises with the row
                 # word line at every corner (the replica's head start is its own driver's,
                 # cells/replica_column.yaml). In sleep the line is held high, RWLB low: the replica cells hold RBL
                 # at 0 and SE/SEI stay high, the sense amplifiers sit latched with their isolation off (neither
                 # feeding the clamped bitlines nor floating; docs/pattern.md, "Retention leakage of the block").
                 I("nand3", "rwn", {"A": "WLEN", "B": "WEQB", "C": "WEQB", "Y": "rwl_nb"}),
                 I("inv1", "rws", {"A": "SLEEP", "Y": "sleep_b"}),
                 I("nand2", "rwa", {"A": "rwl_nb", "B": "sleep_b", "Y": "rwl_a"}),
                 I("nand2", "rwl", {"A": "rwl_a", "B": "rwl_a", "Y": "RWLB"})]
    # write enable: EN = ACT & PCB through a copy of the decoder path (NAND3, INV, NAND2, INV; inputs tied): WEN
    # rises with the word line or up to ~0.2 ns after it (never more than 0.1 ns before: write_driver's contract)
    g["wen"] = [I("nand2", "en", {"A": "ACT", "B": "pcb_i", "Y": "en_b"}),
                I("inv1", "ed1", {"A": "en_b", "Y": "en_1"}),
                I("nand3", "ed2", {"A": "en_1", "B": "en_1", "C": "en_1", "Y": "en_2"}),
                I("inv1", "ed3", {"A": "en_2", "Y": "en_3"}),
                I("nand2", "ed4", {"A": "en_3", "B": "en_3", "Y": "en_4"}),
                I("inv1", "ed5", {"A": "en_4", "Y": "en_d"}),
                I("nand2", "wen", {"A": "en_d", "B": "WEQ", "Y": "wen_b"}),
                I("inv2", "wen1", {"A": "wen_b", "Y": "wen_1"}),
                I("inv2", "wen2", {"A": "wen_1", "Y": "wen_2"}),
                I("inv4", "wendrv", {"A": "wen_2", "Y": "WEN"}),
                # the VDDC droop write assist (vddc_droop, coord contract): DROOP = WEN (same driver chain), DROOPB =
                # NOT DROOP one strong inverter later (~0.25 pF of MOS-capacitor gates over 16 columns)
                I("inv4", "drdrv", {"A": "wen_2", "Y": "DROOP"}),
                I("inv2", "drbpre", {"A": "wen_2", "Y": "drb_1"}),
                I("inv8", "drbdrv", {"A": "drb_1", "Y": "DROOPB"})]
    # write stop (word line pulse) and write done
    ch, wsd = _chain("WEN", "stk3l", p.write_stages, "wsc")
    g["wstop"] = ch + [I("nand2", "wsn", {"A": "WEN", "B": wsd, "Y": "wstop_b"}),
                       I("inv1", "wsi", {"A": "wstop_b", "Y": "WSTOP"})]
    ch, wdd = _chain("WSTOP", "stk2", p.write_done_stages, "wdc")
    g["wdone"] = ch + [I("nand2", "wdn", {"A": "WSTOP", "B": wdd, "Y": "donew_b"})]
    # read: SE -> LE after the sense amplifier resolves; LE -> DONE_r after the latch captures
    ch, sed = _chain("SE", "stk2", p.sense_stages, "sec")
    g["le"] = ch + [I("nand3", "len", {"A": sed, "B": "ACT", "C": "WEQB", "Y": "le_b"}),
                    I("inv1", "lei", {"A": "le_b", "Y": "le_i"}),
                    I("inv4", "ledrv", {"A": "le_b", "Y": "LE"})]
    ch, led = _chain("le_i", "stk2", p.latch_stages, "lec")
    g["rdone"] = ch + [I("nand2", "rdn", {"A": "le_i", "B": led, "Y": "doner_b"})]
    g["done"] = [I("nand2", "dn", {"A": "doner_b", "B": "donew_b", "Y": "DONE"}),
                 I("nor2", "cl", {"A": "DONE", "B": "SLEEP", "Y": "CLRB"})]
    return g


def all_gates(p: CtrlParams) -> list:
    return [x for grp in gates(p).values() for x in grp]


def schematic_text(p: CtrlParams | None = None) -> str:
    """The flat subckt: the gates and boost_timing's devices (its WE on WEN)."""
    from . import logic_gates as lg_
    p = p or default_params()
    text = lb.schematic(p.name, all_gates(p), ports(p), f"control and timing, {p.bits} address bits, boost_timing")
    extra = "\n".join(lg_.device_line(d) for d in _boost_devices())
    return text.replace(f"\n.ends {p.name}\n", f"\n{extra}\n.ends {p.name}\n")


def subckt(p: CtrlParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    return schematic_text(p)


# ---------------------------------------------------------------- layout
ORDER = ("latches", "lt", "flop", "pcb", "wlen", "wen", "wstop", "wdone", "done", "le", "rdone")
FILL = 0.86          # share of a row's length the gates take (the densest of 0.99 / 0.95 / 0.91 / 0.86 ... that routes)
MACRO_ROWS = 2       # logic rows cut short beside boost_timing (bottom right)
TAP_EVERY = 16.0     # a second tap on rows longer than this (LU.a: P+ Activ within 20 um of an NWell tie)


def _rows(p: CtrlParams, limits: list, fill: float) -> list:
    """The gates in function order, cut into rows of at most fill x each row's usable width (limits[k], the last
    value for all further rows); every other row reversed (a snake), so that gates next to each other in the order
    stay close across a row end."""
    g = gates(p)
    seq = [x for k in ORDER for x in g[k]]
    rows, cur, w = [], [], 0.0
    def cap(k):
        lim = limits[min(k, len(limits) - 1)]
        taps = 1 + int(lim > TAP_EVERY)          # the left tap, and one more on a long row (LU.a)
        return (lim - taps * lb.TAP_W - lg.PITCH) * fill
    for it in seq:
        gw = lg.gate(it.gate).width
        if cur and w + gw > cap(len(rows)):
            rows.append(cur)
            cur, w = [], 0.0
        cur.append(it)
        w += gw
    if cur:
        rows.append(cur)
    return [r if k % 2 == 0 else r[::-1] for k, r in enumerate(rows)]


def decoder_params(p: CtrlParams):
    return row_decoder.params(2 ** p.bits)


@lru_cache(maxsize=1)
def _boost():
    """boost_timing (helper write's cell) as drawn: its shapes (pins and texts dropped), size and pin places."""
    import klayout.db as kdb
    from .. import layout_util as lu
    from . import boost_timing
    ly, top = boost_timing.layout(boost_timing.default_params())
    sh = lu.Shapes()
    pins = {}
    for name, (l, d) in lu.LAYERS.items():
        li = ly.find_layer(l, d)
        if li is None:
            continue
        if name.endswith(".text"):
            for x in top.shapes(li).each():
                if x.is_text():
                    pins[x.text.string] = (name.split(".")[0], x.text.x * lu.DBU_UM, x.text.y * lu.DBU_UM)
        elif not name.endswith(".pin"):
            reg = kdb.Region(top.begin_shapes_rec(li))
            if not reg.is_empty():
                sh.add(name, reg)
    w, h = lu.pitch_um(top, ly)
    return sh, w, h, pins, boost_timing


@lru_cache(maxsize=8)
def build(p: CtrlParams) -> lb.Built:
    return lb.cached("ctrl", p, lambda: _build(p))


def _build(p: CtrlParams) -> lb.Built:
    """The routed control, as wide as the row decoder above it; AQ<i> and WLEN leave at the top edge exactly under
    the decoder's A<i> and WLEN pins; inputs at the bottom edge, the row-bar outputs and SE on the right edge.
    write's boost_timing sits in the bottom-right corner (its WE on WEN, NBLEN and BOOST its own pins)."""
    dec = row_decoder.build(decoder_params(p))
    width = dec.width
    bsh, bw, bh, bpins, _ = _boost()
    bx = round(width - bw, 4)
    if bh > MACRO_ROWS * lg.H + lb.YM - 0.4:
        raise IpmargError(f"ctrl: boost_timing ({bh:g} um) taller than {MACRO_ROWS} logic rows")
    x_l1 = round(math.floor((bx - 0.30) / lg.PITCH) * lg.PITCH, 4)       # lane: the WE stub's column
    x_l2 = round(x_l1 - lg.PITCH, 4)                                     # lane: the VDD link's column
    x_cut = round(x_l2 - lg.PITCH, 4)                                    # the short rows end here
    y_we = bpins["WE"][2]
    last = None
    for fill, layers in ((0.99, 2), (0.95, 2), (0.91, 2), (FILL, 2), (0.78, 2), (FILL, 3), (0.75, 3)):
        rows = _rows(p, [x_cut] * MACRO_ROWS + [width], fill)
        h = 2 * lb.YM + len(rows) * lg.H
        top = [lb.Port(f"AQ{i}", "t", dec.port_xy[f"A{i}"][1], exact=True) for i in range(p.bits)]
        top.append(lb.Port("WLEN", "t", dec.port_xy["WLEN"][1], exact=True))
        n_in = len(INPUTS) + p.bits
        bottom = [lb.Port(n, "b", 2.5 + k * (x_cut - 4.0) / n_in)
                  for k, n in enumerate(list(INPUTS) + [f"A{i}" for i in range(p.bits)])]
        right = [lb.Port(n, "r", h * (k + 2) / 11) for k, n in
                 enumerate(("SE", "RWLB", "PCB", "WEN", "LT", "LE", "DROOP", "DROOPB"))]
        ports = bottom + [right[0]] + top + right[1:]
        # the lane beside boost_timing: WEN reaches its WE pin on Metal2; VDD joins its VDD rail to the rows' VDD rail
        y_lvl = lambda y: min(_levels(len(rows)), key=lambda v: abs(v - y))
        y_vdd_b = y_lvl(bpins["VDD"][2])
        extra = [lb.ExtraPin("WEN", x_l1, y_lvl(y_we), via1=False),
                 lb.ExtraPin("VDD", x_l2, round(lb.YM + lg.H, 4)), lb.ExtraPin("VDD", x_l2, y_vdd_b)]
        stub_we = (x_l1, min(y_lvl(y_we), y_we) - 0.10, bx + bpins["WE"][1], max(y_lvl(y_we), y_we) + 0.10)
        boost_m3 = (min(bx + bpins["BOOST"][1] - 0.145, width - 0.70), bpins["BOOST"][2] - 0.11, width,
                    bpins["BOOST"][2] + 0.11)          # >= 0.70 um long: Mn.d
        obstacles = [(0, stub_we, "WEN"), (0, (bx, 0.0, width, bh)), (1, boost_m3)]
        spec = lb.BlockSpec(p.name, rows, ports, width=width, n_layers=layers, top_channel=True, tap_every=TAP_EVERY,
                            row_limits={k: x_cut for k in range(MACRO_ROWS)}, extra_pins=extra, obstacles=obstacles)
        try:
            b = lb.build(spec)
        except IpmargError as exc:
            last = exc
            continue
        _draw_boost(b, bsh, bx, bw, bh, bpins, x_l1, x_l2, x_cut, stub_we, y_vdd_b, boost_m3, width)
        order = [x.net for x in bottom[:len(INPUTS)]] + ["NBLEN"] + [x.net for x in bottom[len(INPUTS):]]
        order += ["SE"] + [x.net for x in top] + ["RWLB", "PCB", "WEN", "BOOST", "LT", "LE", "DROOP", "DROOPB"]
        b.ports = order + ["VDD", "VSS"]
        if b.ports != globals()["ports"](p):
            raise IpmargError(f"ctrl: port order {b.ports} differs from ports()")
        b.devices = list(b.devices) + _boost_devices()
        b.route_layers = layers
        return b
    raise last


def _levels(n_rows: int) -> list:
    """The grid levels of n_rows logic rows (block frame)."""
    out = set()
    for r in range(n_rows):
        base = lb.YM + r * lg.H
        for v in (0.0, lg.Y_N, lg.Y_LO, lg.Y_HI, lg.Y_P, lg.H):
            out.add(round(base + (lg.H - v if r % 2 else v), 4))
    return sorted(out)


def _draw_boost(b, bsh, bx, bw, bh, bpins, x_l1, x_l2, x_cut, stub_we, y_vdd_b, boost_m3, width) -> None:
    import klayout.db as kdb
    from .. import layout_util as lu
    s = lu.Shapes()
    s.merge(bsh.transformed(kdb.Trans(lu._dbu(bx), 0)))
    # WE <- WEN: a Metal2 stub from the lane's access point to the pin
    s.rect("Metal2", *stub_we)
    # NBLEN: the pin's own Metal2 down to the bottom edge (a block input)
    xn, yn = bx + bpins["NBLEN"][1], bpins["NBLEN"][2]
    s.rect("Metal2", xn - 0.10, 0.0, xn + 0.10, yn + 0.10)
    lu.pin(s, "Metal2", "NBLEN", xn - 0.10, 0.0, xn + 0.10, 0.30, draw_metal=False)
    # BOOST: Via2 on its Metal2 pin, Metal3 to the right edge
    xb, yb = bx + bpins["BOOST"][1], bpins["BOOST"][2]
    s.add("Via2", lu.cbox(xb, yb, 0.19))
    s.rect("Metal3", *boost_m3)
    lu.pin(s, "Metal3", "BOOST", width - 0.29, yb - 0.11, width, yb + 0.11, draw_metal=False)
    # VSS: the bottom rail runs on into boost_timing's; VDD: rail stubs to the lane's two Via1
    y_vss, y_vdd = bpins["VSS"][2], bpins["VDD"][2]
    s.rect("Metal1", x_cut - 0.3, lb.YM - lg.RAIL_HALF, bx + 0.3, lb.YM + lg.RAIL_HALF)
    if abs(y_vss - lb.YM) > 0.02:
        raise IpmargError(f"ctrl: boost_timing's VSS rail at y = {y_vss:g}, the rows' at {lb.YM:g}")
    y_r1 = round(lb.YM + lg.H, 4)
    s.rect("Metal1", x_cut - 0.3, y_r1 - lg.RAIL_HALF, x_l2 + 0.15, y_r1 + lg.RAIL_HALF)
    s.add("Metal1", lu.cbox(x_l2, y_vdd_b, lg.LAND_W, 0.29))
    s.rect("Metal1", x_l2 - 0.105, min(y_vdd_b, y_vdd) - 0.08, x_l2 + 0.105, max(y_vdd_b, y_vdd) + 0.08)
    s.rect("Metal1", x_l2 - 0.105, y_vdd - 0.08, bx + 0.3, y_vdd + 0.08)
    s.insert(b.ly, b.top)
    b.port_xy["NBLEN"] = ("Metal2", round(xn, 4), 0.15)
    b.port_xy["BOOST"] = ("Metal3", width, round(yb, 4))


def _boost_devices() -> list:
    """boost_timing's devices as (name, d, g, s, b, model, w, l), its ports joined to ctrl's nets."""
    _, _, _, _, bt = _boost()
    text = bt.subckt(bt.default_params())
    ports = dict(WE="WEN", NBLEN="NBLEN", BOOST="BOOST", VDD="VDD", VSS="VSS")
    out = []
    for line in text.splitlines():
        f = line.split()
        if not f or not f[0].upper().startswith("X"):
            continue
        nets = [ports.get(n, f"bt_{n}") for n in f[1:5]]
        w = float(f[6].split("=")[1].rstrip("u"))
        l = float(f[7].split("=")[1].rstrip("u"))
        out.append((f"bt_{f[0][1:]}", *nets, f[5], w, l))
    return out


def layout(p: CtrlParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): the routed control (a fresh copy)."""
    p = p or default_params()
    return lb.copy_cell(build(p), name)
