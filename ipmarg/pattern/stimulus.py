"""Stimulus from a pattern file: ideal piecewise-linear sources for CLK, CS, WE, SLEEP, NBLEN, A<i>, D<i> (in the bench,
outside the block's subcircuit), and the time windows the result reader samples (docs/pattern.md)."""
from __future__ import annotations

from dataclasses import dataclass

from .patfile import ACCESS, Pattern

T_LEAD_NS = 2.0  # quiet lead-in before step 0 (the operating point settles; inputs at their first values)
BREAK_NS = 0.2   # time-step control: a breakpoint every 0.2 ns while the block is active (step_control)
SLEEP_ACTIVE_NS = 20.0  # the first ns of a sleep step count as active (SLEEP rising, VDDC falling to retention)


@dataclass(frozen=True)
class Window:
    """Absolute times (ns) of one step in the bench."""

    step: int
    op: str
    t0: float
    t_clk: float | None  # rising CLK edge (50 %) of an access step
    t_end: float


def windows(p: Pattern, t_lead: float = T_LEAD_NS) -> list[Window]:
    starts = p.timeline()
    out = []
    for i, s in enumerate(p.steps):
        t0 = t_lead + starts[i]
        out.append(Window(i, s.op, t0, t0 + p.setup_ns if s.op in ACCESS else None, t_lead + starts[i + 1]))
    return out


def stop_time(p: Pattern, t_lead: float = T_LEAD_NS) -> float:
    return t_lead + p.timeline()[-1]


def _level_wave(events: list[tuple[float, int]], vdd: float, slew: float, init: int) -> list[tuple[float, float]]:
    """Logic events (time of the edge's 50 % point, new value) to PWL points with a linear edge of `slew`."""
    pts = [(0.0, init * vdd)]
    cur = init
    for t, v in events:
        if v == cur:
            continue
        a, b = t - slew / 2, t + slew / 2
        if a <= pts[-1][0]:
            a = pts[-1][0] + 1e-4
            b = max(b, a + 1e-4)
        pts.append((a, cur * vdd))
        pts.append((b, v * vdd))
        cur = v
    return pts


def waveforms(p: Pattern, vdd: float, nblen: int = 0, t_lead: float = T_LEAD_NS,
              slew_ns: float | None = None, asleep: bool = False) -> dict[str, list[tuple[float, float]]]:
    """PWL points (ns, V) of every block input. Inputs change at the step start; CLK rises setup_ns later and falls
    half a clock after that; A and D hold their last value outside the steps that set them. `asleep`: SLEEP is
    high from t = 0 (the operating point is the retention steady state; ipmarg.pattern.wake)."""
    slew = p.slew_ns if slew_ns is None else slew_ns
    ev: dict[str, list] = {n: [] for n in ["CLK", "CS", "WE", "SLEEP"]}
    ev.update({f"A{i}": [] for i in range(p.abits)})
    ev.update({f"D{i}": [] for i in range(p.cols)})
    half = p.clock_ns / 2
    for w in windows(p, t_lead):
        s = p.steps[w.step]
        # an input's 50 % point sits half a slew after the step start, so a full edge fits in the step
        tin = w.t0 + slew / 2
        if s.op in ACCESS:
            ev["CS"].append((tin, 1 if s.op != "idle" else 0))
            if s.op != "idle":
                ev["WE"].append((tin, 1 if s.op == "write" else 0))
                for i in range(p.abits):
                    ev[f"A{i}"].append((tin, (s.addr >> i) & 1))
            if s.op == "write":
                for i in range(p.cols):
                    ev[f"D{i}"].append((tin, int(s.data[p.cols - 1 - i])))
            ev["CLK"].append((w.t_clk, 1))
            ev["CLK"].append((w.t_clk + half, 0))
        elif s.op == "sleep":
            ev["CS"].append((tin, 0))
            ev["SLEEP"].append((tin, 1))
        elif s.op == "wake":
            ev["CS"].append((tin, 0))
            ev["SLEEP"].append((tin, 0))
    out = {n: _level_wave(e, vdd, slew, 1 if (asleep and n == "SLEEP") else 0) for n, e in ev.items()}
    out["NBLEN"] = [(0.0, nblen * vdd)]
    return out


def pwl_source(name: str, node: str, pts: list[tuple[float, float]], per_line: int = 6) -> str:
    """One ideal voltage source `V<name> <node> 0 PWL(...)` (ns converted to s)."""
    if len(pts) == 1:
        return f"V{name} {node} 0 DC {pts[0][1]:.6g}"
    pairs = [f"{t * 1e-9:.6e} {v:.6g}" for t, v in pts]
    lines = [f"V{name} {node} 0 PWL("]
    for k in range(0, len(pairs), per_line):
        lines.append("+ " + " ".join(pairs[k:k + per_line]))
    lines.append("+ )")
    return "\n".join(lines)


def sources(p: Pattern, vdd: float, nblen: int = 0, t_lead: float = T_LEAD_NS, asleep: bool = False) -> str:
    return "\n".join(pwl_source(n, n, pts) for n, pts in waveforms(p, vdd, nblen, t_lead, asleep=asleep).items())


def active_spans(p: Pattern, t_lead: float = T_LEAD_NS) -> list[tuple[float, float]]:
    """(start, end) ns of the stretches where the block moves: every access and wake step whole, the start of each
    sleep step (SLEEP_ACTIVE_NS), the lead-in. Idle stretches between are quiet."""
    spans = [(0.0, t_lead)]
    for w in windows(p, t_lead):
        s = p.steps[w.step]
        end = min(w.t_end, w.t0 + SLEEP_ACTIVE_NS) if s.op == "sleep" else w.t_end
        if spans and w.t0 <= spans[-1][1] + 1e-9:
            spans[-1] = (spans[-1][0], max(spans[-1][1], end))
        else:
            spans.append((w.t0, end))
    return spans


def step_control(p: Pattern, t_lead: float = T_LEAD_NS, every_ns: float = BREAK_NS,
                 t_stop_ns: float | None = None) -> str:
    """A bench-only source whose PWL corners are breakpoints every `every_ns` while the block is active.

    Why: ngspice's truncation-error control lets the step grow to several hundred ps through the block's own
    edges (the word line, DROOP/DROOPB, the control's gates), and from such a step the next Newton solve fails at
    every step size ('timestep too small', the whole solution at once: the first non-source node is named). A
    smaller maximum step (.tran tmax 50 ps) cured it but also holds a microsecond sleep to 50 ps steps; at a
    breakpoint ngspice restarts with a first-order step of a tenth of the breakpoint spacing, so the accesses
    advance in steps of 20 ps and up, the quiet sleep in steps of up to its own tmax. The node drives nothing."""
    pts: list[tuple[float, int]] = []
    for a, b in active_spans(p, t_lead):
        if t_stop_ns is not None:
            b = min(b, t_stop_ns)
        n = max(1, int(round((b - a) / every_ns)))
        for k in range(n + 1):
            t = a + k * (b - a) / n
            if pts and t <= pts[-1][0] + 1e-6:
                continue
            pts.append((t, len(pts) % 2))
    return pwl_source("TSTEP", "tstep_ctl", [(t, float(v)) for t, v in pts])
