"""Assist definitions (Mann et al. 2010, Table 1: shared/refs/mann2010_assist_margin_6t_sram.txt lines 87-105):
which terminal of the cell each assist moves, in which direction, and which neighbours share that terminal.

Bias convention: the bias b is a positive magnitude in V; the assist moves exactly one terminal by b from its
unassisted level, everything else is held:

  assist         kind   terminal  level                  shared by (array wiring assumed, see docs/assist_study.md)
  vddc_raise     read   VDDc      VDD + b                the row (all columns on the asserted WL: Mann Table 2 note a)
  vssc_neg       read   VSSc      -b                     the row
  wl_underdrive  read   WL        VDD - b                the row
  negbl          write  BL        low level -b           the column (write driver of the selected column)
  vddc_droop     write  VDDc      VDD - b                the column (column-based supply, Mann ref. [17])
  wl_boost       write  WL        VDD + b                the row
  vssc_raise     write  VSSc      +b                     the row (M3 VSSc bus parallel to the WL, Mann line 276)

Half-selected cells (on the asserted WL, other columns) see the assist only where it moves a row line; unselected
cells of the written column (other rows, WL = 0) see it only where it moves a column line.
"""
from __future__ import annotations

from dataclasses import dataclass

from .. import pdk
from ..errors import IpmargError

# The kit's lv devices are modelled up to VDD_MAX + 10 % across any pair of terminals (pdk.check_vdd).
V_DEVICE_MAX = pdk.VDD_MAX * 1.1
# A node below ground forward-biases the NMOS drain/source junctions (p-substrate at 0 V); beyond this the bench
# would measure a diode rather than a cell.
V_NEG_MIN = -0.45
BIAS_WINDOW_V = 0.3  # Mann's margin-sensitivity window (line 262)


@dataclass(frozen=True)
class Levels:
    """Terminal levels of the accessed cell and its drivers at one bias (V)."""

    vdd: float          # nominal supply: precharge level, unassisted VDDc and WL high
    vddc: float         # cell supply
    vssc: float         # cell ground (NMOS sources and, in the probe view, their bulk)
    wl_high: float      # asserted word-line level
    bl_low: float       # level the write driver pulls the '0' bitline to
    bl_pre: float       # bitline precharge level

    def as_dict(self) -> dict:
        return dict(vdd=self.vdd, vddc=self.vddc, vssc=self.vssc, wl_high=self.wl_high, bl_low=self.bl_low,
                    bl_pre=self.bl_pre)


@dataclass(frozen=True)
class Assist:
    name: str
    kind: str            # "read" or "write"
    terminal: str        # field of Levels that moves
    sign: int            # +1: terminal = unassisted + b; -1: unassisted - b
    shared: str          # "row" or "column": which neighbours share the moved line
    mann_type: int       # Table 1 type: 1 = noise source through the access device, 2 = latch strength
    label: str
    # several terminals at once: ((terminal, factor), ...) moved by factor * b (combined assists, issue 14);
    # empty: `terminal` moves by sign * b
    moves: tuple = ()
    # a drawn assist: module whose bench simulates the drawn circuit (ipmarg/next/drawn.py); empty: ideal sources
    drawn: str = ""

    def levels(self, vdd: float, bias: float) -> Levels:
        base = dict(vdd=vdd, vddc=vdd, vssc=0.0, wl_high=vdd, bl_low=0.0, bl_pre=vdd)
        for terminal, factor in (self.moves or ((self.terminal, self.sign),)):
            base[terminal] += factor * bias
        return Levels(**base)

    def half_selected_levels(self, vdd: float, bias: float) -> Levels:
        """Levels of a cell on the asserted WL in another column (read-like: its bitlines stay precharged)."""
        return self.levels(vdd, bias) if self.shared == "row" else self.levels(vdd, 0.0)

    def column_levels(self, vdd: float, bias: float) -> Levels:
        """Levels of an unselected cell (WL = 0) in the written column."""
        return self.levels(vdd, bias) if self.shared == "column" else self.levels(vdd, 0.0)


ASSISTS = {a.name: a for a in (
    Assist("vddc_raise", "read", "vddc", +1, "row", 2, "+VDDc (read)"),
    Assist("vssc_neg", "read", "vssc", -1, "row", 2, "-VSSc (read)"),
    Assist("wl_underdrive", "read", "wl_high", -1, "row", 1, "-WL (read)"),
    Assist("negbl", "write", "bl_low", -1, "column", 1, "-BL (write)"),
    Assist("vddc_droop", "write", "vddc", -1, "column", 2, "-VDDc (write)"),
    Assist("wl_boost", "write", "wl_high", +1, "row", 1, "+WL (write)"),
    Assist("vssc_raise", "write", "vssc", +1, "row", 2, "+VSSc (write)"),
    # issue 14 (docs/next_release.md): the combined read assist, bias b = the extra voltage across the cell split
    # evenly (VDDc + b/2, VSSc - b/2), as ideal sources and as the drawn rd_assist cell; the drawn WL underdrive
    Assist("vddc_vssc", "read", "vddc", +1, "column", 2, "+VDDc/-VSSc (read)", moves=(("vddc", 0.5), ("vssc", -0.5))),
    Assist("rd_assist", "read", "vddc", +1, "column", 2, "+VDDc/-VSSc drawn (read)",
           moves=(("vddc", 0.5), ("vssc", -0.5)), drawn="ipmarg.next.drawn"),
    Assist("wl_underdrive_drawn", "read", "wl_high", -1, "row", 1, "-WL drawn (read)", drawn="ipmarg.next.drawn"),
)}
READ_ASSISTS = [n for n, a in ASSISTS.items() if a.kind == "read"]
WRITE_ASSISTS = [n for n, a in ASSISTS.items() if a.kind == "write"]


def get(name: str) -> Assist:
    if name not in ASSISTS:
        raise IpmargError(f"unknown assist '{name}': choose from {','.join(ASSISTS)}")
    return ASSISTS[name]


def check_bias(assist: Assist, vdd: float, bias: float) -> Levels:
    """Levels at this bias, or one clear error if the bench would leave what the kit models."""
    if bias < 0:
        raise IpmargError(f"bias {bias:g} V for {assist.name}: the bias is a magnitude, give it >= 0 "
                          f"(the assist sets the direction)")
    lv = assist.levels(vdd, bias)
    nodes = dict(VDDc=lv.vddc, VSSc=lv.vssc, WL=lv.wl_high, BL_low=lv.bl_low, BL_precharge=lv.bl_pre, ground=0.0)
    hi_name = max(nodes, key=nodes.get)
    lo_name = min(nodes, key=nodes.get)
    span = nodes[hi_name] - nodes[lo_name]
    if span > V_DEVICE_MAX + 1e-9:
        raise IpmargError(
            f"bias {bias:g} V for {assist.name} at VDD {vdd:g} V puts {span:.3f} V between {hi_name} "
            f"({nodes[hi_name]:.3f} V) and {lo_name} ({nodes[lo_name]:.3f} V): the kit models its lv devices "
            f"up to {V_DEVICE_MAX:.3f} V (1.32 V + 10 %)")
    if nodes[lo_name] < V_NEG_MIN - 1e-9:
        raise IpmargError(
            f"bias {bias:g} V for {assist.name} puts {lo_name} at {nodes[lo_name]:.3f} V: below {V_NEG_MIN} V the "
            f"NMOS junctions to the grounded substrate are forward-biased and the bench no longer measures a cell")
    if lv.vddc - lv.vssc < 0.2:
        raise IpmargError(f"bias {bias:g} V for {assist.name} at VDD {vdd:g} V leaves {lv.vddc - lv.vssc:.3f} V "
                          f"across the cell (VDDc - VSSc): below 0.2 V the cell holds no state")
    if lv.wl_high < 0.2:
        raise IpmargError(f"bias {bias:g} V for {assist.name} at VDD {vdd:g} V leaves the word line at "
                          f"{lv.wl_high:.3f} V: the cell is never accessed")
    return lv
