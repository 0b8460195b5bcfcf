"""LVS: Magic extraction (kit magicrc, `ext2spice lvs`) compared by netgen (kit setup) against the schematic
netlist that the cell's own Python writes.

netgen exits 0 whatever it finds, so the verdict is read from its report and JSON:
  * the final result line must be "Circuits match uniquely.";
  * no property errors (MOS W/L within 1 %, cap_cmim area/perimeter within 1 %): report and JSON "properties";
  * pins: both pin lists equal, name for name, and the extracted subckt has exactly the schematic's ports;
  * no black box other than the kit's device placeholders (sg13_lv_nmos, cap_cmim, ...): an own cell that
    netgen could not see inside would otherwise "match" as an empty box.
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

    @property
    def pins_ok(self) -> bool:
        return (self.pins_layout == self.pins_schematic and "(no matching pin)" not in self.pins_layout
                and "(no matching pin)" not in self.pins_schematic
                and sorted(self.ports_extracted) == sorted(self.ports_reference))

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


def compare(layout_netlist: Path, schematic_netlist: Path, top: str, run_dir: Path) -> LvsResult:
    """netgen LVS of the two netlists (cell `top` in both)."""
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
    return parse(report, jpath, proc.stdout + proc.stderr,
                 subckt_ports(Path(layout_netlist).read_text(), top),
                 subckt_ports(Path(schematic_netlist).read_text(), top))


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
    return LvsResult(final=final, unique=unique, property_errors=props, pins_layout=list(pins[0]),
                     pins_schematic=list(pins[1]), ports_extracted=ports_ext, ports_reference=ports_ref,
                     black_boxes=own_boxes, report=report)


def check_layout(ly, top, schematic: str, name: str, run_dir: Path) -> LvsResult:
    """LVS of a drawn cell against schematic netlist text (its .subckt must be named like the top cell)."""
    gds = flow.write_gds(ly, top, Path(run_dir) / f"{top.name}.gds")
    ref = Path(run_dir) / f"{top.name}.schematic.spice"
    atomic.write_text(ref, schematic)
    ext = extract(gds, top.name, run_dir, "lvs")
    return compare(ext, ref, top.name, run_dir)


def lvs_cell(name: str, out: Path) -> tuple[LvsResult, str]:
    """`make lvs CELL=name`: result and one-line verdict."""
    t = flow.Timer()
    src = flow.CellSource.get(name)
    ly, top = src.layout()
    d = flow.run_dir(out, name, "lvs")
    res = check_layout(ly, top, src.schematic(), name, d)
    if res.clean:
        verdict = (f"LVS {name}: PASS  circuits match uniquely; pins {' '.join(res.pins_schematic)} matched; "
                   f"no property errors, no black box [{t.s:.1f} s]")
    else:
        verdict = f"LVS {name}: FAIL  {res.why()} (report {res.report})"
    return res, verdict
