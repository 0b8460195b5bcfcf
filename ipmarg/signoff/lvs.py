"""LVS: Magic extraction (kit magicrc, `ext2spice lvs`) compared by netgen (kit setup) against the schematic
netlist that the cell's own Python writes.

netgen exits 0 whatever it finds, so the verdict is read from its report and JSON:
  * the final result line must be "Circuits match uniquely.";
  * no property errors (MOS W/L within 1 %, cap_cmim area/perimeter within 1 %): report and JSON "properties";
  * pins: both pin lists equal, name for name, no "**Mismatch**" in the report's pin summary, no failed pin
    matching, the extracted subckt has exactly the schematic's ports, and (`make lvs` of a cell) the reference's
    .subckt line lists them in the cell's declared interface order (PORTS / ports(params)): netgen matches a top
    cell's pins by name, so two ports swapped there pass netgen, yet every instance written by position breaks;
  * no black box other than the kit's device placeholders (sg13_lv_nmos, cap_cmim, ...): an own cell that
    netgen could not see inside would otherwise "match" as an empty box.

The tolerances are the kit setup's, read from it (`setup_tolerances`: 1 % on W and L of sg13_lv_nmos/pmos in
ihp-sg13g2_setup.tcl); `size_near_tolerance` gives a size just past or just inside one of them (the planted
near-tolerance faults of tests/cases/lvs_faults/, applied to a copy of the reference by ipmarg.signoff.refpatch).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import atomic
from ..errors import IpmargError
from . import flow

# Kit devices that netgen legitimately handles as placeholder cells (their properties are compared by the setup)
KIT_DEVICE = re.compile(r"^(sg13_|cap_|rsil|rppd|rhigh|ptap1|ntap1|dantenna|dpantenna|npn13|pnpmpa|schottky|"
                        r"isolbox|nmoscl|diodev|scr1|bondpad|inductor)", re.I)


@dataclass
class LvsResult:
    final: str                 # netgen's "Final result:" text
    unique: bool
    property_errors: list      # lines describing property mismatches
    pins_layout: list
    pins_schematic: list
    ports_extracted: list
    ports_reference: list
    black_boxes: list          # own cells netgen treated as black boxes
    report: Path
    notes: list = field(default_factory=list)
    pin_report: list = field(default_factory=list)   # report lines: **Mismatch**, failed pin matching
    ports_interface: list | None = None              # the cell's declared port order, when checked (make lvs)

    @property
    def order_ok(self) -> bool:
        """The reference's .subckt line lists the ports in the cell's declared interface order (if one is given)."""
        return self.ports_interface is None or list(self.ports_reference) == list(self.ports_interface)

    @property
    def pins_ok(self) -> bool:
        return (self.pins_layout == self.pins_schematic and "(no matching pin)" not in self.pins_layout
                and "(no matching pin)" not in self.pins_schematic
                and sorted(self.ports_extracted) == sorted(self.ports_reference)
                and not self.pin_report and self.order_ok)

    @property
    def clean(self) -> bool:
        return self.unique and not self.property_errors and self.pins_ok and not self.black_boxes

    def why(self) -> str:
        out = []
        if not self.unique:
            out.append(f"netgen: {self.final or 'no final result'}")
        if self.property_errors:
            out.append(f"property errors: {'; '.join(self.property_errors[:3])}")
        if not self.pins_ok:
            if sorted(self.ports_extracted) != sorted(self.ports_reference):
                out.append(f"ports {' '.join(self.ports_extracted)} extracted vs {' '.join(self.ports_reference)}")
            elif not self.order_ok:
                out.append(f"port order: reference .subckt {' '.join(self.ports_reference)} vs the cell's "
                           f"interface {' '.join(self.ports_interface)}")
            elif self.pin_report and self.pins_layout == self.pins_schematic:
                out.append("pin summary: " + "; ".join(self.pin_report[:3]))
            else:
                out.append("pin mismatch: " + ", ".join(f"{a}/{b}" for a, b in zip(self.pins_layout, self.pins_schematic)
                                                       if a != b))
        if self.black_boxes:
            out.append(f"black box: {', '.join(self.black_boxes)}")
        return "; ".join(out)


def subckt_ports(netlist: str, name: str) -> list[str]:
    """Port names of `.subckt name ...` (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == name:
            return [p for p in f[2:] if "=" not in p]
    raise IpmargError(f"no .subckt {name} in the netlist")


def extract(gds: Path, top: str, run_dir: Path, mode: str = "lvs", probe_ports: tuple = (),
            with_res: bool = True) -> Path:
    """Magic extraction of `top` from gds into <run_dir>/<top>.<mode>.spice (mode lvs or pex)."""
    out = Path(run_dir) / f"{top}.{mode}.spice"
    driver = Path(run_dir) / f"extract_{mode}.tcl"
    atomic.write_text(driver, "\n".join([
        f"set gds_file {flow.tcl_str(Path(gds).resolve())}",
        f"set top_cell {flow.tcl_str(top)}",
        f"set mode {mode}",
        f"set out_file {flow.tcl_str(out.name)}",
        "set probe_ports {" + " ".join(probe_ports) + "}",
        f"set with_res {1 if with_res else 0}",
        f"source {flow.tcl_str(flow.TCL_DIR / 'extract.tcl')}",
        "",
    ]))
    if out.exists():
        out.unlink()
    proc = flow.run_tool(["magic", "-dnull", "-noconsole", "-rcfile", flow.magic_rc(), driver.name], run_dir,
                         Path(run_dir) / f"magic_{mode}.log", what="Magic extraction")
    log = proc.stdout + proc.stderr
    if "ipmarg-extract: label" in log:
        raise IpmargError(next(l for l in log.splitlines() if "ipmarg-extract: label" in l).split(": ", 1)[1])
    if not out.is_file() or ".subckt" not in out.read_text():
        raise IpmargError(f"Magic extraction of {top} wrote no netlist (log {Path(run_dir) / f'magic_{mode}.log'})")
    return out


def compare(layout_netlist: Path, schematic_netlist: Path, top: str, run_dir: Path,
            interface: list | None = None) -> LvsResult:
    """netgen LVS of the two netlists (cell `top` in both). `interface`: the cell's declared port order, which the
    reference's .subckt line must follow (netgen itself matches the top cell's pins by name)."""
    report = Path(run_dir) / f"{top}.lvs.txt"
    for f in (report, report.with_suffix(".json")):
        if f.exists():
            f.unlink()
    driver = Path(run_dir) / "lvs_driver.tcl"
    atomic.write_text(driver, "\n".join([
        f"set layout_netlist {flow.tcl_str(Path(layout_netlist).resolve())}",
        f"set schematic_netlist {flow.tcl_str(Path(schematic_netlist).resolve())}",
        f"set top_cell {flow.tcl_str(top)}",
        f"set setup_file {flow.tcl_str(flow.netgen_setup())}",
        f"set report_file {flow.tcl_str(report.resolve())}",
        f"source {flow.tcl_str(flow.TCL_DIR / 'lvs.tcl')}",
        "",
    ]))
    proc = flow.run_tool(["netgen", "-batch", "source", driver.name], run_dir, Path(run_dir) / "netgen.log",
                         what="netgen LVS")
    jpath = report.with_suffix(".json")
    if not report.is_file() or not jpath.is_file():
        raise IpmargError(f"netgen wrote no report (log {Path(run_dir) / 'netgen.log'})")
    res = parse(report, jpath, proc.stdout + proc.stderr,
                subckt_ports(Path(layout_netlist).read_text(), top),
                subckt_ports(Path(schematic_netlist).read_text(), top))
    res.ports_interface = list(interface) if interface is not None else None
    return res


def parse(report: Path, jpath: Path, log: str, ports_ext: list, ports_ref: list) -> LvsResult:
    text = report.read_text()
    finals = re.findall(r"^Final result:\s*(.*)$", text, re.M)
    final = finals[-1].strip() if finals else ""
    unique = final == "Circuits match uniquely."
    props = [l.strip() for l in text.splitlines() if re.search(r"\(delta=.*cutoff=", l)]
    if "property errors" in text.lower() and not props:
        props = ["netgen reports property errors"]
    try:
        data = json.loads(jpath.read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise IpmargError(f"netgen JSON {jpath} unreadable: {exc}") from None
    top = next((d for d in reversed(data) if isinstance(d, dict) and "name" in d), {})
    for entry in data:
        for pair in (entry.get("properties") or []) if isinstance(entry, dict) else []:
            if pair and not props:
                props = [f"JSON properties: {json.dumps(pair)[:160]}"]
    pins = top.get("pins") or [[], []]
    boxes = set()
    for m in re.finditer(r"Circuit \d cell (\S+) and Circuit \d cell (\S+) are black boxes", text + log):
        boxes.update(m.groups())
    for m in re.finditer(r"cell (\S+) is a placeholder", text + log):
        boxes.add(m.group(1))
    own_boxes = sorted(b for b in boxes if not KIT_DEVICE.match(b))
    # the pin summary in full, not the final line alone
    pin_report = [re.sub(r"\s+", " ", l).strip() for l in text.splitlines()
                  if "**Mismatch**" in l or "failed pin matching" in l.lower()]
    return LvsResult(final=final, unique=unique, property_errors=props, pins_layout=list(pins[0]),
                     pins_schematic=list(pins[1]), ports_extracted=ports_ext, ports_reference=ports_ref,
                     black_boxes=own_boxes, report=report, pin_report=pin_report)


def check_layout(ly, top, schematic: str, name: str, run_dir: Path, interface: list | None = None) -> LvsResult:
    """LVS of a drawn cell against schematic netlist text (its .subckt must be named like the top cell);
    `interface`: the port order the reference's .subckt line must follow (declared_ports)."""
    gds = flow.write_gds(ly, top, Path(run_dir) / f"{top.name}.gds")
    ref = Path(run_dir) / f"{top.name}.schematic.spice"
    atomic.write_text(ref, schematic)
    ext = extract(gds, top.name, run_dir, "lvs")
    return compare(ext, ref, top.name, run_dir, interface=interface)


def declared_ports(mod, params=None) -> list | None:
    """A cell's interface order: its module's ports(params) (port lists that depend on the parameters), else PORTS;
    the order every instance, view and bench writes it in. None if the module declares neither."""
    fn = getattr(mod, "ports", None)
    if callable(fn) and params is not None:
        return list(fn(params))
    ports = getattr(mod, "PORTS", None)
    return list(ports) if ports is not None else None


def lvs_cell(name: str, out: Path) -> tuple[LvsResult, str]:
    """`make lvs CELL=name`: result and one-line verdict."""
    t = flow.Timer()
    src = flow.CellSource.get(name)
    ly, top = src.layout()
    d = flow.run_dir(out, name, "lvs")
    res = check_layout(ly, top, src.schematic(), name, d, interface=declared_ports(src.mod, src.params))
    if res.clean:
        verdict = (f"LVS {name}: PASS  circuits match uniquely; pins {' '.join(res.pins_schematic)} matched"
                   f"{' in the interface order' if res.ports_interface is not None else ''}; "
                   f"no property errors, no black box [{t.s:.1f} s]")
    else:
        verdict = f"LVS {name}: FAIL  {res.why()} (report {res.report})"
    return res, verdict


# ---------------------------------------------------------------- the setup's tolerances
_TOL_CMD = re.compile(r"""^property\s+(?:"([^"]*)"|\{([^}]*)\}|(\S+))\s+tolerance\s+(.*)$""")
_TOL_PAIR = re.compile(r"\{\s*(\S+)\s+([-+0-9.eE]+)\s*\}")


def _tcl_words(s: str) -> list[str]:
    """The words of a Tcl list literal: {a b}, [list a b], or bare words."""
    s = s.strip()
    if s.startswith("[list"):
        s = s[len("[list"):].rstrip("]")
    return s.strip("{}").split()


def setup_tolerances(setup: Path | None = None) -> dict[str, dict[str, float]]:
    """The relative tolerance netgen applies to each property of each device class, as the setup file sets it
    (default: the kit's, flow.netgen_setup()): {"sg13_lv_nmos": {"w": 0.01, "l": 0.01}, ...}.

    Reads the kit's way of writing it -- device lists built with `set NAME {...}` / `lappend NAME dev ...` and
    `foreach VAR $NAME { ... property "-circuitN $VAR" tolerance {w 0.01} {l 0.01} ... }` -- and a literal
    `property "-circuitN dev" tolerance ...` line; a later line overrides an earlier one, as in netgen. Where
    circuit1 and circuit2 are given different tolerances the looser is returned (a size past it is past both)."""
    path = Path(setup) if setup is not None else flow.netgen_setup()
    try:
        text = path.read_text()
    except OSError as exc:
        raise IpmargError(f"netgen setup {path} unreadable: {exc}") from None
    lists: dict[str, list] = {}
    loops: list[tuple[str, list, int]] = []      # (loop variable, its devices, brace depth before the loop)
    per: dict = {}                                # (device, property) -> {circuit: tolerance}
    depth = 0
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        f = line.split()
        if len(f) >= 3 and f[0] == "set":
            lists[f[1]] = _tcl_words(line.split(None, 2)[2])
        elif len(f) >= 2 and f[0] == "lappend":
            lists.setdefault(f[1], []).extend(f[2:])
        m = re.match(r"foreach\s+(\w+)\s+\$(\w+)\s*\{", line)
        if m:
            loops.append((m.group(1), list(lists.get(m.group(2), [])), depth))
        m = _TOL_CMD.match(line)
        if m:
            words = (m.group(1) or m.group(2) or m.group(3)).split()
            circuit = next((w for w in words if w.startswith("-circuit")), "both")
            target = next((w for w in words if not w.startswith("-")), "")
            if target.startswith("$"):
                var = target[1:]
                devs = next((d for v, d, _ in reversed(loops) if v == var), lists.get(var, []))
            else:
                devs = [target] if target else []
            for prop, val in _TOL_PAIR.findall(m.group(4)):
                for d in devs:
                    per.setdefault((d, prop.lower()), {})[circuit] = float(val)
        depth += line.count("{") - line.count("}")
        while loops and depth <= loops[-1][2]:
            loops.pop()
    out: dict[str, dict[str, float]] = {}
    for (dev, prop), by in per.items():
        out.setdefault(dev, {})[prop] = max(by.values())
    return out


def tolerance(device: str, prop: str, setup: Path | None = None) -> float:
    """The setup's relative tolerance of `prop` (w, l, ...) of device class `device`."""
    tol = setup_tolerances(setup).get(device, {}).get(prop.lower())
    if tol is None:
        raise IpmargError(f"the netgen setup {setup or flow.netgen_setup()} sets no tolerance for {prop} of {device}")
    return tol


def rel_deltas(a: float, b: float) -> tuple[float, float, float]:
    """|a - b| relative to a, to b and to their mean (netgen reports the last: 0.70 vs 0.71 um is 'delta=1.42%')."""
    d = abs(a - b)
    return d / abs(a), d / abs(b), 2 * d / abs(a + b)


def past_tolerance(nominal: float, value: float, tol: float) -> bool:
    """value differs from nominal by more than tol however the difference is normalised."""
    return min(rel_deltas(nominal, value)) > tol * (1 + 1e-9)


def inside_tolerance(nominal: float, value: float, tol: float) -> bool:
    """value differs from nominal, by less than tol however the difference is normalised."""
    return value != nominal and max(rel_deltas(nominal, value)) < tol * (1 - 1e-9)


def size_near_tolerance(nominal: float, tol: float, side: str,
                        grids: tuple = (0.005, 0.001, 0.0001)) -> tuple[float, float]:
    """(value, grid): a size just past (side "past": nominal x (1 + 1.5 tol)) or just inside (side "inside":
    nominal x (1 + 0.5 tol)) the relative tolerance tol, on the first grid of `grids` (same unit as nominal; default
    the kit's 5 nm manufacturing grid, then the 1 nm database unit, then 0.1 nm: the planted size goes into a
    netlist, which need not be drawable) that has one:
      past    the grid value nearest the target, moved up until past tol by every normalisation, and no further
              than 2 tol from nominal (else the next, finer grid: 1.5 % of a 0.13 um gate is not on the 5 nm grid);
      inside  the grid value nearest the target, moved down until strictly inside tol by every normalisation and
              still different from nominal (1 % of 0.13 um is 1.3 nm: only the 1 nm grid has one).
    Raises IpmargError when no grid has such a value."""
    if side not in ("past", "inside"):
        raise ValueError(side)
    if not (nominal > 0 and tol > 0):
        raise IpmargError(f"size_near_tolerance: nominal {nominal} and tolerance {tol} must be positive")
    target = nominal * (1 + (1.5 if side == "past" else 0.5) * tol)
    last = None
    for g in grids:
        k = round(target / g)
        if side == "past":
            for _ in range(100000):
                if past_tolerance(nominal, k * g, tol):
                    break
                k += 1
            v = round(k * g, 9)
            last = (v, g)
            if rel_deltas(nominal, v)[0] <= 2 * tol:
                return last
        else:
            while k * g > nominal and not inside_tolerance(nominal, round(k * g, 9), tol):
                k -= 1
            v = round(k * g, 9)
            if v > nominal and inside_tolerance(nominal, v, tol):
                return v, g
    if side == "past" and last is not None:
        return last
    raise IpmargError(f"no size on the grids {grids} lies strictly inside {tol:.3%} of {nominal:g}")
