"""Numbers for docs/hand_analysis.md: Pelgrom sigma of each device, first-order (linear) mismatch sensitivity of
each cell figure, and the eta * sigma room each spec row must leave for a given array size and yield.

Method: a threshold shift dVt on one device is applied as a DC source in series with its gate (bench-only copy
of the cell; for an NMOS the gate sees Vg - dVt, for a PMOS Vg + dVt). dF/dVt_i by central differences at
+-20 mV, at the corner and temperature that limit each row; sigma_F = sqrt(sum_i (dF/dVt_i * sigma_Vt_i)^2)
(Pelgrom, delvto term only: the kit's mismatch libraries add factuo, dW and dL; the Monte Carlo gives the full
sigma). Run: python -m ipmarg.hand_analysis
"""
from __future__ import annotations

import math
import sys

import numpy as np
from scipy.special import erfcinv

from . import characterize, pdk, spice
from .cells import bit6t
from .measure import drv as drvmod

DEVICES = ("XPUL", "XPDL", "XPGL", "XPUR", "XPDR", "XPGR")
DVT = 0.02


def sigma_vt_mv(dev: bit6t.Device, pmos: bool) -> float:
    """Pelgrom: sigma(Vt) of one device = A_vt / sqrt(W L)."""
    a = pdk.AVT_PMOS_MV_UM if pmos else pdk.AVT_NMOS_MV_UM
    return a / math.sqrt(dev.w_um * dev.l_um)


def eta_for_yield(bits: float, yield_target: float = 0.99, states: int = 2) -> float:
    """Mann Eq. 4-6 (shared/refs/mann2010_assist_margin_6t_sram.txt:239-249) with a one-sided Pf per state:
    Yield = exp(-N * states * Pf)  ->  Pf = -ln(Y) / (states N);  eta = sqrt2 * erfcinv(2 Pf)."""
    pf = -math.log(yield_target) / (states * bits)
    return math.sqrt(2.0) * float(erfcinv(2.0 * pf))


def shifted_view(p: bit6t.Bit6tParams, device: str | None, dvt: float) -> characterize.CellView:
    name = f"{p.name}_dvt"
    lines, extra = [], []
    for line in bit6t.device_lines(p):
        tok = line.split()
        if tok[0] == device:
            pmos = "pmos" in line
            tok[2], g = f"{tok[2]}_X", tok[2]
            # v(G) - v(Gx) = +dvt: NMOS sees Vg - dvt; for PMOS the source is reversed (Vg + dvt)
            extra.append(f"Vdvt {g} {tok[2]} {dvt:.6g}" if not pmos else f"Vdvt {tok[2]} {g} {dvt:.6g}")
        lines.append(" ".join(tok))
    text = (f".subckt {name} {' '.join(bit6t.PROBE_PORTS)}\n" + "\n".join(lines + extra) + f"\n.ends {name}\n")
    return characterize.CellView(name, text, "pre")


ROWS = (  # (label, figure key, corner, temp, vdd, write BL level, lobe)
    ("hold SNM 1.2 V, tt 27 C", "hold_snm_q0_mv", "tt", 27.0, 1.2, 0.0),
    ("hold SNM 1.2 V, ff 125 C", "hold_snm_q0_mv", "ff", 125.0, 1.2, 0.0),
    ("read SNM 0.9 V, fs 125 C", "read_snm_q0_mv", "fs", 125.0, 0.9, 0.0),
    ("WL write margin 0.9 V, BL -150 mV, sf -40 C", "wl_write_margin_q_mv", "sf", -40.0, 0.9, -0.15),
    ("Iread 0.9 V, ss -40 C", "iread_ua", "ss", -40.0, 0.9, 0.0),
)


def sensitivities(p: bit6t.Bit6tParams, workers=None) -> dict:
    jobs, meta = [], []
    for r, (label, fig, corner, t, vdd, bl) in enumerate(ROWS):
        for dev in (None,) + DEVICES:
            for sgn in ((0,) if dev is None else (-1, 1)):
                view = shifted_view(p, dev, sgn * DVT)
                job, _ = characterize.build_job(view, corner, t, [vdd], p.retention_vddc_v,
                                                with_retention=(r == 0), write_bl_low=bl,
                                                label_extra=f"_h{r}_{dev}_{sgn}")
                jobs.append(job)
                meta.append((r, dev, sgn))
    res = spice.run_jobs(jobs, workers, on_done=lambda j, x, dt: None)
    vals, drv = {}, {}
    for (r, dev, sgn), out in zip(meta, res):
        label, fig, corner, t, vdd, bl = ROWS[r]
        rows = characterize.analyse(out, corner, t, [vdd], p.retention_vddc_v, "pre")
        vals[(r, dev, sgn)] = next(x["value"] for x in rows if x["figure"] == fig)
        if r == 0:  # DRV of lobe Q0 (tt 27 C), one-sided in each direction
            vd, s = drvmod.hold_snm_vs_vddc(out["drv_a.txt"], out["drv_b.txt"], lobe="Q0")
            drv[(dev, sgn)] = 1e3 * drvmod.drv_from_curve(vd, s)
    sig = {d: sigma_vt_mv(p.pull_up if "PU" in d else p.pull_down if "PD" in d else p.pass_gate, "PU" in d)
           for d in DEVICES}
    table = {}
    for r, (label, fig, *_rest) in enumerate(ROWS):
        slopes = {d: (vals[(r, d, 1)] - vals[(r, d, -1)]) / (2e3 * DVT) for d in DEVICES}  # unit per mV
        s = math.sqrt(sum((slopes[d] * sig[d]) ** 2 for d in DEVICES))
        table[label] = dict(nominal=vals[(r, None, 0)], slopes=slopes, sigma=s)
    slopes = {d: (drv[(d, 1)] - drv[(d, -1)]) / (2e3 * DVT) for d in DEVICES}
    table["DRV lobe Q0, tt 27 C"] = dict(nominal=drv[(None, 0)], slopes=slopes,
                                         sigma=math.sqrt(sum((slopes[d] * sig[d]) ** 2 for d in DEVICES)))
    return dict(sigma_vt=sig, table=table)


def main() -> int:
    p = bit6t.default_params()
    print(p.describe())
    out = sensitivities(p)
    print("sigma(Vt) per device [mV]: " + ", ".join(f"{d} {v:.1f}" for d, v in out["sigma_vt"].items()))
    print(f"{'figure':46s} {'nominal':>9s} " + " ".join(f"{d:>7s}" for d in DEVICES) + f" {'sigma':>7s}")
    for label, t in out["table"].items():
        print(f"{label:46s} {t['nominal']:9.2f} " + " ".join(f"{t['slopes'][d]:7.3f}" for d in DEVICES)
              + f" {t['sigma']:7.2f}")
    for bits in (256, 2**14, 2**20, 10 * 2**20):
        print(f"eta for 99 % yield, {bits:>9d} bits, 2 states one-sided: {eta_for_yield(bits):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def device_iv(corner: str, temp_c: float, n: bit6t.Device, p_dev: bit6t.Device, vds: float = 0.9) -> dict:
    """Constant-current Vt (I = 100 nA * W/L), subthreshold slope, and an alpha-power fit
    I = K (W/L) (Vgs - Vt)^alpha of the NMOS in saturation at |Vds| = vds; Vt of the PMOS."""
    deck = spice.render("device_iv.cir.j2", corner=corner, temp_c=temp_c, mos_lib=pdk.mos_lib_line(corner),
                        vds=vds, vmax=1.32, wn=n.w_um, ln=n.l_um, wp=p_dev.w_um, lp=p_dev.l_um)
    r = spice.run_job(spice.Job(f"iv_{corner}_{temp_c:g}", deck, ["n_sat.txt", "n_lin.txt", "p_sat.txt"]))
    vg, i_n = r["n_sat.txt"]["v-sweep"], -r["n_sat.txt"]["i(vd)"]
    vgp, i_p = -r["p_sat.txt"]["v-sweep"], r["p_sat.txt"]["i(vdp)"]
    out = {}
    for name, v, i, dev in (("n", vg, i_n, n), ("p", vgp, np.abs(i_p), p_dev)):
        icrit = 100e-9 * dev.w_um / dev.l_um
        vt = float(np.interp(icrit, i, v))
        sub = (v > vt - 0.25) & (v < vt - 0.05)
        ss = float(1e3 / np.polyfit(v[sub], np.log10(i[sub]), 1)[0])  # mV/decade
        out[f"vt_{name}"], out[f"ss_{name}_mv_dec"] = vt, ss
    on = (vg > out["vt_n"] + 0.15) & (vg <= vds)
    alpha, lnk = np.polyfit(np.log(vg[on] - out["vt_n"]), np.log(i_n[on] / (n.w_um / n.l_um)), 1)
    out.update(alpha=float(alpha), k_ua=float(np.exp(lnk) * 1e6), idsat_ua=float(np.interp(vds, vg, i_n) * 1e6))
    return out
