"""Bench of the control, the row decoder and the data registers together (`ipmarg periph --cell ctrl`).

Transistor level: ctrl, row_decoder (with its wl_drivers) and one data_io a column, schematic or extracted
(--post-layout); the replica column, the sense amplifiers, the array loads and the stimulus are bench elements
(benches/logic_ctrl.cir.j2 says which). One ngspice process per (MOS corner, supply), every temperature inside.

The program: wake from sleep, write word 5, read word 5, an idle cycle (CS = 0) with a new address, read word 10,
write word 15, sleep. Figures per corner, temperature and supply (ns unless the name says ps):
  clk_to_wl_ns        CLK 50 % to the selected word line 50 % (far end), worst of the accesses
  wl_read_pulse_ns    word-line pulse of a read (self-timed: SE ends it)
  se_to_wl_off_ps     SE 50 % to the word line falling 50 % (the self-timed shut-off)
  se_to_le_ps         SE 50 % to the output-latch enable LE 50 % (the sense amplifier has resolved)
  le_pulse_ps         LE width at 50 %
  clk_to_q_ns         CLK 50 % to the last Q bit reaching 50 % (read access time, worst read)
  wl_write_pulse_ns   word-line pulse of a write (write_stages of the chain)
  wen_to_wl_ps        WEN rising 50 % to the word line rising 50 % (<= 100: write_driver's contract)
  wl_off_to_wen_off_ps word line falling to WEN falling (>= 50)
  wl_after_wen_ns     WEN rising to the word line falling (>= 2.3: write_driver's contract for the boost mode,
                      WL until WE + 2.3 ns; NBLEN = 1 below 1 V only)
  wen_off_to_pcb_ps   WEN falling to PCB falling (>= 100)
  droopb_lag_ps       DROOP rising to DROOPB falling (vddc_droop: the switch lets go before the kick)
  wen_to_droop_ps     |DROOP - WEN| rising edges (DROOP = WE in sleep's contract)
  wen_to_boost_ps     WEN rising to BOOST rising (boost_timing inside ctrl; NBLEN = 1 below 1 V only)
  wl_after_boost_ns   BOOST rising to the word line falling (>= 1.0: write_driver's contract)
  pcb_to_wl_ps        PCB rising (precharge off) to the word line rising (> 0)
  wl_off_to_pcb_ps    word line falling to PCB falling (precharge on) (> 0)
  busy_ns             CLK to PCB falling: the control's part of the cycle (worst access)
  le_after_sa_ps      column 0's real sense amplifier (sense_amp, on ideal bitlines split by 100 mV, the bottom
                      of the spec's BL-swing window) resolves; LE 50 % comes this long after its output's 50 %
                      (> 0: the output latch opens on resolved data; worst read)
  ctrl_function_ok    1 if every read returned its data on Q, every write put its data on DW/DWB, only the
                      addressed word line rose, the idle cycle and sleep kept every word line low, PCB high
                      and the replica word line on in sleep
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .. import pdk, spice
from ..cells import ctrl as ctrl_cell
from ..cells import row_decoder, sense_amp, wl_driver
from ..periph.column import BenchContext, CellNetlist, edge_time, row, tfile

CELL = "ctrl"
BENCH = "logic_ctrl"
COLS = 16
ROWS = 16
EDGE_NS = 0.05
MAX_STEP_NS = 0.02
BOOST_MODE_ONLY = ("wen_to_boost_ps", "wl_after_boost_ns", "wl_after_wen_ns")   # measured with NBLEN = 1 only
NBLEN_BELOW_V = 1.0          # NBLEN = 1 (negative-bitline boost on) in the 0.9 V mode (docs/block_interface.md)
C_LATCH_GATE_F = 1.2e-15     # one data_io on LT (or LE): two pass-gate gates of 0.44/0.13 um (kit model, ~1.3 fF/um)


@dataclass(frozen=True)
class Loads:
    r_wl: float = 200.0
    c_wl: float = 33e-15         # 16 cells x 2.08 fF (extracted bitcell, docs/signoff.md)
    c_pcb: float = 45e-15        # 16 precharge cells (1.9 um of PMOS gate each) + the replica's + the bar
    c_wen: float = 40e-15        # 16 write-driver WE gates (2.0 um) + boost_timing + the bar
    c_dw: float = 4e-15          # a write-driver select gate (2.0 um) + wire
    c_q: float = 10e-15          # the block's output pin
    c_bar: float = 10e-15        # the LT and LE wires across 16 columns (67 um of Metal3)
    c_rwl: float = 20e-15        # the replica word line: 8 active replica cells + wire
    c_droop: float = 30e-15      # vddc_droop: 16 column switches (1.0/0.13 PMOS gates) + the bar (coord/sleep.md)
    c_droopb: float = 250e-15    # vddc_droop: 16 MOS capacitors' gates (~15 fF each, coord/sleep.md) + the bar
    c_boost: float = 50e-15      # 16 write drivers' kick inverters (2.45 um of gate each) + the bar
    c_rbl: float = 40e-15
    i_rbl: float = 80e-6         # per volt of VDD: RBL falls 20 % of VDD in ~100 ps
    tau_se: float = 30e-12
    tau_sa: float = 300e-12      # SE -> SA output ~0.2 ns (sense_amp resolve 87..350 ps, docs/periphery.md)


LOADS = Loads()
# clock periods of the bench program: the slowest access (busy_ns, ss/125 C) plus the precharge, pre / post-layout
PERIOD_NS = {"pre": {0.9: 13.0, 1.2: 7.0}, "post": {0.9: 20.0, 1.2: 10.0}}


def period_for(vdd: float, view: str = "pre") -> float:
    table = PERIOD_NS["post" if view == "post" else "pre"]
    return table.get(round(vdd, 2), table[0.9] if vdd < 1.05 else table[1.2])


# the access program: (kind, address, data word)
PROGRAM = [("write", 5, 0xA5A5), ("read", 5, 0x5A5A), ("idle", 10, 0), ("read", 10, 0xA5A5),
           ("write", 15, 0x0F0F)]
T_WAKE, T_FIRST = 2.0, 4.0


def _pwl(events, vdd):
    """[(t_ns, level 0/1), ...] -> a pwl string with EDGE_NS edges."""
    pts, last = [(0.0, events[0][1])], events[0][1]
    for t, lvl in events[1:]:
        if lvl != last:
            pts += [(t, last), (t + EDGE_NS, lvl)]
            last = lvl
    return " ".join(f"{t:.4f}n {lvl * vdd:.4g}" for t, lvl in pts)


def n_cols(ctx: BenchContext) -> int:
    """Data registers simulated as transistors (the rest of the 16 as their load on LT and LE): ctx.extra['cols']."""
    return int(ctx.extra.get("cols", COLS))


def stimulus(vdd: float, bits: int, cols: int, period: float):
    """Sources (name, pwl) and the clock edges."""
    edges = [T_FIRST + k * period for k in range(len(PROGRAM))]
    t_sleep = edges[-1] + period
    ev = {n: [(0.0, 0)] for n in ["CLK", "CS", "WE"] + [f"A{i}" for i in range(bits)] +
          [f"D{c}" for c in range(cols)] + [f"DSA{c}" for c in range(cols)]}
    ev["SLEEP"] = [(0.0, 1), (T_WAKE, 0), (t_sleep, 1)]
    ev["NBLEN"] = [(0.0, 1 if vdd < NBLEN_BELOW_V else 0)]
    for k, (kind, addr, data) in enumerate(PROGRAM):
        te, tin = edges[k], edges[k] - period / 4
        ev["CLK"] += [(te, 1), (te + period / 2, 0)]
        ev["CS"].append((tin, 0 if kind == "idle" else 1))
        ev["WE"].append((tin, 1 if kind == "write" else 0))
        for i in range(bits):
            ev[f"A{i}"].append((tin, (addr >> i) & 1))
        for c in range(cols):
            if kind == "write":
                ev[f"D{c}"].append((tin, (data >> c) & 1))
            if kind == "read":
                ev[f"DSA{c}"].append((tin, (data >> c) & 1))
    return [(n, _pwl(e, vdd)) for n, e in ev.items()], edges, t_sleep


def _insts(views, bits: int, cols: int) -> dict:
    c = views.cells
    sa = c["sense_amp"].inst("sa0", {"BL": "bl0", "BLB": "blb0", "SE": "se", "SEI": "se", "OUT": "sao0",
                                     "OUTB": "saob0", "VDD": "vdd", "VSS": "vss"})
    conn = {"CLK": "clk", "CS": "cs", "WE": "we", "SLEEP": "sleep", "SE": "se", "WLEN": "wlen", "RWLB": "rwlb",
            "PCB": "pcb", "WEN": "wen", "LT": "l_t", "LE": "l_e", "DROOP": "droop", "DROOPB": "droopb",
            "NBLEN": "nblen", "BOOST": "boost",
            "VDD": "vdd", "VSS": "vss"}
    conn.update({f"A{i}": f"a{i}" for i in range(bits)})
    conn.update({f"AQ{i}": f"aq{i}" for i in range(bits)})
    dec = {f"A{i}": f"aq{i}" for i in range(bits)}
    dec.update({"WLEN": "wlen", "VDD": "vdd", "VSS": "vss"})
    dec.update({f"WL{r}": f"wl{r}" for r in range(2 ** bits)})
    io = [c["data_io"].inst(f"io{k}", {"D": f"d{k}", "SAO": f"sao{k}", "SAOB": f"saob{k}", "LT": "l_t", "LE": "l_e", "DW": f"dw{k}", "DWB": f"dwb{k}", "Q": f"q{k}",
                                       "VDD": "vdd", "VSS": "vss"}) for k in range(cols)]
    return dict(ctrl_inst=c["ctrl"].inst("ctrl", conn), dec_inst=c["row_decoder"].inst("dec", dec), io_insts=io,
                sa_inst=sa,
                rwl_inst=c["_rwl_driver"].inst("rwld", {"WLB": "rwlb", "WL": "rwl", "VDD": "vdd", "VSS": "vss"}))


def _job(ctx: BenchContext, corner: str, vdd: float):
    bits = int(round(math.log2(ROWS)))
    cols = n_cols(ctx)
    period = period_for(vdd, ctx.views.view)
    sources, edges, t_sleep = stimulus(vdd, bits, cols, period)
    runs = [dict(temp_c=t, file=tfile("ctrl", t, vdd)) for t in ctx.temps_for(corner)]
    probes = " ".join(["v(clk)", "v(wlen)", "v(pcb)", "v(wen)", "v(se)", "v(l_e)", "v(l_t)", "v(rwl)", "v(sao0)",
                       "v(saob0)", "v(boost)", "v(droop)", "v(droopb)"]
                      + [f"v(wlf{r})" for r in range(ROWS)] + [f"v(q{c})" for c in range(cols)]
                      + [f"v(dw{c})" for c in range(cols)] + [f"v(dwb{c})" for c in range(cols)])
    v = ctx.views
    names = ["ctrl", "row_decoder", "data_io", "_rwl_driver", "sense_amp"]
    loads = {k: getattr(LOADS, k) for k in LOADS.__dataclass_fields__}
    loads["c_bar"] = LOADS.c_bar + (COLS - cols) * C_LATCH_GATE_F
    deck = spice.render("logic_ctrl.cir.j2", view=v.view, corner=corner, vdd=vdd, mos_lib=pdk.mos_lib_line(corner),
                        period=period, cols=cols, rows=ROWS, sources=sources, runs=runs, probes=probes,
                        step=0.005, max_step=MAX_STEP_NS, stop=t_sleep + 3.0, **_insts(v, bits, cols), **loads)
    text = "\n".join(v.cells[n].text for n in names)
    label = f"ctrl_{v.view}_{corner}_{int(round(vdd * 1000))}mV"
    return (spice.Job(label, deck, [r["file"] for r in runs], extra_files={"cells.sp": text}, timeout_s=3600),
            dict(runs=runs, edges=edges, t_sleep=t_sleep, period=period, vdd=vdd, corner=corner, cols=cols,
                 nblen=vdd < NBLEN_BELOW_V))


def _views(ctx: BenchContext):
    """The bench also needs the replica's word-line driver (the wl_driver cell) and one sense amplifier (sense_amp):
    schematic views, they are not logic cells."""
    v = ctx.views
    if "_rwl_driver" not in v.cells:
        v.cells["_rwl_driver"] = CellNetlist("wl_driver", wl_driver.subckt(wl_driver.default_params()), "pre")
    if "sense_amp" not in v.cells:
        v.cells["sense_amp"] = CellNetlist("sense_amp", sense_amp.subckt(sense_amp.default_params()), "pre")
    return v


def analyse(d: dict, meta: dict) -> dict:
    t = d["time"] * 1e9
    vdd = meta["vdd"]
    half = vdd / 2
    edges = meta["edges"]
    out = dict(ok=True, why=[])

    def fail(msg):
        out["ok"] = False
        out["why"].append(msg)

    def e(sig, rising, after, level=half):
        return edge_time(t, d[f"v({sig})"], level, rising, after=after)

    acc = {k: [] for k in ("clk_to_wl_ns", "wl_read_pulse_ns", "se_to_wl_off_ps", "se_to_le_ps", "le_pulse_ps",
                           "clk_to_q_ns", "wl_write_pulse_ns", "wen_to_wl_ps", "wl_off_to_wen_off_ps",
                           "pcb_to_wl_ps", "wl_off_to_pcb_ps", "busy_ns", "le_after_sa_ps", "wen_to_boost_ps",
                           "wl_after_boost_ns", "wl_after_wen_ns", "wen_off_to_pcb_ps", "droopb_lag_ps",
                           "wen_to_droop_ps")}
    q_prev = None
    for k, (kind, addr, data) in enumerate(PROGRAM):
        t0 = edges[k] + EDGE_NS / 2
        t1 = edges[k + 1] if k + 1 < len(edges) else meta["t_sleep"]
        win = (t >= t0) & (t < t1)
        others = [r for r in range(ROWS) if r != addr or kind == "idle"]
        wl_max = max(float(np.max(d[f"v(wlf{r})"][win])) for r in others)
        if wl_max > 0.1 * vdd:
            fail(f"{kind}@{k}: an unaddressed word line reached {wl_max:.2f} V")
        if kind == "idle":
            continue
        wl = f"wlf{addr}"
        # a falling edge is searched after its rising edge (edge_time returns the first sample below the level)
        tr = e(wl, True, t0)
        tf = e(wl, False, tr)
        tp_r = e("pcb", True, t0 - 0.5)
        tp_f = e("pcb", False, max(tp_r, tr))
        if not (t0 < tr < tf < t1):
            fail(f"{kind}@{k}: word line {addr} did not pulse in its cycle")
            continue
        acc["clk_to_wl_ns"].append(tr - t0)
        acc["pcb_to_wl_ps"].append(1e3 * (tr - tp_r))
        acc["wl_off_to_pcb_ps"].append(1e3 * (tp_f - tf))
        acc["busy_ns"].append(tp_f - t0)
        if kind == "write":
            tw_r = e("wen", True, t0)
            tw_f = e("wen", False, tw_r)
            acc["wl_write_pulse_ns"].append(tf - tr)
            acc["wen_to_wl_ps"].append(1e3 * (tr - tw_r))
            acc["wl_off_to_wen_off_ps"].append(1e3 * (tw_f - tf))
            acc["wen_off_to_pcb_ps"].append(1e3 * (tp_f - tw_f))
            td_r = e("droop", True, t0)
            acc["droopb_lag_ps"].append(1e3 * (e("droopb", False, td_r) - td_r))
            acc["wen_to_droop_ps"].append(1e3 * abs(td_r - tw_r))
            if meta.get("nblen"):
                acc["wl_after_wen_ns"].append(tf - tw_r)
                tb = e("boost", True, tw_r)
                acc["wen_to_boost_ps"].append(1e3 * (tb - tw_r))
                acc["wl_after_boost_ns"].append(tf - tb)
            k_mid = int(np.searchsorted(t, (tr + tf) / 2))
            for c in range(meta.get('cols', COLS)):
                bit = (data >> c) & 1
                dw, dwb = d[f"v(dw{c})"][k_mid], d[f"v(dwb{c})"][k_mid]
                if (dw > half) != bool(bit) or (dwb > half) == bool(bit):
                    fail(f"write@{k}: DW/DWB{c} wrong during the word-line pulse")
                    break
        else:
            ts = e("se", True, t0)
            tl_r = e("l_e", True, t0)
            tl_f = e("l_e", False, tl_r)
            acc["wl_read_pulse_ns"].append(tf - tr)
            acc["se_to_wl_off_ps"].append(1e3 * (tf - ts))
            acc["se_to_le_ps"].append(1e3 * (tl_r - ts))
            acc["le_pulse_ps"].append(1e3 * (tl_f - tl_r))
            t_sa = min(e("sao0", True, ts), e("saob0", True, ts))
            acc["le_after_sa_ps"].append(1e3 * (tl_r - t_sa))
            k_end = int(np.searchsorted(t, t1)) - 1
            q_last = t0
            for c in range(meta.get('cols', COLS)):
                bit = (data >> c) & 1
                qv = d[f"v(q{c})"]
                if (qv[k_end] > half) != bool(bit):
                    fail(f"read@{k}: Q{c} = {qv[k_end]:.2f} V, expected {bit}")
                if q_prev is None or q_prev[c] != bit:
                    tq = edge_time(t, qv, half, bool(bit), after=t0)
                    q_last = max(q_last, tq)
            acc["clk_to_q_ns"].append(q_last - t0)
            q_prev = [(data >> c) & 1 for c in range(meta.get('cols', COLS))]
    # sleep: every word line low, PCB high
    ks = (t > meta["t_sleep"] + 1.0)
    if np.any(ks):
        if max(float(np.max(d[f"v(wlf{r})"][ks])) for r in range(ROWS)) > 0.1 * vdd:
            fail("sleep: a word line is high")
        if float(np.min(d["v(pcb)"][ks])) < 0.9 * vdd:
            fail("sleep: PCB not high")
        # the replica word line on (RWLB low): the replica cells hold RBL at 0, so SE and SEI stay high and the
        # sense amplifiers sit latched with their isolation off (docs/pattern.md, "Retention leakage of the block")
        if float(np.min(d["v(rwl)"][ks])) < 0.9 * vdd:
            fail("sleep: the replica word line not on")
    for k, vals in acc.items():
        vals = [x for x in vals if not math.isnan(x)]
        if k in ("pcb_to_wl_ps", "wl_off_to_pcb_ps", "se_to_le_ps", "le_pulse_ps", "wl_write_pulse_ns",
                 "wl_off_to_wen_off_ps", "wl_read_pulse_ns", "le_after_sa_ps", "wl_after_boost_ns",
                 "wl_after_wen_ns", "wen_off_to_pcb_ps"):
            out[k] = min(vals) if vals else math.nan
        else:
            out[k] = max(vals) if vals else math.nan
    return out


UNITS = {"ns": "ns", "ps": "ps"}


def bench(ctx: BenchContext) -> list[dict]:
    """The access program and the setup/hold sweep (ipmarg/logic/setup_hold.py, unless ctx.extra['setup_hold'] is
    False), every corner and supply, in one batch of parallel ngspice processes."""
    from . import setup_hold
    _views(ctx)
    # ctx.extra['points'] / ['setup_hold_points']: (corner, supply) pairs instead of every corner x supply
    # (points = []: the setup/hold sweep alone)
    points = ctx.extra.get("points")
    if points is None:
        points = [(c, v) for c in ctx.corners for v in ctx.vdds]
    jobs, metas = [], []
    for corner, vdd in points:
        j, m = _job(ctx, corner, vdd)
        jobs.append(j)
        metas.append(m)
    sh = []
    if ctx.extra.get("setup_hold", True):
        sh_points = ctx.extra.get("setup_hold_points")
        for corner, vdd in (points if sh_points is None else sh_points):
            sh.append(setup_hold.job(ctx, corner, vdd))
    res = spice.run_jobs(jobs + [j for j, _ in sh], ctx.workers, keep_dir=ctx.keep_dir)
    rows = []
    for r_all, (_, m) in zip(res[len(jobs):], sh):
        rows += setup_hold.rows_of(r_all, m, ctx.views.view)
    for r_all, m in zip(res[:len(jobs)], metas):
        for r in m["runs"]:
            a = analyse(r_all[r["file"]], m)
            cond = (m["corner"], r["temp_c"], m["vdd"])
            for k, v in a.items():
                if k in ("ok", "why") or (k in BOOST_MODE_ONLY and not m["nblen"]):
                    continue
                unit = "ns" if k.endswith("_ns") else "ps"
                rows.append(row(k, v, unit, *cond, f"period {m['period']:g} ns", ctx.views.view, BENCH))
            rows.append(row("ctrl_function_ok", 1.0 if a["ok"] else 0.0, "", *cond,
                            "; ".join(a["why"])[:300] or "all reads and writes right", ctx.views.view, BENCH))
            spice.progress(f"  {m['corner']}/{r['temp_c']:g}C/{m['vdd']:g}V: "
                           f"{'ok' if a['ok'] else 'FAIL ' + '; '.join(a['why'][:2])}  clk->Q {a['clk_to_q_ns']:.2f} ns")
    return rows


# Limits of the verdict (`ipmarg periph --cell ctrl` prints PASS/FAIL, the tests hold the rows against them)
LIMITS = {
    "ctrl_function_ok": (1.0, None),
    "wl_write_pulse_ns": (1.8, None),       # a write word line of at least 1.8 ns at every supply
    "wl_after_wen_ns": (2.3, None),         # write_driver's contract (coord/write.md): WL until >= WE + 2.3 ns
    "wen_to_wl_ps": (None, 100.0),          # WL no later than 0.1 ns after WE
    "wl_off_to_wen_off_ps": (100.0, None),  # WE falls >= 0.1 ns after the word line (coord/write.md)
    "wen_off_to_pcb_ps": (100.0, None),     # precharge >= 0.1 ns after WE falls (coord/write.md)
    "droopb_lag_ps": (0.0, None),           # DROOPB falls after DROOP rose (coord/sleep.md: the switch lets go first)
    "pcb_to_wl_ps": (50.0, None),           # precharge off before the word line rises
    "wl_off_to_pcb_ps": (50.0, None),       # precharge on only after the word line is off
    "le_after_sa_ps": (0.0, None),          # the output latch opens on resolved sense-amplifier data
    "wl_after_boost_ns": (1.0, None),       # write_driver's boost contract: WL >= 1.0 ns after BOOST (0.9 V)
    "setup_a_ps": (None, 200.0), "hold_a_ps": (None, 250.0),
    "setup_d_ps": (None, 200.0), "hold_d_ps": (None, 250.0),
    "setup_cs_ps": (None, 200.0), "hold_cs_ps": (None, 250.0),
}


def violations(rows: list) -> list:
    """Rows outside LIMITS (NaN counts as outside): (figure, value, condition)."""
    out = []
    for r in rows:
        lim = LIMITS.get(r["figure"])
        if not lim:
            continue
        lo, hi = lim
        v = r["value"]
        if math.isnan(v) or (lo is not None and v < lo) or (hi is not None and v > hi):
            out.append((r["figure"], v, f"{r['corner']}/{r['temp_c']:g}C/{r['vdd_v']:g}V"))
    return out


def verdict(rows: list) -> tuple[bool, str]:
    bad = violations(rows)
    by = lambda f, pick: pick((r["value"] for r in rows if r["figure"] == f and not math.isnan(r["value"])),
                              default=math.nan)
    summary = (f"clk->Q <= {by('clk_to_q_ns', max):.2f} ns, WL write pulse >= {by('wl_write_pulse_ns', min):.2f} ns, "
               f"LE after SA >= {by('le_after_sa_ps', min):.0f} ps, setup <= "
               f"{max(by('setup_a_ps', max), by('setup_d_ps', max), by('setup_cs_ps', max)):.0f} ps, hold <= "
               f"{max(by('hold_a_ps', max), by('hold_d_ps', max), by('hold_cs_ps', max)):.0f} ps")
    if bad:
        return False, f"{len(bad)} figures outside their limits, first {bad[0][0]} = {bad[0][1]:.3g} at {bad[0][2]}; " + summary
    return True, summary
