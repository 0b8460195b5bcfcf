"""Row decoder with its word-line drivers, pitch-matched to the array's rows (one cell, R rows).

Logic (all gates of the logic template, logic_gates.py): the a address bits are split in a low group of a // 2
bits and a high group of the rest. Low-group lines P<k> = WLEN AND (A_low == k) (NAND + INV, so every word line is
low while WLEN = 0); high-group lines Q<k> = (A_high == k) (NAND + INV, or the inverter pair for one bit); row r:
WLB<r> = NAND2(P<r mod 2^g1>, Q<r div 2^g1>) into the kit-device `wl_driver` of that row (the existing cell,
instantiated as drawn), which drives WL<r> on Metal3 as the bitcell's word line.

Layout: the gates in rows of the logic template on the left (their power straps at x = 0.41 / 1.23), the wl_driver
column on the right, rows mirrored in y as the array (row r from y = 1.19 r, odd rows mirrored), WL<r> on Metal3 at
y = 1.19 r + 0.595 reaching the right edge. Each row's NAND2 output reaches its wl_driver's WLB pad by a Metal1 stub
from a routed Via1. Ports: A0..A<a-1>, WLEN (Metal2, bottom edge), WL0..WL<R-1> (Metal3, right edge), VDD, VSS.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from .. import layout_util as lu
from ..config import load_yaml, need
from ..errors import IpmargError
from . import logic_block as lb
from . import logic_gates as lg
from . import wl_driver

CELL_NAME = "row_decoder"
AREA_FIGURE = "logic_area_um2"
DEFAULT_YAML = Path(__file__).resolve().parents[2] / "cells" / "row_decoder.yaml"
ROW_PITCH = 1.19          # the bitcell's row pitch (bit6t layout)
WLB_Y = 0.595             # the wl_driver's WLB contact and WL track, from its row's bottom edge
VSS_STRAP_DX, VDD_STRAP_DX = 1.50, 3.50   # Metal2 power straps over the wl_driver column (clear of its WL stack)
ROWS_OK = (4, 8, 16, 32)


@dataclass(frozen=True)
class RowDecoderParams:
    name: str
    rows: int
    source: str = ""
    swap: tuple = ()          # planted fault: the layout joins these two rows' NAND2 outputs to each other's driver

    def with_swap(self, r1: int, r2: int) -> "RowDecoderParams":
        from dataclasses import replace
        return replace(self, swap=(r1, r2))

    @property
    def bits(self) -> int:
        return int(round(math.log2(self.rows)))


def load(path) -> RowDecoderParams:
    data = load_yaml(path)
    rows = need(data, "rows", str(path))
    return params(rows, str(data.get("cell", CELL_NAME)), str(path))


def params(rows: int, name: str | None = None, source: str = "") -> RowDecoderParams:
    if rows not in ROWS_OK:
        raise IpmargError(f"row_decoder: rows {rows} not one of {', '.join(map(str, ROWS_OK))}")
    return RowDecoderParams(name or (CELL_NAME if rows == 16 else f"{CELL_NAME}{rows}"), int(rows), source)


def default_params() -> RowDecoderParams:
    return load(DEFAULT_YAML)


def ports(p: RowDecoderParams) -> list:
    return [f"A{i}" for i in range(p.bits)] + ["WLEN"] + [f"WL{r}" for r in range(p.rows)] + ["VDD", "VSS"]


def _lits(group: list, k: int) -> list:
    """Literal nets of value k over the address bits in group (LSB first): A<i> or AB<i>."""
    return [f"A{b}" if (k >> n) & 1 else f"AB{b}" for n, b in enumerate(group)]


def gates(p: RowDecoderParams) -> tuple[list, list]:
    """(predecoder instances, row NAND2 instances in row order)."""
    a = p.bits
    g1 = a // 2
    low, high = list(range(g1)), list(range(g1, a))
    pre = [lb.Inst("inv1", f"ai{i}", {"A": f"A{i}", "Y": f"AB{i}"}) for i in range(a)]
    for k in range(2 ** g1):
        ins = ["WLEN"] + _lits(low, k)
        gname = {2: "nand2", 3: "nand3"}[len(ins)]
        pre.append(lb.Inst(gname, f"pn{k}", dict(zip("ABC", ins), Y=f"PB{k}")))
        pre.append(lb.Inst("inv1", f"pi{k}", {"A": f"PB{k}", "Y": f"P{k}"}))
    for k in range(2 ** len(high)):
        ins = _lits(high, k)
        if len(ins) == 1:
            # one bit: Q1 = A, Q0 = AB, each through its own inverter pair for drive (AB from the address inverter)
            pre.append(lb.Inst("inv1", f"qi{k}", {"A": f"AB{high[0]}" if k else f"A{high[0]}", "Y": f"Q{k}"}))
            continue
        gname = {2: "nand2", 3: "nand3"}[len(ins)]
        pre.append(lb.Inst(gname, f"qn{k}", dict(zip("ABC", ins), Y=f"QB{k}")))
        pre.append(lb.Inst("inv1", f"qi{k}", {"A": f"QB{k}", "Y": f"Q{k}"}))
    rowg = [lb.Inst("nand2", f"rn{r}", {"A": f"P{r % 2 ** g1}", "B": f"Q{r >> g1}", "Y": f"WLB{r}"})
            for r in range(p.rows)]
    return pre, rowg


def _rows(p: RowDecoderParams, n_std: int, y0w: float = 0.0) -> list:
    """Gates into n_std logic rows: each word row's NAND2 in the logic row beside it (right end), the predecoder
    gates spread over the rows to even out their lengths (left part)."""
    pre, rowg = gates(p)
    rows = [[] for _ in range(n_std)]
    for r, g in enumerate(rowg):
        y = y0w + ROW_PITCH * r + WLB_Y
        k = min(n_std - 1, max(0, int((y - lb.YM) // lg.H)))
        rows[k].append(g)
    width = [sum(lg.gate(g.gate).width for g in row) for row in rows]
    left = [[] for _ in range(n_std)]
    # a predecoder NAND stays beside its inverter; units go to the shortest row, bottom rows first on a tie
    units, k = [], 0
    while k < len(pre):
        n = 2 if pre[k].gate.startswith("nand") else 1
        units.append(pre[k:k + n])
        k += n
    for u in units:
        k = min(range(n_std), key=lambda k: (width[k], k))
        left[k] += u
        width[k] += sum(lg.gate(g.gate).width for g in u)
    return [l + r for l, r in zip(left, rows)]


def _wl_shapes():
    """The wl_driver's drawing layers as Shapes (pins and texts dropped: the decoder labels its own ports)."""
    ly, top = wl_driver.layout(wl_driver.default_params())
    s = lu.Shapes()
    for name, (l, d) in lu.LAYERS.items():
        if name.endswith((".pin", ".text")):
            continue
        li = ly.find_layer(l, d)
        if li is None:
            continue
        reg = kdb.Region(top.begin_shapes_rec(li))
        if not reg.is_empty():
            s.add(name, reg)
    return s


@lru_cache(maxsize=1)
def _wl_source_y() -> float:
    """y of the wl_driver's source contact row (its VSS and VDD Metal1 run along it), from its layout."""
    ly, top = wl_driver.layout(wl_driver.default_params())
    li = ly.find_layer(*lu.LAYERS["Cont"])
    ys = [sh.bbox().center().y * lu.DBU_UM for sh in top.shapes(li).each() if sh.bbox().center().y > 0]
    return round(min(ys), 4)


@lru_cache(maxsize=8)
def build(p: RowDecoderParams) -> lb.Built:
    return lb.cached("row_decoder", p, lambda: _build_any(p))


def _build_any(p: RowDecoderParams) -> lb.Built:
    """The routed cell: on Metal2/Metal3 if it routes there (Metal4 stays free for the tile), else with Metal4 too.
    If the gates do not route in the logic rows beside the word rows (small R), a logic row is added below and the
    word rows start higher (word_y0 > 0; docs/logic_cells.md gives it per R)."""
    last = None
    tries = ((2, 0), (2, 1), (3, 0), (3, 1), (3, 2))
    if p.rows >= 32:                 # 32 word rows do not route on two layers beside the rows (measured)
        tries = ((3, 0), (3, 1), (3, 2))
    for layers, extra in tries:
        try:
            return _build(p, extra, layers)
        except IpmargError as exc:
            last = exc
    raise last


def _swapped(p: RowDecoderParams, r: int) -> int:
    """The decoder row whose NAND2 feeds word row r (r itself unless the planted swap fault names it)."""
    if p.swap and r in p.swap:
        return p.swap[1] if r == p.swap[0] else p.swap[0]
    return r


def _build(p: RowDecoderParams, extra: int, layers: int = 2) -> lb.Built:
    h_rows = round(p.rows * ROW_PITCH, 4)
    n_std = int((h_rows - 2 * lb.YM) // lg.H) + extra
    if n_std < 1:
        raise IpmargError(f"row_decoder: {p.rows} rows hold no logic row")
    height = round(max(h_rows, 2 * lb.YM + n_std * lg.H + 0.5), 4) if extra else h_rows
    y0w = round(height - h_rows, 4)                # the word rows' bottom
    rows = _rows(p, n_std, y0w)
    x_end = max(lb._place_row(["tap"] + list(r), 0.0)[1] for r in rows)
    x_accs = (round(x_end + lg.PITCH, 4), round(x_end + 2 * lg.PITCH, 4))   # WLB Via1 columns, even / odd rows
    w_l = round(x_accs[1] + lg.PITCH, 4)          # the wl_driver column starts here
    y_vdd_bus = round(height - lb.YM, 4)          # along the top edge, as the VSS bus along the bottom
    wlb_ys = [round(y0w + ROW_PITCH * r + WLB_Y, 4) for r in range(p.rows)]
    # grid levels above the last logic row (0.5 um apart, clear of the VDD bus), then each WLB's Via1 on the
    # level nearest its row; a Metal1 stub runs from there to the wl_driver's WLB pad
    y_last = lb.YM + n_std * lg.H
    top_levels = [round(y_last + 0.5 * k, 4) for k in range(1, 20) if y_last + 0.5 * k <= height - lb.YM - 0.5]
    levels = sorted({round(lb.YM + r * lg.H + (lg.H - v if r % 2 else v), 4)
                     for r in range(n_std) for v in (0.0, lg.Y_N, lg.Y_LO, lg.Y_HI, lg.Y_P, lg.H)} | set(top_levels))
    acc_ys = [min(levels, key=lambda v: abs(v - y)) for y in wlb_ys]
    obstacles = [(1, (lg.PITCH - 0.145, lb.YM - 0.11, w_l + VSS_STRAP_DX + 0.145, lb.YM + 0.11)),
                 (1, (3 * lg.PITCH - 0.145, y_vdd_bus - 0.11, w_l + VDD_STRAP_DX + 0.145, y_vdd_bus + 0.11))]
    a = p.bits
    port_list = [lb.Port(f"A{i}", "b", 2.5 + 1.2 * i) for i in range(a)] + [lb.Port("WLEN", "b", 2.5 + 1.2 * a)]
    spec = lb.BlockSpec(p.name, rows, port_list, width=w_l, height=height, rail_x1=x_end,
                        extra_xs=(), extra_ys=tuple(top_levels),
                        extra_pins=[lb.ExtraPin(f"WLB{_swapped(p, r)}", x_accs[r % 2], y) for r, y in enumerate(acc_ys)],
                        obstacles=obstacles, n_layers=layers)
    b = lb.build(spec)
    s = lu.Shapes()
    wl = _wl_shapes()
    for r in range(p.rows):
        y0 = y0w + ROW_PITCH * r
        t = (kdb.Trans(kdb.Trans.M0, lu._dbu(w_l), lu._dbu(y0 + ROW_PITCH)) if r % 2 else
             kdb.Trans(lu._dbu(w_l), lu._dbu(y0)))
        s.merge(wl.transformed(t))
        y, ya, x_acc = wlb_ys[r], acc_ys[r], x_accs[r % 2]
        s.add("Metal1", lu.cbox(x_acc, ya, lg.LAND_W, 0.29))
        hw = lg.LAND_W / 2      # as wide as the landing: no notch where the stub leaves it
        s.rect("Metal1", x_acc - hw, min(y, ya) - 0.08, x_acc + hw, max(y, ya) + 0.08)
        s.rect("Metal1", x_acc - hw, y - 0.08, w_l + 0.25, y + 0.08)
        if r % 2 == 0 and r > 0:
            # the wl_driver leaves a 0.02 um pSD gap where two rows meet bottom to bottom (pSD.b): close it
            s.rect("pSD", w_l + 2.40, y0 - 0.05, w_l + 4.60, y0 + 0.05)
        lu.pin(s, "Metal3", f"WL{r}", w_l + 4.76, y - 0.10, w_l + 5.36, y + 0.10, draw_metal=False)
    # power straps over the wl_driver column, Via1 on its tie bars (every second row edge), buses to the logic's
    w = round(w_l + 5.36, 4)
    ys_src = _wl_source_y()
    for dx, net in ((VSS_STRAP_DX, "VSS"), (VDD_STRAP_DX, "VDD")):
        x = w_l + dx
        s.rect("Metal2", x - 0.10, 0.0, x + 0.10, height)
        for r in range(p.rows):
            # on the source-row Metal1 of each driver (it joins the tie pads); landing widened for V1.c
            y = y0w + (ROW_PITCH * (r + 1) - ys_src if r % 2 else ROW_PITCH * r + ys_src)
            s.add("Via1", lu.cbox(x, y, 0.19))
            s.add("Metal1", lu.cbox(x, y, 0.29, lg.LAND_W))
            s.add("Metal2", lu.cbox(x, y, 0.20, 0.29))
    for x0, x1, y in ((lg.PITCH, w_l + VSS_STRAP_DX, lb.YM), (3 * lg.PITCH, w_l + VDD_STRAP_DX, y_vdd_bus)):
        s.rect("Metal3", x0 - 0.145, y - 0.11, x1 + 0.145, y + 0.11)
        for x in (x0, x1):
            s.add("Via2", lu.cbox(x, y, 0.19))
            s.add("Metal2", lu.cbox(x, y, 0.20, 0.29))
    # the logic block's boundary is replaced by the whole cell's
    li = b.ly.layer(*lu.LAYERS["prBoundary"])
    b.top.shapes(li).clear()
    lu.boundary(s, w, height)
    s.insert(b.ly, b.top)
    b.width = w
    for r, y in enumerate(wlb_ys):
        b.port_xy[f"WL{r}"] = ("Metal3", w, y)
    b.devices = list(b.devices)
    wp = wl_driver.default_params()
    for r in range(p.rows):
        b.devices.append((f"wd{r}_pu", f"WL{r}", f"WLB{r}", "VDD", "VDD", "sg13_lv_pmos", wp.pu.w_um, wp.pu.l_um))
        b.devices.append((f"wd{r}_pd", f"WL{r}", f"WLB{r}", "VSS", "VSS", "sg13_lv_nmos", wp.pd.w_um, wp.pd.l_um))
    b.ports = ports(p)
    b.word_y0 = y0w
    b.route_layers = layers
    return b


def subckt(p: RowDecoderParams | None = None, name: str | None = None) -> str:
    p = p or default_params()
    b = build(p)
    text = lb.subckt_text(b, f"row decoder, {p.rows} rows ({p.bits} address bits), wl_driver a row")
    return text if not name else text.replace(f" {b.top.name} ", f" {name} ").replace(f".ends {b.top.name}", f".ends {name}")


def layout(p: RowDecoderParams | None = None, name: str | None = None):
    """(klayout.db.Layout, top cell): a fresh copy of the built (cached) cell."""
    p = p or default_params()
    return lb.copy_cell(build(p), name)
