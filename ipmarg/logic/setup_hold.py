"""Setup and hold of the control's input latches (address, WE: the same latch as the data register's) and of its
cycle flop (CS), by sweeping the input edge against CLK (`ipmarg periph --cell ctrl` runs it after the main bench;
benches/logic_setup_hold.cir.j2). One transient a condition: every clock cycle tests one offset.

  setup_a_ps / hold_a_ps   address latch (A0 -> AQ0)
  setup_d_ps / hold_d_ps   data register (D -> DW, through the LT bar)
  setup_cs_ps / hold_cs_ps cycle flop (CS: an access starts, seen as PCB rising)
The cycle-flop trials run at the block's own clock (ipmarg.logic.bench.period_for: the period the access program
runs every access in, from the slowest busy_ns, pre- or post-layout), CLK high for half of it, as in the access
program: each trial's access must have ended (PCB low) a quarter period before the next trial's edge, else the
figure is not measured (NaN: the verdict fails), and the access must start (PCB rise) while CLK is high.
Setup: the smallest o for which a change o ps before the clock edge is captured; hold: the smallest h for which a
change h ps after the edge is not (negative values: the window lies on the other side of the edge). The step is
STEP_PS; a value at the end of the swept range is reported as that end (the verdict then fails).
"""
from __future__ import annotations

import math

import numpy as np

from .. import pdk, spice
from ..periph.column import BenchContext, row, tfile

BENCH = "logic_setup_hold"
STEP_PS = 25.0
N_STEP = 16                                  # offsets from -100 ps to +275 ps
OFFSETS_PS = [-100.0 + STEP_PS * k for k in range(N_STEP)]
EDGE_NS = 0.03
MAX_STEP_NS = 0.1
LOADS = dict(c_aq=6e-15, c_wlen=10e-15, c_pcb=45e-15, c_wen=40e-15, c_bar=28e-15, tau_se=30e-12)
PERIOD_LATCH_NS = {0.9: 3.0, 1.2: 2.0}         # latch trials: no access (CS = 0), the latches only
IDLE_BEFORE = 0.25          # a cycle-flop trial is valid if PCB is low this share of the period before its edge


def _period(table, vdd):
    return table.get(round(vdd, 2), table[0.9] if vdd < 1.05 else table[1.2])


def period_cs(vdd: float, view: str = "pre") -> float:
    """The cycle-flop trials' clock period: the access program's (bench.period_for), a whole access and its
    precharge fit in it at every corner (busy_ns <= period, checked per trial in analyse)."""
    from .bench import period_for
    return period_for(vdd, view)


def program(vdd: float, view: str = "pre"):
    """Events and the sample plan: [(kind, signal, offset_ps, t_edge_ns, expected)]."""
    pl, pc = _period(PERIOD_LATCH_NS, vdd), period_cs(vdd, view)
    ev = {n: [(0.0, 0)] for n in ("CLK", "CS", "WE", "A0", "D0", "SLEEP")}
    ev["SLEEP"] += [(0.3, 1), (1.0, 0)]          # a clean start: the flop cleared
    t = 2.0
    plan = []
    val = 0
    # part 1: latches (CS = 0)
    for kind in ("setup", "hold"):
        for o in OFFSETS_PS:
            te = t + pl / 2
            if kind == "setup":
                val ^= 1
                tchg = te - o * 1e-3
                for s in ("A0", "D0"):
                    ev[s].append((tchg, val))
                plan.append(("latch", "setup", o, te, val))
            else:
                # settle at val well before the edge, leave it o after the edge
                val ^= 1
                for s in ("A0", "D0"):
                    ev[s] += [(te - pl / 2 + 0.05, val), (te + o * 1e-3, 1 - val)]
                plan.append(("latch", "hold", o, te, val))
                val = 1 - val
            ev["CLK"] += [(te, 1), (te + pl / 2, 0)]
            t += pl
    # part 2: the cycle flop (reads: WE = 0)
    for kind in ("setup", "hold"):
        for o in OFFSETS_PS:
            te = t + pc / 4
            if kind == "setup":
                ev["CS"] += [(te - o * 1e-3, 1), (te + 0.6, 0)]
            else:
                ev["CS"] += [(te - pc / 4 + 0.05, 1), (te + o * 1e-3, 0)]
            plan.append(("cs", kind, o, te, 1))
            ev["CLK"] += [(te, 1), (te + pc / 2, 0)]
            t += pc
    return ev, plan, t + 1.0


def _pwl(events, vdd):
    events = sorted(events, key=lambda e: e[0])
    pts, last = [(0.0, events[0][1])], events[0][1]
    for t, lvl in events[1:]:
        if lvl != last:
            pts += [(t, last), (t + EDGE_NS, lvl)]
            last = lvl
    return " ".join(f"{t:.4f}n {lvl * vdd:.4g}" for t, lvl in pts)


def job(ctx: BenchContext, corner: str, vdd: float):
    v = ctx.views
    ev, plan, stop = program(vdd, v.view)
    bits = v.cells["ctrl"].ports.count("AQ0") and sum(1 for p in v.cells["ctrl"].ports if p.startswith("AQ"))
    conn = {"CLK": "clk", "CS": "cs", "WE": "we", "SLEEP": "sleep", "SE": "se", "WLEN": "wlen", "RWLB": "rwlb",
            "PCB": "pcb", "WEN": "wen", "LT": "l_t", "LE": "l_e", "DROOP": "droop", "DROOPB": "droopb",
            "NBLEN": "vss", "BOOST": "boost",
            "VDD": "vdd", "VSS": "vss"}
    conn.update({f"A{i}": ("a0" if i == 0 else "vss") for i in range(bits)})
    conn.update({f"AQ{i}": f"aq{i}" for i in range(bits)})
    io = v.cells["data_io"].inst("io0", {"D": "d0", "SAO": "vss", "SAOB": "vss", "LT": "l_t", "LE": "l_e", "DW": "dw0",
                                         "DWB": "dwb0", "Q": "q0", "VDD": "vdd", "VSS": "vss"})
    runs = [dict(temp_c=t, file=tfile("sh", t, vdd)) for t in ctx.temps_for(corner)]
    deck = spice.render("logic_setup_hold.cir.j2", view=v.view, corner=corner, vdd=vdd,
                        mos_lib=pdk.mos_lib_line(corner), sources=[(n, _pwl(e, vdd)) for n, e in ev.items()],
                        ctrl_inst=v.cells["ctrl"].inst("ctrl", conn), io_inst=io, bits=bits, runs=runs,
                        step=0.01, max_step=MAX_STEP_NS, stop=stop, **LOADS)
    text = "\n".join(v.cells[n].text for n in ("ctrl", "data_io"))
    label = f"sh_{v.view}_{corner}_{int(round(vdd * 1000))}mV"
    return spice.Job(label, deck, [r["file"] for r in runs], extra_files={"cells.sp": text}), \
        dict(runs=runs, plan=plan, vdd=vdd, corner=corner, period_cs=period_cs(vdd, v.view))


def analyse(d: dict, meta: dict) -> dict:
    t = d["time"] * 1e9
    vdd = meta["vdd"]
    passed = {}
    pc = meta["period_cs"]
    invalid = set()
    for what, kind, o, te, want in meta["plan"]:
        if what == "latch":
            k = int(np.searchsorted(t, te + 0.6 * (_period(PERIOD_LATCH_NS, vdd) / 2)))
            for sig, node in (("a", "v(aq0)"), ("d", "v(dw0)")):
                ok = (d[node][k] > vdd / 2) == bool(want)
                passed.setdefault((sig, kind), []).append((o, ok))
        else:
            # the previous access has ended (PCB low) IDLE_BEFORE of a period before this edge: else the trial
            # tests the bench's clock, not the flop
            idle = (t > te - IDLE_BEFORE * pc) & (t <= te)
            if np.max(d["v(pcb)"][idle]) > vdd / 2:
                invalid.add(("cs", kind))
            win = (t > te) & (t < te + pc / 2)
            ok = bool(np.max(d["v(pcb)"][win]) > vdd / 2)
            passed.setdefault(("cs", kind), []).append((o, ok))
    out = {}
    for (sig, kind), res in passed.items():
        # the smallest offset from which every larger one passes
        val = math.nan
        for k in range(len(res)):
            if all(ok for _, ok in res[k:]):
                val = res[k][0]
                break
        out[f"{kind}_{sig}_ps"] = val if not math.isnan(val) else OFFSETS_PS[-1] + STEP_PS
        if (sig, kind) in invalid:
            out[f"{kind}_{sig}_ps"] = math.nan
    return out


def rows_of(r_all: dict, m: dict, view: str) -> list[dict]:
    rows = []
    for r in m["runs"]:
        a = analyse(r_all[r["file"]], m)
        for k, v in sorted(a.items()):
            note = f"{STEP_PS:g} ps steps, {OFFSETS_PS[0]:g}..{OFFSETS_PS[-1]:g} ps swept"
            if k.endswith("_cs_ps"):
                note += f", period {m['period_cs']:g} ns"
                if math.isnan(v):
                    note += ": not measured, a trial's edge came while the previous access was not over"
            rows.append(row(k, v, "ps", m["corner"], r["temp_c"], m["vdd"], note, view, BENCH))
        spice.progress(f"  setup/hold {m['corner']}/{r['temp_c']:g}C/{m['vdd']:g}V: "
                       + ", ".join(f"{k} {v:.0f}" for k, v in sorted(a.items())))
    return rows


def bench(ctx: BenchContext) -> list[dict]:
    jobs = [job(ctx, c, v) for c in ctx.corners for v in ctx.vdds]
    res = spice.run_jobs([j for j, _ in jobs], ctx.workers, keep_dir=ctx.keep_dir)
    return [x for r_all, (_, m) in zip(res, jobs) for x in rows_of(r_all, m, ctx.views.view)]
