"""The transistor-level pattern bench: one ngspice transient of a whole block (its `sram<R>x<C>` subcircuit, schematic
or extracted) driven by the stimulus of a pattern file, and the reader that turns its waveforms into one row a step.

Per access step the reader gives: the row whose word line rose (wl<r>), the read data at the step's end (Q against
VDD/2; X between 25 % and 75 % of VDD), pass/fail, the BL swing at SE (min over columns of |bl<c> - blb<c>| when se
crosses VDD/2), the negative-BL level of a write (min of bl/blb over the write), the lowest VDDC during the step, and
the access time (CLK 50 % to the last Q bit's 50 %) where Q changed.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field

import numpy as np

from .. import pdk, spice
from ..errors import IpmargError, SimulationError
from . import stimulus
from .patfile import Pattern

CAP_CORNER = {"tt": "typ", "sf": "typ", "fs": "typ", "ss": "wcs", "ff": "bcs"}
# KLU: the block's matrix (16x16: ~1900 devices) factors several times faster than with Sparse 1.3, and the
# operating point converges by plain gmin stepping where Sparse fell back to source stepping (docs/pattern.md)
DEFAULT_OPTIONS = "method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-5 gmin=1e-12 rshunt=1e12 klu"
# the extracted block: ngspice's gmin stepping fails at its operating point (singular-matrix warnings at the PSP
# models' internal nodes and at R-network pieces) and spends ~3 minutes before source stepping finds the point in
# ~20 s; without gmin stepping the same point (VDDC and every probe equal to 6 digits, tt/27 C in sleep)
POST_OPTIONS_EXTRA = " gminsteps=0"
TMAX_NS = 5.0  # largest time step: quiet stretches (sleep, idle clock phases) go fast; edges set their own steps
CLOAD_F = 5e-15  # each Q drives 5 fF (a flop's D pin and some wire)
LOW_VDD_NBLEN = 1.0  # NBLEN = 1 at supplies below this (the 0.9 V mode, docs/block_interface.md)


@dataclass
class BlockView:
    """A block netlist: `text` holds the `.subckt <name> <ports>` and every subcircuit under it."""

    name: str
    rows: int
    cols: int
    text: str
    view: str = "pre"   # pre (schematic) | post (extracted)
    tag: str = ""       # a fault or variant name, for labels

    @property
    def ports(self) -> list[str]:
        a = self.rows.bit_length() - 1
        return (["CLK", "CS", "WE", "SLEEP", "NBLEN"] + [f"A{i}" for i in range(a)] + [f"D{i}" for i in range(self.cols)]
                + [f"Q{i}" for i in range(self.cols)] + ["VDD", "VSS", "VDDC"])

    def check_ports(self) -> None:
        """The top subcircuit's ports must be the interface's. An extracted netlist names the same ports in its
        own order (Magic's): the header is then rewritten in the interface's order -- ports bind by position in
        the bench's instance, and the names inside the subcircuit are unchanged. A missing or extra port is an
        error."""
        m = re.search(rf"^\s*\.subckt\s+{re.escape(self.name)}\s+(.*?)$", self.text, re.I | re.M)
        if not m:
            raise IpmargError(f"block netlist has no .subckt {self.name}")
        body = m.group(1)
        # continuation lines
        rest = self.text[m.end():].splitlines()
        end = m.end()
        for line in rest[1:]:
            if line.startswith("+"):
                body += " " + line[1:]
                end += 1 + len(line)
            else:
                break
        got = [t for t in body.split() if "=" not in t]
        params = [t for t in body.split() if "=" in t]
        if [g.upper() for g in got] == [p.upper() for p in self.ports]:
            return
        if len(got) == len(self.ports) and {g.upper() for g in got} == {p.upper() for p in self.ports}:
            by = {g.upper(): g for g in got}
            header = f".subckt {self.name} " + " ".join([by[p.upper()] for p in self.ports] + params)
            self.text = self.text[:m.start()] + header + self.text[end:]
            return
        raise IpmargError(f"{self.name}: ports {' '.join(got[:12])}... differ from the interface "
                              f"{' '.join(self.ports[:12])}... (docs/block_interface.md)")

    def has_node(self, node: str) -> bool:
        return re.search(rf"(?<![\w.$/]){re.escape(node)}(?![\w\[/])", self.top_body(), re.I) is not None

    def top_body(self) -> str:
        m = re.search(rf"^\s*\.subckt\s+{re.escape(self.name)}\b.*?^\s*\.ends", self.text, re.I | re.M | re.S)
        return m.group(0) if m else ""


def probes(view: BlockView) -> dict[str, str]:
    """Internal nets present in the block: short name -> ngspice vector (xdut.<net>)."""
    want = ["vddc", "se", "pcb", "nbl", "boost", "rbl"]
    want += [f"wl{r}" for r in range(view.rows)]
    want += [f"bl{c}" for c in range(view.cols)] + [f"blb{c}" for c in range(view.cols)]
    ports = {x.lower() for x in view.ports}
    # a probe that is also a port (vddc = VDDC) is the bench's own node; the others live inside XDUT
    return {n: (n if n in ports else f"xdut.{n}") for n in want if n in ports or view.has_node(n)}


def _subckt_bodies(view: BlockView) -> dict[str, str]:
    return {m.group(1).lower(): m.group(2) for m in re.finditer(
        r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", view.text, re.I | re.M | re.S)}


def storage_nodes(view: BlockView) -> dict[tuple[int, int], tuple[str, str]]:
    """(row, col) -> (Q, QB) ngspice node names of every bitcell of the block.

    Schematic (the netlister's, or any netlist whose top instances are named r<row>c<col>): the bitcell
    instance's own Q and QB. Extracted (flat) netlists: found from the devices themselves -- the NMOS whose gate
    is wl<r> and whose one side is bl<c> (blb<c>) is that cell's left (right) pass gate; its other side is Q (QB).
    Magic's R extraction names the pieces of a net <net>.t<k>: any piece counts.
    """
    top = view.top_body()
    out: dict[tuple[int, int], tuple[str, str]] = {}
    subckts = _subckt_bodies(view)
    for m in re.finditer(r"^\s*X(r(\d+)c(\d+))\s+([^\n]*)$", top, re.I | re.M):
        cell = m.group(4).split()[-1].lower()
        body = subckts.get(cell, "")
        if re.search(r"(?<![\w.])Q(?![\w.])", body) and re.search(r"(?<![\w.])QB(?![\w.])", body):
            inst = f"xdut.x{m.group(1).lower()}"
            out[(int(m.group(2)), int(m.group(3)))] = (f"{inst}.q", f"{inst}.qb")
    if out:
        return out
    # flat: pass gates by their gate and bitline nets (names of the extraction are case-kept; ngspice lowers them)
    side: dict[tuple[int, int], dict[str, str]] = {}
    for m in re.finditer(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos\b", top, re.I | re.M):
        d, g, s_ = (x.lower() for x in m.groups())
        wm = re.fullmatch(r"wl(\d+)(?:\.\w+)?", g)
        if not wm:
            continue
        for a, b in ((d, s_), (s_, d)):
            bm = re.fullmatch(r"(blb|bl)(\d+)(?:\.\w+)?", a)
            if bm:
                side.setdefault((int(wm.group(1)), int(bm.group(2))), {})["q" if bm.group(1) == "bl" else "qb"] = b
    for rc, qs in side.items():
        if "q" in qs and "qb" in qs:
            out[rc] = (f"xdut.{qs['q']}", f"xdut.{qs['qb']}")
    return out


def initial_state(p: Pattern) -> dict[tuple[int, int], int]:
    """The state every bitcell holds when the pattern starts: the complement of the first data the pattern writes
    to its word (so that every first write must flip every bit it writes), 0 in words the pattern never writes."""
    first: dict[int, str] = {}
    for s in p.steps:
        if s.op == "write" and s.addr not in first:
            first[s.addr] = s.data
    return {(r, c): (1 - int(first[r][p.cols - 1 - c])) if r in first else 0
            for r in range(p.rows) for c in range(p.cols)}


def sense_amp_nodes(view: BlockView) -> dict[int, tuple[str, str]]:
    """col -> (SBL, SBLB) ngspice node names of each column's sense-amplifier latch. Schematic: the instance
    sa<col>'s own nodes. Flat (extracted) netlists: the isolation PMOS, gate on `sei` and one side on bl<c>
    (blb<c>): its other side is SBL (SBLB). Pieces of Magic's R extraction (<net>.t<k>) count as the net."""
    top = view.top_body()
    subckts = _subckt_bodies(view)
    out: dict[int, tuple[str, str]] = {}
    for m in re.finditer(r"^\s*X(sa(\d+))\s+([^\n]*)$", top, re.I | re.M):
        body = subckts.get(m.group(3).split()[-1].lower(), "")
        if re.search(r"(?<![\w.])SBL(?![\w.])", body) and re.search(r"(?<![\w.])SBLB(?![\w.])", body):
            inst = f"xdut.x{m.group(1).lower()}"
            out[int(m.group(2))] = (f"{inst}.sbl", f"{inst}.sblb")
    if out:
        return out
    side: dict[int, dict[str, str]] = {}
    for m in re.finditer(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_pmos\b", top, re.I | re.M):
        d, g, s_ = (x.lower() for x in m.groups())
        if not re.fullmatch(r"sei(?:\.\w+)?", g):
            continue
        for a, b in ((d, s_), (s_, d)):
            bm = re.fullmatch(r"(blb|bl)(\d+)(?:\.\w+)?", a)
            if bm:
                side.setdefault(int(bm.group(2)), {})["sbl" if bm.group(1) == "bl" else "sblb"] = b
    return {c: (f"xdut.{v['sbl']}", f"xdut.{v['sblb']}") for c, v in side.items() if "sbl" in v and "sblb" in v}


def ic_lines(view: BlockView, p: Pattern, state: dict | None = None, q_start: str | None = None,
             vdd: float = 1.2, asleep: bool = False) -> str:
    """`.ic` of every bitcell's low storage node at 0 V (the side that holds 0 in its initial state,
    initial_state). Without them the operating point puts every cell of the array at its metastable point
    (Q = QB ~ 0.43 V at 1.2 V): 256 cells drawing crowbar current sag VDDC, and the droop's floating column
    collapses on the first write (16x16). The high side is left free, so it settles at whatever VDDC is (1.2 V
    active, the retention level when the run starts in sleep). Held for the operating point only."""
    nodes = storage_nodes(view)
    if not nodes:
        return "* no bitcell storage nodes found: the operating point sets the cells' states"
    st = initial_state(p) if state is None else state
    out = []
    for (r, c), (q, qb) in sorted(nodes.items()):
        out.append(f".ic v({qb if st.get((r, c), 0) else q})=0")
    if asleep:
        # in sleep SE and SEI are high (RBL held at 0 by the replica cells): each sense amplifier is a latch with
        # its isolation off, whose operating point, like a bitcell's, is not unique -- left free ngspice finds the
        # metastable one (SBL = SBLB ~ VDDC, the output inverters conducting, hundreds of uA for the block).
        # SBL starts at 0; SBLB settles at VDD.
        sa = sense_amp_nodes(view)
        if not sa:
            raise IpmargError(f"{view.name}: no sense-amplifier latch nodes found (isolation PMOS on sei and bl<c>)")
        for c, (sbl, _) in sorted(sa.items()):
            out.append(f".ic v({sbl})=0")
    if q_start is not None:
        # the data outputs at a given word (MSB first), through their latches (Q = NOT qxb)
        drv = output_driver_inputs(view)
        for i in range(p.cols):
            if i in drv:
                out.append(f".ic v({drv[i]})={0.0 if q_start[p.cols - 1 - i] == '1' else vdd:.6g}")
    return "\n".join(out)


def output_driver_inputs(view: BlockView) -> dict[int, str]:
    """col -> the input node of the inverter that drives Q<col> (the output latch's node qxb: Q = NOT qxb; a node
    on VDD, so 0 V or VDD is exact). The netlister's block: data_io instance dio<col>'s qxb. Flat (extracted)
    netlists: the gate of the PMOS with a terminal on Q<col>."""
    subckts = _subckt_bodies(view)
    out = {}
    top = view.top_body()
    for m in re.finditer(r"^\s*X(dio(\d+))\s+([^\n]*)$", top, re.I | re.M):
        body = subckts.get(m.group(3).split()[-1].lower(), "")
        if re.search(r"(?<![\w.])qxb(?![\w.])", body, re.I):
            out[int(m.group(2))] = f"xdut.x{m.group(1).lower()}.qxb"
    if out:
        return out
    for m in re.finditer(r"^\s*X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_pmos\b", top, re.I | re.M):
        d, g, s_ = m.groups()
        for t in (d, s_):
            qm = re.fullmatch(r"Q(\d+)(?:\.\w+)?", t, re.I)
            if qm and not re.fullmatch(r"(VDD|VSS|Q\d+)(?:\.\w+)?", g, re.I):
                out.setdefault(int(qm.group(1)), f"xdut.{g.lower()}")
    return out


def nblen_for(vdd: float) -> int:
    return 1 if vdd < LOW_VDD_NBLEN else 0


def job(view: BlockView, p: Pattern, cond: pdk.Condition, label: str | None = None, nblen: int | None = None,
        cload_f: float = CLOAD_F, options: str | None = None, extra_saves: tuple[str, ...] = (),
        tstep_ns: float = 0.02, sources: str | None = None, tstop_ns: float | None = None,
        tmax_ns: float | None = None, start_asleep: bool = False, state: dict | None = None, q_start: str | None = None,
        ics: str | None = None) -> spice.Job:
    """One ngspice run of the pattern on the block. `sources` replaces the pattern's own stimulus (characterization
    benches that move single edges, ipmarg.views.char) while the pattern still gives the steps the reader checks.
    The bitcells start in initial_state(p) unless `state` ((row, col) -> bit) says otherwise; `start_asleep` holds
    SLEEP high from t = 0 (the run starts from the retention steady state); `q_start` sets the data outputs
    (default all 0: without a state the output latches sit metastable in the operating point, ~0.52 V on both
    nodes at ff/27 C, and their output inverters draw hundreds of uA that no block draws)."""
    if q_start is None:
        q_start = "0" * p.cols
    if options is None:
        options = DEFAULT_OPTIONS + (POST_OPTIONS_EXTRA if view.view == "post" else "")
    if (view.rows, view.cols) != (p.rows, p.cols):
        raise IpmargError(f"pattern is {p.rows}x{p.cols}, block {view.name} is {view.rows}x{view.cols}")
    view.check_ports()
    nb = nblen_for(cond.vdd_v) if nblen is None else nblen
    pr = probes(view)
    saves = ["clk", "sleep", "i(vvdd)"] + [f"q{i}" for i in range(p.cols)] + list(pr.values()) + list(extra_saves)
    tstop = stimulus.stop_time(p) if tstop_ns is None else tstop_ns
    if tmax_ns is None:
        # a long sleep is quiet: let it take steps of up to 1/1000 of its length (breakpoints and the truncation
        # error still make every edge's steps small)
        longest = max([p.duration(s) for s in p.steps if s.op == "sleep"] + [0.0])
        tmax_ns = max(TMAX_NS, longest / 1000)
    deck = spice.render(
        "pattern_block.cir.j2", view=view.view, block=view.name, corner=cond.corner, temp=cond.temp_c, vdd=cond.vdd_v,
        nblen=nb, pattern_desc=(p.comment or "").replace("\n", "; "), mos_lib=pdk.mos_lib_line(cond.corner),
        cap_lib=pdk.cap_lib_line(CAP_CORNER[cond.corner]), options=options,
        sources=(sources if sources is not None else stimulus.sources(p, cond.vdd_v, nb, asleep=start_asleep)) + "\n"
        + stimulus.step_control(p, t_stop_ns=tstop), ports=" ".join(view.ports), cols=p.cols, cload=cload_f,
        saves=" ".join(saves), ics=ic_lines(view, p, state, q_start, cond.vdd_v, asleep=start_asleep) if ics is None else ics, tstep=tstep_ns * 1e-9,
        tstop=tstop * 1e-9, tmax=tmax_ns * 1e-9)
    return spice.Job(label or f"pattern_{view.name}{view.tag and '_' + view.tag}_{cond.tag}", deck, ["pattern.dat"],
                     extra_files={"block.sp": view.text}, timeout_s=7200)


# ---------------------------------------------------------------------------------------------------------------
# the reader


@dataclass
class StepResult:
    step: int
    op: str
    addr: int | None
    t_clk_ns: float | None
    row: int | None = None          # word line that rose (-1 none, -2 several); None if wl not probed
    written: str | None = None
    expected: str | None = None
    read: str | None = None
    ok: bool = True
    why: str = ""
    bl_swing_at_se_mv: float = float("nan")       # the smallest |bl - blb| over the columns when SE fires
    bl_swing_at_se_max_mv: float = float("nan")   # the largest
    negbl_mv: float = float("nan")
    vddc_min_v: float = float("nan")
    access_ns: float = float("nan")
    busy_ns: float = float("nan")   # CLK edge until WL and SE are low and every BL/BLB is back above 90 % VDD


@dataclass
class RunResult:
    cond: pdk.Condition
    view: str
    steps: list[StepResult] = field(default_factory=list)
    sim_ns: float = 0.0
    wall_s: float = 0.0
    waves: dict = field(default_factory=dict)
    vddc_sleep_end_v: float = float("nan")
    vddc_sleep_slope_mv_per_us: float = float("nan")

    @property
    def passed(self) -> bool:
        return all(s.ok for s in self.steps)

    @property
    def fails(self) -> list[StepResult]:
        return [s for s in self.steps if not s.ok]

    @property
    def access_ns(self) -> float:
        v = [s.access_ns for s in self.steps if s.op == "read" and np.isfinite(s.access_ns)]
        return max(v) if v else float("nan")

    @property
    def busy_ns(self) -> float:
        v = [s.busy_ns for s in self.steps if s.op in ("write", "read") and np.isfinite(s.busy_ns)]
        return max(v) if v else float("nan")

    @property
    def speed_ns_per_s(self) -> float:
        return self.sim_ns / self.wall_s if self.wall_s > 0 else float("nan")


def _col(data: dict, name: str):
    for k in (name, f"v({name})", name.lower(), f"v({name.lower()})"):
        if k in data:
            return data[k]
    return None


def _cross(t, y, level, t_from, rising=None):
    """First time after t_from where y crosses level (linear interpolation); NaN if none."""
    i0 = np.searchsorted(t, t_from)
    if i0 >= len(t) - 1:
        return float("nan")
    a = y[i0:-1] - level
    b = y[i0 + 1:] - level
    if rising is True:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    elif rising is False:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    else:
        idx = np.nonzero(a * b <= 0)[0]
        idx = idx[(a[idx] != 0) | (b[idx] != 0)]
    if not len(idx):
        return float("nan")
    k = i0 + idx[0]
    y0, y1 = y[k], y[k + 1]
    return float(t[k] + (level - y0) * (t[k + 1] - t[k]) / (y1 - y0)) if y1 != y0 else float(t[k])


def _at(t, y, tt):
    return float(np.interp(tt, t, y))


def analyze(p: Pattern, view: BlockView, data: dict, cond: pdk.Condition, sim_wall_s: float = 0.0,
            q_start: str | None = None) -> RunResult:
    t = data.get("time")
    if t is None:
        t = next(iter(data.values()))
    t_ns = np.asarray(t) * 1e9
    vdd = cond.vdd_v
    res = RunResult(cond, view.view, sim_ns=float(t_ns[-1]), wall_s=sim_wall_s)
    q = [_col(data, f"q{i}") for i in range(p.cols)]
    if any(x is None for x in q):
        raise IpmargError("pattern bench: Q vectors missing from the waveform file")
    clk = _col(data, "clk")
    wl = [_col(data, f"xdut.wl{r}") for r in range(p.rows)]
    bl = [_col(data, f"xdut.bl{c}") for c in range(p.cols)]
    blb = [_col(data, f"xdut.blb{c}") for c in range(p.cols)]
    se = _col(data, "xdut.se")
    vddc = _col(data, "vddc")
    res.waves = dict(t_ns=t_ns, clk=clk, q=q, wl=wl, bl=bl, blb=blb, se=se, vddc=vddc, sleep=_col(data, "sleep"),
                     i_vdd=_col(data, "i(vvdd)"))
    lo, hi = 0.25 * vdd, 0.75 * vdd
    prev_q = q_start
    for w in stimulus.windows(p):
        s = p.steps[w.step]
        r = StepResult(w.step, s.op, s.addr, w.t_clk)
        m = (t_ns >= w.t0) & (t_ns <= w.t_end)
        if vddc is not None and m.any():
            r.vddc_min_v = float(vddc[m].min())
        if s.op == "sleep" and vddc is not None:
            # settling of VDDC in retention: level at the end and slope over the last fifth of the sleep
            ta = w.t_end - 0.2 * (w.t_end - w.t0)
            v_end, v_a = _at(t_ns, vddc, w.t_end), _at(t_ns, vddc, ta)
            res.vddc_sleep_end_v = v_end
            res.vddc_sleep_slope_mv_per_us = (v_end - v_a) * 1e3 / max(1e-9, (w.t_end - ta) * 1e-3)
        if s.op in ("write", "read"):
            if all(x is not None for x in wl):
                # the word line(s) that rose in this step
                up = [rr for rr in range(p.rows) if wl[rr][m].max() > vdd / 2] if m.any() else []
                r.row = up[0] if len(up) == 1 else (-1 if not up else -2)
                if r.row != s.addr:
                    r.ok = False
                    r.why = f"word line {r.row if r.row >= 0 else ('none' if r.row == -1 else up)} rose for A={s.addr}"
        if s.op in ("write", "read") and all(x is not None for x in wl + bl + blb) and se is not None:
            mm = (t_ns >= w.t_clk) & (t_ns <= w.t_end)
            busy = np.zeros(mm.sum(), dtype=bool)
            for x in wl:
                busy |= x[mm] > vdd / 2
            busy |= se[mm] > vdd / 2
            for x in bl + blb:
                busy |= x[mm] < 0.9 * vdd
            tb = t_ns[mm]
            r.busy_ns = float(tb[np.nonzero(busy)[0][-1]] - w.t_clk) if busy.any() else 0.0
        if s.op == "write":
            r.written = s.data
            if all(x is not None for x in bl + blb) and m.any():
                r.negbl_mv = 1e3 * float(min(min(x[m].min() for x in bl), min(x[m].min() for x in blb)))
        if s.op == "read":
            ts = w.t_end - 0.02 * p.clock_ns
            vals = [_at(t_ns, qq, ts) for qq in q]
            bits = "".join("1" if v > hi else ("0" if v < lo else "x") for v in reversed(vals))
            r.read, r.expected = bits, s.data
            if s.data is not None and bits != s.data:
                r.ok = False
                bad = [p.cols - 1 - k for k in range(p.cols) if bits[k] != s.data[k]]
                r.why = (r.why + "; " if r.why else "") + f"Q={bits} expected {s.data} (bits {bad})"
            if se is not None and all(x is not None for x in bl + blb):
                tse = _cross(t_ns, se, vdd / 2, w.t_clk, rising=True)
                if np.isfinite(tse) and tse < w.t_end:
                    sw = [abs(_at(t_ns, bl[c], tse) - _at(t_ns, blb[c], tse)) for c in range(p.cols)]
                    r.bl_swing_at_se_mv, r.bl_swing_at_se_max_mv = 1e3 * min(sw), 1e3 * max(sw)
            # access time: CLK 50 % to the last Q bit that changed crossing 50 %
            tc = _cross(t_ns, clk, vdd / 2, w.t0, rising=True) if clk is not None else w.t_clk
            if prev_q is not None:
                changed = [k for k in range(p.cols) if prev_q[k] != bits[k] and bits[k] != "x" and prev_q[k] != "x"]
                if changed:
                    tq = [_cross(t_ns, q[p.cols - 1 - k], vdd / 2, tc) for k in changed]
                    if all(np.isfinite(x) and x <= w.t_end for x in tq):
                        r.access_ns = max(tq) - tc
            prev_q = bits
        res.steps.append(r)
    return res


def run(view: BlockView, p: Pattern, cond: pdk.Condition, keep_dir=None, **kw) -> RunResult:
    j = job(view, p, cond, **kw)
    t0 = time.monotonic()
    out = spice.run_job(j, keep_dir=keep_dir)
    data = out["pattern.dat"]
    t_end = float(data["time"][-1]) * 1e9
    t_stop = kw.get("tstop_ns") or stimulus.stop_time(p)
    if t_end < 0.999 * t_stop:
        # ngspice aborts a transient on 'timestep too small' and still writes what it has, exit code 0
        raise SimulationError(f"ngspice stopped at {t_end:.2f} ns of {t_stop:.1f} ns in {j.label} (timestep too small; "
                              f"IPMARG_KEEP_RUNS=1 and --keep show the log)")
    return analyze(p, view, data, cond, time.monotonic() - t0, q_start=kw.get("q_start") or "0" * p.cols)


def run_many(items: list[tuple[BlockView, Pattern, pdk.Condition]], workers: int = 2, keep_dir=None, **kw):
    """Several runs in parallel ngspice processes (one each); results in order, each with its own wall time."""
    from concurrent.futures import ThreadPoolExecutor
    t0 = time.monotonic()

    def one(it):
        v, p, c = it
        r = run(v, p, c, keep_dir=keep_dir, **kw)
        spice.progress(f"  {v.name}{v.tag and ' ' + v.tag} {c.tag}: {'pass' if r.passed else 'FAIL'} "
                       f"({r.wall_s:.1f} s, {time.monotonic() - t0:.0f} s in all)")
        return r

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(items)))) as pool:
        return list(pool.map(one, items))
