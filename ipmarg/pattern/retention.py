"""The block's retention leakage (the spec row `retention_leakage`, figure `array_retention_leakage_ratio`).

What is measured: the current the block's periphery and supply feed into the array's **retention domain** -- VDDC,
each column's rail vddcol<c>, every bitline, and the storage nodes of every bitcell -- in the block's own DC
retention steady state (SLEEP = 1: header off, the clamp holding VDDC, the bitlines where the drawn bl_sleep
clamps, the precharge, the sense amplifiers and the write drivers put them) against the same in active idle
(SLEEP = 0, CS = 0, bitlines precharged), at 1.2 V. This is the array's leakage as built: the cells' own leakage
and every path the periphery opens into the array in either state (the header and clamp, the precharge devices,
the sense amplifiers' isolation devices, the write drivers' data devices, the replica column's devices on VDDC),
whatever sleep state the drawn circuits produce. A periphery circuit that feeds the clamped bitlines or VDDC in
sleep raises the figure. The block's whole VDD current (periphery included: it is not power-gated in sleep) is
written beside it as `block_retention_leakage_ratio` (information, README).

How: the block netlist (the netlister's schematic or Magic's flat extraction) is flattened to devices. The domain's
nets are found by name (VDDC, vddcol<c>, bl<c>, blb<c> and every piece of them in an R network: Magic names the
pieces <net>.t<k>, the netlister's ladders <net>_<r>), by the bitcells' pass gates (their storage nodes,
bench.storage_nodes) and by resistors (a wire's pieces belong to its net). A device with a source, drain or body
terminal on the domain and another on a net outside it is on the domain's boundary; unless every terminal outside
is ground (a device that can only sink), each of its terminals on the domain gets a 0 V source. In a DC operating
point (ngspice, the cells, sense amplifiers and output latches in their states, as the pattern bench sets them)
each boundary device's net current into the domain is read; the feed is the sum of the positive ones.
"""
from __future__ import annotations

import math
import re

import numpy as np
from dataclasses import dataclass, field

from .. import pdk, spice
from ..errors import IpmargError, SimulationError
from . import bench, wake
from .patfile import Pattern, Step

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
DOMAIN_NAME = re.compile(r"(vddc|vddcol\d+|bl\d+|blb\d+)(?:_\d+)?(?:\.\w+)?", re.I)
GROUND_NAME = re.compile(r"(vss|gnd|0|sub!|vsub|vsubs|substrate)(?:[._]\w+)?", re.I)


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:].strip()
        else:
            out.append(s.strip())
    return out


def _subckts(text: str) -> dict[str, tuple[list[str], list[str]]]:
    """name (lower) -> (ports, body lines) of every subcircuit in a netlist."""
    out, cur, ports, body = {}, None, [], []
    for ln in _logical_lines(text):
        low = ln.lower()
        if low.startswith(".subckt"):
            t = ln.split()
            cur, ports, body = t[1].lower(), [x for x in t[2:] if "=" not in x], []
        elif low.startswith(".ends"):
            if cur is not None:
                out[cur] = (ports, body)
            cur = None
        elif cur is not None:
            body.append(ln)
    return out


def flatten(view: bench.BlockView) -> list[str]:
    """The block's devices, resistors and capacitors with nets in the top subcircuit's name space: a net n inside
    instance X<a> of instance X<b> is `x<b>.x<a>.n`, as ngspice names it below XDUT (so the bench's .ic and probe
    names hold unchanged)."""
    subs = _subckts(view.text)
    top = view.name.lower()
    if top not in subs:
        raise IpmargError(f"retention: no .subckt {view.name} in the block netlist")
    out: list[str] = []

    def expand(name: str, mapping: dict, prefix: str, depth: int) -> None:
        if depth > 20:
            raise IpmargError(f"retention: subcircuit nesting too deep at {name}")
        ports, body = subs[name]

        def net(n: str) -> str:
            k = n.lower()
            if k in mapping:
                return mapping[k]
            return k if not prefix or k == "0" else prefix + k

        for ln in body:
            t = ln.split()
            kind = t[0][0].upper()
            if kind == "X":
                pos = [x for x in t[1:] if "=" not in x]
                params = [x for x in t[1:] if "=" in x]
                cell = pos[-1].lower()
                nets = pos[:-1]
                iname = t[0].lower()
                if cell in subs:
                    sp, _ = subs[cell]
                    if len(sp) != len(nets):
                        raise IpmargError(f"retention: {t[0]} has {len(nets)} nets, {cell} {len(sp)} ports")
                    expand(cell, {p.lower(): net(n) for p, n in zip(sp, nets)}, prefix + iname + ".", depth + 1)
                else:
                    out.append(" ".join([f"X{(prefix + iname).replace('.', '_')}"] + [net(n) for n in nets]
                                        + [pos[-1]] + params))
            elif kind in "RC":
                out.append(" ".join([f"{t[0][0]}{(prefix + t[0].lower()).replace('.', '_')}", net(t[1]), net(t[2])]
                                    + t[3:]))
            elif kind in "VIEGFHBDLKSWM":
                raise IpmargError(f"retention: element '{t[0]}' in the block ({name}): no ideal element belongs "
                                  f"in a signed-off block")
        return

    ports, _ = subs[top]
    expand(top, {p.lower(): p.lower() for p in ports}, "", 0)
    return out


@dataclass
class Instrumented:
    view: bench.BlockView            # flat block with the 0 V sources
    sources: dict = field(default_factory=dict)   # device index -> [source names]
    devices: dict = field(default_factory=dict)   # device index -> the device line (before instrumenting)
    domain: set = field(default_factory=set)


def _strip(node: str) -> str:
    return node[5:] if node.startswith("xdut.") else node


def instrument(view: bench.BlockView) -> Instrumented:
    """The flat block with a 0 V source on every boundary terminal of the retention domain (module docstring)."""
    lines = flatten(view)
    flat = bench.BlockView(view.name, view.rows, view.cols, "", view.view, view.tag)
    body = "\n".join(lines)
    flat.text = f".subckt {view.name} {' '.join(view.ports)}\n{body}\n.ends {view.name}\n"
    cells = bench.storage_nodes(flat)
    if len(cells) != view.rows * view.cols:
        raise IpmargError(f"retention: found the storage nodes of {len(cells)} of {view.rows * view.cols} bitcells")
    domain = {n.lower() for q in cells.values() for n in map(_strip, q)}
    mos, res = [], []
    for i, ln in enumerate(lines):
        t = ln.split()
        pos = [x for x in t if "=" not in x]
        if t[0][0].upper() == "X" and pos[-1].lower() in MOS_MODELS and len(pos) == 6:
            mos.append(i)
        elif t[0][0].upper() == "R":
            res.append((t[1].lower(), t[2].lower()))
    nets = set()
    for i in mos:
        nets.update(x.lower() for x in lines[i].split()[1:5])
    for a, b in res:
        nets.update((a, b))
    domain |= {n for n in nets if DOMAIN_NAME.fullmatch(n)}
    # a wire's pieces belong to its net
    grew = True
    while grew:
        grew = False
        for a, b in res:
            if (a in domain) != (b in domain):
                domain.update((a, b))
                grew = True
    new_lines = list(lines)
    extra: list[str] = []
    out = Instrumented(flat, domain=domain)
    for i in mos:
        t = lines[i].split()
        d, g, s, b = (x.lower() for x in t[1:5])
        terms = {1: d, 3: s, 4: b}
        inside = {k for k, n in terms.items() if n in domain}
        outside = [n for k, n in terms.items() if k not in inside]
        if not inside or not outside or all(GROUND_NAME.fullmatch(n) for n in outside):
            continue
        k = len(out.devices)
        out.devices[k] = lines[i]
        out.sources[k] = []
        for pos in sorted(inside):
            src = f"vrf{k}t{pos}"
            node = f"rf{k}t{pos}"
            extra.append(f"{src} {t[pos]} {node} 0")
            t[pos] = node
            out.sources[k].append(src)
        new_lines[i] = " ".join(t)
    if not out.devices:
        raise IpmargError("retention: no device feeds the retention domain (no header? nets not named?)")
    flat_body = "\n".join(new_lines + extra)
    out.view = bench.BlockView(view.name, view.rows, view.cols,
                               f".subckt {view.name} {' '.join(view.ports)}\n{flat_body}\n.ends {view.name}\n",
                               view.view, view.tag)
    out.plain = flat
    return out


@dataclass
class StateResult:
    asleep: bool
    feed_a: float            # current fed into the retention domain
    block_a: float           # the block's whole VDD current
    vddc_v: float
    levels: dict             # probes: bitline range, se, sei, rbl
    top: list                # (feed A, device line) of the largest feeders


@dataclass
class RetentionResult:
    cond: pdk.Condition
    view: str
    sleep: StateResult
    idle: StateResult

    @property
    def state_problems(self) -> list[str]:
        """What makes the sleep state measured not a retention state of this design (empty when it is one): the
        block must draw less from VDD asleep than in active idle, and its sleep state must be the drawn one -- SE
        and SEI high (the sense amplifiers latched, their isolation off), RBL at 0 (the replica cells on) and every
        bitline clamped to VDDC. Without this a broken sleep state that burns its current in the periphery (a
        floating replica bitline: the SE/SEI drivers in crossover, tens of uA) would pass on the array's figure."""
        s, vdd = self.sleep, self.cond.vdd_v
        out = []
        if not self.block_ratio < 1.0:
            out.append(f"the block draws {1e9 * s.block_a:.1f} nA asleep, {1e9 * self.idle.block_a:.1f} nA in active "
                       f"idle")
        for k in ("se", "sei"):
            if k in s.levels and not s.levels[k] >= 0.9 * vdd:
                out.append(f"{k.upper()} {s.levels[k]:.2f} V in sleep (not high)")
        if "rbl" in s.levels and not s.levels["rbl"] <= 0.1 * vdd:
            out.append(f"RBL {1e3 * s.levels['rbl']:.0f} mV in sleep (not at 0)")
        gap = max(abs(s.levels.get("bl_min", s.vddc_v) - s.vddc_v), abs(s.levels.get("bl_max", s.vddc_v) - s.vddc_v))
        if not gap <= 0.02:
            out.append(f"bitlines {1e3 * s.levels['bl_min']:.0f}..{1e3 * s.levels['bl_max']:.0f} mV, VDDC "
                       f"{1e3 * s.vddc_v:.0f} mV (not clamped)")
        return out

    @property
    def ratio(self) -> float:
        """The spec row's figure: the feed ratio, infinite when the sleep state is not a retention state."""
        if self.state_problems:
            return math.inf
        return self.feed_ratio

    @property
    def feed_ratio(self) -> float:
        return self.sleep.feed_a / self.idle.feed_a if self.idle.feed_a > 0 else math.inf

    @property
    def block_ratio(self) -> float:
        return self.sleep.block_a / self.idle.block_a if self.idle.block_a > 0 else math.inf


# Precision: the currents are nano-amperes (pico-amperes at ss/-40 C), so these runs use tight tolerances and no
# rshunt (1e12 ohm from every node to ground would carry ~1 pA a node: a few nA over the block). gmin 1e-14 S
# (~10 fA a junction at 1 V, tens of pA over the block); at 1e-15 S the operating point failed at ss/-40 C. Should
# a run still fail, the next set is tried (gmin 1e-13 S: ~0.3 nA over the block, still below 1 % of any feed but
# ss/-40 C's, which the row does not hold).
OPTIONS = ("method=gear maxord=2 reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-14 klu",
           "method=gear maxord=2 reltol=1e-4 abstol=1e-14 vntol=1e-6 gmin=1e-13 klu")
WAKE_AT_NS = 1.0        # SLEEP falls this long after the lead-in
IDLE_UNTIL_NS = 1e6     # the idle state is read at the end: every node settled (leakage-charged stack nodes
                          # settle in at most a few us at ss/-40 C); checked against the value at half the time
SETTLE_TOL = 0.02


def _run(ins: Instrumented, cond: pdk.Condition, keep_dir=None) -> tuple[StateResult, StateResult]:
    """One ngspice run: the operating point at t = 0 in sleep (SLEEP = 1 from t = 0; the cells, sense amplifiers
    and output latches in their states by .ic, as the wake bench starts), then SLEEP falls and the block idles
    (CS = 0, CLK = 0) until IDLE_UNTIL_NS: the active-idle state is the end of that transient. Why not a second
    operating point with SLEEP = 0: the cycle flop in the control is bistable at CLK = 0 and an operating point
    can land on its other, half-set solution (seen at ff/-40 C: a word line half on, 0.6 mA); from sleep, whose
    clear sets it, the transient carries the state the block really has."""
    rows, cols = ins.view.rows, ins.view.cols
    w0, _ = wake.words(cols)
    q0 = "".join("1" if b == "0" else "0" for b in w0)
    st = wake.retention_state(rows, cols)
    p = Pattern(rows, cols, 10.0, 2.5, 0.1, [Step("sleep", ns=WAKE_AT_NS), Step("wake", ns=20.0)],
                comment="retention leakage: sleep (DC operating point), then active idle").check()
    ics = bench.ic_lines(ins.plain, p, st, q0, cond.vdd_v, asleep=True)
    saves = [f"i(v.xdut.{s})" for srcs in ins.sources.values() for s in srcs]
    pr = bench.probes(ins.plain)
    level_saves = [pr[k] for k in ("se", "rbl") if k in pr] + ["xdut.sei"] * ins.plain.has_node("sei")
    for k, opts in enumerate(OPTIONS):
        j = bench.job(ins.view, p, cond, label=f"retention_{ins.view.name}{'_post' if ins.view.view == 'post' else ''}"
                      f"_{cond.tag}", extra_saves=tuple(saves + level_saves), options=opts, tstep_ns=0.01,
                      tstop_ns=IDLE_UNTIL_NS, tmax_ns=IDLE_UNTIL_NS / 20, start_asleep=True, state=st, q_start=q0,
                      ics=ics)
        try:
            data = spice.run_job(j, keep_dir=keep_dir)["pattern.dat"]
            break
        except SimulationError as exc:
            if k == len(OPTIONS) - 1:
                raise
            spice.progress(f"  retention {cond.tag}: {str(exc)[:120]}; again with {OPTIONS[k + 1]}")
    return read_states(ins, data, cond.tag)


def read_states(ins: Instrumented, data: dict, tag: str = "") -> tuple[StateResult, StateResult]:
    """The two states from one retention run's vectors (pure: no ngspice; tests/test_07_pattern_readers.py plays
    currents with known values through it). `data`: name -> array as the run writes them (time in s, the boundary
    sources' currents i(v.xdut.vrf<k>t<pos>), i(vvdd), VDDC and the level probes). The sleep state is the first
    point (the operating point at t = 0), active idle the last; each boundary device feeds the domain minus the
    sum of its sources' currents (a source runs from the domain net, its + node, to the device), the feed is the sum
    of the positive ones; the block's current is -i(vvdd). Raises SimulationError when the run stopped short or the
    idle currents had not settled (the value at half the run against the end, SETTLE_TOL)."""
    cols = ins.view.cols
    pr = bench.probes(ins.plain)
    t = data["time"]
    if t[-1] < 0.999 * IDLE_UNTIL_NS * 1e-9:
        raise SimulationError(f"retention {tag}: ngspice stopped at {t[-1] * 1e9:.1f} ns")

    def col(name):
        for k in (name, name.lower()):
            if k in data:
                return data[k]
        raise IpmargError(f"retention: {name} missing from the run")

    def state(idx: int, asleep: bool) -> StateResult:
        feeds = [(-sum(float(col(f"i(v.xdut.{s})")[idx]) for s in srcs), ins.devices[k])
                 for k, srcs in ins.sources.items()]
        bl = [float(col(pr[f"{s}{c}"])[idx]) for s in ("bl", "blb") for c in range(cols) if f"{s}{c}" in pr]
        levels = {"bl_min": min(bl) if bl else math.nan, "bl_max": max(bl) if bl else math.nan}
        for k in ("se", "rbl"):
            if k in pr:
                levels[k] = float(col(pr[k])[idx])
        if ins.plain.has_node("sei"):
            levels["sei"] = float(col("xdut.sei")[idx])
        top = sorted(((x, d) for x, d in feeds if x > 0), reverse=True)[:5]
        return StateResult(asleep, sum(x for x, _ in feeds if x > 0), -float(col("i(vvdd)")[idx]),
                           float(col(pr.get("vddc", "vddc"))[idx]), levels, top)

    sleep, idle = state(0, True), state(len(t) - 1, False)
    half = int(np.searchsorted(t, t[-1] / 2))
    mid = state(half, False)
    for what, a, b in (("fed into the array", idle.feed_a, mid.feed_a), ("of the block", idle.block_a, mid.block_a)):
        if not math.isclose(a, b, rel_tol=SETTLE_TOL, abs_tol=1e-13):
            raise SimulationError(f"retention {tag}: the active-idle current {what} has not settled "
                                  f"({1e9 * b:.3f} nA at {t[half] * 1e9:.0f} ns, {1e9 * a:.3f} nA at the end)")
    return sleep, idle


def measure(view: bench.BlockView, cond: pdk.Condition, keep_dir=None) -> RetentionResult:
    """Both states of one condition (one ngspice process, _run)."""
    ins = instrument(view)
    sl, idle = _run(ins, cond, keep_dir)
    return RetentionResult(cond, view.view, sl, idle)


def describe(r: RetentionResult) -> str:
    s, a = r.sleep, r.idle
    lv = s.levels
    bad = r.state_problems
    return (f"array feed sleep {1e9 * s.feed_a:.2f} nA (VDDC {1e3 * s.vddc_v:.0f} mV, bitlines "
            f"{1e3 * lv['bl_min']:.0f}..{1e3 * lv['bl_max']:.0f} mV, SE {lv.get('se', math.nan):.2f} V, "
            f"SEI {lv.get('sei', math.nan):.2f} V, RBL {1e3 * lv.get('rbl', math.nan):.0f} mV) / active idle "
            f"{1e9 * a.feed_a:.2f} nA = {r.feed_ratio:.3f}; whole block {1e9 * s.block_a:.1f} / {1e9 * a.block_a:.1f} nA "
            f"= {r.block_ratio:.3f}" + (f"; NOT A RETENTION STATE: {'; '.join(bad)}" if bad else ""))
