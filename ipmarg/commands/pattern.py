"""ipmarg pattern: the transistor-level write / sleep / wake / read test of the whole block (issue 11).

    ipmarg pattern --array 8x8 --cycles 24 --seq write,sleep,wake,read

Builds (or reads, --pattern) the pattern file, runs one ngspice transient of the block per condition (the block from
`ipmarg tile`'s netlister, --post-layout its extraction, or --netlist FILE), and writes under <out>/pattern[_post]/:
  results.csv                   rows for `ipmarg check` / the datasheet (docs/pattern.md lists the figures)
  <block>[_<fault>]/pattern.pat the pattern file that ran (the Verilog testbench plays the same file)
  <block>[_<fault>]/<cond>/cycles.csv   one row a step: address, data written / expected / read, pass, BL swing at SE,
                                negative-BL level, VDDC, access time
  <block>[_<fault>]/<cond>/waves.png    WL, BL/BLB, SE, VDDC, Q
--wake adds the wake-to-correct-first-read search (figure wake_to_read_ns, the spec row wake_time).
--verilog runs the behavioural model through the same pattern file and compares rows and read data bit for bit.
Exit code 1 when a pattern step fails (or the model differs), 0 when everything passed.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

import pandas as pd

from .. import atomic, pdk, results, spice
from ..config import parse_list
from ..errors import IpmargError
from ..pattern import bench, block, patfile, plots, wake


def conditions(args) -> list[pdk.Condition]:
    if getattr(args, "conditions", None):
        vdd0 = parse_list(args.vdd, float, "supply list")[0]
        out = []
        for item in parse_list(args.conditions, str, "condition list"):
            f = item.split("/")
            if len(f) not in (2, 3):
                raise IpmargError(f"bad condition '{item}': corner/temp or corner/temp/vdd, e.g. ss/125")
            try:
                t, v = float(f[1]), (float(f[2]) if len(f) == 3 else vdd0)
            except ValueError:
                raise IpmargError(f"bad condition '{item}': corner/temp or corner/temp/vdd") from None
            out.append(pdk.Condition(pdk.check_corner(f[0]), pdk.check_temp(t), pdk.check_vdd(v)))
        return out
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    vdds = [pdk.check_vdd(v) for v in parse_list(args.vdd, float, "supply list")]
    return [pdk.Condition(c, t, v) for c in corners for t in temps for v in vdds]


def get_pattern(args, rows: int, cols: int) -> patfile.Pattern:
    if getattr(args, "pattern", None):
        p = patfile.read(args.pattern)
        if (p.rows, p.cols) != (rows, cols):
            raise IpmargError(f"{args.pattern} is {p.rows}x{p.cols}, --array is {rows}x{cols}")
        return p
    if args.clock <= 0:
        raise IpmargError(f"--clock {args.clock:g}: a period in ns > 0")
    return patfile.build(rows, cols, seq=args.seq, data=args.data, cycles=args.cycles, seed=args.seed,
                         clock_ns=args.clock, sleep_ns=args.sleep_ns, wake_ns=args.wake_ns)


def get_block(args, rows, cols) -> bench.BlockView:
    if getattr(args, "netlist", None):
        return block.from_file(args.netlist, rows, cols, "post" if args.post_layout else "pre", args.fault or "")
    return block.from_tile(rows, cols, post_layout=args.post_layout, fault=args.fault, out=Path(args.out))


def cycles_frame(r: bench.RunResult) -> pd.DataFrame:
    rows = []
    for s in r.steps:
        rows.append(dict(step=s.step, op=s.op, addr=s.addr, t_clk_ns=s.t_clk_ns, row=s.row, written=s.written,
                         expected=s.expected, read=s.read, ok=int(s.ok), bl_swing_at_se_mv=s.bl_swing_at_se_mv,
                         negbl_mv=s.negbl_mv, vddc_min_v=s.vddc_min_v, access_ns=s.access_ns, busy_ns=s.busy_ns,
                         why=s.why))
    return pd.DataFrame(rows)


def _finite(v):
    return [x for x in v if x is not None and math.isfinite(x)]


def result_rows(r: bench.RunResult, detail: str, fault: str = "") -> list[dict]:
    c = r.cond
    base = dict(corner=c.corner, temp_c=c.temp_c, vdd_v=c.vdd_v, view=r.view, bench="pattern",
                detail=detail + (f" fault={fault}" if fault else ""))
    i_act = bench.idle_current(r)
    out = [dict(figure="pattern_pass", value=float(r.passed), unit="1", **base),
           dict(figure="block_idle_current_na", value=1e9 * i_act, unit="nA",
                **{**base, "detail": "VDD current, active idle (SLEEP = 0, CS = 0, bitlines precharged), DC"}),
           dict(figure="pattern_failed_steps", value=float(len(r.fails)), unit="1", **base),
           dict(figure="sim_speed_ns_per_s", value=r.speed_ns_per_s, unit="ns/s", **base)]
    if math.isfinite(r.access_ns):
        out.append(dict(figure="access_time_ns", value=r.access_ns, unit="ns", **base))
    if math.isfinite(r.busy_ns):
        out.append(dict(figure="cycle_time_ns", value=r.busy_ns, unit="ns", **base))
    sw = _finite([s.bl_swing_at_se_mv for s in r.steps if s.op == "read"])
    if sw:
        out.append(dict(figure="pattern_bl_swing_at_se_mv", value=min(sw), unit="mV", **{**base, "detail": base["detail"] + " min"}))
        out.append(dict(figure="pattern_bl_swing_at_se_mv", value=max(sw), unit="mV", **{**base, "detail": base["detail"] + " max"}))
    nb = _finite([s.negbl_mv for s in r.steps if s.op == "write"])
    if nb:
        out.append(dict(figure="pattern_negbl_mv", value=max(nb), unit="mV", **{**base, "detail": base["detail"] + " least negative"}))
        out.append(dict(figure="pattern_negbl_mv", value=min(nb), unit="mV", **{**base, "detail": base["detail"] + " most negative"}))
    vw = _finite([s.vddc_min_v for s in r.steps if s.op == "write"])
    if vw:
        out.append(dict(figure="pattern_vddc_write_min_mv", value=1e3 * min(vw), unit="mV", **base))
    if math.isfinite(r.vddc_sleep_end_v):
        out.append(dict(figure="pattern_vddc_sleep_end_mv", value=1e3 * r.vddc_sleep_end_v, unit="mV", **base))
        out.append(dict(figure="pattern_vddc_sleep_slope_mv_per_us", value=r.vddc_sleep_slope_mv_per_us,
                        unit="mV/us", **base))
    return out


def wake_rows(w: wake.WakeResult, fault: str = "", run: bench.RunResult | None = None,
              array: tuple[int, int] = (0, 0)) -> list[dict]:
    """The wake row's figures; with the same condition's pattern run (its active-idle lead-in), the block's
    retention leakage ratio: VDD current in the retention steady state over VDD current in active idle, the whole
    16x16 block at 1.2 V (the spec row retention_leakage holds it beside the header bench's array figure)."""
    c = w.cond
    base = dict(corner=c.corner, temp_c=c.temp_c, vdd_v=c.vdd_v, view=w.view, bench="pattern wake",
                detail=f"first read after sleep; tried {len(w.tried)}" + (f" fault={fault}" if fault else ""))
    big = float("inf")
    out = [dict(figure="wake_to_read_ns", value=w.wake_to_read_ns if w.found else big, unit="ns", **base),
           dict(figure="wake_clk_ns", value=w.wake_clk_ns if w.found else big, unit="ns", **base),
           dict(figure="wake_vddc_sleep_mv", value=1e3 * w.vddc_sleep_end_v, unit="mV", **base),
           dict(figure="block_sleep_current_na", value=1e9 * w.i_sleep_a, unit="nA",
                **{**base, "detail": "VDD current in the retention steady state (DC operating point in sleep)"})]
    if run is not None and not fault and array == (16, 16) and abs(c.vdd_v - 1.2) < 1e-6:
        i_act = bench.idle_current(run)
        if math.isfinite(i_act) and i_act > 0 and math.isfinite(w.i_sleep_a):
            out.append(dict(figure="array_retention_leakage_ratio", value=w.i_sleep_a / i_act, unit="1",
                            **{**base, "bench": "pattern wake (16x16 block)",
                               "detail": f"16x16 block: I(VDD) sleep {1e9 * w.i_sleep_a:.1f} nA, VDDC "
                                         f"{1e3 * w.vddc_sleep_end_v:.0f} mV / active idle {1e9 * i_act:.1f} nA"}))
    return out


def run(args) -> int:
    rows, cols = patfile.parse_array(args.array)
    pdk.pdk_root()
    conds = conditions(args)
    p = get_pattern(args, rows, cols)
    view = get_block(args, rows, cols)
    out = Path(args.out)
    command = "pattern" + ("_post" if args.post_layout else "") + (f"_{args.fault}" if args.fault else "")
    folder = out / command / (view.name + (f"_{args.fault}" if args.fault else ""))
    patfile_path = p.write(folder / "pattern.pat")
    workers = args.jobs or 2
    t0 = time.monotonic()
    n_acc = sum(s.op in ("write", "read") for s in p.steps)
    spice.progress(f"pattern {view.name} ({view.view}-layout{', fault ' + args.fault if args.fault else ''}): "
                   f"{len(p.steps)} steps ({n_acc} accesses, {p.timeline()[-1]:.0f} ns) x {len(conds)} conditions, "
                   f"{workers} workers; pattern file {patfile_path}")
    keep = Path(args.keep) if getattr(args, "keep", None) else None
    runs = bench.run_many([(view, p, c) for c in conds], workers=workers, keep_dir=keep)
    rows_out: list[dict] = []
    detail = (p.comment or "").replace("\n", "; ")
    status = 0
    for r in runs:
        d = folder / r.cond.tag
        atomic.write_csv(d / "cycles.csv", cycles_frame(r))
        rows_out += result_rows(r, detail, args.fault or "")
        if not args.no_plots:
            plots.waveform_png(r, p, d / "waves.png", f"{view.name} {view.view}-layout {r.cond.tag}: {detail}")
        fails = r.fails
        spice.progress(f"{r.cond.tag}: {'PASS' if not fails else 'FAIL'} {len(p.steps) - len(fails)}/{len(p.steps)} steps, "
                       f"access {r.access_ns:.3f} ns, busy {r.busy_ns:.3f} ns, "
                       f"{r.speed_ns_per_s:.1f} simulated ns per wall s")
        for s in fails[:6]:
            spice.progress(f"    step {s.step} {s.op} A={s.addr}: {s.why}")
        if fails:
            status = 1
    if args.verilog:
        from ..views import verilog as V
        for r in runs:
            t_acc = r.access_ns if math.isfinite(r.access_ns) else V.DEFAULT_TIMING["t_access"]
            mv = folder / r.cond.tag / f"{view.name}.v"
            atomic.write_text(mv, V.model_text(rows, cols, dict(t_access=t_acc, t_wake=0.0), corner=r.cond.tag))
            sim = V.run_iverilog(mv, p, folder / r.cond.tag / "iverilog", nblen=bench.nblen_for(r.cond.vdd_v))
            ref_rows = {s.step: s.row for s in r.steps if s.row is not None}
            ref_q = {s.step: s.read for s in r.steps if s.op == "read"}
            diffs = V.compare(p, ref_rows, ref_q, sim)
            rows_out.append(dict(figure="verilog_mismatches", value=float(len(diffs)), unit="1", corner=r.cond.corner,
                                 temp_c=r.cond.temp_c, vdd_v=r.cond.vdd_v, view=view.view, bench="pattern iverilog",
                                 detail=detail))
            spice.progress(f"{r.cond.tag}: behavioural Verilog vs transistor level: "
                           f"{'equal bit for bit' if not diffs else f'{len(diffs)} differences'}")
            for d_ in diffs[:4]:
                spice.progress("    " + d_)
            if diffs:
                status = 1
    if args.wake:
        # conditions in parallel; each search gets the workers left over (its first run is one edge)
        from concurrent.futures import ThreadPoolExecutor
        per = max(1, workers // max(1, len(conds)))
        with ThreadPoolExecutor(max_workers=max(1, workers // per)) as pool:
            wakes = list(pool.map(lambda c: wake.measure(view, c, workers=per, keep_dir=keep), conds))
        for c, w in zip(conds, wakes):
            same = next((r for r in runs if r.cond == c), None)
            rows_out += wake_rows(w, args.fault or "", same, (rows, cols))
            spice.progress(f"{c.tag}: wake to a correct first read {w.wake_to_read_ns:.3f} ns (first clock edge "
                           f"{w.wake_clk_ns:.3f} ns after SLEEP falls; VDDC in sleep {1e3 * w.vddc_sleep_end_v:.0f} mV, "
                           f"VDD current in sleep {1e9 * w.i_sleep_a:.1f} nA; "
                           f"{len(w.tried)} runs, {w.wall_s:.0f} s)")
            if w.last_pass is not None and not args.no_plots:
                wp = wake.wake_pattern(rows, cols, max(0.0, w.wake_clk_ns - 0.5), setup_ns=0.5)
                plots.waveform_png(w.last_pass, wp, folder / c.tag / "wake.png",
                                   f"{view.name} {view.view}-layout {c.tag}: earliest correct first read after wake")
            if not w.found:
                status = 1
    wall = time.monotonic() - t0
    results.save(out, command, rows_out, meta=dict(block=view.name, view=view.view, fault=args.fault or "",
                                                   pattern=str(patfile_path), wall_s=round(wall, 1)))
    spice.progress(f"pattern: {len(rows_out)} rows -> {out / command / 'results.csv'} ({wall:.0f} s)")
    return status
