"""Array loads seen by one cell in a 16x16 tile: the bitline and the word line, in one place.

Every bench that needs a realistic bitline (read droop, read/write delay in `ipmarg sweep`, and the periphery
benches) takes its load from here, so a change of the array or of the wire estimate moves all of them together.

Bitline of N rows (one bitline; BLB is the same):
  C_BL = N * h_cell * c_wire(Metal2)                       wire, an ESTIMATE until extraction exists
       + C_dev(PG drain) of the accessed cell              inside the cell's own subcircuit
       + C_dev(PG drain) of the N-1 unselected cells       kit device instances in the bench (gate = 0 V)
The device part is not a number typed here: the N-1 unselected pass gates are instances of the kit's
sg13_lv_nmos with the cell's pass-gate size (kit default drain area ad = w * 0.34 um, perimeter 2(w + 0.34 um),
i.e. an unshared contact: pessimistic against a mirrored layout that shares it). So the junction and overlap
capacitance, and the off-state leakage of the unselected cells, come from the kit model at each corner and
temperature. `measure_lumped_cap` reports the total as one number (AC, small signal) for documents and the
periphery helpers.

Wire per unit length from the kit's own Magic extraction coefficients (variant "()", nominal, in
$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech; aF/um^2 for area, aF/um for sidewall):
  c_wire = c_area * w + 2 * c_side / (s + s_offset)
with the line between two neighbours at spacing s on both sides (BL between VDDc and BLB in the cell); the fringe
to substrate is left out as shielded by those neighbours, as Magic's own shielding does at this spacing.

Word line of N columns: the accessed cell's two pass gates (in its subcircuit) plus 2(N-1) pass-gate gates of the
half-selected cells (kit devices in the bench) plus N * w_cell * c_wire(Metal1).

Drivers (ideal sources behind resistors, bench elements until the periphery issue brings the real ones):
R_WL_DRIVER, R_WRITE_DRIVER, R_PRECHARGE below.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from functools import lru_cache

from . import pdk
from .errors import IpmargError

N_ROWS = 16                 # cells on one bitline (16x16 tile)
N_COLS = 16                 # cells on one word line
CELL_HEIGHT_UM = 2.4        # cell pitch along the bitline: ESTIMATE until the bitcell layout lands
CELL_WIDTH_UM = 1.6         # cell pitch along the word line: ESTIMATE (area ~3.8 um2, TOOLFLOW.md)
R_WL_DRIVER = 2.0e3         # ohm, word-line driver output resistance (placeholder for the WL driver cell)
R_WRITE_DRIVER = 1.0e3      # ohm, write driver pull-down (placeholder for the write driver cell)
R_PRECHARGE = 1.0e3         # ohm, bitline precharge pull-up (placeholder for the precharge cell)


@dataclass(frozen=True)
class Wire:
    layer: str       # Magic plane name in the extraction deck: metal1, metal2, ...
    width_um: float
    space_um: float  # spacing to the neighbour on each side


BL_WIRE = Wire("metal2", 0.20, 0.25)   # M2 min width 0.20 um; spacing an estimate above the 0.21 um minimum
WL_WIRE = Wire("metal1", 0.16, 0.25)   # M1 min width 0.16 um


def _extract_tech():
    return pdk.tech_dir() / "magic" / "ihp-sg13g2-extract.tech"


@lru_cache(maxsize=None)
def wire_coefficients(layer: str) -> tuple[float, float, float]:
    """(area aF/um2, sidewall aF/um, sidewall offset um) of `layer` from the nominal variant of the kit's
    Magic extraction deck."""
    path = _extract_tech()
    if not path.is_file():
        raise IpmargError(f"PDK incomplete: {path} missing (wire capacitance coefficients)")
    text = path.read_text()
    start = text.find("variants ()\n# Nominal capacitances")
    if start < 0:
        raise IpmargError(f"{path.name}: nominal capacitance section not found")
    block = text[start:text.find("variants", start + 10)]
    name = re.escape(layer)
    area = re.search(rf"defaultareacap\s+all\w+\s+{name}\s+([\d.]+)", block)
    side = re.search(rf"defaultsidewall\s+all\w+\s+{name}\s+([\d.]+)\s+(-?[\d.]+)", block)
    if not (area and side):
        raise IpmargError(f"{path.name}: no area/sidewall capacitance for {layer}")
    return float(area.group(1)), float(side.group(1)), float(side.group(2))


def wire_cap_per_um(wire: Wire) -> float:
    """F per um of wire between two neighbours."""
    c_area, c_side, off = wire_coefficients(wire.layer)
    return 1e-18 * (c_area * wire.width_um + 2.0 * c_side / (wire.space_um + off))


def bitline_wire_cap(n_rows: int = N_ROWS) -> float:
    """Wire capacitance of one bitline over n_rows cells, in F (an estimate until extraction exists)."""
    return n_rows * CELL_HEIGHT_UM * wire_cap_per_um(BL_WIRE)


def wordline_wire_cap(n_cols: int = N_COLS) -> float:
    """Wire capacitance of one word line over n_cols cells, in F (an estimate until extraction exists)."""
    return n_cols * CELL_WIDTH_UM * wire_cap_per_um(WL_WIRE)


def bench_lines(pg_w_um: float, pg_l_um: float, bl: str, blb: str, wl: str, hi: str, lo: str,
                n_rows: int = N_ROWS, n_cols: int = N_COLS) -> str:
    """SPICE lines (bench elements and kit devices) that load the accessed cell's BL, BLB and WL like a
    n_rows x n_cols array. `hi`/`lo` are nodes at the unselected cells' stored '1' and '0' levels.

    Unselected cells on the column store the data that leaks the BLB side down (QB = 0), the worst case for
    the sense differential of a Q = 0 read. Half-selected cells on the word line: one pass gate at a '0' node,
    one at a '1' node, drains on precharged bitlines (at `hi`)."""
    m_col, m_row = n_rows - 1, n_cols - 1
    dev = f"sg13_lv_nmos w={pg_w_um:.4g}u l={pg_l_um:.4g}u"
    lines = [
        f"* array load ({n_rows} rows x {n_cols} columns, ipmarg/bitline.py)",
        f"Cblwire {bl} 0 {bitline_wire_cap(n_rows):.4e}",
        f"Cblbwire {blb} 0 {bitline_wire_cap(n_rows):.4e}",
    ]
    if m_col > 0:
        lines += [f"XPGUBL {bl} 0 {hi} 0 {dev} m={m_col}",
                  f"XPGUBLB {blb} 0 {lo} 0 {dev} m={m_col}"]
    lines.append(f"Cwlwire {wl} 0 {wordline_wire_cap(n_cols):.4e}")
    if m_row > 0:
        lines += [f"XPGHS0 {hi} {wl} {lo} 0 {dev} m={m_row}",
                  f"XPGHS1 {hi} {wl} {hi} 0 {dev} m={m_row}"]
    return "\n".join(lines) + "\n"


def describe(pg_w_um: float | None = None, pg_l_um: float | None = None) -> str:
    bl = bitline_wire_cap()
    wl = wordline_wire_cap()
    return (f"bitline {N_ROWS} rows: wire {1e15 * bl:.2f} fF ({1e18 * wire_cap_per_um(BL_WIRE):.0f} aF/um x "
            f"{N_ROWS * CELL_HEIGHT_UM:.1f} um, estimate) + {N_ROWS} pass-gate drains (kit model); "
            f"word line {N_COLS} cols: wire {1e15 * wl:.2f} fF + {2 * N_COLS} pass-gate gates (kit model)")


def measure_lumped_cap(pg_w_um: float, pg_l_um: float, corner: str = "tt", temp_c: float = 27.0,
                       vdd: float = 0.9) -> dict:
    """Total small-signal capacitance of the bitline and of the word line (F), each with the accessed cell
    included, by an AC run of the kit devices: the bitline at VDD (precharged), WL = 0; the word line at 0 V."""
    from . import spice
    from .cells import bit6t
    p = bit6t.default_params()
    p = p.with_devices(pass_gate=bit6t.Device(pg_w_um, pg_l_um))
    deck = spice.render("sweep_blcap.cir.j2", mos_lib=pdk.mos_lib_line(corner), temp_c=temp_c, vdd=vdd,
                        cell=bit6t.subckt(p, name="bitcell_probe", probe=True),
                        load=bench_lines(pg_w_um, pg_l_um, "bl", "blb", "wl", "hi", "lo"))
    res = spice.run_job(spice.Job(f"blcap_{corner}", deck, ["blcap.txt"]))["blcap.txt"]
    f = float(res["frequency"][0])
    to_c = lambda col: abs(float(res[col][0])) / (2 * 3.141592653589793 * f)  # |I| / (2 pi f * 1 V)
    return dict(bitline_f=to_c("ibl"), wordline_f=to_c("iwl"))
