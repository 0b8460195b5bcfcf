"""ipmarg peer: our cell beside the kit's SRAM bitcell sizes, same benches, same conditions."""
from __future__ import annotations

import time
from pathlib import Path

import pandas as pd

from .. import atomic, characterize, pdk, peer, results, spice
from ..cells import bit6t
from ..config import parse_list

FIGS = [("hold_snm_mv", 1.2, "min", "Hold SNM 1.2 V"), ("read_snm_mv", 0.9, "min", "Read SNM 0.9 V"),
        ("read_svnm_mv", 0.9, "min", "Read SVNM 0.9 V"), ("read_sinm_ua", 0.9, "min", "Read SINM 0.9 V"),
        ("wl_write_margin_mv", 0.9, "min", "WL write margin 0.9 V, BL 0 V"), ("iread_ua", 0.9, "min", "Iread 0.9 V"),
        ("drv_mv", None, "max", "DRV (nominal)"), ("leakage_na", 1.2, "max", "Leakage 1.2 V"),
        ("retention_leakage_ratio", None, "max", "Retention / 1.2 V leakage")]


def table(ours: pd.DataFrame, theirs: pd.DataFrame) -> pd.DataFrame:
    out = []
    for fig, vdd, worst, label in FIGS:
        row = dict(figure=label)
        for name, df in (("ipmarg bit6t", ours), ("kit peer", theirs)):
            d = df[df.figure == fig]
            if vdd is not None:
                d = d[(d.vdd_v - vdd).abs() < 1e-6]
            i = d.value.idxmin() if worst == "min" else d.value.idxmax()
            tt = d[(d.corner == "tt") & (d.temp_c == 27)].value
            row[f"{name} tt 27C"] = round(float(tt.iloc[0]), 3) if len(tt) else None
            row[f"{name} worst"] = round(float(d.value[i]), 3)
            row[f"{name} worst at"] = f"{d.corner[i]} {d.temp_c[i]:g}C"
        row["unit"] = ours[ours.figure == fig].unit.iloc[0]
        out.append(row)
    return pd.DataFrame(out)


def run(args) -> int:
    corners = [pdk.check_corner(c) for c in parse_list(args.corners, str, "corner list")]
    temps = [pdk.check_temp(t) for t in parse_list(args.temp, float, "temperature list")]
    vdds = sorted(set([pdk.check_vdd(v) for v in parse_list(args.vdd, float, "supply list")] + [0.9, 1.2]))
    ours_p = bit6t.default_params()
    peer_p, peer_name = peer.peer_params(ours_p.retention_vddc_v)
    spice.progress(f"peer: {peer_p.describe()} (read from $PDK_ROOT .../{peer_p.source})")
    spice.progress(f"ours: {ours_p.describe()}")
    t0 = time.monotonic()
    ours, _ = characterize.characterize(ours_p, corners, temps, vdds, workers=args.jobs, keep_curves=False)
    theirs, _ = characterize.characterize(peer_p, corners, temps, vdds, workers=args.jobs, keep_curves=False,
                                          cell=characterize.CellView.schematic(peer_p))
    for r in theirs:  # view 'peer': never held against our spec by `ipmarg check`
        r["bench"] = "peer:" + peer_name
        r["view"] = "peer"
    folder = results.save(Path(args.out), "peer", theirs, meta=dict(peer=peer_p.describe(), source=peer_p.source))
    tab = table(pd.DataFrame(ours), pd.DataFrame(theirs))
    atomic.write_csv(folder / "peer_comparison.csv", tab)
    md = ["| figure | unit | ipmarg bit6t tt 27 C | ipmarg bit6t worst | (at) | kit peer tt 27 C | kit peer worst | (at) |",
          "|---|---|---|---|---|---|---|---|"]
    for _, r in tab.iterrows():
        md.append(f"| {r['figure']} | {r['unit']} | {r['ipmarg bit6t tt 27C']} | {r['ipmarg bit6t worst']} | "
                  f"{r['ipmarg bit6t worst at']} | {r['kit peer tt 27C']} | {r['kit peer worst']} | {r['kit peer worst at']} |")
    text = "\n".join(md) + "\n"
    atomic.write_text(folder / "peer_comparison.md", text)
    print(f"ours: {ours_p.describe()}\npeer: {peer_p.describe()}  ({peer_p.source})\n" + text)
    spice.progress(f"wrote {folder}/peer_comparison.md in {time.monotonic() - t0:.1f} s")
    return 0
