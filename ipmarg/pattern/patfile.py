"""The pattern file: the one source of a test sequence for the transistor-level bench (`ipmarg pattern`) and for the
behavioural Verilog testbench (issue 11, 12). docs/pattern.md describes the format.

    # ipmarg pattern 1
    rows 8
    cols 8
    clock_ns 10
    setup_ns 2.5
    slew_ns 0.1
    # op    addr data     ns
    write   3    10110010
    sleep   -    -        2000
    wake    -    -        4
    read    3    10110010

One step a line. `data` is C bits, MSB first (D[C-1] ... D0): what a write drives, and what a read must return. `ns` is
the step's length (default: clock_ns for write/read/idle). The timeline of a step starting at t0:
  write/read/idle  inputs (CS, WE, A, D) change at t0; CLK rises at t0 + setup_ns, falls half a clock later;
                   idle keeps CS = 0. Q is sampled at the step's end (read data of a read step).
  sleep            SLEEP rises at t0 (CS = 0, CLK low) for `ns`.
  wake             SLEEP falls at t0 (CS = 0, CLK low); the next step's clock edge comes `ns` + setup_ns later.
"""
from __future__ import annotations

import math
import random
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..errors import IpmargError

FORMAT = 1
OPS = ("write", "read", "sleep", "wake", "idle")
ACCESS = ("write", "read", "idle")
DATA_KINDS = ("checker", "inverse", "march", "random")
MIN_DIM, MAX_DIM = 4, 32
DEFAULT_SLEEP_NS = 2000.0
DEFAULT_WAKE_NS = 8.0


@dataclass(frozen=True)
class Step:
    op: str
    addr: int | None = None
    data: str | None = None  # C bits MSB first; write data or expected read data
    ns: float | None = None  # None: the clock period (access steps); required for sleep/wake

    def line(self) -> str:
        a = "-" if self.addr is None else str(self.addr)
        d = "-" if self.data is None else self.data
        n = "" if self.ns is None else f" {self.ns:g}"
        return f"{self.op:<6} {a:>3} {d}{n}"


@dataclass
class Pattern:
    rows: int
    cols: int
    clock_ns: float = 10.0
    setup_ns: float = 2.5
    slew_ns: float = 0.1
    steps: list[Step] = field(default_factory=list)
    comment: str = ""

    @property
    def abits(self) -> int:
        return int(math.log2(self.rows))

    def duration(self, s: Step) -> float:
        return self.clock_ns if s.ns is None else float(s.ns)

    def timeline(self) -> list[float]:
        """Start time (ns) of each step, and the end time as the last element."""
        t, out = 0.0, []
        for s in self.steps:
            out.append(t)
            t += self.duration(s)
        out.append(t)
        return out

    def clock_edges(self) -> list[float | None]:
        """Rising CLK edge (ns) of each step; None for sleep/wake."""
        starts = self.timeline()
        return [starts[i] + self.setup_ns if s.op in ACCESS else None for i, s in enumerate(self.steps)]

    def text(self) -> str:
        head = [f"# ipmarg pattern {FORMAT}"]
        head += [f"# {c}" for c in self.comment.splitlines() if c.strip()]
        head += [f"rows {self.rows}", f"cols {self.cols}", f"clock_ns {self.clock_ns:g}",
                 f"setup_ns {self.setup_ns:g}", f"slew_ns {self.slew_ns:g}", "# op   addr data ns"]
        return "\n".join(head + [s.line() for s in self.steps]) + "\n"

    def write(self, path) -> Path:
        from .. import atomic
        atomic.write_text(Path(path), self.text())
        return Path(path)

    def check(self) -> "Pattern":
        check_dims(self.rows, self.cols)
        if self.clock_ns <= 0 or not 0 < self.setup_ns < self.clock_ns / 2 or self.slew_ns <= 0:
            raise IpmargError(f"pattern: need clock_ns > 0, 0 < setup_ns < clock_ns/2, slew_ns > 0 "
                              f"(have {self.clock_ns:g}, {self.setup_ns:g}, {self.slew_ns:g})")
        asleep = False
        for i, s in enumerate(self.steps):
            where = f"pattern step {i} ({s.op})"
            if s.op not in OPS:
                raise IpmargError(f"{where}: unknown op, choose from {', '.join(OPS)}")
            if s.op in ("write", "read"):
                if s.addr is None or not 0 <= s.addr < self.rows:
                    raise IpmargError(f"{where}: address {s.addr} outside 0..{self.rows - 1}")
                if s.data is None and s.op == "write":
                    raise IpmargError(f"{where}: write without data")
                if s.data is not None and not re.fullmatch(f"[01]{{{self.cols}}}", s.data):
                    raise IpmargError(f"{where}: data '{s.data}' is not {self.cols} bits of 0/1")
                if asleep:
                    raise IpmargError(f"{where}: access while SLEEP = 1 (wake first)")
            if s.op in ("sleep", "wake") and (s.ns is None or s.ns < 0):
                raise IpmargError(f"{where}: needs a length in ns")
            if s.ns is not None and s.op in ACCESS and s.ns < self.clock_ns:
                raise IpmargError(f"{where}: an access step is at least one clock ({self.clock_ns:g} ns)")
            if s.op == "sleep":
                asleep = True
            if s.op == "wake":
                asleep = False
        return self

    def reads(self) -> list[int]:
        return [i for i, s in enumerate(self.steps) if s.op == "read"]


def check_dims(rows: int, cols: int) -> None:
    for what, n in (("rows", rows), ("cols", cols)):
        if n < MIN_DIM or n > MAX_DIM or n & (n - 1):
            raise IpmargError(f"array {what} {n}: a power of two from {MIN_DIM} to {MAX_DIM}")


def parse_array(text: str, max_dim: int = 16) -> tuple[int, int]:
    m = re.fullmatch(r"\s*(\d+)\s*[xX]\s*(\d+)\s*", str(text))
    if not m:
        raise IpmargError(f"bad --array '{text}': use RxC, e.g. 8x8")
    r, c = int(m.group(1)), int(m.group(2))
    check_dims(r, c)
    if r > max_dim or c > max_dim:
        raise IpmargError(f"--array {text}: the pattern test runs 4x4 .. {max_dim}x{max_dim}")
    return r, c


def read(path) -> Pattern:
    path = Path(path)
    if not path.is_file():
        raise IpmargError(f"pattern file not found: {path}")
    head: dict = {}
    steps: list[Step] = []
    seen_format = False
    comments: list[str] = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if raw.lstrip().startswith("# ipmarg pattern"):
            ver = raw.split()[-1]
            if ver != str(FORMAT):
                raise IpmargError(f"{path}:{n}: pattern format {ver}, this ipmarg reads {FORMAT}")
            seen_format = True
            continue
        if raw.lstrip().startswith("#") and not steps and not raw.lstrip().startswith("# op"):
            comments.append(raw.lstrip()[1:].strip())
        if not line:
            continue
        f = line.split()
        if f[0] in ("rows", "cols", "clock_ns", "setup_ns", "slew_ns"):
            if len(f) != 2:
                raise IpmargError(f"{path}:{n}: '{f[0]}' takes one value")
            try:
                head[f[0]] = int(f[1]) if f[0] in ("rows", "cols") else float(f[1])
            except ValueError:
                raise IpmargError(f"{path}:{n}: bad value '{f[1]}' for {f[0]}") from None
            continue
        if f[0] not in OPS:
            raise IpmargError(f"{path}:{n}: unknown op '{f[0]}', choose from {', '.join(OPS)}")
        if len(f) > 4:
            raise IpmargError(f"{path}:{n}: too many fields (op addr data ns)")
        f = f + ["-"] * max(0, 3 - len(f))
        try:
            addr = None if f[1] == "-" else int(f[1])
            ns = float(f[3]) if len(f) > 3 and f[3] != "-" else None
        except ValueError:
            raise IpmargError(f"{path}:{n}: bad address or length in '{line}'") from None
        steps.append(Step(f[0], addr, None if f[2] == "-" else f[2], ns))
    if not seen_format:
        raise IpmargError(f"{path}: not a pattern file (first line '# ipmarg pattern {FORMAT}' missing)")
    for k in ("rows", "cols"):
        if k not in head:
            raise IpmargError(f"{path}: missing '{k}'")
    return Pattern(steps=steps, comment="\n".join(comments), **head).check()


# ---------------------------------------------------------------------------------------------------------------
# generators


def _bits(value: int, cols: int) -> str:
    return format(value & ((1 << cols) - 1), f"0{cols}b")


def _checker(r: int, cols: int, p: int) -> str:
    return "".join(str((r + c + p) % 2) for c in reversed(range(cols)))  # MSB first: bit c at position cols-1-c


def data_word(kind: str, addr: int, cols: int, pass_no: int, rng: random.Random) -> str:
    if kind == "checker":
        return _checker(addr, cols, pass_no)
    if kind == "inverse":
        return _checker(addr, cols, pass_no + 1)
    if kind == "random":
        return _bits(rng.getrandbits(cols), cols)
    raise IpmargError(f"unknown data kind '{kind}'")


def march_c_minus(rows: int, cols: int) -> list[list[Step]]:
    """March C-: {b(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); b(r0)} on whole words (10 N accesses).
    Returns its six elements; the first five are the 'write' part, the last the 'read' part."""
    z, o = "0" * cols, "1" * cols
    up, down = list(range(rows)), list(reversed(range(rows)))
    el = [[Step("write", a, z) for a in up]]
    for order, rd, wr in ((up, z, o), (up, o, z), (down, z, o), (down, o, z)):
        el.append([s for a in order for s in (Step("read", a, rd), Step("write", a, wr))])
    el.append([Step("read", a, z) for a in up])
    return el


def build(rows: int, cols: int, seq: str = "write,sleep,wake,read", data: str = "checker", cycles: int | None = None,
          seed: int = 1, clock_ns: float = 10.0, sleep_ns: float = DEFAULT_SLEEP_NS, wake_ns: float = DEFAULT_WAKE_NS,
          setup_ns: float | None = None, slew_ns: float = 0.1) -> Pattern:
    """A pattern from a phase list. `cycles` = access cycles (clock edges with CS = 1) shared equally by the write and
    read phases; each phase walks the addresses upward and wraps (a second pass writes the next data pass). Reads
    expect what the written data left in the array; a read of a never-written word is left without expectation.
    data=march: the first write phase is March C-'s five write elements, a read phase its final r0 element."""
    check_dims(rows, cols)
    phases = [p.strip() for p in seq.split(",") if p.strip()]
    bad = [p for p in phases if p not in OPS]
    if not phases or bad:
        raise IpmargError(f"bad --seq '{seq}': a comma list of {', '.join(OPS)}")
    if data not in DATA_KINDS:
        raise IpmargError(f"bad --data '{data}': choose from {', '.join(DATA_KINDS)}")
    n_rw = sum(p in ("write", "read") for p in phases)
    per = rows if cycles is None or n_rw == 0 else max(1, int(cycles) // n_rw)
    rng = random.Random(seed)
    mem: dict[int, str] = {}
    steps: list[Step] = []
    written = 0
    march = march_c_minus(rows, cols) if data == "march" else None
    march_writes_done = False
    asleep = False
    for p in phases:
        if p == "sleep":
            steps.append(Step("sleep", ns=sleep_ns))
            asleep = True
        elif p == "wake":
            steps.append(Step("wake", ns=wake_ns))
            asleep = False
        elif p == "idle":
            steps.append(Step("idle"))
        elif asleep:
            raise IpmargError(f"--seq '{seq}': '{p}' while asleep (put 'wake' before it)")
        elif march is not None:
            if p == "write" and not march_writes_done:
                chunk = [s for el in march[:5] for s in el]
                march_writes_done = True
            elif p == "write":
                chunk = list(march[0])
            else:
                chunk = list(march[5])
            for s in chunk:
                if s.op == "write":
                    mem[s.addr] = s.data
                    steps.append(s)
                else:
                    steps.append(Step("read", s.addr, mem.get(s.addr)))
        elif p == "write":
            for i in range(per):
                a = i % rows
                d = data_word(data, a, cols, (written + i) // rows, rng)
                mem[a] = d
                steps.append(Step("write", a, d))
            written += per
        else:  # read
            for i in range(per):
                a = i % rows
                steps.append(Step("read", a, mem.get(a)))
    if setup_ns is None:
        setup_ns = clock_ns / 4
    desc = f"seq={seq} data={data} cycles={cycles} seed={seed}"
    return Pattern(rows, cols, clock_ns, setup_ns, slew_ns, steps, comment=desc).check()


def with_wake(p: Pattern, wake_ns: float) -> Pattern:
    """The same pattern with every wake step's length set (the wake bisection's knob)."""
    return replace(p, steps=[replace(s, ns=wake_ns) if s.op == "wake" else s for s in p.steps])


def first_read_after_wake(p: Pattern) -> int | None:
    woke = False
    for i, s in enumerate(p.steps):
        if s.op == "wake":
            woke = True
        elif woke and s.op == "read":
            return i
        elif woke and s.op == "write":
            return None
    return None
