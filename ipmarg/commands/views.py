"""ipmarg views: the block's hand-over views (issue 12) and their tool checks.

    ipmarg views --array 16x16                 LEF + Liberty (6 corners, extracted block) + behavioural Verilog
    ipmarg views --array 16x16 --check         ... and load each into OpenROAD / OpenSTA / iverilog / yosys
    ipmarg views --array 16x16 --flow          ... and run the wrapper design through the OpenROAD flow

Writes under <out>/views/<block>/: <block>.lef, <block>_<corner>.lib (+ .json, the characterization data),
<block>.v, checks/*, flow/*; `--install DIR` copies the small text views (LEF, Liberty, Verilog) to DIR (the
committed copies live in views/<block>/).
"""
from __future__ import annotations

import math
import shutil
import time
from pathlib import Path

import pandas as pd

from .. import atomic, pdk, results, spice
from ..config import parse_list
from ..errors import IpmargError
from ..pattern import bench, block, patfile
from ..views import char, checks, lef, liberty, verilog


def lib_corners(text: str | None) -> list[tuple[str, float, float]]:
    if not text or text == "all":
        return list(liberty.LIB_CORNERS)
    out = []
    for item in parse_list(text, str, "corner list"):
        # tt, or tt/27/1.2
        f = item.split("/")
        c = pdk.check_corner(f[0])
        if len(f) == 1:
            match = [x for x in liberty.LIB_CORNERS if x[0] == c]
            out.append(match[0])
        elif len(f) == 3:
            out.append((c, pdk.check_temp(float(f[1])), pdk.check_vdd(float(f[2]))))
        else:
            raise IpmargError(f"bad corner '{item}': tt or tt/27/1.2")
    return out


def layout_of(args, rows, cols):
    """(Layout, top cell) of the block: --gds FILE, or the tile code's layout."""
    import klayout.db as kdb
    name = f"sram{rows}x{cols}"
    if args.gds:
        ly = kdb.Layout()
        ly.read(args.gds)
        top = ly.cell(name)
        if top is None:
            raise IpmargError(f"{args.gds}: no cell {name}")
        return ly, top
    return block.layout(rows, cols)


def wake_clk_from_results(out: Path, corner: str, temp: float, vdd: float) -> float | None:
    df = results.load_all(out)
    if df.empty:
        return None
    m = df[(df.figure == "wake_clk_ns") & (df.corner == corner) & (df.temp_c == temp) & (df.vdd_v == vdd)]
    m = m[m["value"].apply(lambda v: math.isfinite(float(v)))]
    return float(m["value"].max()) if len(m) else None


def run(args) -> int:
    rows, cols = patfile.parse_array(args.array, max_dim=32)
    name = f"sram{rows}x{cols}"
    out = Path(args.out)
    folder = out / "views" / name
    folder.mkdir(parents=True, exist_ok=True)
    t_start = time.monotonic()
    status = 0
    rows_out: list[dict] = []
    # ------------------------------------------------------------------ LEF
    ly, top = layout_of(args, rows, cols)
    gds = folder / f"{name}.gds"
    ly.write(str(gds))
    ports = lef.block_ports(rows, cols)
    macro = lef.from_layout(ly, top, ports, name=name)
    lef_path = folder / f"{name}.lef"
    atomic.write_text(lef_path, lef.lef_text(macro))
    area = macro.width * macro.height
    spice.progress(f"views: {lef_path} ({macro.width:.3f} x {macro.height:.3f} um, {len(macro.pins)} pins)")
    # ------------------------------------------------------------------ Liberty
    libs: dict = {}
    if not args.no_liberty:
        pdk.pdk_root()
        if args.netlist:
            view = block.from_file(args.netlist, rows, cols, "pre" if args.pre_layout else "post")
        else:
            view = block.from_tile(rows, cols, post_layout=not args.pre_layout, out=out)
        for c, t, v in lib_corners(args.corners):
            cond = pdk.Condition(c, t, v)
            t_wake = wake_clk_from_results(out, c, t, v) or 0.0
            d = char.characterize(view, cond, area, t_wake=t_wake, workers=args.jobs or 2)
            p = folder / f"{d.lib_name}.lib"
            atomic.write_text(p, liberty.liberty_text(d))
            d.save(folder / f"{d.lib_name}.json")
            libs[(c, t, v)] = (p, d)
            cq = d.clkq_at(char.NOMINAL_SLEW_NS, char.NOMINAL_LOAD_PF)
            spice.progress(f"views: {p.name}: clk->Q {cq:.3f} ns (at {char.NOMINAL_SLEW_NS} ns, "
                           f"{char.NOMINAL_LOAD_PF * 1e3:g} fF), setup A/D/WE/CS "
                           f"{'/'.join(f'{d.setup[k]:.3f}' for k in ('A', 'D', 'WE', 'CS'))} ns, "
                           f"leakage {d.leak_active_nw:.1f} / sleep {d.leak_sleep_nw:.1f} nW, "
                           f"{d.extra['sim_ns'] / max(1e-9, d.extra['wall_s']):.0f} simulated ns/s")
            base = dict(corner=c, temp_c=t, vdd_v=v, view=d.view, bench="views liberty", detail=d.lib_name)
            rows_out += [dict(figure="lib_clk_to_q_ns", value=cq, unit="ns", **base),
                         dict(figure="lib_setup_ns", value=max(d.setup.values()), unit="ns", **base),
                         dict(figure="lib_hold_ns", value=max(d.hold.values()), unit="ns", **base),
                         dict(figure="lib_leakage_nw", value=d.leak_active_nw, unit="nW", **base),
                         dict(figure="lib_sleep_leakage_nw", value=d.leak_sleep_nw, unit="nW", **base),
                         dict(figure="lib_read_energy_pj", value=d.e_read_pj, unit="pJ", **base),
                         dict(figure="lib_write_energy_pj", value=d.e_write_pj, unit="pJ", **base)]
    # ------------------------------------------------------------------ Verilog
    timing = dict(verilog.DEFAULT_TIMING)
    tt = libs.get(("tt", 27.0, 1.2))
    if tt:
        d = tt[1]
        timing.update(t_access=d.clkq_at(char.NOMINAL_SLEW_NS, char.NOMINAL_LOAD_PF), t_wake=d.t_wake,
                      min_high=d.min_high, min_low=d.min_low, setup=d.setup, hold=d.hold)
    v_path = folder / f"{name}.v"
    atomic.write_text(v_path, verilog.model_text(rows, cols, timing, corner=tt[1].lib_name if tt else "placeholder"))
    spice.progress(f"views: {v_path}")
    # ------------------------------------------------------------------ checks
    if args.check:
        lc = checks.lef_check(lef_path, name, macro.width, macro.height, len(ports), folder / "checks" / "lef")
        spice.progress(f"views check: OpenROAD LEF {'OK' if lc.ok else 'FAIL ' + '; '.join(lc.fails)}")
        status |= 0 if lc.ok else 1
        cov = lef.coverage(ly, top, lef_path.read_text())
        spice.progress(f"views check: LEF PIN+OBS against the layout's metal (fill included) "
                       f"{'OK' if cov.ok else 'FAIL ' + '; '.join(cov.fails)}")
        status |= 0 if cov.ok else 1
        exp = checks.expected_arcs(rows, cols)
        for (c, t, v), (p, d) in libs.items():
            sc = checks.sta_check(p, name, rows, cols, c, char.NOMINAL_SLEW_NS, char.NOMINAL_LOAD_PF,
                                  folder / "checks" / f"sta_{d.oc_name}")
            got = max(sc.clkq_ns.values()) if sc.clkq_ns else math.nan
            want = d.clkq_at(char.NOMINAL_SLEW_NS, char.NOMINAL_LOAD_PF)
            ok = (sc.ok_run and sc.clk_to_q == exp["clk_to_q"] and sc.setup == exp["setup"]
                  and sc.hold == exp["hold"] and abs(got - want) <= 0.05 * want)
            spice.progress(f"views check: OpenSTA {p.name}: arcs {sc.clk_to_q}/{sc.setup}/{sc.hold} "
                           f"(want {exp['clk_to_q']}/{exp['setup']}/{exp['hold']}), clk->Q {got:.4f} ns "
                           f"{'OK' if ok else 'FAIL'}")
            status |= 0 if ok else 1
        verilog.yosys_check(v_path, name)
        spice.progress("views check: yosys read_slang + hierarchy -check OK")
        p = patfile.build(rows, cols, seq="write,sleep,wake,read", data="checker", cycles=2 * rows, sleep_ns=100,
                          wake_ns=max(8.0, timing["t_wake"] + 1))
        sim = verilog.run_iverilog(v_path, p, folder / "checks" / "iverilog")
        diffs = verilog.compare(p, *verilog.expected_reference(p), sim)
        spice.progress(f"views check: iverilog on the pattern: {'OK' if not diffs else diffs[0]}")
        status |= 1 if diffs else 0
    if args.flow:
        from ..views import flow
        need = {k: libs.get(key, (None,))[0] for k, key in
                (("typ", ("tt", 27.0, 1.2)), ("slow", ("ss", 125.0, 1.08)), ("fast", ("ff", -40.0, 1.32)))}
        stem = {"typ": "typ_1p20V", "slow": "slow_1p08V", "fast": "fast_1p32V"}
        for k in need:
            for where in (folder, Path(args.install or "views") / name):
                cand = sorted(where.glob(f"{name}_{stem[k]}*.lib"))
                if need[k] is None and cand:
                    need[k] = cand[0]
        if None in need.values():
            raise IpmargError("--flow needs the typ, slow and fast Liberty files (run without --no-liberty first)")
        vdd_layers = [g[0] for g in macro.pins["VDD"][1]]
        s = flow.FlowSetup(name, rows, cols, lef_path, gds, need, macro.width, macro.height,
                           power_layer=vdd_layers[0] if vdd_layers else "Metal4")
        d = flow.write_design(s, folder / "flow")
        r = flow.run_flow(d, folder / "flow" / "work", cores=args.jobs or 2)
        spice.progress(f"views flow: rc {r.rc}, {r.elapsed_s:.0f} s, detail-route violations {r.drt_violations}, "
                       f"macro power pins {r.power_pins}")
        rows_out.append(dict(figure="macro_flow_drt_violations", value=float(r.drt_violations if r.drt_violations
                                                                               is not None else -1), unit="1",
                             corner="tt", temp_c=27.0, vdd_v=1.2, view="post", bench="views flow",
                             detail=f"rc={r.rc} {r.elapsed_s:.0f}s"))
        status |= 0 if r.ok else 1
    if args.install:
        dest = Path(args.install) / name
        dest.mkdir(parents=True, exist_ok=True)
        for f in [lef_path, v_path] + [p for p, _ in libs.values()]:
            shutil.copyfile(f, dest / f.name)
        spice.progress(f"views: installed into {dest}")
    results.save(out, "views", rows_out, meta=dict(block=name, wall_s=round(time.monotonic() - t_start, 1)))
    return status
