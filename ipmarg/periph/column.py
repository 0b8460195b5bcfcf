"""What every periphery bench shares: the cell views (schematic or extracted), a netlister for one column or one
row of the 16x16 tile with its wire RC, the corner/cap-corner pairing, and result rows.

The array load is real devices, not a lumped capacitor: the 16 cells of a column (or row) are instances of the
bitcell's probe view, joined by wire segments whose capacitance per um comes from ipmarg/bitline.py (the kit's
Magic coefficients) and whose resistance per square comes from the same extraction deck
($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, `resist` lines of the nominal variant).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import bitline, pdk
from ..cells import bit6t
from ..errors import IpmargError

# cap_cmim corner for each MOS corner is not tied to it (separate process steps): every write-driver run is made
# at both cap extremes, bcs (0.9x) and wcs (1.1x, cornerCAP.lib), so a level window holds for either.
CAP_CORNERS = ("bcs", "wcs")


@dataclass
class CellNetlist:
    """One subcircuit as the benches see it: name, text, and port order read from its .subckt line."""

    name: str
    text: str
    view: str = "pre"

    @property
    def ports(self) -> list[str]:
        return subckt_ports(self.text, self.name)

    def inst(self, inst_name: str, conn: dict) -> str:
        """Instance line with nets given by port name (extracted netlists may order ports differently)."""
        upper = {k.upper(): v for k, v in conn.items()}
        missing = [p for p in self.ports if p.upper() not in upper]
        if missing:
            raise IpmargError(f"{self.name} ({self.view}): no net given for port(s) {', '.join(missing)}")
        return f"X{inst_name} {' '.join(upper[p.upper()] for p in self.ports)} {self.name}"


def subckt_ports(text: str, name: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.I | re.M)
    if not m:
        raise IpmargError(f"netlist has no .subckt {name}")
    return [t for t in m.group(1).split() if "=" not in t]


@dataclass
class Views:
    """The cells a bench instantiates: periphery cells by name, and the bitcell's probe view (ports BL BLB WL
    VDDC VSS Q QB)."""

    view: str
    cells: dict = field(default_factory=dict)   # cell name -> CellNetlist
    bitcell: CellNetlist | None = None

    def netlist_text(self, names) -> str:
        parts = [self.bitcell.text] + [self.cells[n].text for n in names]
        return "\n".join(parts)


def schematic_views(cell_names) -> Views:
    import importlib
    from ..cells import REGISTRY
    v = Views("pre")
    for n in cell_names:
        mod = importlib.import_module(REGISTRY.get(n, f"ipmarg.cells.{n}"))
        p = mod.default_params()
        v.cells[n] = CellNetlist(p.name if hasattr(p, "name") else n, mod.subckt(p), "pre")
    bp = bit6t.default_params()
    v.bitcell = CellNetlist("bitcell_probe", bit6t.subckt(bp, name="bitcell_probe", probe=True), "pre")
    return v


@lru_cache(maxsize=None)
def sheet_res_ohm(layer: str) -> float:
    """Nominal sheet resistance (ohm/sq) of a metal from the kit's Magic extraction deck (mOhm/sq there)."""
    path = pdk.tech_dir() / "magic" / "ihp-sg13g2-extract.tech"
    if not path.is_file():
        raise IpmargError(f"PDK incomplete: {path} missing (wire resistance)")
    m = re.search(rf"resist\s+\(all\w+\)/{re.escape(layer)}\s+([\d.]+)", path.read_text())
    if not m:
        raise IpmargError(f"{path.name}: no sheet resistance for {layer}")
    return float(m.group(1)) * 1e-3


@dataclass(frozen=True)
class Segment:
    """Wire between two neighbouring cells of a bitline or word line."""

    r_ohm: float
    c_f: float


def _pitch() -> tuple[float, float]:
    """(height, width) of one bitcell: the drawn layout's pitch, or bitline.py's estimate without a layout."""
    try:
        from ..cells.periph_layout import bitcell_pitch
        w, h, _, _ = bitcell_pitch()
        return h, w
    except Exception:  # no bitcell layout in this checkout: the documented estimate
        return bitline.CELL_HEIGHT_UM, bitline.CELL_WIDTH_UM


def bitline_segment(with_c: bool = True) -> Segment:
    """Bitline wire over one cell height. with_c=False when the cells are extracted views: their own
    extraction already holds the wire's capacitance over the cell (adding it again would count it twice)."""
    w = bitline.BL_WIRE
    h, _ = _pitch()
    return Segment(sheet_res_ohm(w.layer) * h / w.width_um, bitline.wire_cap_per_um(w) * h if with_c else 0.0)


def wordline_segment(with_c: bool = True) -> Segment:
    w = bitline.WL_WIRE
    _, x = _pitch()
    return Segment(sheet_res_ohm(w.layer) * x / w.width_um, bitline.wire_cap_per_um(w) * x if with_c else 0.0)


def load_text(kind: str = "bitline", with_c: bool = True) -> str:
    seg = bitline_segment(with_c) if kind == "bitline" else wordline_segment(with_c)
    what = ("ipmarg/bitline.py wire model over the drawn cell pitch" if with_c
            else "wire C inside the extracted cells")
    return f"{kind} segment per cell: R {seg.r_ohm:.2f} ohm, C {1e15 * seg.c_f:.3f} fF ({what}, kit sheet resistance)"


def column_lines(bitcell: CellNetlist, n_rows: int, wl_of_row, q_of_row, qb_of_row,
                 bl0: str = "bl_0", blb0: str = "blb_0") -> tuple[list[str], str, str]:
    """One column of n_rows cells on BL/BLB, row 0 next to the periphery (nodes bl_0/blb_0), row n_rows-1 at the
    far end. wl_of_row(i) etc. give each row's WL and storage-node net names. Returns (lines, far BL, far BLB)."""
    with_c = bitcell.view != "post"
    seg = bitline_segment(with_c)
    lines = [f"* column of {n_rows} cells: {load_text('bitline', with_c)}"]
    for i in range(n_rows):
        a, b = (bl0 if i == 0 else f"bl_{i}"), f"bl_{i + 1}"
        ab, bb = (blb0 if i == 0 else f"blb_{i}"), f"blb_{i + 1}"
        lines += [f"Rbl{i} {a} {b} {seg.r_ohm:.4g}", f"Cbl{i} {b} 0 {seg.c_f:.4e}",
                  f"Rblb{i} {ab} {bb} {seg.r_ohm:.4g}", f"Cblb{i} {bb} 0 {seg.c_f:.4e}",
                  bitcell.inst(f"cell{i}", dict(BL=b, BLB=bb, WL=wl_of_row(i), VDDC="vddc", VSS="vss",
                                                Q=q_of_row(i), QB=qb_of_row(i)))]
    return lines, f"bl_{n_rows}", f"blb_{n_rows}"


def row_lines(bitcell: CellNetlist, n_cols: int, wl0: str = "wl_0") -> tuple[list[str], str]:
    """One word line across n_cols cells (column 0 next to the driver); bitlines at the precharge level."""
    with_c = bitcell.view != "post"
    seg = wordline_segment(with_c)
    lines = [f"* word line across {n_cols} cells: {load_text('wordline', with_c)}"]
    for i in range(n_cols):
        a, b = (wl0 if i == 0 else f"wl_{i}"), f"wl_{i + 1}"
        lines += [f"Rwl{i} {a} {b} {seg.r_ohm:.4g}", f"Cwl{i} {b} 0 {seg.c_f:.4e}",
                  bitcell.inst(f"cell{i}", dict(BL="vbl", BLB="vbl", WL=b, VDDC="vddc", VSS="vss",
                                                Q=f"q_{i}", QB=f"qb_{i}"))]
    return lines, f"wl_{n_cols}"


def tfile(prefix: str, temp_c: float, vdd: float, extra: str = "") -> str:
    t = f"m{abs(int(round(temp_c)))}" if temp_c < 0 else f"{int(round(temp_c))}"
    return f"{prefix}_{t}C_{int(round(vdd * 1000))}mV{extra}.txt"


def row(figure, value, unit, corner, temp_c, vdd_v, detail, view, bench, assist="none", bias_v=0.0) -> dict:
    return dict(figure=figure, value=float(value), unit=unit, corner=corner, temp_c=float(temp_c),
                vdd_v=float(vdd_v) if vdd_v is not None else math.nan, detail=detail, view=view, bench=bench,
                assist=assist, bias_v=float(bias_v))


def edge_time(t, v, level: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` at which v crosses `level` in the given direction (linear interpolation);
    NaN if it never does."""
    import numpy as np
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    k0 = int(np.searchsorted(t, after))
    d = v[k0:] - level
    hit = np.nonzero(d >= 0)[0] if rising else np.nonzero(d <= 0)[0]
    if hit.size == 0:
        return math.nan
    k = k0 + hit[0]
    if k == 0 or k == k0:
        return float(t[k])
    return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1]))


def settle_time(t, v, target: float, tol: float, after: float) -> float:
    """Time after which |v - target| stays within tol to the end of the record; NaN if it never settles."""
    import numpy as np
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    k0 = int(np.searchsorted(t, after))
    bad = np.nonzero(np.abs(v[k0:] - target) > tol)[0]
    if bad.size == 0:
        return float(t[k0])
    k = k0 + bad[-1]
    if k + 1 >= len(t):
        return math.nan
    return float(t[k + 1])


@dataclass
class BenchContext:
    """What `ipmarg periph` hands every cell bench."""

    corners: list
    temps: list
    vdds: list
    views: Views
    out: Path
    workers: int | None = None
    keep_dir: Path | None = None
    plots: bool = True
    extra: dict = field(default_factory=dict)
    pairs: dict | None = None    # corner -> temperatures (the short form); None: every corner at every temperature

    def temps_for(self, corner: str) -> list:
        return list(self.pairs.get(corner, [])) if self.pairs is not None else list(self.temps)


# The CI short form: tt/27, ss/125, ff/-40 (pdk.EXTREME_CORNERS) plus the corners where the periphery figures are
# worst in the full matrix (docs/periphery.md): ss/-40 (slowest edges, largest negative level), sf/-40 (write
# margin), ff/125 (smallest negative level), and ff/27 (the retention row is specified at 27 C; its worst corner is
# ff). Every condition `ipmarg check --short` asks of a periphery row is here (tests/test_00_spec.py).
SHORT_PAIRS = {"tt": [27.0], "ss": [-40.0, 125.0], "ff": [-40.0, 27.0, 125.0], "sf": [-40.0]}


def spec_limits(row_id: str, spec_path: Path | None = None) -> tuple:
    """(min, max) of one row of the specification (spec/sg13g2_6t.yaml): the benches' verdicts use the same
    limits `ipmarg check` holds the rows against."""
    from .. import spec
    path = spec_path or Path(__file__).resolve().parents[2] / "spec" / "sg13g2_6t.yaml"
    for r in spec.load(path).rows:
        if r.id == row_id:
            return r.lo, r.hi
    raise IpmargError(f"{path}: no row '{row_id}'")


def worst_text(rows: list, figure: str, pick=max) -> tuple[float, str]:
    sel = [r for r in rows if r["figure"] == figure]
    if not sel:
        raise IpmargError(f"no {figure} rows to judge")
    vals = [r["value"] for r in sel]
    if any(math.isnan(v) for v in vals):
        r = next(r for r in sel if math.isnan(r["value"]))
        return math.nan, f"{r['corner']}/{r['temp_c']:g}C/{r['vdd_v']:g}V"
    r = pick(sel, key=lambda r: r["value"])
    return r["value"], f"{r['corner']}/{r['temp_c']:g}C/{r['vdd_v']:g}V"
