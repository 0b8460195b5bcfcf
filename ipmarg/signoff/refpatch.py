"""Planted changes to a COPY of an LVS reference netlist, each written as a patch file (tests/cases/lvs_faults/):
a device sized just past or just inside the netgen setup's tolerance, two ports swapped in a .subckt line.

A patch is a unified diff whose first line says it is a deliberate test bug:

    # DELIBERATE TEST BUG: planted on a copy of the LVS reference in a temp folder; never on a committed file.
    # (what it plants, what LVS must report)
    --- a/bit6t.schematic.spice
    +++ b/bit6t.schematic.spice
    @@ -2,3 +2,3 @@
     .subckt bit6t BL BLB WL VDDC VSS
     XPUL Q QB VDDC VDDC sg13_lv_pmos w=0.15u l=0.18u
    -XPDL Q QB VSS VSS sg13_lv_nmos w=0.7u l=0.13u
    +XPDL Q QB VSS VSS sg13_lv_nmos w=@past@ l=0.13u

Applying it (no fuzz): every hunk's old lines (context and '-') must stand in the netlist verbatim, one after the
other, exactly once after the previous hunk (the @@ line numbers may be off: the reference grows); a hunk that does
not apply, applies twice or changes nothing raises PatchError -- a test built on it fails, it never passes quietly.
A '+' line may give a device property as @past@ or @inside@: the value that property has on the '-' line of the same
instance, moved just past / just inside the relative tolerance that the netgen setup gives the instance's device
class for that property (lvs.setup_tolerances, lvs.size_near_tolerance); the values are written in the unit the
'-' line uses.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import IpmargError
from . import flow, lvs

MARK = "DELIBERATE TEST BUG"
PLACEHOLDER = re.compile(r"(\w+)=@(past|inside)@")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class PatchError(IpmargError):
    """A planted-change patch that is malformed, unmarked or no longer applies."""


@dataclass
class Hunk:
    lines: list            # (tag, text): tag ' ', '-' or '+'

    @property
    def old(self) -> list:
        return [t for g, t in self.lines if g in " -"]

    @property
    def new(self) -> list:
        return [t for g, t in self.lines if g in " +"]


@dataclass
class Patch:
    path: Path
    header: list           # the comment lines before '---'
    target: str            # file name the patch is written against (--- a/<target>)
    hunks: list

    @property
    def what(self) -> str:
        return " ".join(l.lstrip("# ").strip() for l in self.header[1:2])


@dataclass
class Planted:
    """One @past@ / @inside@ resolved."""
    instance: str
    model: str
    prop: str
    side: str
    nominal_um: float
    value_um: float
    tol: float
    grid_um: float
    deltas: tuple = field(default_factory=tuple)   # relative to nominal, to the value, to their mean

    def line(self) -> str:
        return (f"{self.instance} ({self.model}) {self.prop} {self.nominal_um:g} -> {self.value_um:g} um: "
                f"{self.deltas[2]:.2%} ({self.side} the setup's {self.tol:.2%}; grid {self.grid_um * 1000:g} nm)")


def load(path: Path) -> Patch:
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or MARK not in lines[0]:
        raise PatchError(f"{path.name}: its first line must say '{MARK}' (a planted change, never a real fix)")
    header, i = [], 0
    while i < len(lines) and not lines[i].startswith("--- "):
        header.append(lines[i])
        i += 1
    if i + 1 >= len(lines) or not lines[i + 1].startswith("+++ "):
        raise PatchError(f"{path.name}: no '--- a/<file>' / '+++ b/<file>' lines")
    target = Path(lines[i].split(None, 1)[1].strip()).name
    hunks: list = []
    for l in lines[i + 2:]:
        if l.startswith("@@"):
            hunks.append(Hunk([]))
        elif not hunks:
            raise PatchError(f"{path.name}: text before the first @@ hunk: {l!r}")
        elif l.startswith("\\"):
            continue                       # "\ No newline at end of file"
        elif l[:1] in (" ", "-", "+"):
            hunks[-1].lines.append((l[0], l[1:]))
        elif l == "":
            hunks[-1].lines.append((" ", ""))
        else:
            raise PatchError(f"{path.name}: not a diff line: {l!r}")
    if not hunks or any(h.old == h.new for h in hunks):
        raise PatchError(f"{path.name}: no hunk, or a hunk that changes nothing")
    return Patch(path, header, target, hunks)


def _value_um(tok: str) -> tuple[float, str]:
    m = _NUM.match(tok)
    if not m:
        raise PatchError(f"not a SPICE number: {tok!r}")
    suffix = (m.group(2) or "").lower()
    return float(m.group(1)) * _SCALE[suffix] * 1e6, suffix


def _format(value_um: float, suffix: str) -> str:
    return f"{value_um * 1e-6 / _SCALE[suffix]:.6g}{suffix}"


def _model(fields: list) -> str:
    words = [f for f in fields[1:] if "=" not in f]
    return words[-1] if words else ""


def _resolve(hunk: Hunk, tols: dict, patch: str) -> tuple[list, list]:
    """The hunk's new lines with @past@ / @inside@ replaced, and what was planted."""
    removed = {t.split()[0]: t for g, t in hunk.lines if g == "-" and t.split()}
    out, planted = [], []
    for g, t in hunk.lines:
        if g == "-":
            continue
        if g == " " or not PLACEHOLDER.search(t):
            out.append(t)
            continue
        inst = t.split()[0]
        if inst not in removed:
            raise PatchError(f"{patch}: '+{t}' sizes {inst} relative to its '-' line, and the hunk has none")
        old = removed[inst].split()
        model = _model(old)
        params = {k.lower(): v for k, v in (f.split("=", 1) for f in old if "=" in f)}

        def sub(m, inst=inst, model=model, params=params):
            prop, side = m.group(1).lower(), m.group(2)
            if prop not in params:
                raise PatchError(f"{patch}: {inst} has no {prop}= on its '-' line")
            tol = tols.get(model, {}).get(prop)
            if tol is None:
                raise PatchError(f"{patch}: the netgen setup sets no tolerance for {prop} of {model}")
            nominal, suffix = _value_um(params[prop])
            value, grid = lvs.size_near_tolerance(nominal, tol, side)
            planted.append(Planted(inst, model, prop, side, nominal, value, tol, grid,
                                   lvs.rel_deltas(nominal, value)))
            return f"{m.group(1)}={_format(value, suffix)}"

        out.append(PLACEHOLDER.sub(sub, t))
    return out, planted


def apply(patch: Patch | Path, text: str, name: str | None = None,
          tolerances: dict | None = None) -> tuple[str, list[Planted]]:
    """(patched text, what was planted). `name`: the reference's file name, which must be the patch's target;
    `tolerances`: lvs.setup_tolerances() of the setup LVS runs with (default the kit's)."""
    p = patch if isinstance(patch, Patch) else load(patch)
    if name is not None and Path(name).name != p.target:
        raise PatchError(f"{p.path.name} is written against {p.target}, not {Path(name).name}")
    tols = tolerances if tolerances is not None else lvs.setup_tolerances()
    lines = text.splitlines()
    keep_nl = text.endswith("\n")
    start, planted = 0, []
    for n, h in enumerate(p.hunks, 1):
        old = [l.rstrip() for l in h.old]
        at = [i for i in range(start, len(lines) - len(old) + 1)
              if [l.rstrip() for l in lines[i:i + len(old)]] == old]
        if len(at) != 1:
            why = "does not apply (its old lines are not in the netlist)" if not at else \
                f"is ambiguous (its old lines stand {len(at)} times)"
            raise PatchError(f"{p.path.name}: hunk {n} {why}; first old line: {h.old[0] if h.old else ''!r}")
        new, got = _resolve(h, tols, p.path.name)
        lines[at[0]:at[0] + len(old)] = new
        start = at[0] + len(new)
        planted += got
    out = "\n".join(lines) + ("\n" if keep_nl else "")
    if out == text:
        raise PatchError(f"{p.path.name}: applied, yet the netlist is unchanged")
    return out, planted


def apply_to_copy(patch: Patch | Path, reference: Path, dest: Path,
                  tolerances: dict | None = None) -> tuple[Path, list[Planted]]:
    """Apply the patch to a copy of `reference` written at `dest` (a temp folder or the build folder: never the
    reference itself, never a file of the source tree)."""
    reference, dest = Path(reference).resolve(), Path(dest).resolve()
    if dest == reference:
        raise PatchError(f"refusing to patch {reference} in place: a planted change goes to a copy")
    repo = flow.REPO.resolve()
    if dest.is_relative_to(repo) and not dest.is_relative_to(repo / "build"):
        raise PatchError(f"refusing to write a planted change into the source tree ({dest})")
    text, planted = apply(patch, reference.read_text(), reference.name, tolerances)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(text)
    return dest, planted
