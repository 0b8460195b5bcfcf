"""Monte Carlo of the 8T figures that matter, at 0.9 V (`python -m ipmarg.next.mc8t --runs 40 --seed 11`):
the read stability (= hold SNM at the supply: the read is disturb-free), the write margin (the 6T core's WL sweep),
DRV, with ipmarg mc's own bench (ipmarg.mc.bench.run_kit on the 8T's flat 6T-port view, its eight devices drawn),
and the read-stack current with benches/next_mc_rstack.cir.j2 (kit mismatch, same seeds), each at its limiting
condition and at tt/27 C. Rows under <out>/mc8t/ (view '8t'): mc8t_<figure>_{mean,sigma,eta_room}; eta_room =
mu - 5.74 sigma (the 1 Mb room, spec/sg13g2_6t.yaml) for margins, mu - 5.74 sigma against the 10 uA Iread floor for
the read-stack current, mu + 3 sigma for DRV (the spec's drv_mc row).
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from .. import pdk, results, spice
from ..cells import bit8t
from ..characterize import CellView
from ..errors import IpmargError
from ..mc import bench as mcb
from .vmin import ETA, _space8

CONDS = {"hold_snm": [("tt", 27.0), ("ff", 125.0)], "wl_write_margin": [("tt", 27.0), ("sf", -40.0)],
         "drv": [("tt", 27.0), ("fs", 125.0)], "iread": [("tt", 27.0), ("ss", -40.0)]}


def rstack(p, corner, temp, vdd, seed, n) -> tuple[np.ndarray, np.ndarray]:
    cell = CellView(f"{p.name}_probe", bit8t.subckt(p, name=f"{p.name}_probe", probe=True), "pre")
    seeds = mcb.sample_seeds(seed, range(n))
    deck = spice.render("next_mc_rstack.cir.j2", cell_name=cell.name, corner=corner, temp_c=temp, vdd=vdd,
                        seeds=seeds, mos_lib=pdk.mos_lib_line(corner, mismatch=True))
    res = spice.run_job(spice.Job(f"mc8t_rstack_{corner}", deck, ["on.txt", "off.txt"],
                                  extra_files={"cell.sp": cell.netlist}, timeout_s=3600))
    on, off = mcb._blocks(res["on.txt"], n, "on"), mcb._blocks(res["off.txt"], n, "off")
    ion = np.array([-float(b["i(vrbl)"][-1]) if b["v(q)"][-1] > b["v(qb)"][-1] else 0.0 for b in on])
    ioff = np.array([-float(b["i(vrbl)"][-1]) for b in off])
    return 1e6 * ion, 1e9 * ioff


def run(out: Path, runs: int, seed: int, workers: int, vdd: float = 0.9) -> list[dict]:
    p = bit8t.default_params()
    view = CellView(f"{p.name}_probe6", bit8t.probe6_subckt(p, f"{p.name}_probe6"), "pre")
    space = _space8(p)
    rows = []

    def R(fig, val, unit, c, detail):
        rows.append(dict(figure=fig, value=float(val), unit=unit, corner=c[0], temp_c=c[1], vdd_v=vdd, detail=detail,
                         view="8t", bench="mc8t"))

    analysis = {"hold_snm": "hold", "wl_write_margin": "write", "drv": "drv"}
    for fig, conds in CONDS.items():
        for c in conds:
            if fig == "iread":
                ion, ioff = rstack(p, c[0], c[1], vdd, seed, runs)
                mu, sd = float(np.mean(ion)), float(np.std(ion, ddof=1))
                R("mc8t_iread_mean_ua", mu, "uA", c, f"read stack, {runs} samples, seed {seed}")
                R("mc8t_iread_sigma_ua", sd, "uA", c, "read stack")
                R("mc8t_iread_eta_room_ua", mu - ETA * sd - 10.0, "uA", c, f"mu - {ETA} sigma - 10 uA (iread_ss floor)")
                R("mc8t_rbl_leak_max_na", float(np.max(ioff)), "nA", c, "largest unselected-cell RBL leakage (Q = 1)")
                continue
            cond = mcb.Conditions(c[0], c[1], vdd, hold_vdd=vdd)
            a = mcb.run_kit(view, cond, space, seed, range(runs), (analysis[fig],), workers).figures[fig]
            if fig == "drv":
                a = np.nanmax(a, axis=1)           # per cell: the state that is lost first
                mu, sd = float(np.mean(a)), float(np.std(a, ddof=1))
                R("mc8t_drv_mean_mv", mu, "mV", c, f"{runs} samples, seed {seed}")
                R("mc8t_drv_sigma_mv", sd, "mV", c, "")
                R("mc8t_drv_mean3sigma_mv", mu + 3 * sd, "mV", c, "mu + 3 sigma (as the spec's drv_mc row)")
                continue
            mu, sd = np.mean(a, axis=0), np.std(a, axis=0, ddof=1)
            k = int(np.argmin(mu - ETA * sd))
            unit = "mV"
            R(f"mc8t_{fig}_mean_mv", mu[k], unit, c, f"worse state {k}, {runs} samples, seed {seed}"
              + (" (hold at the supply = the disturb-free read)" if fig == "hold_snm" else ""))
            R(f"mc8t_{fig}_sigma_mv", sd[k], unit, c, f"state {k}")
            R(f"mc8t_{fig}_eta_room_mv", mu[k] - ETA * sd[k], unit, c, f"mu - {ETA} sigma")
        spice.progress(f"mc8t: {fig} done")
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ipmarg.next.mc8t", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default="build/next")
    ap.add_argument("--runs", type=int, default=40)
    ap.add_argument("--seed", type=int, default=11)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--vdd", type=float, default=0.9)
    a = ap.parse_args(argv)
    try:
        t0 = time.monotonic()
        rows = run(Path(a.out), a.runs, a.seed, a.jobs, a.vdd)
        folder = results.save(Path(a.out), "mc8t", rows, meta=dict(runs=a.runs, seed=a.seed, vdd=a.vdd,
                                                                    seconds=round(time.monotonic() - t0, 1)))
    except IpmargError as exc:
        print(f"mc8t: ERROR  {exc}", file=sys.stderr)
        return exc.exit_code
    for r in rows:
        print(f"{r['figure']:28s} {r['corner']}/{r['temp_c']:g}  {r['value']:9.2f} {r['unit']}")
    print(f"wrote {folder}/results.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
