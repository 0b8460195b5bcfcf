"""Sign-off of the whole block: KLayout DRC with the kit's full deck (main + extra + antenna + density, on the
filled block), flat LVS (Magic extraction of the flattened block against the netlister's schematic, netgen), and
Magic R+C extraction of the whole block (the netlist the pattern test and the Liberty use).

`make drc|lvs|pex CELL=sram16x16` reach these through ipmarg.signoff (a block name dispatches here). Everything
goes to <out>/tile/<block>/{drc,lvs,pex}/; the verdict is one line, the exit code non-zero on any failure.
"""
from __future__ import annotations

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import atomic
from ..errors import IpmargError
from ..signoff import drc as cell_drc, flow, lvs as cell_lvs


def jobs() -> int:
    """Parallel DRC parts: IPMARG_JOBS if set, else the cores this process may use, at most 8."""
    n = int(os.environ.get("IPMARG_JOBS", "0") or 0) or len(os.sched_getaffinity(0))
    return max(1, min(8, n))


@dataclass
class DrcRun:
    counts: dict
    seconds: float
    lyrdb: Path
    density: bool
    antenna: bool

    @property
    def total(self) -> int:
        return sum(self.counts.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        return ", ".join(f"{r} {n}" for r, n in sorted(self.counts.items(), key=lambda kv: (-kv[1], kv[0])))


def run_drc(gds: Path, top: str, run_dir: Path, density: bool = True, antenna: bool = True,
            n_jobs: int | None = None) -> DrcRun:
    """The kit's run_drc.py: main tables + extra deck (+ antenna, + density) on `top`."""
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.lyrdb"):
        f.unlink()
    cmd = [sys.executable, cell_drc.deck(), f"--path={Path(gds).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", f"--mp={n_jobs or jobs()}"]
    if not density:
        cmd.append("--no_density")
    if antenna:
        cmd.append("--antenna")
    proc = flow.run_tool(cmd, run_dir, run_dir / "drc.log", timeout_s=3600, what="KLayout DRC")
    dbs = sorted(run_dir.glob("*_full.lyrdb"))
    if not dbs:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
        raise IpmargError(f"KLayout DRC produced no report (exit {proc.returncode}): {' | '.join(tail)}")
    counts, _ = cell_drc.read_lyrdb(dbs[0])
    if proc.returncode not in (0, 1):
        raise IpmargError(f"KLayout DRC failed (exit {proc.returncode}); log {run_dir / 'drc.log'}")
    if proc.returncode == 1 and not counts:
        raise IpmargError(f"KLayout DRC reported violations but {dbs[0]} lists none")
    return DrcRun(counts, time.monotonic() - t0, dbs[0], density, antenna)


def flat_gds(ly, top, path: Path, skip: tuple = ()) -> Path:
    """The block flattened into one cell (a copy; the hierarchical layout stays as built), for LVS and PEX: the
    extracted netlist is then a flat list of kit devices and nothing of ours can hide in a black box."""
    import klayout.db as kdb
    from .. import layout_util as lu
    flat = kdb.Layout()
    flat.dbu = ly.dbu
    cell = flat.create_cell(top.name)
    if skip:
        # a copy of the top without the skipped children (the fill, for the R+C extraction)
        names = {c.name for c in skip}
        src = ly.cell(top.cell_index())
        tmp = ly.create_cell(top.name + "_noskip")
        tmp.copy_shapes(src)
        for inst in src.each_inst():
            if ly.cell(inst.cell_index).name not in names:
                tmp.insert(inst.cell_inst)
        cell.copy_tree(tmp)
        ly.delete_cell(tmp.cell_index())
    else:
        cell.copy_tree(top)
    cell.flatten(-1, True)
    for ci in [c.cell_index() for c in flat.each_cell() if c.cell_index() != cell.cell_index()]:
        if flat.is_valid_cell_index(ci):
            flat.delete_cell(ci)
    return lu.write_gds(flat, cell, path)


def run_lvs(gds: Path, top: str, schematic: Path, run_dir: Path):
    """Magic extraction of the flat block + netgen against the schematic netlist (verdict rules of
    ipmarg/signoff/lvs.py: unique match, no property error, pins equal, no black box of our own)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    ext = cell_lvs.extract(gds, top, run_dir, "lvs")
    res = cell_lvs.compare(ext, Path(schematic), top, run_dir)
    shorts = text_shorts(run_dir / f"{top}.ext")
    if shorts:
        # two different net labels on one net: a short netgen cannot see when the circuit stays isomorphic
        # (e.g. two word lines crossed between the decoder and the array: rows are interchangeable)
        res.unique = False
        res.final = "text short: " + ", ".join(f"{a} = {b}" for a, b in shorts[:4]) + (
            f" (+{len(shorts) - 4} more)" if len(shorts) > 4 else "")
    return res


def text_shorts(ext: Path) -> list[tuple[str, str]]:
    """Pairs of different labels Magic found on one net (`equiv` records of the .ext file): a text short."""
    out = []
    if not Path(ext).is_file():
        return out
    for line in Path(ext).read_text().splitlines():
        if line.startswith("equiv "):
            f = line.split('"')
            if len(f) >= 4:
                a, b = f[1], f[3]
                if a != b and "/" not in a + b and "#" not in a + b:
                    out.append(tuple(sorted((a, b))))
    return sorted(set(out))


def _block(name: str):
    """The filled block (tiler.filled: built once per state of the sources, for DRC, LVS and the extraction)."""
    from . import config, tiler
    return tiler.filled(config.from_name(name))


def _save_time(out: Path, name: str, step: str, seconds: float, extra: dict | None = None) -> None:
    """Append this step's run time to <out>/signoff/<block>/times.json (the README's table reads them)."""
    import json
    f = Path(out) / "signoff" / name / "times.json"
    data = json.loads(f.read_text()) if f.is_file() else {}
    cores = len(os.sched_getaffinity(0))
    data.setdefault(step, {})[str(cores)] = dict(seconds=round(seconds, 1), jobs=jobs(), **(extra or {}))
    atomic.write_json(f, data)


def drc_block(name: str, out: Path, density: bool = True, antenna: bool = True) -> tuple[bool, str]:
    from .. import layout_util as lu
    t0 = time.monotonic()
    blk = _block(name)
    d = flow.run_dir(out, name, "drc")
    gds = lu.write_gds(blk.ly, blk.top, d / f"{name}.gds")
    res = run_drc(gds, name, d, density=density, antenna=antenna)
    secs = time.monotonic() - t0
    _save_time(out, name, "drc", secs, dict(drc_s=round(res.seconds, 1)))
    scope = "kit deck main + extra" + (" + antenna" if antenna else "") + (" + density (filled)" if density else "")
    if res.clean:
        return True, f"DRC {name}: PASS  0 errors ({scope}) [{secs:.0f} s]"
    return False, f"DRC {name}: FAIL  {res.total} errors: {res.summary()} ({scope}) report {res.lyrdb}"


def lvs_block(name: str, out: Path) -> tuple[bool, str]:
    t0 = time.monotonic()
    blk = _block(name)
    d = flow.run_dir(out, name, "lvs")
    gds = flat_gds(blk.ly, blk.top, d / f"{name}.flat.gds")
    ref = d / f"{name}.schematic.spice"
    atomic.write_text(ref, blk.netlist.text())
    res = run_lvs(gds, name, ref, d)
    secs = time.monotonic() - t0
    _save_time(out, name, "lvs", secs)
    if res.clean:
        return True, (f"LVS {name}: PASS  flat block, circuits match uniquely; {len(res.pins_schematic)} pins matched; "
                      f"no property errors, no black box [{secs:.0f} s]")
    return False, f"LVS {name}: FAIL  {brief(res)} (report {res.report})"


def pex_block(name: str, out: Path, with_res: bool = True) -> tuple[bool, str]:
    """Magic R+C extraction of the flat block: <out>/signoff/<block>/pex/<block>.pex.spice, the netlist the pattern
    test and the Liberty characterisation use."""
    from ..signoff import pex as cell_pex
    t0 = time.monotonic()
    blk = _block(name)
    d = flow.run_dir(out, name, "pex")
    # the fill's floating islands stay out of the extraction (capacitor-only nodes); DRC and LVS include it
    skip = (blk.fill_cell,) if blk.fill_cell is not None else ()
    gds = flat_gds(blk.ly, blk.top, d / f"{name}.flat.gds", skip=skip)
    spice = cell_lvs.extract(gds, name, d, "pex", with_res=with_res)
    text = spice.read_text()
    n = cell_pex.stats(text)
    ext_ports = cell_lvs.subckt_ports(text, name)
    ref_ports = list(blk.netlist.ports)
    secs = time.monotonic() - t0
    _save_time(out, name, "pex", secs, dict(devices=n["X"], r=n["R"], c=n["C"]))
    if sorted(ext_ports) != sorted(ref_ports):
        return False, (f"PEX {name}: FAIL  extracted ports differ from the block's: missing "
                       f"{sorted(set(ref_ports) - set(ext_ports))}, extra {sorted(set(ext_ports) - set(ref_ports))}")
    return True, (f"PEX {name}: PASS  extracted {spice.name}: {n['X']} devices, {n['R']} R, {n['C']} C "
                  f"({'R+C' if with_res else 'C only'}) [{secs:.0f} s]")


def main(step: str, name: str, out: Path) -> int:
    """`make drc|lvs|pex CELL=<block>`: one verdict line, exit 0 / 1 (fail) / 2 (bad input, tool error)."""
    from ..errors import IpmargError
    try:
        fn = dict(drc=drc_block, lvs=lvs_block, pex=pex_block)[step]
        ok, verdict = fn(name, Path(out))
    except IpmargError as exc:
        print(f"{step.upper()} {name}: ERROR  {exc}")
        return exc.exit_code
    print(verdict, flush=True)
    return 0 if ok else 1


FAULT_CHECK = {"wl_vddc_short": "lvs", "swap_wl": "lvs", "poly_space": "drc"}


def fault_block(name: str, fault: str, out: Path) -> tuple[bool, str]:
    """Plant a block-level fault (ipmarg/tile/tiler.py FAULTS) and run the check that must catch it; returns
    (caught, verdict). poly_space runs the kit deck's GatPoly table only (the rule it must trip; the full deck
    runs in the block's own DRC)."""
    from .. import layout_util as lu
    from . import config, tiler
    cfg = config.from_name(name)
    blk = tiler.build(cfg, fault=fault)
    d = flow.run_dir(out, name, f"fault_{fault}")
    t0 = time.monotonic()
    if FAULT_CHECK[fault] == "drc":
        gds = lu.write_gds(blk.ly, blk.top, d / f"{name}.gds")
        res = run_drc_tables(gds, name, d, ["gatpoly"])
        caught = res.counts.get("Gat.b", 0) > 0
        found = res.summary() or "no errors"
        return caught, (f"fault {fault} ({name}): {'CAUGHT' if caught else 'MISSED'}  DRC found {found} "
                        f"[{time.monotonic() - t0:.0f} s]")
    gds = flat_gds(blk.ly, blk.top, d / f"{name}.flat.gds")
    ref = d / f"{name}.schematic.spice"
    atomic.write_text(ref, blk.netlist.text())
    res = run_lvs(gds, name, ref, d)
    caught = not res.clean
    return caught, (f"fault {fault} ({name}): {'CAUGHT' if caught else 'MISSED'}  LVS {brief(res)} "
                    f"[{time.monotonic() - t0:.0f} s]")


def brief(res) -> str:
    """One short line of an LVS result: the final verdict, the first pin differences, property errors."""
    if res.clean:
        return "clean"
    out = [res.final or "no final result"]
    if not res.pins_ok:
        diff = [f"{a}/{b}" for a, b in zip(res.pins_layout, res.pins_schematic) if a != b]
        out.append(f"{len(diff)} pin differences (e.g. {', '.join(diff[:3])})")
    if res.property_errors:
        out.append(f"property errors: {res.property_errors[0]}")
    if res.black_boxes:
        out.append(f"black box: {', '.join(res.black_boxes)}")
    return "; ".join(out)


def run_drc_tables(gds: Path, top: str, run_dir: Path, tables: list[str], n_jobs: int | None = None) -> DrcRun:
    """The kit deck's named rule tables only (no extra deck, density or antenna)."""
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    cmd = [sys.executable, cell_drc.deck(), f"--path={Path(gds).resolve()}", f"--topcell={top}",
           f"--run_dir={run_dir.resolve()}", f"--mp={n_jobs or jobs()}", "--no_density"]
    cmd += [f"--table={t}" for t in tables]
    proc = flow.run_tool(cmd, run_dir, run_dir / "drc.log", timeout_s=3600, what="KLayout DRC")
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        tail = (proc.stdout + proc.stderr).strip().splitlines()[-3:]
        raise IpmargError(f"KLayout DRC produced no report (exit {proc.returncode}): {' | '.join(tail)}")
    counts: dict = {}
    for db in dbs:
        c, _ = cell_drc.read_lyrdb(db)
        for k, v in c.items():
            counts[k] = counts.get(k, 0) + v
    return DrcRun(counts, time.monotonic() - t0, dbs[0], False, False)
