"""The views in the tools a user would load them into, with assertions on what the tools report (several stay silent
on a broken view; shared/view_checks/README.md): OpenROAD reads the LEF, OpenSTA the Liberty."""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import atomic, pdk
from ..errors import IpmargError
from .render import render

STDCELL_LIB = {"typ": "sg13g2_stdcell_typ_1p20V_25C", "slow": "sg13g2_stdcell_slow_1p08V_125C",
               "fast": "sg13g2_stdcell_fast_1p32V_m40C"}
# the standard-cell corner the flops around the block use (the kit has no 0.9 V or sf/fs standard-cell Liberty)
STDCELL_FOR = {"tt": "typ", "sf": "typ", "fs": "typ", "ss": "slow", "ff": "fast"}


def platform_dir() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise IpmargError("FLOW_HOME is not set: the OpenROAD flow's ihp-sg13g2 platform holds the tech LEF")
    d = Path(fh) / "platforms" / "ihp-sg13g2"
    if not (d / "lef" / "sg13g2_tech.lef").is_file():
        raise IpmargError(f"{d}: no lef/sg13g2_tech.lef")
    return d


def _run(cmd: list[str], cwd: Path, timeout: float = 300) -> subprocess.CompletedProcess:
    env = pdk.tool_env()
    env["TMPDIR"] = "/tmp"
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)


# --------------------------------------------------------------------------------------------------------- LEF
@dataclass
class LefCheck:
    ok: bool
    log: str
    fails: list = field(default_factory=list)
    size: tuple = (0.0, 0.0)
    pins: int = 0


def lef_check(lef: Path, name: str, expect_w: float, expect_h: float, expect_pins: int, work: Path) -> LefCheck:
    pdir = platform_dir()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "lef_check.tcl"
    atomic.write_text(tcl, render("lef_check.tcl.j2", tech_lef=pdir / "lef" / "sg13g2_tech.lef",
                                  stdcell_lef=pdir / "lef" / "sg13g2_stdcell.lef", macro_lef=Path(lef).resolve(),
                                  name=name, expect_w=f"{expect_w:.3f}", expect_h=f"{expect_h:.3f}",
                                  expect_pins=expect_pins))
    r = _run([pdk.require_tool("openroad"), "-exit", "-no_init", str(tcl)], work)
    log = r.stdout + r.stderr
    atomic.write_text(work / "lef_check.log", log)
    fails = [ln for ln in log.splitlines() if ln.startswith("FAIL") or "ERROR" in ln]
    m = re.search(r"size=([\d.]+)x([\d.]+) pins=(\d+)", log)
    ok = r.returncode == 0 and "LEF_CHECK_OK" in log and not fails
    return LefCheck(ok, log, fails, (float(m.group(1)), float(m.group(2))) if m else (0.0, 0.0),
                    int(m.group(3)) if m else 0)


# --------------------------------------------------------------------------------------------------------- STA
def sta_netlist(name: str, rows: int, cols: int, top: str = "sram_sta_top") -> str:
    """Flops (kit standard cells) on every block input, the block's Q straight to output ports. Bits written out:
    OpenSTA's Verilog reader rejects replication."""
    a = rows.bit_length() - 1
    ins = ["cs", "we"] + [f"a{i}" for i in range(a)] + [f"d{i}" for i in range(cols)]
    L = [f"module {top} (clk, rst_n, sleep, {', '.join(ins)}, " + ", ".join(f"q{i}" for i in range(cols)) + ");",
         "  input clk, rst_n, sleep;", f"  input {', '.join(ins)};",
         "  output " + ", ".join(f"q{i}" for i in range(cols)) + ";",
         "  wire " + ", ".join(f"r_{n}" for n in ins) + ";"]
    for n in ins:
        L.append(f"  sg13g2_dfrbpq_1 ff_{n} (.D({n}), .RESET_B(rst_n), .CLK(clk), .Q(r_{n}));")
    A = "{" + ", ".join(f"r_a{i}" for i in reversed(range(a))) + "}"
    D = "{" + ", ".join(f"r_d{i}" for i in reversed(range(cols))) + "}"
    Q = "{" + ", ".join(f"q{i}" for i in reversed(range(cols))) + "}"
    L.append(f"  {name} u_sram (.CLK(clk), .CS(r_cs), .WE(r_we), .SLEEP(sleep), .NBLEN(1'b0), .A({A}), .D({D}), "
             f".Q({Q}));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


@dataclass
class StaCheck:
    ok_run: bool
    log: str
    clk_to_q: int = 0
    setup: int = 0
    hold: int = 0
    clkq_ns: dict = field(default_factory=dict)     # output -> arrival ns
    checks: dict = field(default_factory=dict)      # pin -> (setup slack, hold slack)


def sta_check(lib: Path, name: str, rows: int, cols: int, corner: str, slew_ns: float, load_pf: float, work: Path,
              period_ns: float = 50.0) -> StaCheck:
    pdir = platform_dir()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    v = work / "sta_top.v"
    atomic.write_text(v, sta_netlist(name, rows, cols))
    a = rows.bit_length() - 1
    clkq_pins = " ".join(f"q{i} q{i}" for i in range(cols))
    check_pins = " ".join(["CS", "WE", "A[0]", f"A[{a - 1}]", "D[0]", f"D[{cols - 1}]"])
    tcl = work / "sta_check.tcl"
    atomic.write_text(tcl, render("liberty_sta_check.tcl.j2", stdcell_lib=pdir / "lib" / (STDCELL_LIB[STDCELL_FOR[corner]] + ".lib"),
                                  lib=Path(lib).resolve(), netlist=v, top="sram_sta_top", period=period_ns,
                                  slew=slew_ns, load=load_pf, cell=name, clkq_pins=clkq_pins,
                                  check_pins=check_pins))
    r = _run([pdk.require_tool("sta"), "-no_init", "-exit", str(tcl)], work)
    log = r.stdout + r.stderr
    atomic.write_text(work / "sta_check.log", log)
    out = StaCheck(r.returncode == 0 and "STA_DONE" in log, log)
    m = re.search(r"ARCS clk_to_q=(\d+) setup=(\d+) hold=(\d+)", log)
    if m:
        out.clk_to_q, out.setup, out.hold = map(int, m.groups())
    for m in re.finditer(r"^CLKQ (\S+) ([\d.eE+-]+)$", log, re.M):
        out.clkq_ns[m.group(1)] = float(m.group(2))
    for m in re.finditer(r"^CHECK (\S+) setup_slack=(\S+) hold_slack=(\S+)$", log, re.M):
        f = lambda s: None if s == "NONE" else float(s)  # noqa: E731
        out.checks[m.group(1)] = (f(m.group(2)), f(m.group(3)))
    return out


def expected_arcs(rows: int, cols: int) -> dict:
    """Arcs the Liberty must give: clock-to-Q per output bit; setup and hold per bit of A and D, WE and CS."""
    a = rows.bit_length() - 1
    n = a + cols + 2
    return dict(clk_to_q=cols, setup=n, hold=n)


def tmp_work(prefix: str) -> Path:
    return Path(tempfile.mkdtemp(prefix=prefix))


def liberty_verdict(lib: Path, name: str, rows: int, cols: int, corner: str, access_ns: float, work: Path,
                    slew_ns: float = 0.06, load_pf: float = 0.005, tol: float = 0.05) -> tuple[bool, list[str], StaCheck]:
    """OpenSTA on one corner's Liberty: the arc counts the block must have, and clock-to-Q (the largest over the
    outputs, at the pattern bench's slew and load) within `tol` of the transistor-level access time."""
    sc = sta_check(lib, name, rows, cols, corner, slew_ns, load_pf, work)
    exp = expected_arcs(rows, cols)
    why = []
    if not sc.ok_run:
        why.append("sta did not finish: " + " | ".join(sc.log.strip().splitlines()[-3:]))
    for k in ("clk_to_q", "setup", "hold"):
        if getattr(sc, k) != exp[k]:
            why.append(f"{getattr(sc, k)} {k} arcs, expected {exp[k]}")
    got = max(sc.clkq_ns.values()) if sc.clkq_ns else float("nan")
    if not (abs(got - access_ns) <= tol * access_ns):
        why.append(f"clock-to-Q {got:.4f} ns in STA vs {access_ns:.4f} ns transistor level (> {100 * tol:.0f} %)")
    return not why, why, sc
