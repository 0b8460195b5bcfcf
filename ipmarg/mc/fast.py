"""Fast Monte Carlo benches of the cell on the shared-library ngspice (ngshared.py): the same five figures as the
batch bench (bench.py, benches/mc_cell.cir.j2), with far less simulation per sample, and the same numbers.

Each sample's draws z are applied by `alter` of the 24 instance parameters on the nominal library (as the
explicit-draw bench does), then:

- Butterflies (hold, read): the reference is the two 201-point forced-node sweeps (grid VDDc/200) and the
  rotated-axis SNM of their piecewise-linear curves (measure/snm.py). The SNM of a lobe is the largest
  separation of the two curves along the diagonal, and that maximum is attained between two grid nodes of
  curve A and two of curve B. So only a few grid nodes around each of the four corners (2 lobes x 2 curves) are
  simulated: a window of nodes around a predicted position, grown node by node while the maximum sits on its
  edge. With the maximum inside every window, the lobe's SNM is the reference value (the same nodes, the same
  interpolation). A lobe that is not found this way (vanished or strange: SNM < SNM_MIN_WINDOW) falls back to the
  full 201-point curves.
- Write margin and DRV are folds of the held state. Reference: a 10 mV continuation sweep over the whole range,
  then 0.5 mV steps from 25 mV below the coarse flip, the fold being where v(q) - v(qb) first changes sign
  (linear interpolation, `meas ... cross=1`). A sweep that crosses a fold pays for the jump to the other state
  (30-250 Newton iterations), so `approach` walks in 0.5 mV steps (on one absolute grid) from a little before the
  predicted fold and stops short of it, fits the fold's square-root law to the last held points (sqrt_fold) and
  takes more steps towards the fitted fold until the last held point is within ACCEPT_GAP of it: the fitted fold
  is the answer (within 0.07 mV of the true fold; the reference sits within -0.3..+0.2 mV of it). A sweep that
  crosses anyway gives the crossing, as the reference. Restarts are forced onto the recorded node voltages of the
  last held point (the state setter), so the continuation resumes where it left. States expected to survive to
  the end of the range are walked in coarse steps (`walk`).
- Iread: two points per state (state set at WL = VDD - 20 mV, released at VDD): the held DC point at WL = VDD,
  the one the reference's WL sweep ends on.

Predictions (window centres, fold starts) only decide how much is simulated, never the value: they come from a
calibration of each condition (the nominal cell and one-sigma steps of every variable, `calibrate`). Every sample
starts from a fixed operating point (`anchor`), so its numbers do not depend on what the process simulated before.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field

import numpy as np

from ..characterize import CellView
from ..errors import IpmargError, SimulationError
from ..measure import snm
from . import ngshared
from .bench import R_OFF, R_ON, SENTINEL, WL_START, Conditions
from .variables import Space

GRID = 200               # butterfly nodes: VDDc / GRID apart (the reference's 201-point sweeps)
FINE = 0.0005            # fold resolution (V), the reference's fine step
FOLD_STEP = {"write": FINE, "drv": 0.008}      # step of the first sweep of a fold search (V), a multiple of FINE
FOLD_MARGIN = {"write": 0.004, "drv": 0.048}   # first point this far before the predicted fold (V)
FOLD_STEP_MAX = 0.016    # steps grow to this while the state is still held (V)
REFINE_DIRECT = 0.008    # a bracket this narrow is resolved in FINE steps at once (V)
APPROACH_STOP = {"write": 0.0005, "drv": 0.003}   # the first approach sweep ends this far before the predicted
# fold (V): about the prediction's error (write 0.8 mV, DRV 2-3 mV rms), so that it seldom crosses the fold
FIT_STOP = 0.0005        # later sweeps end this far before the fitted fold (V)
ACCEPT_GAP = 0.0006      # a fitted fold this close to the last held point is the answer (V)
FIT_POINTS = 4           # held points the fold law is fitted to
APPROACH_COARSE = 0.002  # first step of an approach that is not yet near its fold (V), doubling to FOLD_STEP_MAX
DRV_APPROACH_MARGIN = 0.012   # the predicted lost state's approach starts this far above its prediction (V)
DRV_WALK_MARGIN = 0.008       # the other state's walk down starts this far above both predictions (V)
DRV_FLOOR = 0.03         # a DRV loss below 30 mV counts as not lost (V)
SNM_MIN_WINDOW = 0.02    # below 20 mV a lobe is measured on the full curves
WINDOW_HALF = 2          # nodes each side of the node nearest a predicted corner
GROW = 2                 # nodes added when the maximum sits on a window edge
MAX_GROW = 12            # growth steps before the full curves are taken instead
CLEAN_EVERY = 40         # analyses between 'destroy all'


def _clock() -> float:
    """CPU seconds of this process (ngspice runs in it): the profile of a sample should not depend on how busy
    the machine's other cores are."""
    return time.process_time()


def _num(x: float) -> str:
    return f"{float(x):.6g}"


def circuit_lines(cell: CellView, cond: Conditions) -> list[str]:
    """The mc_cell bench's elements (same sources, forcing resistors and state setters) on the nominal library."""
    from .. import pdk
    v = _num(cond.vdd)
    return ([f"* ipmarg fast MC bench {cell.name} {cond.corner} {cond.temp_c:g} C", pdk.mos_lib_line(cond.corner),
             f".options temp={_num(cond.temp_c)}"]
            + [l for l in cell.netlist.splitlines() if l.strip()]
            + [f"Vvddc vddc 0 {v}", "Vvss vss 0 0", "Vwl wl 0 0", f"Vbl bl 0 {v}", f"Vblb blb 0 {v}",
               f"X0 bl blb wl vddc vss q qb {cell.name}",
               "Vfq fq 0 0", f"Rfq fq q {R_OFF}", "Vfqb fqb 0 0", f"Rfqb fqb qb {R_OFF}",
               "Vsetq sq 0 0", "Vsetqb sqb 0 0", "Vwlctl wlctl 0 -0.15",
               "Ssetq q sq wlctl wl swset", "Ssetqb qb sqb wlctl wl swset",
               ".model swset sw vt=0 vh=0 ron=10 roff=1e15",
               "Vdrvref drvref 0 100", "Sdrvq q sq vddc drvref swdrv", "Sdrvqb qb sqb vddc drvref swdrv",
               ".model swdrv sw vt=0 vh=0 ron=10 roff=1e15", ".end"])


@dataclass
class Stats:
    """Simulation effort, for the profile table and the tests."""

    points: dict = field(default_factory=dict)     # analysis -> DC points
    commands: dict = field(default_factory=dict)   # analysis -> dc commands
    fallbacks: dict = field(default_factory=dict)  # analysis -> full-curve fallbacks
    seconds: dict = field(default_factory=dict)    # analysis -> CPU seconds in this process
    samples: int = 0

    def tick(self, what: str, t0: float) -> float:
        t = _clock()
        self.seconds[what] = self.seconds.get(what, 0.0) + t - t0
        return t

    def merge(self, other: "Stats") -> None:
        for name in ("points", "commands", "fallbacks", "seconds"):
            mine = getattr(self, name)
            for k, v in getattr(other, name).items():
                mine[k] = mine.get(k, 0) + v
        self.samples += other.samples

    def add(self, what: str, points: int, commands: int = 1) -> None:
        self.points[what] = self.points.get(what, 0) + points
        self.commands[what] = self.commands.get(what, 0) + commands

    def fallback(self, what: str) -> None:
        self.fallbacks[what] = self.fallbacks.get(what, 0) + 1


@dataclass
class Prediction:
    """Where each sample's corners and folds are expected: value at z = 0 plus a linear term in z (calibrate)."""

    base: dict                       # key -> value
    grad: dict = field(default_factory=dict)  # key -> gradient (dim,)
    # DRV: the symmetric cell loses no lobe (a pitchfork), so DRV is modelled in the orientation where state 0
    # is the one lost: P0(z) = drv_base + drv_grad . (z - drv_z0), P1(z) = P0(z[mirror])
    drv_base: float = math.nan
    drv_grad: np.ndarray | None = None
    drv_z0: np.ndarray | None = None
    mirror: np.ndarray | None = None

    def drv(self, z) -> tuple[float, float] | None:
        if self.drv_grad is None or z is None or not np.isfinite(self.drv_base):
            return None
        z = np.asarray(z, float)
        p0 = self.drv_base + float(self.drv_grad @ (z - self.drv_z0))
        p1 = self.drv_base + float(self.drv_grad @ (z[self.mirror] - self.drv_z0))
        return p0, p1

    def at(self, key, z: np.ndarray | None) -> float:
        b = self.base.get(key, math.nan)
        g = self.grad.get(key)
        if g is None or z is None or not np.isfinite(b):
            return b
        return float(b + g @ z)


class Bench:
    """One condition's circuit in this process's ngspice; `sample(z)` measures the figures of one draw."""

    def __init__(self, cell: CellView, cond: Conditions, space: Space, settings: dict):
        self.cell, self.cond, self.space, self.st = cell, cond, space, settings
        self.ng = ngshared.session()
        key = ("mc_fast", cell.name, hash(cell.netlist), cond.corner, cond.temp_c)
        if self.ng.load(circuit_lines(cell, cond), key):
            self.ng.cmd("save v(q) v(qb) i(vbl) i(vblb)")   # only these: a plot of every node costs 0.5 ms a sweep
        self._src = self.ng.sources      # source values as last altered in this circuit (shared by its benches)
        self.probes = space.probes()
        self.stats = Stats()
        self.trace: dict = {}
        self._n = 0

    # -- plumbing ------------------------------------------------------------------------------------------
    def _dc(self, src: str, start: float, stop: float, step: float, what: str, vecs=("v(q)", "v(qb)")) -> dict:
        self.ng.cmd(f"dc {src} {start:.9g} {stop:.9g} {step:.9g}")
        out = {v: self.ng.vec(v) for v in vecs}
        out["x"] = self.ng.vec("v-sweep")
        self.stats.add(what, len(out["x"]))
        self._n += 1
        if self._n % CLEAN_EVERY == 0:
            self.ng.clean()
        return out

    def _set(self, **sources) -> None:
        """alter the named sources; a source already at that value is left alone (the circuit is this bench's,
        loaded by it: self._src mirrors every value it sets)."""
        for name, val in sources.items():
            text = f"{val:.9g}"
            if self._src.get(name) != text:
                self.ng.cmd(f"alter {name} dc={text}")
                self._src[name] = text

    def apply(self, z: np.ndarray) -> None:
        vals = self.space.to_instance(np.atleast_2d(z))[0]
        for (name, inst, par), x in zip(self.probes, vals):
            self.ng.cmd(f"alter @{inst}[{par}] = {x:.10g}")

    def anchor(self) -> None:
        """An operating point with the state setter closed (Q = 0, QB = VDD through 10 ohm): its solution does not
        depend on what this ngspice solved before, so every later analysis of the sample starts from the same
        state (without it, a butterfly window's first point inherits the last sample's solution and the SNM
        moves in its 11th digit with the order of the samples)."""
        v = self.cond.vdd
        self._set(vvddc=v, vbl=v, vblb=v, vwl=0.0, vsetq=0.0, vsetqb=v, vwlctl=1.0, vdrvref=100.0)
        self.ng.cmd("op")
        self._set(vwlctl=-0.15)

    def read_params(self) -> np.ndarray:
        """The instance parameters as ngspice holds them (the draws actually simulated)."""
        self.ng.cmd("op")
        out = []
        for name, inst, par in self.probes:
            self.ng.cmd(f"let {name}_pv = @{inst}[{par}]")
            out.append(float(self.ng.vec(f"{name}_pv")[0]))
        return np.array(out)

    # -- butterflies -----------------------------------------------------------------------------------------
    def _levels(self, kind: str) -> tuple[float, dict]:
        if kind == "hold":
            h = self.st["hold"]
            return h["vdd"], dict(vvddc=h["vdd"], vbl=h["bl"], vblb=h["bl"], vwl=0.0)
        r = self.st["read"]
        return r["vddc"], dict(vvddc=r["vddc"], vbl=self.cond.vdd, vblb=self.cond.vdd, vwl=self.cond.vdd)

    def _curve(self, kind: str, curve: str, k0: int, k1: int, vmax: float) -> tuple[np.ndarray, np.ndarray]:
        """Nodes k0..k1 of curve 'a' (Q forced, v(qb)) or 'b' (QB forced, v(q)): (forced values, outputs)."""
        step = float(_num(vmax / GRID))
        src, res, out = ("vfq", "rfq", "v(qb)") if curve == "a" else ("vfqb", "rfqb", "v(q)")
        self.ng.cmd(f"alter {res} = {R_ON}")
        try:
            if k1 == k0:  # a one-point sweep: a zero step would not do
                d = self._dc(src, k0 * step, (k0 + 1) * step, step, kind, (out,))
                return d["x"][:1], d[out][:1]
            d = self._dc(src, k0 * step, k1 * step, step, kind, (out,))
        finally:
            self.ng.cmd(f"alter {res} = {R_OFF}")
        return d["x"], d[out]

    def butterfly_full(self, kind: str) -> tuple[float, float, dict]:
        vmax, lv = self._levels(kind)
        self._set(**lv)
        xa, ya = self._curve(kind, "a", 0, GRID, vmax)
        xb, yb = self._curve(kind, "b", 0, GRID, vmax)
        r = snm.butterfly_snm(xa, ya, xb, yb)
        return r.snm_q0, r.snm_q1, corners_of(xa, ya, xb, yb, vmax)

    def butterfly(self, kind: str, pred: Prediction | None, z) -> tuple[float, float]:
        vmax, lv = self._levels(kind)
        if pred is None or any(not np.isfinite(pred.base.get((kind, l, c), math.nan)) for l in (0, 1) for c in "ab"):
            s0, s1, c = self.butterfly_full(kind)
            self.trace.update({(kind,) + k: v for k, v in c.items()})
            self.trace[(f"{kind}_snm", 0)], self.trace[(f"{kind}_snm", 1)] = s0, s1
            return s0, s1
        self._set(**lv)
        out = []
        for lobe in (0, 1):
            ka = pred.at((kind, lobe, "a"), z)
            kb = pred.at((kind, lobe, "b"), z)
            found = self._lobe(kind, lobe, ka, kb, vmax)
            if found is None:
                self.stats.fallback(kind)
                s0, s1, c = self.butterfly_full(kind)
                self.trace.update({(kind,) + k: v for k, v in c.items()})
                self.trace[(f"{kind}_snm", 0)], self.trace[(f"{kind}_snm", 1)] = s0, s1
                return s0, s1
            out.append(found[0])
            self.trace[(kind, lobe, "a")], self.trace[(kind, lobe, "b")] = found[1], found[2]
        self.trace[(f"{kind}_snm", 0)], self.trace[(f"{kind}_snm", 1)] = out[0], out[1]
        return out[0], out[1]

    def _window(self, k: float) -> tuple[int, int]:
        """Nodes of a first window around the continuous node position k: the two neighbours of k, widened to
        WINDOW_HALF on each side of the nearer one."""
        k = min(max(k, 0.0), float(GRID))
        c = int(round(k))
        k0, k1 = max(0, c - WINDOW_HALF), min(GRID, c + WINDOW_HALF)
        return k0, k1

    def _lobe(self, kind, lobe, ka, kb, vmax):
        """SNM of one lobe from windows of nodes around (ka on curve A, kb on curve B), with the node positions of
        its maximising diagonal; None: take the full curves."""
        win = {}
        for c, k in (("a", ka), ("b", kb)):
            k0, k1 = self._window(k)
            win[c] = [k0, k1, *self._curve(kind, c, k0, k1, vmax)]
        for _ in range(MAX_GROW):
            found = window_max(win["a"][2], win["a"][3], win["b"][2], win["b"][3], lobe)
            if found is None:
                return None
            val, edge, pos = found
            if edge is None:
                if val < SNM_MIN_WINDOW:
                    return None
                step = float(_num(vmax / GRID))
                return val, pos[0] / step, pos[1] / step
            c, side = edge  # which curve's window is too short, and on which end (in node index)
            k0, k1, x, y = win[c]
            if side < 0:
                n0 = max(0, k0 - GROW)
                if n0 == k0:
                    return None
                xn, yn = self._curve(kind, c, n0, k0 - 1, vmax)
                win[c] = [n0, k1, np.concatenate((xn, x)), np.concatenate((yn, y))]
            else:
                n1 = min(GRID, k1 + GROW)
                if n1 == k1:
                    return None
                xn, yn = self._curve(kind, c, k1 + 1, n1, vmax)
                win[c] = [k0, n1, np.concatenate((x, xn)), np.concatenate((y, yn))]
        return None

    # -- Iread ------------------------------------------------------------------------------------------------
    def iread(self) -> tuple[float, float]:
        r = self.st["read"]
        vdd = self.cond.vdd
        self._set(vvddc=r["vddc"], vbl=vdd, vblb=vdd)
        out = []
        for st, (sq, sqb, ivec) in enumerate(((0.0, r["vddc"], "i(vbl)"), (r["vddc"], 0.0, "i(vblb)"))):
            self._set(vsetq=sq, vsetqb=sqb, vwlctl=vdd - 0.01)
            d = self._dc("vwl", vdd - 0.02, vdd, 0.02, "iread", ("v(q)", "v(qb)", ivec))
            held = d["v(q)"][-1] < d["v(qb)"][-1] if st == 0 else d["v(q)"][-1] > d["v(qb)"][-1]
            out.append(-float(d[ivec][-1]) if held else 0.0)
        self._set(vwlctl=-0.15)
        return out[0], out[1]

    def iread_full(self) -> tuple[float, float]:
        """The reference: the WL sweep from -0.2 V in 20 mV steps."""
        r = self.st["read"]
        vdd = self.cond.vdd
        self._set(vvddc=r["vddc"], vbl=vdd, vblb=vdd, vwlctl=-0.15)
        out = []
        for st, (sq, sqb, ivec) in enumerate(((0.0, r["vddc"], "i(vbl)"), (r["vddc"], 0.0, "i(vblb)"))):
            self._set(vsetq=sq, vsetqb=sqb)
            d = self._dc("vwl", WL_START, vdd, 0.02, "iread", ("v(q)", "v(qb)", ivec))
            held = d["v(q)"][-1] < d["v(qb)"][-1] if st == 0 else d["v(q)"][-1] > d["v(qb)"][-1]
            out.append(-float(d[ivec][-1]) if held else 0.0)
        return out[0], out[1]

    # -- folds: write flip (WL rising) and DRV loss (VDDc falling) ------------------------------------------------
    def _fold_setup(self, kind: str, state: int):
        """(sweep source, direction, lower end, upper end, held-sign function, setter nodes (held-1, held-0))."""
        if kind == "write":
            w = self.st["write"]
            one, zero = ("q", "qb") if state == 0 else ("qb", "q")
            bl_one, bl_zero = ("vbl", "vblb") if state == 0 else ("vblb", "vbl")
            self._set(vvddc=w["vddc"], **{bl_one: w["bl_low"], bl_zero: self.cond.vdd}, vdrvref=100.0)
            return "vwl", +1, WL_START, w["wl_end"], one, zero
        d = self.st["drv"]
        one, zero = ("qb", "q") if state == 0 else ("q", "qb")
        self._set(vwl=0.0, vbl=0.0, vblb=0.0, vwlctl=-0.15)
        return "vvddc", -1, d["bottom"], d["top"], one, zero

    def _sweep_from(self, kind, src, direction, start, stop, step, held_v, one, zero):
        """Continuation from `start` (state forced there: rails when held_v is None, else the recorded node
        voltages) towards `stop`. Returns the sweep (x, d = v(one) - v(zero))."""
        if held_v is None:
            top = self.st["write"]["vddc"] if kind == "write" else start
            self._set(**{f"vset{one}": top, f"vset{zero}": 0.0})
        else:
            self._set(**{f"vset{one}": held_v[0], f"vset{zero}": held_v[1]})
        if kind == "write":
            self._set(vwlctl=start + step / 2)
        else:
            self._set(vdrvref=start - step / 2)
        if abs(stop - start) < step:   # the last stretch before the end of the range
            step = abs(stop - start)
        d = self._dc(src, start, stop, direction * step, kind, (f"v({one})", f"v({zero})"))
        self._set(vwlctl=-0.15, vdrvref=100.0)
        return d["x"], d[f"v({one})"], d[f"v({zero})"]

    def fold_full(self, kind: str, state: int) -> float:
        """The reference (batch bench): coarse 10 mV over the whole range, then 0.5 mV from 25/15 mV before it."""
        src, direction, lo, hi, one, zero = self._fold_setup(kind, state)
        if kind == "write":
            w = self.st["write"]
            x, a, b = self._sweep_from(kind, src, +1, WL_START, w["wl_end"], w["coarse"], None, one, zero)
            f = first_crossing(x, a - b)
            if f is None:
                return SENTINEL
            s = f - w["back"]
            x, a, b = self._sweep_from(kind, src, +1, s, f + w["ahead"], w["fine"], None, one, zero)
            f2 = first_crossing(x, a - b)
            return f if f2 is None else f2
        d = self.st["drv"]
        x, a, b = self._sweep_from(kind, src, -1, d["top"], d["bottom"], d["coarse"], None, one, zero)
        f = first_crossing(x, a - b)
        if f is None:
            return 0.0
        s = f + d["ahead"]
        x, a, b = self._sweep_from(kind, src, -1, s, f - d["back"], d["fine"], None, one, zero)
        f2 = first_crossing(x, a - b)
        return self._drv_floor(f if f2 is None else f2)

    def fold(self, kind: str, state: int, pred: Prediction | None, z) -> float:
        """The fold with as little continuation as the prediction allows. A sweep that crosses the fold pays for
        the jump to the other state (tens to hundreds of Newton iterations, as much as 20 held points), so the
        search crosses it as few times as possible: once in FINE steps when the prediction is good (write), twice
        (a FOLD_STEP sweep, then FINE steps in its last step) when it is not (DRV, or no prediction)."""
        if pred is None:
            return self.fold_full(kind, state)
        src, direction, lo, hi, one, zero = self._fold_setup(kind, state)
        p = pred.at((kind, state), z)
        end = hi if direction > 0 else lo
        origin = lo if direction > 0 else hi          # where the reference's coarse sweep starts
        none_value = SENTINEL if kind == "write" else 0.0
        step1, margin = FOLD_STEP[kind], FOLD_MARGIN[kind]
        if (kind, state) not in pred.grad:          # a bare nominal value: the fold may be tens of mV away
            step1, margin = FOLD_STEP["drv"], FOLD_MARGIN["drv"]
        if not np.isfinite(p):
            p, margin, step1 = origin + direction * 0.05, 0.05, FOLD_STEP["drv"]
        # first sweep: from a grid point `margin` before the prediction, forced to the held state there; moved
        # back (margin x 4) while the state is lost at once (it may have been lost before the start)
        while True:
            start = _grid(p - direction * margin, step1, direction)
            if (start - origin) * direction <= 0:
                start = origin
            x, a, b = self._sweep_from(kind, src, direction, start, _clip(start + direction * (2 * margin + step1),
                                                                       end, direction), step1, None, one, zero)
            i = first_flip(a - b)
            if i is None or i > 1 or start == origin:
                break
            margin *= 4
        if i is None:   # still held: carry on from the last point with growing steps
            if (x[-1] - end) * direction >= -1e-6:
                return none_value
            return self._refine(kind, src, direction, end, one, zero, float(x[-1]), (float(a[-1]), float(b[-1])),
                                math.inf, none_value, step1)
        if step1 == FINE:
            return first_crossing(x, a - b)
        return self._refine(kind, src, direction, end, one, zero, float(x[i - 1]), (float(a[i - 1]), float(b[i - 1])),
                            abs(float(x[i] - x[i - 1])), none_value, step1)

    def approach(self, kind: str, state: int, p: float, margin: float) -> float:
        """The fold without crossing it when possible. Near a fold (saddle-node) the held state moves as
        d = a + c1 s + c2 s^2 with s = sqrt(p_f - p): FINE continuation from `margin` before the predicted fold p,
        stopping short of it, a fit of that law to the last held points, and more FINE steps towards the fitted
        fold until the last held point is within ACCEPT_GAP of it; the fitted fold is the answer (within 0.07 mV of
        the fold on 60 folds at tt/sf/fs, write and DRV). A sweep that crosses the fold anyway (or a fold the law
        does not describe) gives the continuation answer, the first crossing, as the reference does."""
        src, direction, lo, hi, one, zero = self._fold_setup(kind, state)
        end = hi if direction > 0 else lo
        origin = lo if direction > 0 else hi
        none_value = SENTINEL if kind == "write" else 0.0
        for _ in range(4):
            start = _grid(p - direction * margin, FINE, direction)
            if (start - origin) * direction <= 0:
                start = origin
            stop = _grid(p - direction * APPROACH_STOP[kind], FINE, direction)
            if (stop - start) * direction < 3 * FINE:
                stop = start + direction * 3 * FINE
            x, a, b = self._sweep_from(kind, src, direction, start, _clip(stop, end, direction), FINE, None, one, zero)
            i = first_flip(a - b)
            if i is None or i > 1 or start == origin:
                break
            margin *= 4                     # lost at once: it may have been lost before the start
        if i is not None:
            return first_crossing(x, a - b)
        xs, ds = list(x[1:]), list((a - b)[1:])       # held FINE points (the first point is the forced one)
        hv = (float(a[-1]), float(b[-1]))
        coarse = APPROACH_COARSE
        for _ in range(80):
            if (xs[-1] - end) * direction >= -1e-6:
                return none_value
            pf = sqrt_fold(np.array(xs[-FIT_POINTS:]), np.array(ds[-FIT_POINTS:]), direction) \
                if len(xs) >= FIT_POINTS else None
            if pf is not None and (pf - xs[-1]) * direction <= ACCEPT_GAP:
                self.stats.fallback(f"{kind}_fitted")
                return pf
            h = xs[-1]
            if pf is not None:      # in the square-root region: FINE steps to just before the fitted fold
                n = int(np.clip(round(((pf - h) * direction - FIT_STOP) / FINE), 1, 16))
                x, a, b = self._sweep_from(kind, src, direction, h, _clip(h + direction * n * FINE, end, direction),
                                           FINE, hv, one, zero)
            else:                   # not yet: a few coarser steps (growing), then FINE steps near the end
                x, a, b = self._sweep_from(kind, src, direction, h, _clip(h + direction * 3 * coarse, end, direction),
                                           coarse, hv, one, zero)
                i = first_flip(a - b)
                if i is None:
                    if (x[-1] - end) * direction >= -1e-6:
                        return none_value
                    # the last coarse point starts the next FINE points (the fit needs FINE spacing)
                    h2, hv2 = float(x[-1]), (float(a[-1]), float(b[-1]))
                    coarse = min(FOLD_STEP_MAX, 2 * coarse)
                    x, a, b = self._sweep_from(kind, src, direction, h2, _clip(h2 + direction * 3 * FINE, end,
                                                                               direction), FINE, hv2, one, zero)
                    xs, ds = [h2], [hv2[0] - hv2[1]]
                else:               # crossed within the coarse step after x[i-1]: FINE from there, short of it
                    h2, hv2 = float(x[i - 1]), (float(a[i - 1]), float(b[i - 1]))
                    width = abs(float(x[i] - x[i - 1]))
                    n = max(3, int(round((width - FIT_STOP) / FINE)))
                    x, a, b = self._sweep_from(kind, src, direction, h2, _clip(h2 + direction * n * FINE, end,
                                                                               direction), FINE, hv2, one, zero)
                    xs, ds = [h2], [hv2[0] - hv2[1]]
                    coarse = APPROACH_COARSE
            i = first_flip(a - b)
            if i is not None:
                return first_crossing(x, a - b)
            xs += list(x[1:])
            ds += list((a - b)[1:])
            hv = (float(a[-1]), float(b[-1]))
        raise SimulationError(f"fold search of {kind} state {state} did not end")

    def _refine(self, kind, src, direction, end, one, zero, h, hv, width, none_value, step) -> float:
        """From the last held point h (node voltages hv), the flip within `width` after it (inf: not seen yet):
        FINE steps over a bracket up to REFINE_DIRECT wide, quarter-bracket steps over a wider one, growing steps
        (to FOLD_STEP_MAX) while no flip has been seen; returns the first crossing in FINE steps."""
        for _ in range(400):
            if math.isinf(width):
                step = min(FOLD_STEP_MAX, 2 * step)
                stop = h + direction * 6 * step
            else:
                step = FINE if width <= REFINE_DIRECT + 1e-9 else max(FINE, round(width / 4 / FINE) * FINE)
                stop = h + direction * (width + (2 * FINE if step == FINE else step))
            stop = _clip(stop, end, direction)
            x, a, b = self._sweep_from(kind, src, direction, h, stop, step, hv, one, zero)
            i = first_flip(a - b)
            if i is None:
                if (x[-1] - end) * direction >= -1e-6:
                    return none_value
                h, hv = float(x[-1]), (float(a[-1]), float(b[-1]))  # the coarser sweep flipped early: go on
                if not math.isinf(width):
                    width = max(width, REFINE_DIRECT)
                continue
            if step == FINE:
                return first_crossing(x, a - b)
            h, hv, width = float(x[i - 1]), (float(a[i - 1]), float(b[i - 1])), abs(float(x[i] - x[i - 1]))
        raise SimulationError(f"fold search of {kind} did not end")

    def _write_fold(self, state, pred, z) -> float:
        p = pred.at(("write", state), z) if pred is not None else math.nan
        if pred is None or not np.isfinite(p) or ("write", state) not in pred.grad:
            return self.fold("write", state, pred, z)
        return self.approach("write", state, p, FOLD_MARGIN["write"])

    def _drv_folds(self, pred, z) -> list[float]:
        P = pred.drv(z) if pred is not None else None
        if P is None:
            return [self.fold("drv", s, pred, z) for s in (0, 1)]
        lost = int(np.argmax(P))
        top = max(P) + DRV_APPROACH_MARGIN
        out = [0.0, 0.0]
        out[lost] = self.approach("drv", lost, P[lost], DRV_APPROACH_MARGIN)
        # the other state usually survives to the bottom: walked down from above both predictions
        out[1 - lost] = self.walk("drv", 1 - lost, top)
        return [self._drv_floor(v) for v in out]

    def walk(self, kind: str, state: int, start: float) -> float:
        """A state expected to survive the whole range: one FOLD_STEP sweep from `start` to the end of the range;
        if it is lost after all, the fold is approached in the step where it was lost."""
        src, direction, lo, hi, one, zero = self._fold_setup(kind, state)
        end = hi if direction > 0 else lo
        origin = lo if direction > 0 else hi
        none_value = SENTINEL if kind == "write" else 0.0
        start = _grid(start, FOLD_STEP[kind], direction)
        if (start - origin) * direction <= 0:
            start = origin
        x, a, b = self._sweep_from(kind, src, direction, start, end, FOLD_STEP[kind], None, one, zero)
        i = first_flip(a - b)
        if i is None:
            return none_value
        if i == 1 and start != origin:     # lost at once: from the top of the range the reference way
            return self.fold_full(kind, state)
        return self.approach(kind, state, float(x[i]) - direction * APPROACH_STOP[kind] + direction * FINE,
                             abs(float(x[i] - x[i - 1])) + APPROACH_STOP[kind])

    @staticmethod
    def _drv_floor(v: float) -> float:
        """A 'loss' below DRV_FLOOR is the sign of a differential of a millivolt or less at a VDDc of tens of
        millivolts, where no state is held either way: it counts as not lost (the bottom of the sweep)."""
        return 0.0 if v < DRV_FLOOR else v

    # -- one sample ----------------------------------------------------------------------------------------
    def sample(self, z, analyses, pred: Prediction | None) -> dict:
        """Figures of one draw (the units of bench.FIGURES), shape (2,) per figure. self.trace holds the corner
        positions and folds found (calibration)."""
        self.trace = {}
        t = _clock()
        self.apply(z)
        self.anchor()
        t = self.stats.tick("draws", t)
        figs = {}
        if "hold" in analyses:
            figs["hold_snm"] = 1e3 * np.array(self.butterfly("hold", pred, z))
            t = self.stats.tick("hold", t)
        if "read" in analyses:
            figs["read_snm"] = 1e3 * np.array(self.butterfly("read", pred, z))
            t = self.stats.tick("read", t)
        if "iread" in analyses:
            figs["iread"] = 1e6 * np.array(self.iread() if pred is not None else self.iread_full())
            t = self.stats.tick("iread", t)
        if "write" in analyses:
            w = self.st["write"]
            fl = np.array([self._write_fold(s, pred, z) for s in (0, 1)])
            self.trace.update({("write", s): v for s, v in enumerate(fl)})
            fl = np.where(fl >= SENTINEL / 2, w["wl_end"], fl)
            figs["wl_write_margin"] = 1e3 * (w["wl_max"] - fl)
            t = self.stats.tick("write", t)
        if "drv" in analyses:
            loss = np.array(self._drv_folds(pred, z))
            self.trace.update({("drv", s): v for s, v in enumerate(loss)})
            figs["drv"] = 1e3 * np.where(loss <= 0, self.st["drv"]["bottom"], loss)
            t = self.stats.tick("drv", t)
        self.stats.samples += 1
        return figs

    def nominal_prediction(self, analyses) -> Prediction:
        """Prediction base from the nominal cell (z = 0) measured the reference way (with DRV asked for, the hold
        SNM of both lobes too: the DRV model's direction comes from their difference)."""
        an = tuple(analyses) + (("hold",) if "drv" in analyses and "hold" not in analyses else ())
        self.sample(np.zeros(self.space.dim), [a for a in an if a != "drv"], None)
        base = {}
        for k, v in self.trace.items():
            if k[0] == "write":
                base[k] = v if v < SENTINEL / 2 else math.nan
            elif k[0] != "drv":
                base[k] = v
        return Prediction(base, mirror=self.space.mirror())

    # -- calibration: where corners and folds are, as linear functions of the draws -----------------------------
    # (split in pieces so a cluster can spread the 1 + 24 + 1 + 24 evaluations; `calibrate` runs them in a row)
    CAL_H = 1.0               # sigma step of the forward differences (corner positions, write folds, DRV)
    CAL_WRITE_MARGIN = 0.024  # a write fold moves up to ~20 mV per sigma of one variable (V)
    CAL_DRV_MARGIN = 0.016
    DRV_Z0_NORM = 2.5         # sigmas of the DRV model's expansion point along the lobe-asymmetry direction

    def perturbed(self, nom: Prediction, analyses, indices) -> list[dict]:
        """Traces (corner positions, hold SNM of each lobe, write folds) at z = CAL_H e_i for i in indices,
        measured with the nominal prediction (write folds by approach from CAL_WRITE_MARGIN below the nominal)."""
        rows = []
        an = [a for a in analyses if a in ("hold", "read", "write")]
        if "drv" in analyses and "hold" not in an:
            an.append("hold")
        for i in indices:
            z = np.zeros(self.space.dim)
            z[i] = self.CAL_H
            self.trace = {}
            self.apply(z)
            self.anchor()
            for kind in ("hold", "read"):
                if kind in an:
                    self.butterfly(kind, nom, z)
            if "write" in an:
                for s in (0, 1):
                    p = nom.base.get(("write", s), math.nan)
                    self.trace[("write", s)] = (self.approach("write", s, p, self.CAL_WRITE_MARGIN)
                                                if np.isfinite(p) else self.fold_full("write", s))
            rows.append(dict(self.trace))
        return rows

    def drv_point(self, nom: Prediction, rows: list[dict]) -> np.ndarray | None:
        """DRV_Z0_NORM sigmas along the gradient of (hold SNM lobe Q0 - lobe Q1): the draws that unbalance the
        cell most, where one lobe is clearly the first to vanish."""
        b = nom.base.get(("hold_snm", 0), math.nan) - nom.base.get(("hold_snm", 1), math.nan)
        g = np.array([r.get(("hold_snm", 0), math.nan) - r.get(("hold_snm", 1), math.nan) - b for r in rows])
        if not np.all(np.isfinite(g)) or not np.any(g):
            return None
        return self.DRV_Z0_NORM * g / np.linalg.norm(g)

    def drv_differences(self, z0: np.ndarray, indices) -> tuple[np.ndarray, float, list[float]] | None:
        """The DRV model about z0: the lost state there (reference method), z0 turned so that it is state 0, its
        DRV, and the state-0 DRV at z0 + CAL_H e_i. None if z0 loses no lobe."""
        self.apply(z0)
        self.anchor()
        loss = [self.fold_full("drv", s) for s in (0, 1)]
        if max(loss) <= 0:
            return None
        if loss[1] > loss[0]:
            z0 = z0[self.space.mirror()]
        d0 = max(loss)
        out = []
        for i in indices:
            z = np.array(z0, float)
            z[i] += self.CAL_H
            self.apply(z)
            self.anchor()
            out.append(self.approach("drv", 0, d0, self.CAL_DRV_MARGIN))
        return z0, d0, out

    def combine(self, nom: Prediction, rows: list[dict], drv=None) -> Prediction:
        """drv: (z0, d0, values at z0 + CAL_H e_i) from drv_differences (any number of index parts concatenated)."""
        grad = {}
        h = self.CAL_H
        for k, b in nom.base.items():
            if not np.isfinite(b):
                continue
            g = np.array([(r.get(k, math.nan) - b) / h for r in rows])
            if np.all(np.isfinite(g)):
                grad[k] = g
        pred = Prediction(dict(nom.base), grad, mirror=self.space.mirror())
        if drv is not None:
            z0, d0, vals = drv
            v = np.array(vals, float)
            # a step that keeps no lobe lost (0) or flips the lost side says nothing linear: no slope there
            g = np.where(v > 0, (v - d0) / h, 0.0)
            pred.drv_base, pred.drv_z0, pred.drv_grad = d0, np.asarray(z0, float), g
        return pred

    def calibrate(self, analyses) -> Prediction:
        nom = self.nominal_prediction(analyses)
        rows = self.perturbed(nom, analyses, range(self.space.dim))
        drv = None
        if "drv" in analyses:
            z0 = self.drv_point(nom, rows)
            drv = self.drv_differences(z0, range(self.space.dim)) if z0 is not None else None
        return self.combine(nom, rows, drv)


def _clip(v: float, end: float, direction: int) -> float:
    return end if (v - end) * direction > 0 else v


def _grid(v: float, step: float, direction: int) -> float:
    """v rounded to a multiple of step, against the sweep direction (so the point lies before v)."""
    n = v / step
    k = math.floor(n + 1e-9) if direction > 0 else math.ceil(n - 1e-9)
    return round(k * step, 9)


def sqrt_fold(x: np.ndarray, d: np.ndarray, direction: int, span: float = 0.006) -> float | None:
    """Fold position p_f from held points approaching it (d > 0 held): least squares of d = a + c1 s + c2 s^2,
    s = sqrt(direction (p_f - x)), over p_f in (x[-1], x[-1] + span], vectorised over candidate p_f (a coarse
    grid, then two finer grids around the best). None unless the points are in the fold's square-root region:
    best p_f inside the span, c1 > 0 and |c2| s_max <= c1 / 2 (with four points, locally straight data also fit
    the law with a p_f close by and a large c2: seen 2.6 mV off; with the test, 80 fits on 89 folds of tt, sf and
    fs, write and DRV, were all within 0.07 mV)."""
    x, d = np.asarray(x, float), np.asarray(d, float)

    def sse(pf: np.ndarray):
        s = np.sqrt(np.maximum(direction * (pf[:, None] - x[None, :]), 0.0))      # (m, n)
        A = np.stack([np.ones_like(s), s, s * s], axis=2)                         # (m, n, 3)
        At = np.transpose(A, (0, 2, 1))
        coef = np.linalg.solve(At @ A, (At @ d)[:, :, None])[:, :, 0]             # (m, 3)
        r = np.einsum("mnk,mk->mn", A, coef) - d
        return np.einsum("mn,mn->m", r, r), coef

    grid = x[-1] + direction * np.linspace(1e-7, span, 61)
    vals, coef = sse(grid)
    j = int(np.argmin(vals))
    if j >= len(grid) - 2 or not np.isfinite(vals[j]):
        return None
    for _ in range(3):      # 0.1 mV, then 10, 1 and 0.1 uV
        lo, hi = grid[max(j - 1, 0)], grid[min(j + 1, len(grid) - 1)]
        grid = np.linspace(lo, hi, 21)
        vals, coef = sse(grid)
        j = int(np.argmin(vals))
    pf = float(grid[j])
    _, c1, c2 = coef[j]
    s_max = math.sqrt(max(direction * (pf - x[0]), 0.0))
    if not (c1 > 0 and abs(c2) * s_max <= 0.5 * c1):
        return None
    return pf


def first_flip(d: np.ndarray) -> int | None:
    """Index of the first point whose sign differs from the first point's, or None."""
    s0 = np.sign(d[0])
    idx = np.flatnonzero(np.sign(d[1:]) != s0)
    return int(idx[0]) + 1 if idx.size else None


def first_crossing(x: np.ndarray, d: np.ndarray) -> float | None:
    """First zero crossing of d(x), linearly interpolated (ngspice 'meas ... when a=b cross=1')."""
    i = first_flip(d)
    if i is None:
        return None
    x0, x1, d0, d1 = x[i - 1], x[i], d[i - 1], d[i]
    if d1 == d0:
        return float(x1)
    return float(x0 - d0 * (x1 - x0) / (d1 - d0))


# -- the lobe maximum on windows of the piecewise-linear curves -------------------------------------------------

def _rot(x, y):
    return (np.asarray(x, float) - np.asarray(y, float)) / snm.SQ2, (np.asarray(x, float) + np.asarray(y, float)) / snm.SQ2


def window_max(xa, ya, xb, yb, lobe: int):
    """Largest diagonal separation of curve A (Q = xa forced, QB = ya) and curve B (QB = xb forced, Q = yb) over
    the u-range both windows cover: (snm, edge, positions). edge is None when the maximum lies inside both
    windows, otherwise (curve, side) of the window that must grow (side -1: lower node index, +1: higher);
    positions: the forced values on curve A and on curve B at the maximising diagonal.
    None when the windows do not overlap along u."""
    ua, va = _rot(xa, ya)           # u rises with the node index on curve A
    ub, vb = _rot(yb, xb)           # and falls with it on curve B
    oa, ob = np.argsort(ua), np.argsort(ub)
    ua, va, ub, vb = ua[oa], va[oa], ub[ob], vb[ob]
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not hi > lo:
        # no overlap: grow the window that lies on the wrong side
        if ua[-1] <= ub[0]:
            return 0.0, (("a", +1) if len(ua) <= len(ub) else ("b", +1)), None
        return 0.0, (("a", -1) if len(ua) <= len(ub) else ("b", -1)), None
    u = np.unique(np.concatenate((ua[(ua >= lo) & (ua <= hi)], ub[(ub >= lo) & (ub <= hi)], [lo, hi])))
    d = np.interp(u, ub, vb) - np.interp(u, ua, va)
    if lobe == 0:
        d = -d
    i = int(np.argmax(d))
    val = float(d[i] / snm.SQ2)
    if 0 < i < len(u) - 1:
        # where the maximum lies, continuously (a parabola through the three breakpoints around it): the
        # calibration's finite differences need more than the breakpoint the piecewise-linear maximum sits on
        um = u[i]
        den = d[i - 1] * (u[i] - u[i + 1]) + d[i] * (u[i + 1] - u[i - 1]) + d[i + 1] * (u[i - 1] - u[i])
        if den != 0:
            num = (d[i - 1] * (u[i] ** 2 - u[i + 1] ** 2) + d[i] * (u[i + 1] ** 2 - u[i - 1] ** 2)
                   + d[i + 1] * (u[i - 1] ** 2 - u[i] ** 2))
            um = float(np.clip(num / (2 * den), u[i - 1], u[i + 1]))
        pa = float(np.interp(um, ua, np.asarray(xa, float)[oa]))
        pb = float(np.interp(um, ub, np.asarray(xb, float)[ob]))
        return val, None, (pa, pb)
    # at an end of the overlap: the curve whose window ends there grows (u of curve A rises with its index,
    # u of curve B falls with it)
    if i == 0:
        return val, (("a", -1) if ua[0] >= ub[0] else ("b", +1)), None
    return val, (("a", +1) if ua[-1] <= ub[-1] else ("b", -1)), None


def corners_of(xa, ya, xb, yb, vmax: float, grid: int = GRID) -> dict:
    """Node positions (continuous, in steps of vmax / grid) of the reference's maximising diagonal of each lobe:
    {(lobe, 'a'): k on curve A, (lobe, 'b'): k on curve B}. NaN when a lobe has vanished."""
    step = vmax / grid
    ua, va = _rot(xa, ya)
    ub, vb = _rot(yb, xb)
    oa, ob = np.argsort(ua), np.argsort(ub)
    lo, hi = max(ua.min(), ub.min()), min(ua.max(), ub.max())
    u = np.linspace(lo, hi, 4001)
    d = np.interp(u, ub[ob], vb[ob]) - np.interp(u, ua[oa], va[oa])
    out = {}
    r = snm.butterfly_snm(xa, ya, xb, yb)
    for lobe, val in ((0, r.snm_q0), (1, r.snm_q1)):
        if val <= 0:
            out[(lobe, "a")] = out[(lobe, "b")] = math.nan
            continue
        target = -val if lobe == 0 else val
        i = int(np.argmin(np.abs(d / snm.SQ2 - target) + (np.sign(u) != (1 if lobe else -1)) * 10))
        uu = u[i]
        out[(lobe, "a")] = float(np.interp(uu, ua[oa], np.asarray(xa, float)[oa]) / step)
        out[(lobe, "b")] = float(np.interp(uu, ub[ob], np.asarray(xb, float)[ob]) / step)
    return out
