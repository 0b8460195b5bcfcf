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
from ..errors import IpmargError, SimulationError
from ..pattern import bench, block, patfile, plots, retention, wake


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


def result_rows(r: bench.RunResult, detail: str, fault: str = "", array: tuple[int, int] = (0, 0)) -> list[dict]:
    c = r.cond
    base = dict(corner=c.corner, temp_c=c.temp_c, vdd_v=c.vdd_v, view=r.view, bench="pattern",
                detail=detail + (f" fault={fault}" if fault else ""))
    out = [dict(figure="pattern_pass", value=float(r.passed), unit="1", **base),
           dict(figure="pattern_failed_steps", value=float(len(r.fails)), unit="1", **base),
           dict(figure="sim_speed_ns_per_s", value=r.speed_ns_per_s, unit="ns/s", **base)]
    if math.isfinite(r.access_ns):
        out.append(dict(figure="access_time_ns", value=r.access_ns, unit="ns", **base))
    if math.isfinite(r.busy_ns):
        out.append(dict(figure="cycle_time_ns", value=r.busy_ns, unit="ns", **base))
    lo = _finite([s.bl_swing_at_se_mv for s in r.steps if s.op == "read"])
    hi = _finite([s.bl_swing_at_se_max_mv for s in r.steps if s.op == "read"])
    if lo and hi:
        # the extracted 16x16 block's own reads hold the spec row bl_swing beside the replica bench's far-end read.
        # Not the schematic block's: the netlister's netlist (the LVS reference) carries no wire capacitance, so its
        # bitlines, RBL and word lines are lighter than drawn and its swing is not the block's (docs/pattern.md);
        # nor a smaller block's (it reuses the 16-row replica)
        fig = "bl_swing_at_se_mv" if array == (16, 16) and r.view == "post" else "pattern_bl_swing_at_se_mv"
        what = f" every read's {{}} over the {array[1]} columns when SE crosses VDD/2"
        out.append(dict(figure=fig, value=min(lo), unit="mV", **{**base, "detail": base["detail"] + what.format("smallest")}))
        out.append(dict(figure=fig, value=max(hi), unit="mV", **{**base, "detail": base["detail"] + what.format("largest")}))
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


def wake_rows(w: wake.WakeResult, fault: str = "") -> list[dict]:
    """The wake row's figures."""
    c = w.cond
    base = dict(corner=c.corner, temp_c=c.temp_c, vdd_v=c.vdd_v, view=w.view, bench="pattern wake",
                detail=f"first read after sleep; tried {len(w.tried)}" + (f" fault={fault}" if fault else ""))
    big = float("inf")
    return [dict(figure="wake_to_read_ns", value=w.wake_to_read_ns if w.found else big, unit="ns", **base),
            dict(figure="wake_clk_ns", value=w.wake_clk_ns if w.found else big, unit="ns", **base),
            dict(figure="wake_vddc_sleep_mv", value=1e3 * w.vddc_sleep_end_v, unit="mV", **base)]


def retention_rows(r: retention.RetentionResult, fault: str = "") -> list[dict]:
    """The block's retention leakage (ipmarg/pattern/retention.py): the spec row's figure
    array_retention_leakage_ratio (the current fed into the array's retention domain, sleep over active idle) and,
    as information, the whole block's VDD current in both states and their ratio."""
    c = r.cond
    s, a = r.sleep, r.idle
    base = dict(corner=c.corner, temp_c=c.temp_c, vdd_v=c.vdd_v, view=r.view, bench="pattern wake (block)")
    d = retention.describe(r)
    rows = [("array_retention_leakage_ratio", r.ratio, "1", f"{d}"),
            ("array_retention_feed_ratio", r.feed_ratio, "1", "feed sleep / idle, whatever the sleep state"),
            ("retention_state_ok", 0.0 if r.state_problems else 1.0, "1",
             "; ".join(r.state_problems) or "the drawn sleep state: SE, SEI high, RBL 0, bitlines at VDDC, "
                                              "block current below active idle"),
            ("array_retention_feed_sleep_na", 1e9 * s.feed_a, "nA", "current fed into the retention domain, sleep"),
            ("array_retention_feed_idle_na", 1e9 * a.feed_a, "nA", "current fed into the retention domain, idle"),
            ("block_retention_leakage_ratio", r.block_ratio, "1",
             "whole block VDD current sleep / active idle (periphery not power-gated; information)"),
            ("block_sleep_current_na", 1e9 * s.block_a, "nA", "VDD current in the retention steady state (DC)"),
            ("block_idle_current_na", 1e9 * a.block_a, "nA", "VDD current in active idle (SLEEP = 0, CS = 0, DC)"),
            ("retention_block_vddc_mv", 1e3 * s.vddc_v, "mV", "VDDC in the block's retention steady state"),
            ("retention_block_bl_max_mv", 1e3 * s.levels["bl_max"], "mV",
             "highest bitline in the block's retention steady state")]
    tag = f" fault={fault}" if fault else ""
    return [dict(figure=f, value=v, unit=u, detail=dd + tag, **base) for f, v, u, dd in rows]


def limits() -> dict:
    """The spec's limits of the rows this bench measures (its own verdict holds them)."""
    from .. import spec as specmod
    sp = specmod.load(Path(__file__).resolve().parents[2] / "spec" / "sg13g2_6t.yaml")
    return {r.id: r for r in sp.rows}


def run(args) -> int:
    rows, cols = patfile.parse_array(args.array)
    pdk.pdk_root()
    conds = conditions(args)
    no_pattern = str(args.seq).strip().lower() == "none"
    if no_pattern and not (args.wake or args.retention):
        raise IpmargError("--seq none runs no pattern: give --wake and/or --retention")
    if no_pattern and args.verilog:
        raise IpmargError("--verilog plays the pattern: drop --seq none")
    if args.retention and ((rows, cols) != (16, 16) or any(abs(c.vdd_v - 1.2) > 1e-6 for c in conds)):
        raise IpmargError("--retention: the spec row's block is 16x16 at 1.2 V (--array 16x16, --vdd 1.2)")
    p = None if no_pattern else get_pattern(args, rows, cols)
    view = get_block(args, rows, cols)
    out = Path(args.out)
    # the results folder: pattern[_post][_<fault>], and without a pattern run the measurements it holds (two short
    # forms into one results folder must not overwrite each other's rows)
    only = "" if p is not None else "_" + "_".join(x for x, on in (("wake", args.wake), ("retention", args.retention))
                                                    if on)
    command = "pattern" + ("_post" if args.post_layout else "") + (f"_{args.fault}" if args.fault else "") + only
    folder = out / command / (view.name + (f"_{args.fault}" if args.fault else ""))
    patfile_path = p.write(folder / "pattern.pat") if p is not None else None
    workers = args.jobs or 2
    t0 = time.monotonic()
    keep = Path(args.keep) if getattr(args, "keep", None) else None
    what = []
    if p is not None:
        n_acc = sum(s.op in ("write", "read") for s in p.steps)
        what.append(f"{len(p.steps)} steps ({n_acc} accesses, {p.timeline()[-1]:.0f} ns)")
    what += ["wake search"] * bool(args.wake) + ["retention leakage"] * bool(args.retention)
    spice.progress(f"pattern {view.name} ({view.view}-layout{', fault ' + args.fault if args.fault else ''}): "
                   f"{', '.join(what)} x {len(conds)} conditions, {workers} workers"
                   + (f"; pattern file {patfile_path}" if patfile_path else ""))
    # every run of every condition in one pool: the pattern transients, the retention runs and the wake searches
    # (each search runs its edges one after the other: the conditions and the other measurements fill the workers)
    from concurrent.futures import ThreadPoolExecutor
    errors: list[str] = []

    def guarded(what, fn, c, *a, **kw):
        # one condition's simulation error is reported and the others' results are still written (exit 3)
        try:
            return fn(view, *a, c, **kw) if fn is bench.run else fn(view, c, *a, **kw)
        except SimulationError as exc:
            errors.append(f"{c.tag} {what}: {exc}")
            spice.progress(f"{c.tag}: {what}: ERROR {exc}")
            return None

    # the wake searches are submitted first: each is the longest chain of runs (two to four, in turn), so the
    # pattern transients and retention runs fill the other workers beside them instead of delaying their start
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        f_wakes = ([pool.submit(guarded, "wake search", wake.measure, c, workers=1, keep_dir=keep) for c in conds]
                   if args.wake else [])
        f_runs = [pool.submit(guarded, "pattern", bench.run, c, p, keep_dir=keep) for c in conds] if p is not None else []
        f_rets = ([pool.submit(guarded, "retention", retention.measure, c, keep_dir=keep) for c in conds]
                  if args.retention else [])
        runs = [r for r in (f.result() for f in f_runs) if r is not None]
        rets = [r for r in (f.result() for f in f_rets) if r is not None]
        wakes = [w for w in (f.result() for f in f_wakes) if w is not None]
    rows_out: list[dict] = []
    detail = (p.comment or "").replace("\n", "; ") if p is not None else ""
    status = 0
    for r in runs:
        d = folder / r.cond.tag
        atomic.write_csv(d / "cycles.csv", cycles_frame(r))
        rows_out += result_rows(r, detail, args.fault or "", (rows, cols))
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
    lim = limits()
    leak, wake_row = lim["retention_leakage"], lim["wake_time"]
    for r in rets:
        rows_out += retention_rows(r, args.fault or "")
        bad = r.cond.temp_c == 27.0 and not r.ratio <= leak.hi
        spice.progress(f"{r.cond.tag}: retention: {retention.describe(r)}"
                       + (f" -- FAIL: above {leak.limit_text}" if bad else ""))
        if bad:
            status = 1
    for w in wakes:
        c = w.cond
        rows_out += wake_rows(w, args.fault or "")
        ok = w.found and w.wake_to_read_ns <= wake_row.hi
        spice.progress(f"{c.tag}: wake to a correct first read {w.wake_to_read_ns:.3f} ns (first clock edge "
                       f"{w.wake_clk_ns:.3f} ns after SLEEP falls; VDDC in sleep {1e3 * w.vddc_sleep_end_v:.0f} mV; "
                       f"{len(w.tried)} runs, {w.wall_s:.0f} s)"
                       + ("" if ok else f" -- FAIL: {wake_row.figure} {wake_row.limit_text}"))
        if w.last_pass is not None and not args.no_plots:
            wp = wake.wake_pattern(rows, cols, max(0.0, w.wake_clk_ns - 0.5), setup_ns=0.5)
            plots.waveform_png(w.last_pass, wp, folder / c.tag / "wake.png",
                               f"{view.name} {view.view}-layout {c.tag}: earliest correct first read after wake")
        if not ok:
            status = 1
    wall = time.monotonic() - t0
    results.save(out, command, rows_out, meta=dict(block=view.name, view=view.view, fault=args.fault or "",
                                                   pattern=str(patfile_path or ""), wall_s=round(wall, 1)))
    spice.progress(f"pattern: {len(rows_out)} rows -> {out / command / 'results.csv'} ({wall:.0f} s)")
    if errors:
        spice.progress(f"pattern: {len(errors)} simulation(s) did not run to their end: " + "; ".join(errors)[:600])
        return SimulationError.exit_code
    return status
