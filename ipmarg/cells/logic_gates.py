"""The logic gate template of the decoder, register and control cells: one row height, one slot pitch, gates
described as slot lists, drawn with klayout.db through ipmarg.layout_util and written as kit-device X-cards.

A row (height H, VSS rail on Metal1 along y = 0, VDD rail along y = H; rows are tiled mirrored in y so neighbours
share a rail) holds an N band (NMOS, W along y) and a P band (PMOS in the NWell). Along x, slots sit on a 0.38 um
pitch, alternating diffusion slots (a contact column: N net, P net) and gate slots (a vertical poly line: N gate
net, P gate net). A gate slot with one net on both bands is one poly line; with two nets it is split in the gap
(clocked inverters: N gate EN, P gate ENB). The gate pads (poly contact + Metal1) sit in the gap between the bands on
two levels (y_lo, y_hi); a net on both bands of one diffusion slot is joined by a Metal1 strap across the gap; VSS
and VDD contacts are strapped to their rail. Every other connection (a net at two diffusion slots, gate inputs,
outputs) is made above Metal1 by the router (logic_route.py), at the access points the template provides:
(x_c, Y_N) / (x_c, Y_P) on a contact column, (x_g, Y_LO) / (x_g, Y_HI) on a pad. The slot pitch is the Metal2
pitch, so a Metal2 wire may run over every slot at once; the access levels keep a Metal2 landing's spacing to the
next level on the same slot. The numbers come from the kit's rules (names in comments); docs/logic_cells.md.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .. import layout_util as lu
from ..layout_util import R

# ---- row cross-section (um, local y from the VSS rail centre)
H = 2.82                  # row height
PITCH = 0.41              # slot pitch = Metal2 pitch (Mn.a + Mn.b); a cell of n slots is (n + 1) x PITCH wide
N_BAND = (0.31, 0.75)     # NMOS Activ (W = 0.44): poly end cap (Gat.c 0.18) + half Gat.b to the mirrored row
P_BAND = (1.80, 2.50)     # PMOS Activ (W = 0.70)
RAIL_HALF = 0.14          # rails 0.28 wide (below the 0.30 of M1.e's wide-line rule)
NWELL_Y0 = N_BAND[1] + R.nw_s_nact          # NW.d
PSD_Y0 = P_BAND[0] - R.psd_enc_pgate        # pSD.i below the PFET gates
Y_N, Y_LO, Y_HI, Y_P = 0.47, 0.97, 1.58, 2.12   # access levels: N contact, low pad, high pad, P contact
JOG_Y = (0.93, 1.09)      # an in-cell Metal1 jog across the gap (the gates it passes have their pads high)
JOG_HI_Y = (1.45, 1.61)   # a second link track, inside the high pads' Metal1 (the gates it passes: pads low)
N_CONT_Y = (0.53,)
P_CONT_Y = (1.95, 2.29)
N_STRAP = (0.32, 0.75)    # Metal1 over an N contact column that is a routed net (area M1.d)
P_STRAP = (1.82, 2.42)
PAD_M1 = (0.21, 0.43)     # Metal1 over a gate pad (Via1 enclosure V1.c across, area M1.d along y)
LAND_W = 0.21             # Metal1 under a Via1 (0.19 + 2 x V1.c)
WN, WP = N_BAND[1] - N_BAND[0], P_BAND[1] - P_BAND[0]
ABSENT = "-"              # a diffusion slot with no Activ in that band
RAILS = ("VSS", "VDD")


@dataclass(frozen=True)
class Diff:
    """Diffusion slot: net on the N band and on the P band (None = Activ without contact, ABSENT = no Activ)."""
    n: object
    p: object


@dataclass(frozen=True)
class Poly:
    """Gate slot: gate net on the N band and on the P band (None = no device there); pad level of a shared gate."""
    n: object
    p: object
    l: float = 0.13
    pad: str = "lo"


@dataclass(frozen=True)
class GateDef:
    name: str
    slots: tuple
    ports: tuple          # external nets, in subckt order (VDD/VSS implied)
    doc: str = ""
    jog: tuple = ()       # (slot i, slot j): Metal1 at JOG_Y joins net pieces at diffusion slots i and j in the cell
    links: tuple = ()     # (slot i, slot j, "lo"|"hi"): Metal1 joining a diffusion slot and a gate pad (or two)

    def reversed(self) -> "GateDef":
        n = len(self.slots) - 1
        return GateDef(self.name, self.slots[::-1], self.ports, self.doc, tuple(n - k for k in self.jog),
                       tuple((n - a, n - b, lv) for a, b, lv in self.links))

    @property
    def width(self) -> float:
        return round(PITCH * (len(self.slots) + 1), 4)

    def nets(self) -> set:
        out = set()
        for s in self.slots:
            for v in (s.n, s.p):
                if v not in (None, ABSENT):
                    out.add(v)
        return out


def _chk(g: GateDef) -> GateDef:
    s = g.slots
    if len(s) % 2 == 0 or not isinstance(s[0], Diff) or not isinstance(s[-1], Diff):
        raise ValueError(f"{g.name}: slots must be Diff, Poly, Diff, ..., Diff")
    for i, x in enumerate(s):
        if isinstance(x, Diff) != (i % 2 == 0):
            raise ValueError(f"{g.name}: slot {i} out of order")
        if isinstance(x, Poly):
            for band in ("n", "p"):
                if getattr(x, band) is not None and ABSENT in (getattr(s[i - 1], band), getattr(s[i + 1], band)):
                    raise ValueError(f"{g.name}: gate slot {i} has no diffusion beside it on band {band}")
            if not 0.13 - 1e-9 <= x.l <= 0.44 + 1e-9:
                raise ValueError(f"{g.name}: gate L {x.l} outside 0.13..0.44 um (slot pitch: Cnt.f 0.11)")
    return g


D, P_ = Diff, Poly


def inv(fingers: int = 1, l: float = 0.13) -> GateDef:
    """Y = NOT A; `fingers` devices in parallel on each band (rail, A, Y, A, rail, ...)."""
    slots = [D("VSS", "VDD")]
    for k in range(fingers):
        slots += [P_("A", "A", l), D("Y", "Y") if k % 2 == 0 else D("VSS", "VDD")]
    return _chk(GateDef(f"inv{fingers}" + ("" if l == 0.13 else f"_l{int(round(l * 100))}"), tuple(slots),
                        ("A", "Y")))


INV = inv(1)
# NAND/NOR: the output's second diffusion piece is joined to the first by a Metal1 jog under the (high) pads
NAND2 = _chk(GateDef("nand2", (D("Y", "Y"), P_("A", "A", pad="hi"), D(None, "VDD"), P_("B", "B", pad="hi"),
                               D("VSS", "Y")), ("A", "B", "Y"), jog=(0, 4)))
NAND3 = _chk(GateDef("nand3", (D("Y", "Y"), P_("A", "A", pad="hi"), D(None, "VDD"), P_("B", "B", pad="hi"),
                               D(None, "Y"), P_("C", "C"), D("VSS", "VDD")), ("A", "B", "C", "Y"), jog=(0, 4)))
NOR2 = _chk(GateDef("nor2", (D("Y", "Y"), P_("A", "A", pad="hi"), D("VSS", None), P_("B", "B", pad="hi"),
                             D("Y", "VDD")), ("A", "B", "Y"), jog=(0, 4)))
# clocked inverter: Y = NOT A while EN = 1 (ENB = 0), floating otherwise
CINV = _chk(GateDef("cinv", (D("Y", "Y"), P_("EN", "ENB", pad="lo"), D(None, None), P_("A", "A", pad="hi"),
                             D("VSS", "VDD")), ("A", "EN", "ENB", "Y")))
# "Jam" latch in one row of nine slots: a cross-coupled pair of weak (L = 0.30 um) inverters X <-> XB, written
# through two NMOS pass gates (gate G) from D and DB (DB = NOT D, from outside): X = D while G = 1, held while G = 0.
# One enable net, no complement. The pair's cross wiring is Metal1 inside the cell (links).
JLATCH = _chk(GateDef("jlatch", (D("D", ABSENT), P_("G", None), D("X", "X"), P_("XB", "XB", 0.30, pad="hi"),
                                 D("VSS", "VDD"), P_("X", "X", 0.30, pad="lo"), D("XB", "XB"), P_("G", None),
                                 D("DB", ABSENT)), ("D", "DB", "G", "X", "XB"),
                      links=((2, 5, "lo"), (6, 3, "hi"))))
# delay stages: two or three series devices of L = 0.30 (0.44) um on each band (docs/logic_cells.md: delay a stage)
STK2 = _chk(GateDef("stk2", (D("Y", "Y"), P_("A", "A", 0.30), D(None, None), P_("A", "A", 0.30), D("VSS", "VDD")),
                    ("A", "Y")))
STK3 = _chk(GateDef("stk3", (D("Y", "Y"), P_("A", "A", 0.30), D(None, None), P_("A", "A", 0.30), D(None, None),
                             P_("A", "A", 0.30), D("VSS", "VDD")), ("A", "Y")))
STK3L = _chk(GateDef("stk3l", (D("Y", "Y"), P_("A", "A", 0.44), D(None, None), P_("A", "A", 0.44), D(None, None),
                               P_("A", "A", 0.44), D("VSS", "VDD")), ("A", "Y")))

LIBRARY = {g.name: g for g in (INV, inv(2), inv(3), inv(4), NAND2, NAND3, NOR2, CINV, JLATCH, STK2, STK3, STK3L)}


def gate(name: str) -> GateDef:
    if name in LIBRARY:
        return LIBRARY[name]
    if name.startswith("inv"):
        head, _, l = name[3:].partition("_l")
        g = inv(int(head), int(l) / 100 if l else 0.13)
        LIBRARY[name] = g
        return g
    raise KeyError(f"no logic gate '{name}'")


# ---------------------------------------------------------------- netlist
def devices(g: GateDef, inst: str, conn: dict) -> list:
    """Kit-device lines of one placed gate: (name, d, gate, s, bulk, model, w, l). Nets not in conn (internal
    series nodes, internal nets) get the instance prefix."""
    def net(v, where):
        if v is None:
            return f"{inst}_n{where}"
        return conn.get(v, v if v in RAILS else f"{inst}_{v}")

    out = []
    for i in range(1, len(g.slots), 2):
        p = g.slots[i]
        a, b = g.slots[i - 1], g.slots[i + 1]
        if p.n is not None:
            out.append((f"{inst}_mn{i}", net(a.n, f"{i - 1}n"), net(p.n, ""), net(b.n, f"{i + 1}n"), "VSS",
                        "sg13_lv_nmos", WN, p.l))
        if p.p is not None:
            out.append((f"{inst}_mp{i}", net(a.p, f"{i - 1}p"), net(p.p, ""), net(b.p, f"{i + 1}p"), "VDD",
                        "sg13_lv_pmos", WP, p.l))
    return out


def device_line(d) -> str:
    name, dr, g, s, b, model, w, l = d
    return f"X{name} {dr} {g} {s} {b} {model} w={w:.4g}u l={l:.4g}u"


# ---------------------------------------------------------------- layout
@dataclass
class Access:
    net: str          # gate-local net
    x: float
    y: float
    group: int        # access points of one group are joined inside the cell (a crossing strap)


@dataclass
class Drawn:
    access: list = field(default_factory=list)


def _slot_x(i: int) -> float:
    return round(PITCH * (i + 1), 4)


def draw(g: GateDef, s: lu.Shapes, x0: float = 0.0) -> Drawn:
    """Draw gate g with its left edge at x0 in the row frame (unmirrored: VSS rail at y = 0). Rails, NWell and the
    P-band pSD are drawn by the row (logic_block.py), not here. Returns the access points (row frame)."""
    out = Drawn()
    grp = 0
    sl = g.slots
    # Activ runs per band
    for band, (y0, y1) in (("n", N_BAND), ("p", P_BAND)):
        run = None
        for i, x in enumerate(sl):
            present = (getattr(x, band) != ABSENT) if isinstance(x, Diff) else getattr(x, band) is not None
            xc = x0 + _slot_x(i)
            if present:
                run = (run[0] if run else xc, xc)
            if (not present or i == len(sl) - 1) and run:
                s.rect("Activ", run[0] - 0.15, y0, run[1] + 0.15, y1)
                run = None
    for i, x in enumerate(sl):
        xc = x0 + _slot_x(i)
        if isinstance(x, Poly):
            _draw_poly(s, x, xc, out)
            continue
        nn, pn = x.n, x.p
        cross = nn not in (None, ABSENT) and nn == pn and nn not in RAILS
        for band, net, conts, strap, yacc in (("n", nn, N_CONT_Y, N_STRAP, Y_N), ("p", pn, P_CONT_Y, P_STRAP, Y_P)):
            if net in (None, ABSENT):
                continue
            for yc in conts:
                s.add("Cont", lu.cbox(xc, yc, R.cnt))
            ylo, yhi = conts[0] - R.cnt / 2 - R.m1_endcap, conts[-1] + R.cnt / 2 + R.m1_endcap
            if net in RAILS:
                if net == "VSS":
                    s.rect("Metal1", xc - 0.08, -RAIL_HALF, xc + 0.08, yhi)
                else:
                    s.rect("Metal1", xc - 0.08, ylo, xc + 0.08, H + RAIL_HALF)
                continue
            s.rect("Metal1", xc - LAND_W / 2, strap[0], xc + LAND_W / 2, strap[1])
            out.access.append(Access(net, xc, yacc, grp if cross else grp + (1 if band == "p" else 0)))
        if cross:
            s.rect("Metal1", xc - 0.08, N_STRAP[0], xc + 0.08, P_STRAP[1])
        grp += 2
    for a, b, level in g.links:
        _link(s, g, out, x0, a, b, level)
    if g.jog:
        i, j = g.jog
        xi, xj = x0 + _slot_x(i), x0 + _slot_x(j)
        s.rect("Metal1", min(xi, xj) - 0.08, JOG_Y[0], max(xi, xj) + 0.08, JOG_Y[1])
        for k in (i, j):
            xk = x0 + _slot_x(k)
            ends = [N_STRAP[0]] if sl[k].n not in (None, ABSENT) and sl[k].n not in RAILS else []
            ends += [P_STRAP[1]] if sl[k].p not in (None, ABSENT) and sl[k].p not in RAILS else []
            s.rect("Metal1", xk - 0.08, min(ends + [JOG_Y[0]]), xk + 0.08, max(ends + [JOG_Y[1]]))
        # every access point of the jogged net is one piece
        net = sl[i].n if sl[i].n not in (None, ABSENT) else sl[i].p
        for a in out.access:
            if a.net == net and a.group >= 0:
                a.group = 10_000
    return out


def _link(s: lu.Shapes, g: GateDef, out: Drawn, x0: float, a: int, b: int, level: str) -> None:
    """Metal1 joining slots a and b of one net along a gap track (lo: JOG_Y, hi: JOG_HI_Y). A diffusion end gets a
    vertical piece from its strap; a gate end must have its pad on that level (the pad's Metal1 covers the track)."""
    sl = g.slots
    yr = JOG_Y if level == "lo" else JOG_HI_Y
    xa, xb = x0 + _slot_x(a), x0 + _slot_x(b)
    s.rect("Metal1", min(xa, xb) - 0.08, yr[0], max(xa, xb) + 0.08, yr[1])
    net = None
    for k in (a, b):
        xk = x0 + _slot_x(k)
        x = sl[k]
        if isinstance(x, Poly):
            pad = x.pad if x.n == x.p else ("lo" if x.n is not None else "hi")
            if pad != level:
                raise ValueError(f"{g.name}: link {a}-{b} meets the pad of slot {k} on the other level")
            net = net or (x.n if x.n is not None else x.p)
            continue
        ends = [N_STRAP[0]] if x.n not in (None, ABSENT) and x.n not in RAILS else []
        ends += [P_STRAP[1]] if x.p not in (None, ABSENT) and x.p not in RAILS else []
        s.rect("Metal1", xk - 0.08, min(ends + [yr[0]]), xk + 0.08, max(ends + [yr[1]]))
        net = net or (x.n if x.n not in (None, ABSENT) else x.p)
    for acc in out.access:
        if acc.net == net:
            acc.group = 20_000 + a


def _pad(s: lu.Shapes, xc: float, y: float) -> None:
    s.add("GatPoly", lu.cbox(xc, y, R.cnt_land))
    s.add("Cont", lu.cbox(xc, y, R.cnt))
    s.add("Metal1", lu.cbox(xc, y, PAD_M1[0], PAD_M1[1]))


def _draw_poly(s: lu.Shapes, p: Poly, xc: float, out: Drawn) -> None:
    hl = p.l / 2
    bot, top = N_BAND[0] - R.gat_endcap, P_BAND[1] + R.gat_endcap
    if p.n is not None and p.n == p.p:
        s.rect("GatPoly", xc - hl, bot, xc + hl, top)
        y = Y_LO if p.pad == "lo" else Y_HI
        _pad(s, xc, y)
        out.access.append(Access(p.n, xc, y, -1))
        return
    if p.n is not None:
        s.rect("GatPoly", xc - hl, bot, xc + hl, Y_LO)
        _pad(s, xc, Y_LO)
        out.access.append(Access(p.n, xc, Y_LO, -1))
    if p.p is not None:
        s.rect("GatPoly", xc - hl, Y_HI, xc + hl, top)
        _pad(s, xc, Y_HI)
        out.access.append(Access(p.p, xc, Y_HI, -1))


def draw_tap(s: lu.Shapes, x0: float) -> float:
    """A tap (P+ substrate tie in the N band, N+ NWell tie in the P band) 4 pitches wide; returns its width. The row
    leaves the P-band pSD out of the tap's width (pSD.d1 to the N+ tie)."""
    w = 4 * PITCH
    xc = x0 + w / 2
    s.rect("Activ", xc - 0.15, N_BAND[0], xc + 0.15, N_BAND[1])
    s.rect("pSD", xc - 0.30, N_BAND[0] - 0.07, xc + 0.30, N_BAND[1] + 0.07)
    s.add("Cont", lu.cbox(xc, N_CONT_Y[0], R.cnt))
    s.rect("Metal1", xc - 0.08, -RAIL_HALF, xc + 0.08, N_CONT_Y[0] + 0.13)
    s.rect("Activ", xc - 0.15, P_BAND[0], xc + 0.15, P_BAND[1])
    for yc in P_CONT_Y:
        s.add("Cont", lu.cbox(xc, yc, R.cnt))
    s.rect("Metal1", xc - 0.08, P_CONT_Y[0] - 0.13, xc + 0.08, H + RAIL_HALF)
    return w
