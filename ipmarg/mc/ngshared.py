"""ngspice as a shared library (libngspice, ctypes): one simulator per process, driven command by command.

Why: the fast Monte Carlo benches (ipmarg/mc/fast.py) decide each next analysis from the last one (where to put a
butterfly window, where a fold search restarts) and pay model loading once per process, not once per deck. The
batch decks of spice.py stay for everything else.

One instance per process (libngspice keeps global state): `session()` returns it, loading the library and the
kit's OSDI models on first use. Commands run in the calling thread (no background thread). Every command's
output is captured; a line matching spice._FAIL_PATTERNS raises SimulationError with that line. A controlled
exit of ngspice (a fatal error inside the library) marks the session dead: the next call raises, and the
process should be replaced (a Dask worker is restarted by its nanny; the task is retried elsewhere).

Environment: OMP_NUM_THREADS=1 / OMP_WAIT_POLICY=passive (as pdk.tool_env), `set num_threads=1`; the kit's OSDI
models and model path are loaded explicitly (ngSpice_nospiceinit crashes libngspice 45 when called before
ngSpice_Init, so a .spiceinit in the working folder would still be read: ipmarg keeps none there).
"""
from __future__ import annotations

import ctypes as C
import ctypes.util
import os
import re
import threading

import numpy as np

from .. import pdk
from ..errors import IpmargError, SimulationError

OSDI_MODELS = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
MAX_CIRCUITS = 24
LIB_NAMES = ("ngspice", )
_ERR = re.compile(r"(iteration limit reached|Timestep too small|singular matrix|no convergence|"
                  r"DC solution failed|Error:|error on line|could not find|unknown subckt|Fatal|"
                  r"not found|unknown parameter|no such)", re.I)
_IGNORE = re.compile(r"(Unknown model type pspnqs103va|ignored|Note:)", re.I)


class _VectorInfo(C.Structure):
    _fields_ = [("v_name", C.c_char_p), ("v_type", C.c_int), ("v_flags", C.c_short),
                ("v_realdata", C.POINTER(C.c_double)), ("v_compdata", C.c_void_p), ("v_length", C.c_int)]


_SendChar = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_SendStat = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_Exit = C.CFUNCTYPE(C.c_int, C.c_int, C.c_bool, C.c_bool, C.c_int, C.c_void_p)
_BGRun = C.CFUNCTYPE(C.c_int, C.c_bool, C.c_int, C.c_void_p)


def find_library() -> str | None:
    """Path (or soname) of libngspice, or None. IPMARG_LIBNGSPICE overrides; '0' disables it."""
    env = os.environ.get("IPMARG_LIBNGSPICE")
    if env == "0":
        return None
    if env:
        return env
    for cand in ("libngspice.so.0", "libngspice.so", ctypes.util.find_library("ngspice")):
        if not cand:
            continue
        try:
            C.CDLL(cand, mode=C.RTLD_GLOBAL)
            return cand
        except OSError:
            continue
    return None


def available() -> bool:
    return find_library() is not None


class NgShared:
    """The process's ngspice. Not thread safe: one caller at a time (Dask workers run one thread each)."""

    def __init__(self):
        path = find_library()
        if path is None:
            raise IpmargError("libngspice (ngspice built as a shared library) not found: the fast Monte Carlo "
                              "benches need it (set IPMARG_LIBNGSPICE to its path)")
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        os.environ["OMP_WAIT_POLICY"] = "passive"
        os.environ["PDK_ROOT"] = str(pdk.pdk_root())
        os.environ["PDK"] = pdk.PDK_NAME
        self._lib = C.CDLL(path, mode=C.RTLD_GLOBAL)
        self._lib.ngGet_Vec_Info.restype = C.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [C.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [C.c_char_p]
        self._lib.ngSpice_CurPlot.restype = C.c_char_p
        self._out: list[str] = []
        self.dead = ""
        self.commands = 0
        self.circuit_key = None
        self.sources: dict = {}     # the current circuit's source values as the benches last altered them
        self._loaded: list = []     # keys of the loaded circuits, oldest first (setcirc numbers newest first)
        self._sources: dict = {}
        # keep the callbacks alive as long as the library
        self._cb = (_SendChar(self._on_char), _SendStat(lambda *a: 0), _Exit(self._on_exit), _BGRun(lambda *a: 0))
        self._lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        self.cmd("set num_threads=1")
        self.cmd("set noaskquit")
        models = pdk.models_dir()
        osdi = pdk.tech_dir() / "ngspice" / "osdi"
        self.cmd(f"setcs sourcepath = ( {models} )")
        for m in OSDI_MODELS:
            f = osdi / f"{m}.osdi"
            if f.is_file():
                self.cmd(f"osdi {f}")

    # callbacks -------------------------------------------------------------------------------------------
    def _on_char(self, text, _id, _user):
        self._out.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, _id, _user):
        self.dead = f"ngspice exited (status {status})"
        return 0

    # commands --------------------------------------------------------------------------------------------
    def cmd(self, command: str, check: bool = True) -> list[str]:
        """Run one command; returns its output lines. Raises SimulationError on an error line."""
        if self.dead:
            raise SimulationError(f"ngspice shared library unusable: {self.dead}")
        self._out.clear()
        self._lib.ngSpice_Command(command.encode())
        self.commands += 1
        lines = [l.split(" ", 1)[1] if " " in l else l for l in self._out]
        if self.dead:
            raise SimulationError(f"ngspice shared library: {self.dead} during '{command}'")
        if check:
            for l, raw in zip(lines, self._out):
                if raw.startswith("stderr") and _ERR.search(l) and not _IGNORE.search(l):
                    raise SimulationError(f"ngspice: {l.strip()} (command '{command[:60]}')")
        return lines

    def load(self, lines: list[str], key=None) -> bool:
        """Make the circuit `key` current: switch to it when it is already loaded (`setcirc`; loading the kit's
        libraries costs ~0.35 s), else load `lines` (a title line first; '.end' appended when missing). Up to
        MAX_CIRCUITS stay loaded. Returns True when the circuit was newly loaded (the caller sets its `save`s)."""
        if key is not None and key in self._loaded:
            if key != self.circuit_key:
                self.cmd(f"setcirc {len(self._loaded) - self._loaded.index(key)}", check=False)
                self.circuit_key = key
            self.sources = self._sources[key]
            return False
        if len(self._loaded) >= MAX_CIRCUITS:
            for _ in range(len(self._loaded)):
                self.cmd("remcirc", check=False)
            self.cmd("destroy all", check=False)
            self._loaded, self._sources = [], {}
        lines = list(lines)
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        arr = (C.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        self._out.clear()
        self._lib.ngSpice_Circ(arr)
        errs = [l for l in self._out if l.startswith("stderr") and _ERR.search(l) and not _IGNORE.search(l)]
        if self.dead or errs:
            self.circuit_key = None
            raise SimulationError(f"ngspice could not load the circuit: {(errs or [self.dead])[0][7:].strip()}")
        self.circuit_key = key
        self.sources = {}
        self._loaded.append(key)
        self._sources[key] = self.sources
        return True

    def vec(self, name: str) -> np.ndarray:
        p = self._lib.ngGet_Vec_Info(name.encode())
        if not p:
            raise SimulationError(f"ngspice: no vector '{name}' in plot {self.plot()}")
        v = p.contents
        if not v.v_realdata:
            raise SimulationError(f"ngspice: vector '{name}' is not real")
        return np.ctypeslib.as_array(v.v_realdata, (v.v_length,)).copy()

    def plot(self) -> str:
        return (self._lib.ngSpice_CurPlot() or b"").decode()

    def alter(self, what: str, value: float) -> None:
        self.cmd(f"alter {what} = {value:.12g}")

    def clean(self) -> None:
        """Drop the result plots (memory): every few analyses."""
        self.cmd("destroy all", check=False)


_SESSION: NgShared | None = None
_LOCK = threading.Lock()


def session() -> NgShared:
    global _SESSION
    with _LOCK:
        if _SESSION is None or _SESSION.dead:
            if _SESSION is not None and _SESSION.dead:
                raise SimulationError(f"ngspice shared library unusable in this process: {_SESSION.dead}")
            _SESSION = NgShared()
        return _SESSION
