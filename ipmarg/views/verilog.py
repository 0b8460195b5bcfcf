"""Behavioural Verilog of the block (ipmarg/templates/verilog_model.v.j2), a testbench generated from a pattern file
(the same file the transistor-level bench runs), and the two tool checks: iverilog runs it, yosys read_slang parses it.
"""
from __future__ import annotations

import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .. import atomic, pdk
from ..errors import IpmargError
from ..pattern.patfile import Pattern
from .render import render

# placeholder timing (ns) until a Liberty characterization gives measured ones (ipmarg.views.liberty)
DEFAULT_TIMING = dict(t_access=2.0, t_wake=4.0, min_high=1.0, min_low=1.0,
                      setup=dict(A=0.2, D=0.2, WE=0.2, CS=0.2), hold=dict(A=0.2, D=0.2, WE=0.2, CS=0.2))


def block_name(rows: int, cols: int) -> str:
    return f"sram{rows}x{cols}"


def _decode_expr(abits: int, swap: tuple[int, int] | None) -> str:
    if swap is None:
        return "a"
    order = list(range(abits))  # order[k] = source bit of decoded bit k
    i, j = swap
    if not (0 <= i < abits and 0 <= j < abits and i != j):
        raise IpmargError(f"address swap {swap}: two different bits of 0..{abits - 1}")
    order[i], order[j] = order[j], order[i]
    return "{" + ", ".join(f"a[{order[k]}]" for k in reversed(range(abits))) + "}"


def model_text(rows: int, cols: int, timing: dict | None = None, corner: str = "typ_1p20V_27C",
               swap_address_bits: tuple[int, int] | None = None) -> str:
    """The behavioural model. swap_address_bits=(i, j): the planted fault (two address bits swapped in the decoder)."""
    t = dict(DEFAULT_TIMING)
    t.update(timing or {})
    abits = rows.bit_length() - 1
    return render("verilog_model.v.j2", name=block_name(rows, cols), rows=rows, cols=cols, abits=abits,
                  corner=corner, decode_expr=_decode_expr(abits, swap_address_bits), **t)


def _v(x: float) -> str:
    return f"{x:.4f}"


def testbench_text(p: Pattern, name: str | None = None, nblen: int = 0) -> str:
    """A testbench that plays the pattern's timeline exactly (docs/pattern.md) and prints, per access step, the row
    the model decoded (just after the CLK edge) and, per read step, Q at the step's end:
        ROW <step> <row>      Q <step> <bits MSB first>"""
    name = name or block_name(p.rows, p.cols)
    ab, c = p.abits, p.cols
    L = ["`timescale 1ns/1ps", "module tb;",
         f"  reg CLK = 0, CS = 0, WE = 0, SLEEP = 0, NBLEN = {nblen};",
         f"  reg [{ab - 1}:0] A = 0;", f"  reg [{c - 1}:0] D = 0;", f"  wire [{c - 1}:0] Q;",
         f"  {name} dut (.CLK(CLK), .CS(CS), .WE(WE), .SLEEP(SLEEP), .NBLEN(NBLEN), .A(A), .D(D), .Q(Q));",
         "  initial begin"]
    eps = 0.001
    half = p.clock_ns / 2
    for i, s in enumerate(p.steps):
        dur = p.duration(s)
        L.append(f"    // step {i}: {s.line()}")
        if s.op in ("write", "read", "idle"):
            sets = ["CS = 1;" if s.op != "idle" else "CS = 0;"]
            if s.op != "idle":
                sets.append(f"WE = {1 if s.op == 'write' else 0};")
                sets.append(f"A = {ab}'d{s.addr};")
            if s.op == "write":
                sets.append(f"D = {c}'b{s.data};")
            L.append("    " + " ".join(sets))
            L.append(f"    #({_v(p.setup_ns)}) CLK = 1; #({_v(eps)}) $display(\"ROW {i} %0d\", dut.row);")
            L.append(f"    #({_v(half - eps)}) CLK = 0;")
            rest = dur - p.setup_ns - half
            if s.op == "read":
                L.append(f"    #({_v(rest - eps)}) $display(\"Q {i} %b\", Q); #({_v(eps)});")
            else:
                L.append(f"    #({_v(rest)});")
        elif s.op == "sleep":
            L.append(f"    CS = 0; SLEEP = 1; #({_v(dur)});")
        elif s.op == "wake":
            L.append(f"    CS = 0; SLEEP = 0; #({_v(dur)});")
    L += ["    $display(\"DONE\");", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


@dataclass
class SimResult:
    rows: dict = field(default_factory=dict)   # step -> decoded row
    q: dict = field(default_factory=dict)      # step -> Q bits (MSB first; may hold x)
    log: str = ""


def run_iverilog(model_v: Path, p: Pattern, work: Path, nblen: int = 0, name: str | None = None) -> SimResult:
    """Compile the model with the pattern's testbench in iverilog and run it (vvp)."""
    work = Path(work).resolve()
    model_v = Path(model_v).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    atomic.write_text(tb, testbench_text(p, name, nblen))
    exe = pdk.require_tool("iverilog")
    vvp = work / "tb.vvp"
    r = subprocess.run([exe, "-g2012", "-gspecify", "-o", str(vvp), str(tb), str(model_v)], capture_output=True,
                       text=True, timeout=120)
    if r.returncode != 0:
        raise IpmargError(f"iverilog failed on {model_v.name}: {(r.stderr or r.stdout).strip().splitlines()[:1]}")
    r = subprocess.run([pdk.require_tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=600,
                       cwd=work)
    out = SimResult(log=r.stdout + r.stderr)
    if r.returncode != 0 or "DONE" not in r.stdout:
        raise IpmargError(f"vvp failed on {model_v.name}: {out.log.strip().splitlines()[-1:] }")
    for line in r.stdout.splitlines():
        m = re.fullmatch(r"ROW (\d+) (-?\d+)", line.strip())
        if m:
            out.rows[int(m.group(1))] = int(m.group(2))
        m = re.fullmatch(r"Q (\d+) ([01xXzZ]+)", line.strip())
        if m:
            out.q[int(m.group(1))] = m.group(2).lower()
    atomic.write_text(work / "vvp.log", out.log)
    return out


def yosys_check(model_v: Path, top: str) -> str:
    """yosys read_slang + hierarchy -check; returns the log, raises on failure."""
    exe = pdk.require_tool("yosys")
    model_v = Path(model_v).resolve()
    with tempfile.TemporaryDirectory(prefix="ipmarg_yosys_") as d:
        r = subprocess.run([exe, "-q", "-p", f"read_slang {model_v} --top {top}; hierarchy -check -top {top}; stat"],
                           capture_output=True, text=True, timeout=120, cwd=d, env={**pdk.tool_env(), "TMPDIR": "/tmp"})
    if r.returncode != 0:
        raise IpmargError(f"yosys read_slang rejected {model_v.name}: {(r.stderr or r.stdout).strip()[:300]}")
    return r.stdout + r.stderr


def compare(p: Pattern, ref_rows: dict, ref_q: dict, sim: SimResult) -> list[str]:
    """Differences between a reference (transistor-level rows and read data, or the pattern's expectation) and the
    model's run: one line each; empty = equal bit for bit."""
    diffs = []
    for i, s in enumerate(p.steps):
        if s.op not in ("write", "read"):
            continue
        if i in ref_rows and sim.rows.get(i) != ref_rows[i]:
            diffs.append(f"step {i} {s.op} A={s.addr}: row {sim.rows.get(i)} in the model, {ref_rows[i]} in the reference")
        if s.op == "read" and i in ref_q and sim.q.get(i) != ref_q[i]:
            diffs.append(f"step {i} read A={s.addr}: Q {sim.q.get(i)} in the model, {ref_q[i]} in the reference")
    return diffs


def expected_reference(p: Pattern) -> tuple[dict, dict]:
    """The pattern's own expectation: row = address, Q = expected data (where the pattern gives one)."""
    rows = {i: s.addr for i, s in enumerate(p.steps) if s.op in ("write", "read")}
    q = {i: s.data for i, s in enumerate(p.steps) if s.op == "read" and s.data is not None}
    return rows, q
