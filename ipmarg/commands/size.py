"""ipmarg size: the feasible region of cell ratio and pull-up ratio against the spec rows, within the area budget."""
from __future__ import annotations

from pathlib import Path

import pandas as pd

from .. import atomic, plots, sizing, spec as specmod, spice
from ..cells import bit6t


def run(args) -> int:
    base = bit6t.load(args.cell_yaml)
    sp = specmod.load(args.spec)
    rows = {r.id: r for r in sp.rows}
    lim = dict(read=rows["read_snm"].lo, write=rows["write_margin_negbl"].lo, iread=rows["iread_ss"].lo,
               hold=rows["hold_snm_worst"].lo, area=rows["cell_area"].hi)
    negbl = rows["write_margin_negbl"].measure.bias_v
    spice.progress(f"sizing sweep around {base.describe()}; write bench BL at {-negbl:g} V")
    cands = sizing.sweep(base, negbl, args.jobs)
    table = []
    for c in cands:
        p, f = c.params, c.figures
        r = dict(pd_w_um=p.pull_down.w_um, pg_w_um=p.pass_gate.w_um, pu_w_um=p.pull_up.w_um, pu_l_um=p.pull_up.l_um,
                 cell_ratio=round(p.cell_ratio, 3), pullup_ratio=round(p.pullup_ratio, 3),
                 read_snm_mv=f[("read_snm_mv", 0.9)], wl_write_margin_negbl_mv=f[("wl_write_margin_mv", 0.9)],
                 iread_ss_ua=f[("iread_ua", 0.9)], hold_snm_1v2_mv=f[("hold_snm_mv", 1.2)],
                 area_um2=round(c.area_um2, 3), area_from=c.area_source)
        r["feasible"] = (r["read_snm_mv"] >= lim["read"] and r["wl_write_margin_negbl_mv"] >= lim["write"]
                         and r["iread_ss_ua"] >= lim["iread"] and r["hold_snm_1v2_mv"] >= lim["hold"]
                         and r["area_um2"] <= lim["area"])
        r["chosen"] = (p.pull_down == base.pull_down and p.pass_gate == base.pass_gate and p.pull_up == base.pull_up)
        table.append(r)
    df = pd.DataFrame(table)
    out = Path(args.out) / "size"
    atomic.write_csv(out / "sizing.csv", df)
    plots.sizing_plot(df, lim, out / "sizing.png")
    shown = df[["pd_w_um", "pg_w_um", "pu_l_um", "cell_ratio", "pullup_ratio", "read_snm_mv",
                "wl_write_margin_negbl_mv", "iread_ss_ua", "area_um2", "feasible", "chosen"]]
    print(shown.to_string(index=False, float_format=lambda x: f"{x:.1f}" if abs(x) >= 10 else f"{x:.2f}"))
    print(f"{int(df.feasible.sum())} of {len(df)} candidates feasible (read SNM >= {lim['read']:g} mV at fs/125, "
          f"WM(negBL {-negbl * 1e3:.0f} mV) >= {lim['write']:g} mV at sf/-40, Iread >= {lim['iread']:g} uA at ss/-40, "
          f"hold >= {lim['hold']:g} mV, area <= {lim['area']:g} um2); chosen: "
          + ("feasible" if df[df.chosen].feasible.all() and df.chosen.any() else "NOT in the feasible set"))
    print(f"wrote {out / 'sizing.csv'} and {out / 'sizing.png'}")
    return 0
