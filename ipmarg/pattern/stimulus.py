"""Stimulus from a pattern file: ideal piecewise-linear sources for CLK, CS, WE, SLEEP, NBLEN, A<i>, D<i> (in the bench,
outside the block's subcircuit), and the time windows the result reader samples (docs/pattern.md)."""
from __future__ import annotations

from dataclasses import dataclass

from .patfile import ACCESS, Pattern

T_LEAD_NS = 2.0  # quiet lead-in before step 0 (the operating point settles; inputs at their first values)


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
              slew_ns: float | None = None) -> dict[str, list[tuple[float, float]]]:
    """PWL points (ns, V) of every block input. Inputs change at the step start; CLK rises setup_ns later and falls
    half a clock after that; A and D hold their last value outside the steps that set them."""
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
    out = {n: _level_wave(e, vdd, slew, 0) for n, e in ev.items()}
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


def sources(p: Pattern, vdd: float, nblen: int = 0, t_lead: float = T_LEAD_NS) -> str:
    return "\n".join(pwl_source(n, n, pts) for n, pts in waveforms(p, vdd, nblen, t_lead).items())
