"""Planted layout faults, each of which its check must catch (a check that cannot fail is a defect).

Every signed-off cell (ipmarg.cells.REGISTRY, any cell with default_params/subckt/layout) gets three:

  drc       a spacing cut                 -> DRC must report that layer's space rule (Gat.b, M1.b, ...)
  mis_size  a device drawn at another size than the schematic's  -> LVS "property errors" (topology still unique)
  short     two nets joined in the layout -> LVS fails pin matching (two ports) or net matching (internal nets)

Where they come from, first match wins:
  1. the cell module's own hook  `signoff_fault(kind, params) -> (layout, top, plant.Plant) | None`
  2. OVERRIDES below (the bitcell's named faults of docs/signoff.md)
  3. the generic generators of ipmarg.signoff.plant, which find a place in the drawn geometry themselves
     (spacing_cut, lengthen_gate, short_nets); a new cell therefore gets its faults without any code.

The bitcell's named faults (docs/signoff.md):
  wl_vddc_short   a Via2 where the WL row (Metal3) crosses the VDDC column (Metal2)     -> LVS must fail
  poly_space      the pass-gate poly end cap lengthened 0.02 um toward the Q gate pad,
                  two gate polys 0.16 um apart, below Gat.b = 0.18 um                   -> DRC must fail (Gat.b)
  pd_width        both pull-downs drawn 0.65 um wide instead of the schematic's 0.70 um
                  (-7 %; the kit's netgen setup tolerates 1 %)                      -> LVS property error

Batches (CI time): `drc_batch` puts every cell's DRC-fault variant side by side in ONE layout and one DRC run and
attributes each marker to its cell by x; `lvs_batch` runs the LVS faults one after the other (netgen is fast).
`python -m ipmarg.signoff faults [--cell a,b]` runs both and prints the fault table; `python -m ipmarg.signoff
fault NAME` runs one bitcell named fault, `fault KIND --cell CELL` one generic fault (exit 0 only if caught).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import cells, layout_util as lu
from ..cells import bit6t
from ..errors import IpmargError
from ..layout_util import R
from . import context, drc, flow, lvs, plant

FAULTS = ("wl_vddc_short", "poly_space", "pd_width")
KINDS = ("drc", "mis_size", "short")
REPORT_KINDS = KINDS + ("edge",)   # edge: the drc_batch placement fault (edge_parts), not a make() kind
POLY_CUT_UM = 0.02
BATCH_GAP_UM = 10.0     # space between the cells of the combined DRC-fault layout


def _add(ly, top, name: str, b) -> None:
    top.shapes(lu.layer(ly, name)).insert(b)


# ---------------------------------------------------------------- the bitcell's named faults
def wl_vddc_short(params=None):
    """(layout, top) with WL shorted to VDDC by one Via2 (DRC-clean, a pure connectivity fault)."""
    p = params or bit6t.default_params()
    ly, top = bit6t.layout(p)
    g = bit6t.layout_geometry(p)
    _add(ly, top, "Via2", lu.cbox(g.cl, g.h / 2, R.via))
    return ly, top


def poly_space(params=None):
    """(layout, top) with the PG end cap 0.02 um longer: 0.16 um to the Q gate pad (Gat.b 0.18)."""
    p = params or bit6t.default_params()
    ly, top = bit6t.layout(p)
    g = bit6t.layout_geometry(p)
    x0 = g.xni + R.gat_endcap
    _add(ly, top, "GatPoly", lu.box(x0 - 0.01, g.ypg[0], x0 + POLY_CUT_UM, g.ypg[1]))
    return ly, top


def pd_width(params=None, w_um: float = 0.65):
    """(layout, top) drawn with both pull-downs at w_um; the LVS reference stays the schematic's."""
    p = params or bit6t.default_params()
    bad = p.with_devices(pull_down=bit6t.Device(w_um, p.pull_down.l_um))
    return bit6t.layout(bad, name=p.name)


def _bit6t(kind: str, p):
    if kind == "drc":
        ly, top = poly_space(p)
        return ly, top, plant.Plant("drc", "poly_space: pass-gate end cap 0.02 um longer, 0.16 um to the Q gate pad",
                                    "Gat.b")
    if kind == "short":
        ly, top = wl_vddc_short(p)
        return ly, top, plant.Plant("short", "wl_vddc_short: Via2 where the WL row crosses the VDDC column",
                                    "pin matching", nets=("WL", "VDDC"))
    if kind == "mis_size":
        ly, top = pd_width(p)
        return ly, top, plant.Plant("mis_size", "pd_width: both pull-downs 0.65 um (schematic 0.70 um)",
                                    "property errors")
    return None


# cell -> function(kind, params) -> (ly, top, Plant) | None (None: use the generic generator)
OVERRIDES = {"bit6t": _bit6t}


# ---------------------------------------------------------------- one fault of one cell
@dataclass
class Fault:
    cell: str
    kind: str
    plant: plant.Plant
    ly: object
    top: object
    schematic: str
    source: str            # "cell hook", "override" or "generic"


def signed_off_cells() -> list[str]:
    """Every REGISTRY cell that has a layout (and so a DRC and LVS verdict)."""
    names = []
    for n in cells.REGISTRY:
        mod = cells.get(n)
        if all(hasattr(mod, a) for a in ("default_params", "subckt", "layout")):
            names.append(n)
    return names


def make(cell: str, kind: str) -> Fault:
    """Plant fault `kind` (drc, mis_size, short) in `cell`'s layout."""
    if kind not in KINDS:
        raise IpmargError(f"unknown fault kind '{kind}': choose from {', '.join(KINDS)}")
    src = flow.CellSource.get(cell)
    p = src.params
    hook = getattr(src.mod, "signoff_fault", None)
    got, how = None, "generic"
    if hook is not None:
        got, how = hook(kind, p), "cell hook"
    if got is None and cell in OVERRIDES:
        got, how = OVERRIDES[cell](kind, p), "override"
    if got is None:
        how = "generic"
        ly, top = src.layout()
        try:
            if kind == "drc":
                pl = plant.spacing_cut(ly, top)
            elif kind == "mis_size":
                pl = plant.lengthen_gate(ly, top)
            else:
                pl = plant.short_nets(ly, top, tuple(lvs.subckt_ports(src.schematic(), top.name)))
        except plant.NoPlace as exc:
            raise IpmargError(f"{cell}: no generic {kind} fault ({exc}); give the cell a signoff_fault() hook") \
                from None
        got = (ly, top, pl)
    ly, top, pl = got
    return Fault(cell, kind, pl, ly, top, src.schematic(), how)


# ---------------------------------------------------------------- verdicts
@dataclass
class Outcome:
    cell: str
    kind: str
    check: str             # DRC or LVS
    what: str              # the planted change
    expect: str            # the signature the check must report
    seen: str              # what the check reported
    caught: bool           # the check failed with the expected signature
    exact: bool            # ... and with nothing else (DRC: no other rule in the cell's band)
    counts: dict = field(default_factory=dict)
    source: str = ""
    result: object = None  # the LvsResult or DrcResult
    nets: tuple = ()       # short: the two nets joined

    def line(self) -> str:
        return (f"fault {self.cell}/{self.kind}: {'CAUGHT' if self.caught else 'MISSED'}  {self.check} "
                f"{self.seen}  (planted: {self.what})")


def judge_lvs(f: Fault, res: lvs.LvsResult) -> Outcome:
    e = f.plant.expect
    if e == "property errors":
        caught = bool(res.property_errors) and res.unique
        seen = (f"circuits match uniquely, property errors: {res.property_errors[0][:90]}" if caught
                else res.why() or "clean")
    elif e == "pin matching":
        caught = "pin matching" in res.final or sorted(res.ports_extracted) != sorted(res.ports_reference)
        seen = res.why() or "clean"
    else:   # net mismatch: the topology differs
        caught = not res.unique
        seen = res.why() or "clean"
    return Outcome(f.cell, f.kind, "LVS", f.plant.what, e, seen, caught and not res.clean, caught, source=f.source,
                   result=res, nets=f.plant.nets)


def _error(cell: str, kind: str, check: str, exc: Exception) -> Outcome:
    """A cell whose layout, fault or tool run raised: a MISSED outcome carrying the error (the other cells go on)."""
    msg = f"ERROR {type(exc).__name__}: {exc}"
    return Outcome(cell, kind, check, "(not planted)", "", msg, False, False)


def lvs_batch(cells_: list[str], out: Path, kinds=("mis_size", "short")) -> list[Outcome]:
    """Each cell's LVS faults, one after the other, under <out>/signoff/<cell>/fault_<kind>/. A cell that cannot be
    drawn or extracted gives an ERROR outcome for itself only."""
    outs = []
    for c in cells_:
        for k in kinds:
            try:
                f = make(c, k)
                d = flow.run_dir(out, c, f"fault_{k}")
                res = lvs.check_layout(f.ly, f.top, f.schematic, c, d)
                outs.append(judge_lvs(f, res))
            except Exception as exc:   # noqa: BLE001 - reported per cell, the batch goes on
                outs.append(_error(c, k, "LVS", exc))
    return outs


def combined_layout(parts: list) -> tuple[kdb.Layout, kdb.Cell, list]:
    """One flat layout holding every (band name, top cell[, its layout[, scope text[, focus]]]) of `parts` side by
    side, BATCH_GAP_UM apart, and the x band of each [(name, x0, x1, zones), ...] (um) that attributes the DRC
    markers. `focus` (boxes in the part's own frame, um) limits the markers that count for a part to those boxes
    (a placement check: the cell's own instances and the halo around them, not the far edges of its neighbours,
    which meet cells left out of the check layout); zones are those boxes in the batch's frame, or None. (Hold
    the source layout with the cell: klayout.db destroys a cell with its layout.)"""
    ly = lu.new_layout()
    top = ly.create_cell("ipmarg_drc_batch")
    x, bands = 0.0, []
    for i, (name, src, *rest) in enumerate(parts):
        c = ly.create_cell(f"part{i}_{src.name}")
        c.copy_tree(src)
        b = c.dbbox()
        top.insert(kdb.CellInstArray(c.cell_index(), kdb.Trans(int(round((x - b.left) / ly.dbu)), 0)))
        focus = rest[2] if len(rest) > 2 else None
        zones = [(bx[0] + x - b.left, bx[1], bx[2] + x - b.left, bx[3]) for bx in focus] if focus else None
        bands.append((name, x - BATCH_GAP_UM / 2, x + b.width() + BATCH_GAP_UM / 2, zones))
        x += b.width() + BATCH_GAP_UM
    # flat: the deck reports markers in the coordinates of the cell they are found in, and the bands are global
    top.flatten(-1, True)
    return ly, top, bands


def clean_parts(cell: str) -> list:
    """(band name, top cell, layout, scope text) of a cell as `make drc` checks it: the lone cell, with DRC_TILE
    its mirrored tile, and, where the block places the cell, the cell among its real neighbours as the tiler places
    it (ipmarg.signoff.context: every distinct neighbourhood, mirrored or not, at its pitch)."""
    src = flow.CellSource.get(cell)
    ly, top = src.layout()
    parts = [(cell, top, ly, "the cell alone")]
    t = getattr(src.mod, "DRC_TILE", None)
    if t:
        parts.append((f"{cell} {t[0]}x{t[1]} tile", lu.tile(ly, top, t[0], t[1]), ly,
                      f"{t[0]}x{t[1]} mirrored tile"))
    if context.in_block(cell):
        ctx = context.check_layout(context.placement(), cell)
        parts.append((f"{cell} in block", ctx.top, ctx.ly, ctx.scope(), ctx.focus))
    return parts


def edge_parts(cell: str) -> tuple[plant.Plant, list]:
    """The edge fault of a cell the block places: one of its Metal1-3 shapes grown toward a placed neighbour
    (plant.edge_cut: the lone cell and its tile stay clean) and the (band, top, layout) parts that show it: the
    faulted cell alone and the faulted cell among its neighbours. Only the placement check can catch it."""
    pl = context.placement()
    (cly, ccell), nbrs = context.neighbours_of(pl, cell)
    p = plant.edge_cut(cly, ccell, nbrs)
    src = flow.CellSource.get(cell)
    ly, top = src.layout()
    for layer, b in p.shapes:
        top.shapes(lu.layer(ly, layer)).insert(b)
    ctx = context.check_layout(pl, cell, extra=p.shapes)
    return p, [(f"{cell} edge fault alone", top, ly),
               (f"{cell} edge fault in block", ctx.top, ctx.ly, ctx.scope(), ctx.focus)]


@dataclass
class DrcBatch:
    outcomes: list          # Outcome per DRC fault
    clean: dict             # band name (cell, "<cell> RxC tile") -> {rule: markers} of the unfaulted layouts
    result: drc.DrcResult
    errors: dict = field(default_factory=dict)   # cell -> why it could not be drawn / planted (not in the run)


def drc_batch(cells_: list[str], out: Path, with_clean: bool = False, extra: list | None = None,
              edge: bool = False) -> DrcBatch:
    """Every cell's DRC fault (and with_clean, every cell, tile and block placement as drawn; with edge, the edge
    fault of every cell the block places, alone and placed; and the (name, cell, layout) parts of `extra`) in one
    layout and ONE DRC run (kit deck main + extra + antenna rules, no density); each marker is attributed to its
    part by x. An edge fault is caught when the faulted cell alone is clean and the placement shows its rule."""
    faults, parts, errors, edges = [], [], {}, []
    for c in cells_:
        try:
            got = clean_parts(c) if with_clean else []
            faults.append(make(c, "drc"))
            if edge and context.in_block(c):
                p, eparts = edge_parts(c)
                edges.append((c, p))
                got += eparts
            parts += got
        except Exception as exc:   # noqa: BLE001 - reported per cell, the others are checked
            errors[c] = f"{type(exc).__name__}: {exc}"
    parts += [(f"{f.cell} fault", f.top, f.ly) for f in faults] + list(extra or [])
    ly, top, bands = combined_layout(parts)
    d = flow.run_dir(out, "_batch", "drc")
    gds = flow.write_gds(ly, top, d / f"{top.name}.gds")
    res = drc.run_drc(gds, top.name, d, bands=bands)

    def in_band(name):
        return {r: reg[name] for r, reg in res.regions.items() if reg.get(name)}

    outs = [Outcome(c, "drc", "DRC", "(not planted)", "", f"ERROR {e}", False, False) for c, e in errors.items()]
    for f in faults:
        counts = in_band(f"{f.cell} fault")
        seen = ", ".join(f"{r} {n}" for r, n in sorted(counts.items())) or "no errors"
        caught = counts.get(f.plant.expect, 0) > 0
        outs.append(Outcome(f.cell, "drc", "DRC", f.plant.what, f.plant.expect, seen, caught,
                            caught and set(counts) == {f.plant.expect}, counts, f.source, res))
    for c, p in edges:
        alone, placed = in_band(f"{c} edge fault alone"), in_band(f"{c} edge fault in block")
        seen = (f"alone: {', '.join(f'{r} {n}' for r, n in sorted(alone.items())) or 'clean'}; placed: "
                f"{', '.join(f'{r} {n}' for r, n in sorted(placed.items())) or 'clean'}")
        caught = not alone and placed.get(p.expect, 0) > 0
        outs.append(Outcome(c, "edge", "DRC", p.what, p.expect, seen, caught,
                            caught and set(placed) == {p.expect}, placed, "generic", res))
    stray = {r: reg["?"] for r, reg in res.regions.items() if reg.get("?")}
    if stray:
        raise IpmargError(f"DRC markers outside every part's band: {stray} (report {res.lyrdb})")
    clean = {p[0]: in_band(p[0]) for p in parts if " fault" not in p[0]}   # (and the extra parts)
    return DrcBatch(outs, clean, res, errors)


def table(outcomes: list[Outcome]) -> str:
    head = f"{'cell':16s} {'fault':9s} {'check':5s} {'expected':16s} {'verdict':7s}  seen / planted"
    rows = [head, "-" * len(head)]
    for o in outcomes:
        rows.append(f"{o.cell:16s} {o.kind:9s} {o.check:5s} {o.expect:16s} "
                    f"{('CAUGHT' if o.caught and o.exact else 'CAUGHT*' if o.caught else 'MISSED'):7s}  "
                    f"{o.seen[:100]}  | {o.what}")
    return "\n".join(rows)


# ---------------------------------------------------------------- the bitcell's named faults, one at a time
def run(name: str, out: Path) -> tuple[bool, str]:
    """Plant bitcell fault `name`, run the check that must catch it; returns (caught, one-line verdict)."""
    p = bit6t.default_params()
    d = flow.run_dir(out, "bit6t", f"fault_{name}")
    if name == "poly_space":
        ly, top = poly_space(p)
        res = drc.check_layout(ly, top, "bit6t", d)
        caught = res.counts.get("Gat.b", 0) > 0
        found = ", ".join(f"{r} {n}" for r, n in sorted(res.counts.items())) or "no errors"
        return caught, f"fault {name}: {'CAUGHT' if caught else 'MISSED'}  DRC found {found}"
    if name in ("wl_vddc_short", "pd_width"):
        ly, top = wl_vddc_short(p) if name == "wl_vddc_short" else pd_width(p)
        res = lvs.check_layout(ly, top, bit6t.subckt(p), "bit6t", d)
        caught = (not res.clean) and (bool(res.property_errors) if name == "pd_width" else True)
        return caught, f"fault {name}: {'CAUGHT' if caught else 'MISSED'}  LVS {res.why() or 'clean'}"
    raise ValueError(name)


def run_one(cell: str, kind: str, out: Path) -> tuple[bool, str]:
    """One generic fault of one cell with its check; (caught with the expected signature, verdict line)."""
    if kind == "drc":
        outs = drc_batch([cell], out).outcomes
    else:
        outs = lvs_batch([cell], out, (kind,))
    o = outs[0]
    return o.caught, o.line()
