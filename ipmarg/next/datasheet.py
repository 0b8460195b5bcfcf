"""The datasheet's section for the next-release blocks (ipmarg/templates/datasheet.md.j2): one row per figure, the
worst over what was measured, with its condition and the command that reruns it. Reads whatever rows of these
blocks are under the datasheet's results folder (e.g. `make next-benches NEXT_OUT=build`), prefers post-layout."""
from __future__ import annotations

import math

import pandas as pd

CMD_RD = "ipmarg periph --cell rd_assist [--post-layout]"
CMD_UD = "ipmarg periph --cell wl_driver_ud [--post-layout]"
CMD_8T = "ipmarg cell cells/bit8t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2 [--post-layout]"
CMD_VMIN = "python -m ipmarg.next.vmin --out build/next"
# (block, figure, label, pick, filter, command)
ITEMS = [
    ("rd_assist", "rd_vddc_level_mv", "VDDc reached at the accessed cell", min, "on", CMD_RD),
    ("rd_assist", "rd_vssc_level_mv", "VSSc reached at the accessed cell", max, "on", CMD_RD),
    ("rd_assist", "rd_assist_settle_ps", "rail settling (RA -> within 5 mV)", max, "on", CMD_RD),
    ("rd_assist", "read_snm_mv", "read SNM with the drawn assist, 0.9 V", min, "on", CMD_RD),
    ("rd_assist", "half_select_hold_snm_mv", "hold SNM of the column's unaccessed cells", min, "on", CMD_RD),
    ("rd_assist", "iread_ua", "Iread with the assist", min, "on", CMD_RD),
    ("rd_assist", "assist_energy_fj", "assist energy per 16-bit row access", max, "on", CMD_RD),
    ("wl_driver_ud", "wl_underdrive_mv", "WL underdrive (deepest)", max, "on", CMD_UD),
    ("wl_driver_ud", "wl_underdrive_mv", "WL underdrive (shallowest)", min, "on", CMD_UD),
    ("wl_driver_ud", "read_snm_gain_mv", "read SNM gain", min, None, CMD_UD),
    ("wl_driver_ud", "iread_ua", "Iread with the underdrive", min, "on", CMD_UD),
    ("wl_driver_ud", "read_delay_cost_ps", "read-delay cost", max, None, CMD_UD),
    ("wl_driver_ud", "write_margin_loss_mv", "write-margin loss if UDEN stayed on (writes run with UDEN = 0)", max,
     None, CMD_UD),
    ("bit8t", "read_snm_mv", "read SNM (disturb-free), 0.9 V", min, "8t09", CMD_8T),
    ("bit8t", "iread_ua", "read-stack current, 0.9 V", min, "8t09", CMD_8T),
    ("bit8t", "wl_write_margin_mv", "write margin (no assist), 0.9 V", min, "8t09", CMD_8T),
    ("bit8t", "cells_per_rbl", "cells a read bitline allows (10x on/off)", min, "8t09", CMD_8T),
    ("bit8t", "drv_mv", "DRV (no mismatch)", max, "8t", CMD_8T),
]


def _cond(r) -> str:
    t = "" if (isinstance(r["temp_c"], float) and math.isnan(r["temp_c"])) else f"/{r['temp_c']:g} °C"
    v = "" if (isinstance(r["vdd_v"], float) and math.isnan(r["vdd_v"])) else f", {r['vdd_v']:g} V"
    return f"{r['corner']}{t}{v}"


def section(df: pd.DataFrame) -> list[dict]:
    out = []
    if df.empty:
        return out
    for block, fig, label, pick, filt, cmd in ITEMS:
        if block == "bit8t":
            d = df[(df.bench.isin(["cell8t", "rbl8t", "cell_char"])) & df.view.isin(["8t", "8t_post"])]
            if filt == "8t09":
                d = d[(d.vdd_v - 0.9).abs() < 1e-6]
        else:
            d = df[df.bench == f"periph_{block}"]
            if filt == "on":
                d = d[d.bias_v > 0]
        d = d[d.figure == fig]
        if d.empty:
            continue
        post = d[d.view.astype(str).str.endswith("post")]
        use = post if len(post) else d
        vals = use["value"].astype(float)
        r = use.loc[vals.idxmin() if pick is min else vals.idxmax()]
        out.append(dict(block=block, label=label, value=f"{r['value']:.4g} {r['unit']}", condition=_cond(r),
                        view="post" if len(post) else "pre", n=len(use), command=cmd))
    v = df[df.bench == "vmin"]
    for _, r in v.iterrows():
        if r["figure"] in ("vmin_spec_v", "vmin_mc_v") and math.isfinite(float(r["value"])):
            what = "lowest supply meeting the read and write rows" if r["figure"] == "vmin_spec_v" else \
                "lowest supply with mu - 5.74 sigma >= 0 (Monte Carlo)"
            out.append(dict(block=r["assist"], label=f"{what}: {r['detail']}", value=f"{r['value']:.3g} V",
                            condition="limiting corners", view="pre", n=1, command=CMD_VMIN))
    return out
