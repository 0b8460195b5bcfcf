"""Cell sizing: sweep the cell ratio (pull-down width) and the pull-up ratio (pull-up length) for a few pass-gate
widths, hold each candidate against the spec rows the sizes decide, within the area budget.

Each candidate runs the cell bench at the corners that limit each row (read SNM: fs/125 C, write margin: sf/-40 C,
Iread: ss/-40 C, hold SNM at 1.2 V: ff/125 C), with the write bench's bitline at the spec's negative-BL level.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

import numpy as np

from . import characterize, spice
from .cells import bit6t

PD_W_UM = (0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.85, 1.00)
PG_W_UM = (0.15, 0.20, 0.25)
PU_L_UM = (0.13, 0.18, 0.25)
LIMIT_CORNERS = (("fs", 125.0), ("sf", -40.0), ("ss", -40.0), ("ff", 125.0))


@dataclass
class Candidate:
    params: bit6t.Bit6tParams
    area_um2: float
    area_source: str
    figures: dict


def cell_area_um2(p: bit6t.Bit6tParams) -> tuple[float, str]:
    """Area of the drawn cell when the layout generator exists; else the pitch model of docs/hand_analysis.md."""
    if hasattr(bit6t, "layout"):
        try:
            from .layout_util import pitch_um
            ly, cell = bit6t.layout(p)
            w, h = pitch_um(cell, ly)  # the prBoundary pitch, not the bounding box of shapes drawn across it
            return w * h, "layout"
        except Exception:  # a candidate the generator cannot draw: fall back to the model
            pass
    # pitch model (logic rules): width = 2 x (Activ of the wider NMOS stack + spacing) + PMOS column;
    # height = 2 poly pitches + contacted Activ ends (TOOLFLOW.md rule list)
    w = 2 * (max(p.pull_down.w_um, p.pass_gate.w_um) + 0.21 + 0.31) + 2 * 0.15 + 0.62
    h = 2 * 0.47 + 2 * 0.23 + max(p.pull_up.l_um, p.pull_down.l_um) * 2
    return w * h, "model"


def candidates(base: bit6t.Bit6tParams):
    for pd, pg, pul in itertools.product(PD_W_UM, PG_W_UM, PU_L_UM):
        if pd < pg:
            continue
        yield base.with_devices(pull_down=bit6t.Device(pd, 0.13), pass_gate=bit6t.Device(pg, 0.13),
                                pull_up=bit6t.Device(base.pull_up.w_um, pul))


def sweep(base: bit6t.Bit6tParams, negbl_v: float, workers=None) -> list[Candidate]:
    cands = list(candidates(base))
    jobs, meta = [], []
    for k, p in enumerate(cands):
        cell = characterize.CellView.schematic(p)
        for corner, t in LIMIT_CORNERS:
            vdds = [0.9, 1.2] if corner == "ff" else [0.9]
            job, _ = characterize.build_job(cell, corner, t, vdds, p.retention_vddc_v, with_retention=False,
                                            write_bl_low=-negbl_v, label_extra=f"_size{k}")
            jobs.append(job)
            meta.append((k, corner, t, vdds))
    figs = [dict() for _ in cands]

    def done(job, res, dt):
        k, corner, t, vdds = meta[jobs.index(job)]
        rows = characterize.analyse(res, corner, t, vdds, cands[k].retention_vddc_v, "pre")
        for r in rows:
            key = (r["figure"], r["vdd_v"])
            figs[k][key] = min(figs[k].get(key, np.inf), r["value"])
        n = sum(1 for f in figs if f)
        if job is jobs[-1] or len(figs[k]) and corner == LIMIT_CORNERS[-1][0]:
            spice.progress(f"  candidate {k + 1}/{len(cands)}: {cands[k].describe()}")

    spice.run_jobs(jobs, workers, on_done=done)
    out = []
    for p, f in zip(cands, figs):
        a, src = cell_area_um2(p)
        out.append(Candidate(p, a, src, f))
    return out
