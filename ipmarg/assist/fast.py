"""Fast assist sweeps: the analyses of benches/sweep_assist.cir.j2 on the shared-library ngspice
(ipmarg/mc/ngshared.py), each measured with as little simulation as gives the batch deck's numbers.

The deck holds both benches in one netlist, so every point of every DC sweep also solved the transient bench's
cell and its array load (16 devices instead of 6). Here the two benches are two circuits, loaded in turn by the
worker: all transients of a job first (their bitline levels feed the read-with-droop butterflies), then every
static analysis.

- Butterflies (read, read with droop, half-selected, column hold): the deck's 301-point forced sweeps
  (VSSc..VDDc in (VDDc - VSSc)/300) give the SNM as the largest diagonal separation of two piecewise-linear
  curves, attained between two nodes of each. Only windows of nodes around the four corners are simulated
  (ipmarg.mc.fast.window_max grows a window while its maximum sits on an edge); the first point of a job finds
  the corners on a coarse pass (every 10th node), later points start where the previous bias had them. A lobe
  below 20 mV (vanished, strange) is measured on the full 301-point curves.
- Write margin: the deck's WL sweep (-0.3 V up in 2 mV steps) and write_margin.write_trip (linear interpolation
  of v(one) - v(zero) between the last held and the first flipped 2 mV point). Here the fold is located by
  continuation in 0.5 mV steps that stop short of it and a fit of the fold's square-root law
  (ipmarg.mc.fast.sqrt_fold); the deck's two 2 mV points around it are then simulated (the held one by
  continuation, the flipped one in the written state) and interpolated exactly as write_trip does.
- Iread: the held point at WL high (state set 10 mV below, released there), the point the deck's WL sweep ends on.
- Transients: the deck's own `tran` commands and source settings on the transient circuit.
"""
from __future__ import annotations

import math
import time

import numpy as np

from .. import bitline, pdk
from ..characterize import CellView
from ..errors import IpmargError, SimulationError
from ..mc import fast as mcf
from ..mc import ngshared
from ..measure import snm as snmmod
from . import bench, delay
from .defs import Assist, check_bias

GRID = 300                # butterfly nodes (VDDc - VSSc) / GRID apart, as the deck
COARSE = 10               # the first point of a job finds the corners on every 10th node
WL_STEP = bench.WL_SWEEP_STEP
WL_START = -0.3
FINE = 0.0005
WINDOW_HALF = 2
MAX_GROW = 16
# Transient step control: the deck's 5 ps step limit bounds the step almost everywhere (955 points in a 4.6 ns
# read), most of them after the measurement, while the bitlines sit still. A 30 ps limit with the truncation-error
# control tightened (trtol 0.25 instead of 7) lets the error control place the points: 3-4x fewer, read and write
# delays within 0.75 % and bitline levels at the droop point within 0.003 mV of the deck (tt, ss, ff; a 20 ps limit
# alone, trtol 7, moved delays 1.2 %)
TRAN_MAX_STEP = 30e-12   # reads (4.6 ns)
WRITE_MAX_STEP = 10e-12  # writes (2.1 ns): their delay ends at the flip, a crossing the 30 ps limit moved by up to
#                          1.1 %; 10 ps keeps it within 0.4 %
TRAN_TRTOL = 0.25


def _n(x: float) -> str:
    return f"{float(x):.6g}"


class Sweeper:
    """One job: one (assist, corner, supply) over its temperatures and biases, on this process's ngspice."""

    def __init__(self, cell: CellView, assist: Assist, corner: str, vdd: float, pg_w_um: float, pg_l_um: float):
        self.cell = bench.substrate_bulk(cell)
        self.assist, self.corner, self.vdd = assist, corner, vdd
        self.pg = (pg_w_um, pg_l_um)
        self.ng = ngshared.session()
        self.stats = mcf.Stats()
        self._src: dict = {}
        self.corners: dict = {}       # butterfly name -> last corner positions {(lobe, curve): node}
        self.folds: dict = {}         # state -> list of (bias, fold) for the extrapolation of the next fold
        self._n = 0

    # -- circuits ---------------------------------------------------------------------------------------------
    def _load(self, which: str, temp_c: float) -> None:
        """Make the static or transient circuit of this corner current (loaded once per worker: the assist and
        the supply only set source values)."""
        key = ("sweep", which, self.cell.name, hash(self.cell.netlist), self.corner, self.vdd, self.pg)
        if self.ng.load(self.static_lines() if which == "static" else self.tran_lines(), key):
            self.ng.cmd("save v(q) v(qb) i(vbl) i(vblb)" if which == "static"
                        else "save v(twl) v(tbl) v(tblb) v(tq) v(tqb)")
        self._src = self.ng.sources
        if self._src.get("__temp") != temp_c:
            self.ng.cmd(f"option temp={_n(temp_c)}")
            self._src["__temp"] = temp_c

    def _head(self, what: str) -> list[str]:
        return [f"* ipmarg fast sweep ({what}): {self.assist.name} {self.corner} {self.cell.name}",
                pdk.mos_lib_line(self.corner)] + [l for l in self.cell.netlist.splitlines() if l.strip()]

    def static_lines(self) -> list[str]:
        """The deck's static bench (X0), its state setter switched by a control source instead of ground
        (closed while v(wl) < v(wlctl); -0.15 V is the deck's threshold) so that a sweep can start anywhere."""
        v = _n(self.vdd)
        return self._head("static") + [
            f"Vvddc vddc 0 {v}", "Vvss vss 0 0", "Vwl wl 0 0", f"Vbl bl 0 {v}", f"Vblb blb 0 {v}",
            f"X0 bl blb wl vddc vss q qb {self.cell.name}",
            "Vfq fq 0 0", f"Rfq fq q {bench.R_OFF}", "Vfqb fqb 0 0", f"Rfqb fqb qb {bench.R_OFF}",
            f"Vsetq sq 0 {v}", "Vsetqb sqb 0 0", "Vwlctl wlctl 0 -0.15",
            "Ssetq q sq wlctl wl swset", "Ssetqb qb sqb wlctl wl swset",
            ".model swset sw vt=0 vh=0 ron=10 roff=1e15", ".end"]

    def tran_lines(self) -> list[str]:
        """The deck's transient bench (X1 on the array load), element for element."""
        v = _n(self.vdd)
        t = {k: f"{x:.4g}" for k, x in bench.TIMES.items()}
        load = bitline.bench_lines(self.pg[0], self.pg[1], "tbl", "tblb", "twl", "thi", "tlo").splitlines()
        return self._head("transient") + [
            f".options trtol={TRAN_TRTOL:g}",
            f"Vtvddc tvddc 0 {v}", "Vtvss tvss 0 0", f"X1 tbl tblb twl tvddc tvss tq tqb {self.cell.name}",
            f"Vthi thi 0 {v}", "Vtlo tlo 0 0", *load,
            f"Vtphase tphase 0 PWL(0 -0.3 {t['set_end']} -0.3 {t['set_rise']} 0)",
            "Stsetq  tq  tsq  0 tphase swset", "Stsetqb tqb tsqb 0 tphase swset",
            f"Vtsetq  tsq  0 {v}", "Vtsetqb tsqb 0 0",
            ".model swset sw vt=0.15 vh=0 ron=10 roff=1e15",
            f"Vtwlh twlh 0 {v}", f"Vctlwl ctlwl 0 PULSE(0 1 {t['wl']} 1p 1p 1u 2u)",
            "Stwlup twl twlh ctlwl 0 swdrv", "Stwldn twl tphase 0 ctlwl swdrvn",
            f".model swdrv sw vt=0.5 vh=0 ron={bitline.R_WL_DRIVER:g} roff=1e12",
            f".model swdrvn sw vt=-0.5 vh=0 ron={bitline.R_WL_DRIVER:g} roff=1e12",
            f"Vtpre tpre 0 {v}", f"Vprep prep 0 PULSE(1 0 {t['rel']} 1p 1p 1u 2u)",
            "Vholdbl ctlpbl prep 0", "Vholdblb ctlpblb prep 0",
            "Stpbl tbl tpre ctlpbl 0 swpre", "Stpblb tblb tpre ctlpblb 0 swpre",
            f".model swpre sw vt=0.5 vh=0 ron={bitline.R_PRECHARGE:g} roff=1e12",
            "Vtwdl twdl 0 0", f"Vwdp wdp 0 PULSE(0 1 {t['wl']} 1p 1p 1u 2u)",
            "Venbl ctlwdbl wdp -2", "Venblb ctlwdblb wdp -2",
            "Stwdbl tbl twdl ctlwdbl 0 swwd", "Stwdblb tblb twdl ctlwdblb 0 swwd",
            f".model swwd sw vt=0.5 vh=0 ron={bitline.R_WRITE_DRIVER:g} roff=1e12", ".end"]

    def _set(self, **sources) -> None:
        for name, val in sources.items():
            text = f"{float(val):.6g}"
            if self._src.get(name) != text:
                self.ng.cmd(f"alter {name} dc={text}")
                self._src[name] = text

    def _dc(self, src, start, stop, step, what, vecs) -> dict:
        self.ng.cmd(f"dc {src} {start:.9g} {stop:.9g} {step:.9g}")
        out = {v: self.ng.vec(v) for v in vecs}
        out["x"] = self.ng.vec("v-sweep")
        self.stats.add(what, len(out["x"]))
        self._n += 1
        if self._n % 40 == 0:
            self.ng.clean()
        return out

    # -- transients --------------------------------------------------------------------------------------------
    def _tran_rails(self, lv: dict, q_high: bool) -> None:
        self._set(vtvddc=lv["vddc"], vtvss=lv["vssc"], vtwlh=lv["wl_high"],
                  vtsetq=lv["vddc"] if q_high else lv["vssc"], vtsetqb=lv["vssc"] if q_high else lv["vddc"])

    def _tran(self, stop: float, max_step: float) -> dict:
        t = bench.TIMES
        self.ng.cmd(f"tran {t['step']:.4g} {stop:.4g} 0 {max_step:.4g}")
        w = {k: self.ng.vec(k) for k in ("v(twl)", "v(tbl)", "v(tblb)", "v(tq)", "v(tqb)")}
        w["time"] = self.ng.vec("time")
        self.stats.add("tran", len(w["time"]))
        self._n += 1
        if self._n % 40 == 0:
            self.ng.clean()
        return w

    def read_trans(self, lv: dict) -> list[dict]:
        """The deck's two read transients (stored Q = 0 and Q = 1) on the loaded bitlines."""
        out = []
        for q in (0, 1):
            self._tran_rails(lv, q == 1)
            self._set(vholdbl=0, vholdblb=0, venbl=-2, venblb=-2)
            out.append(self._tran(bench.TIMES["stop_read"], TRAN_MAX_STEP))
        return out

    def write_trans(self, lv: dict) -> list[dict]:
        out = []
        for q_from, low in ((1, "BL"), (0, "BLB")):
            self._tran_rails(lv, q_from == 1)
            self._set(vtwdl=lv["bl_low"], vholdbl=0 if low == "BL" else 2, vholdblb=0 if low == "BLB" else 2,
                      venbl=0 if low == "BL" else -2, venblb=0 if low == "BLB" else -2)
            out.append(self._tran(bench.TIMES["stop"], WRITE_MAX_STEP))
        return out

    # -- butterflies ---------------------------------------------------------------------------------------------
    def _bfly_levels(self, lv: dict, wl: float, bl: float, blb: float) -> None:
        self._set(vvddc=lv["vddc"], vvss=lv["vssc"], vwl=wl, vbl=bl, vblb=blb, vwlctl=-0.15)

    def _curve(self, lv, curve: str, k0: int, k1: int, what: str):
        lo, hi = lv["vssc"], lv["vddc"]
        step = float(_n((hi - lo) / GRID))
        src, res, out = ("vfq", "rfq", "v(qb)") if curve == "a" else ("vfqb", "rfqb", "v(q)")
        self.ng.cmd(f"alter {res} = {bench.R_ON}")
        try:
            if k1 == k0:
                d = self._dc(src, lo + k0 * step, lo + (k0 + 1) * step, step, what, (out,))
                return d["x"][:1], d[out][:1]
            d = self._dc(src, lo + k0 * step, lo + k1 * step, step, what, (out,))
        finally:
            self.ng.cmd(f"alter {res} = {bench.R_OFF}")
        return d["x"], d[out]

    def butterfly(self, name: str, lv: dict, wl: float, bl: float, blb: float) -> tuple[float, float]:
        """(SNM of lobe Q0, of lobe Q1) in V, the deck's values."""
        self._bfly_levels(lv, wl, bl, blb)
        lo, hi = lv["vssc"], lv["vddc"]
        step = float(_n((hi - lo) / GRID))
        pos = self.corners.get(name)
        if pos is None:
            pos = self._coarse_corners(lv, name)
        out, new = [], {}
        for lobe in (0, 1):
            ka, kb = pos.get((lobe, "a"), math.nan), pos.get((lobe, "b"), math.nan)
            found = self._lobe(lv, lobe, ka, kb, name) if np.isfinite(ka) and np.isfinite(kb) else None
            if found is None:
                self.stats.fallback(name)
                xa, ya = self._curve(lv, "a", 0, GRID, name)
                xb, yb = self._curve(lv, "b", 0, GRID, name)
                r = snmmod.butterfly_snm(xa, ya, xb, yb)
                self.corners[name] = mcf.corners_of(xa - lo, ya - lo, xb - lo, yb - lo, hi - lo, GRID)
                return r.snm_q0, r.snm_q1
            out.append(found[0])
            new[(lobe, "a")], new[(lobe, "b")] = (found[1] - lo) / step, (found[2] - lo) / step
        self.corners[name] = new
        return out[0], out[1]

    def _coarse_corners(self, lv, name) -> dict:
        """Corner positions (in nodes) from every COARSE-th node, piecewise-cubic (PCHIP) between them."""
        from scipy.interpolate import PchipInterpolator
        lo, hi = lv["vssc"], lv["vddc"]
        xa, ya = self._curve_coarse(lv, "a", name)
        xb, yb = self._curve_coarse(lv, "b", name)
        fine = np.linspace(lo, hi, 4 * GRID + 1)
        ya2, yb2 = PchipInterpolator(xa, ya)(fine), PchipInterpolator(xb, yb)(fine)
        c = mcf.corners_of(fine - lo, ya2 - lo, fine - lo, yb2 - lo, hi - lo, GRID)
        return c

    def _curve_coarse(self, lv, curve, name):
        lo, hi = lv["vssc"], lv["vddc"]
        step = float(_n((hi - lo) / GRID))
        src, res, out = ("vfq", "rfq", "v(qb)") if curve == "a" else ("vfqb", "rfqb", "v(q)")
        self.ng.cmd(f"alter {res} = {bench.R_ON}")
        try:
            d = self._dc(src, lo, lo + GRID * step, COARSE * step, name, (out,))
        finally:
            self.ng.cmd(f"alter {res} = {bench.R_OFF}")
        return d["x"], d[out]

    def _lobe(self, lv, lobe, ka, kb, name):
        win = {}
        for c, k in (("a", ka), ("b", kb)):
            k = int(round(min(max(k, 0.0), float(GRID))))
            k0, k1 = max(0, k - WINDOW_HALF), min(GRID, k + WINDOW_HALF)
            win[c] = [k0, k1, *self._curve(lv, c, k0, k1, name)]
        for _ in range(MAX_GROW):
            found = mcf.window_max(win["a"][2], win["a"][3], win["b"][2], win["b"][3], lobe)
            if found is None:
                return None
            val, edge, pos = found
            if edge is None:
                return (val, pos[0], pos[1]) if val >= mcf.SNM_MIN_WINDOW else None
            c, side = edge
            k0, k1, x, y = win[c]
            if side < 0:
                n0 = max(0, k0 - 2)
                if n0 == k0:
                    return None
                xn, yn = self._curve(lv, c, n0, k0 - 1, name)
                win[c] = [n0, k1, np.concatenate((xn, x)), np.concatenate((yn, y))]
            else:
                n1 = min(GRID, k1 + 2)
                if n1 == k1:
                    return None
                xn, yn = self._curve(lv, c, k1 + 1, n1, name)
                win[c] = [k0, n1, np.concatenate((x, xn)), np.concatenate((y, yn))]
        return None

    # -- Iread -------------------------------------------------------------------------------------------------
    def iread(self, lv: dict) -> tuple[float, bool]:
        """Q = 0 held, WL at its high level, BL at the precharge level: (Iread in A, held)."""
        wl = lv["wl_high"]
        self._set(vvddc=lv["vddc"], vvss=lv["vssc"], vbl=lv["bl_pre"], vblb=lv["bl_pre"],
                  vsetq=lv["vssc"], vsetqb=lv["vddc"], vwlctl=wl - 0.005)
        d = self._dc("vwl", wl - 0.01, wl, 0.01, "iread", ("v(q)", "v(qb)", "i(vbl)"))
        self._set(vwlctl=-0.15)
        return -float(d["i(vbl)"][-1]), bool(d["v(q)"][-1] < d["v(qb)"][-1])

    # -- write margin ------------------------------------------------------------------------------------------
    def _write_setup(self, lv: dict, side: str):
        """side 'q': Q = 1 written to 0 through BL; 'qb': through BLB. Returns (one, zero) node names."""
        if side == "q":
            self._set(vvddc=lv["vddc"], vvss=lv["vssc"], vbl=lv["bl_low"], vblb=lv["bl_pre"])
            return "q", "qb"
        self._set(vvddc=lv["vddc"], vvss=lv["vssc"], vbl=lv["bl_pre"], vblb=lv["bl_low"])
        return "qb", "q"

    def _sweep(self, lv, side, start, stop, step, held_v):
        """WL continuation from `start` (state forced there: 'one' at VDDc when held_v is None, else the given
        node voltages; written=True forces the written state), to `stop`. Returns (x, d = v(one) - v(zero),
        v(one), v(zero))."""
        one, zero = self._write_setup(lv, side)
        if held_v == "written":
            self._set(**{f"vset{one}": lv["vssc"], f"vset{zero}": lv["vddc"]})
        elif held_v is None:
            self._set(**{f"vset{one}": lv["vddc"], f"vset{zero}": lv["vssc"]})
        else:
            self._set(**{f"vset{one}": held_v[0], f"vset{zero}": held_v[1]})
        if abs(stop - start) < step:
            step = max(abs(stop - start), 1e-6)
        self._set(vwlctl=start + step / 2)
        d = self._dc("vwl", start, stop, step, "write", (f"v({one})", f"v({zero})"))
        self._set(vwlctl=-0.15)
        a, b = d[f"v({one})"], d[f"v({zero})"]
        return d["x"], a - b, a, b

    def write_trip(self, lv: dict, side: str, wl_end: float) -> tuple[float, bool]:
        """(VWL at flip, flipped) as write_margin.write_trip on the deck's 2 mV WL sweep."""
        key = side
        hist = self.folds.get(key, [])
        p = None
        if len(hist) >= 2:
            (b1, f1), (b2, f2) = hist[-2], hist[-1]
            p = f2 + (f2 - f1)          # the biases are evenly spaced: extrapolate the last two folds
        elif len(hist) == 1:
            p = hist[-1][1]
        held = {}                        # FINE-grid WL -> (d, v_one, v_zero) of held points
        if p is None:
            x, d, a, b = self._sweep(lv, side, WL_START, wl_end, 0.02, None)
            i = mcf.first_flip(d)
            if i is None:
                return self._no_flip(wl_end)
            p, margin = float(x[i]) - 0.004, 0.024
        else:
            margin = 0.008
        fold = self._approach(lv, side, p, margin, wl_end, held)
        if fold is None:
            return self._no_flip(wl_end)
        self.folds.setdefault(key, []).append((0.0, fold))
        return self._emulate(lv, side, fold, held, wl_end)

    def _no_flip(self, wl_end):
        return wl_end, False

    def _approach(self, lv, side, p, margin, wl_end, held) -> float | None:
        """The fold, located without crossing it when possible (see ipmarg.mc.fast.Bench.approach); held
        points are recorded on the way. None: no flip up to wl_end."""
        for _ in range(6):
            start = max(WL_START, mcf._grid(p - margin, FINE, +1))
            stop = min(wl_end, mcf._grid(p - 0.0005, FINE, +1))
            if stop - start < 3 * FINE:
                stop = min(wl_end, start + 3 * FINE)
            x, d, a, b = self._sweep(lv, side, start, stop, FINE, None)
            i = mcf.first_flip(d)
            if i is None or i > 1 or start <= WL_START:
                break
            margin *= 4
        if i is not None:
            self._record(held, x[1:i], d[1:i], a[1:i], b[1:i])
            return mcf.first_crossing(x, d)     # crossed: the fold is in (x[i-1], x[i])
        self._record(held, x[1:], d[1:], a[1:], b[1:])
        xs, ds = list(x[1:]), list(d[1:])
        hv = (float(a[-1]), float(b[-1]))
        coarse = 0.002
        for _ in range(200):
            if xs[-1] >= wl_end - 1e-9:
                return None
            pf = mcf.sqrt_fold(np.array(xs[-4:]), np.array(ds[-4:]), +1) if len(xs) >= 4 else None
            if pf is not None and pf - xs[-1] <= mcf.ACCEPT_GAP:
                self.stats.fallback("write_fitted")
                return pf
            h = xs[-1]
            if pf is not None:
                n = int(np.clip(round((pf - h - 0.0005) / FINE), 1, 16))
                x, d, a, b = self._sweep(lv, side, h, min(wl_end, h + n * FINE), FINE, hv)
            else:
                x, d, a, b = self._sweep(lv, side, h, min(wl_end, h + 3 * coarse), coarse, hv)
                i = mcf.first_flip(d)
                if i is None:
                    coarse = min(0.016, 2 * coarse)
                    self._record(held, x[1:], d[1:], a[1:], b[1:])
                    if x[-1] >= wl_end - 1e-9:
                        return None
                    h2, hv2 = float(x[-1]), (float(a[-1]), float(b[-1]))
                    x, d, a, b = self._sweep(lv, side, h2, min(wl_end, h2 + 3 * FINE), FINE, hv2)
                    xs, ds = [h2], [hv2[0] - hv2[1]]
                else:
                    self._record(held, x[1:i], d[1:i], a[1:i], b[1:i])
                    h2, hv2 = float(x[i - 1]), (float(a[i - 1]), float(b[i - 1]))
                    n = max(3, int(round((float(x[i] - x[i - 1]) - 0.0005) / FINE)))
                    x, d, a, b = self._sweep(lv, side, h2, min(wl_end, h2 + n * FINE), FINE, hv2)
                    xs, ds = [h2], [hv2[0] - hv2[1]]
                    coarse = 0.002
            i = mcf.first_flip(d)
            if i is not None:
                self._record(held, x[1:i], d[1:i], a[1:i], b[1:i])
                return mcf.first_crossing(x, d)
            self._record(held, x[1:], d[1:], a[1:], b[1:])
            xs += list(x[1:])
            ds += list(d[1:])
            hv = (float(a[-1]), float(b[-1]))
        raise SimulationError(f"write fold search of {self.assist.name} {self.corner} did not end")

    @staticmethod
    def _record(held, x, d, a, b):
        for xi, di, ai, bi in zip(x, d, a, b):
            held[round(float(xi), 6)] = (float(di), float(ai), float(bi))

    def _emulate(self, lv, side, fold, held, wl_end) -> tuple[float, bool]:
        """write_trip's interpolation between the deck's last held and first flipped 2 mV points around the fold:
        the held one by continuation from the nearest held point, the flipped one in the written state."""
        g = round(WL_START + WL_STEP * math.floor((fold - WL_START) / WL_STEP + 1e-9), 6)   # last node <= fold
        if abs(fold - g) < 2e-5 or abs(fold - (g + WL_STEP)) < 2e-5:
            self.stats.fallback("write_grid_check")
        if g not in held:
            below = [x for x in held if x < g]
            if not below:
                x, d, a, b = self._sweep(lv, side, g - 0.016, g, FINE, None)
            else:
                h = max(below)
                x, d, a, b = self._sweep(lv, side, h, g, FINE, held[h][1:])
            if mcf.first_flip(d) is not None:       # the fold lies before g after all: take the node before
                i = mcf.first_flip(d)
                self._record(held, x[1:i], d[1:i], a[1:i], b[1:i])
                return self._emulate(lv, side, float(x[i - 1]) + 1e-9, held, wl_end) if x[i - 1] < g else \
                    self._emulate(lv, side, g - WL_STEP / 2, held, wl_end)
            self._record(held, x[1:], d[1:], a[1:], b[1:])
        d0 = held[g][0]
        gn = round(g + WL_STEP, 6)
        if gn > wl_end + 1e-9:
            return wl_end, False
        if gn - fold < 1e-4:
            # the fit puts the fold within 0.1 mV of the next node: whether the held state is gone there is
            # decided by continuation (it jumps, or it is still held and the fold lies beyond)
            x, d, a, b = self._sweep(lv, side, g, gn, FINE, held[g][1:])
            i = mcf.first_flip(d)
            if i is None:
                self._record(held, x[1:], d[1:], a[1:], b[1:])
                return self._emulate(lv, side, gn + 1e-9, held, wl_end)
            return float(g + d0 * (gn - g) / (d0 - float(d[-1]))), True
        # the point after the fold: in the written state (the only one there), released from it 0.5 mV before
        x, d, a, b = self._sweep(lv, side, gn - FINE, gn, FINE, "written")
        d1 = float(d[-1])
        return float(g + d0 * (gn - g) / (d0 - d1)), True


# -- one job: the rows of one (assist, corner, supply), as bench.analyse makes them from the deck --------------

def run_job(cell: CellView, assist: Assist, corner: str, temps: list[float], vdd: float, biases: list[float],
            pg_w_um: float, pg_l_um: float) -> tuple[list[dict], mcf.Stats]:
    if assist.drawn:   # a drawn assist runs its own bench (issue 14: ipmarg/next/drawn.py), no fast engine
        import importlib
        return importlib.import_module(assist.drawn).run_job(cell, assist, corner, temps, vdd, biases), None
    sw = Sweeper(cell, assist, corner, vdd, pg_w_um, pg_l_um)
    rows: list[dict] = []
    view = cell.view
    for t in temps:
        pts = []
        for b in biases:
            lv = check_bias(assist, vdd, b).as_dict()
            if assist.kind == "write":
                lv["hs"] = assist.half_selected_levels(vdd, b).as_dict()
                lv["col"] = assist.column_levels(vdd, b).as_dict()
            pts.append((b, lv))
        sw.folds, sw.corners = {}, {}
        sw._load("tran", t)
        trans = [sw.read_trans(lv) if assist.kind == "read" else sw.write_trans(lv) for _, lv in pts]
        sw._load("static", t)
        for (b, lv), tr in zip(pts, trans):
            def R(fig, val, unit, detail, _t=t, _b=b):
                rows.append(bench._row(fig, val, unit, corner, _t, vdd, detail, view, assist.name, _b))
            try:
                if assist.kind == "read":
                    _read_rows(sw, lv, tr, vdd, R)
                else:
                    _write_rows(sw, lv, b, tr, vdd, R)
            except (ValueError, IpmargError) as exc:
                raise SimulationError(f"{assist.name} {corner} {t:g} C bias {b:g} V: {exc}") from None
    return rows, sw.stats


TIE_V = 5e-5   # lobes (or write sides) within 0.05 mV: a tie of the symmetric cell, the deck's first one wins


def _snm_pair(values) -> tuple[float, str]:
    s0, s1 = values
    return (s0, "Q0") if s0 <= s1 + TIE_V else (s1, "Q1")


def _read_rows(sw: Sweeper, lv, trans, vdd, R) -> None:
    clamped = sw.butterfly("read", lv, lv["wl_high"], lv["bl_pre"], lv["bl_pre"])
    snm, lobe = _snm_pair(clamped)
    R("read_snm_mv", 1e3 * snm, "mV", f"lobe {lobe}, BL = BLB = {lv['bl_pre']:g} V clamped")
    ir, held = sw.iread(lv)
    R("iread_ua", 1e6 * ir, "uA", "Q=0, BL held at the precharge level" + ("" if held else " (READ UPSET)"))
    worst, timing = None, {}
    for q, w in zip((0, 1), trans):
        rt = delay.read_timing(w, bench.TIMES["wl"], vdd, q, delay.DROOP_DV)
        timing[q] = delay.read_timing(w, bench.TIMES["wl"], vdd, q, delay.SENSE_DV)
        if not np.isfinite(rt.t_sense):
            worst = (math.nan, f"stored Q={q}: no {1e3 * delay.DROOP_DV:.0f} mV differential within the window")
            break
        bl, blb = float(_n(rt.bl_at_sense)), float(_n(rt.blb_at_sense))
        r0, r1 = sw.butterfly(f"droop{q}", lv, lv["wl_high"], bl, blb)
        read_lobe, other_lobe = (r0, r1) if q == 0 else (r1, r0)
        text = (f"read of Q={q}: BL={bl:.3f} BLB={blb:.3f} V at dBL={1e3 * delay.DROOP_DV:.0f} mV; lobe of the "
                f"read state {1e3 * read_lobe:.1f}, other lobe {1e3 * other_lobe:.1f} mV"
                + ("" if rt.held else " (READ UPSET)"))
        v = min(r0, r1)
        if worst is None or v < worst[0]:
            worst = (v, text)
    R("read_snm_droop_mv", 1e3 * worst[0], "mV", worst[1])
    R("read_snm_droop_loss_mv", 1e3 * (snm - worst[0]), "mV", "clamped read SNM minus read SNM with droop")
    rt = timing[0]
    R("read_delay_ns", 1e9 * rt.tau_read, "ns",
      f"stored Q=0: tau_WL {1e12 * rt.tau_wl:.1f} ps + tau_dBL {1e12 * rt.tau_dbl:.1f} ps"
      + ("" if rt.held else " (READ UPSET)"))


def _write_rows(sw: Sweeper, lv, bias, trans, vdd, R) -> None:
    from ..measure import write_margin
    wl_end = bench.wl_sweep_max(vdd)
    trips = []
    for side, name in (("q", "write 0 into Q"), ("qb", "write 0 into QB")):
        flip, flipped = sw.write_trip(lv, side, wl_end)
        trips.append((write_margin.WriteTrip(flip, lv["wl_high"] - flip, flipped), name))
    w, side = trips[0] if trips[0][0].margin <= trips[1][0].margin + TIE_V else trips[1]
    R("wl_write_margin_mv", 1e3 * w.margin, "mV",
      f"{side}; VWL,max = {lv['wl_high']:g} V, BL low {lv['bl_low']:g} V" + ("" if w.flipped else " (no flip)"))
    hs = _snm_pair(sw.butterfly("half_select", lv["hs"], lv["hs"]["wl_high"], lv["hs"]["bl_pre"],
                                 lv["hs"]["bl_pre"]))
    R("half_select_snm_mv", 1e3 * hs[0], "mV",
      f"lobe {hs[1]}; WL {lv['hs']['wl_high']:g} V, VDDc {lv['hs']['vddc']:g} V, VSSc {lv['hs']['vssc']:g} V, "
      f"bitlines precharged")
    col = _snm_pair(sw.butterfly("column", lv["col"], 0.0, lv["col"]["bl_low"], lv["col"]["bl_pre"]))
    R("column_hold_snm_mv", 1e3 * col[0], "mV",
      f"lobe {col[1]}; WL 0, BL {lv['col']['bl_low']:g} V, VDDc {lv['col']['vddc']:g} V")
    timings = [delay.write_timing(w_, bench.TIMES["wl"], vdd, lv["bl_low"], q_from)
               for w_, q_from in zip(trans, (1, 0))]
    wt = max(timings, key=lambda x: x.tau_write)
    R("write_delay_ns", 1e9 * wt.tau_write, "ns",
      f"tau_WL {1e12 * wt.tau_wl:.1f} + tau_BL {1e12 * wt.tau_bl:.1f} + tau_wcell {1e12 * wt.tau_wcell:.1f} ps"
      + ("" if wt.flipped else " (NO FLIP within the window)"))
