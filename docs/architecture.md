# ipmarg architecture and conventions

## Layout of the repository
| path | what |
|---|---|
| `ipmarg/pdk.py` | `$PDK_ROOT` (read once), corners `tt ss ff sf fs`, `.lib` lines, `tool_env()` for every EDA tool, `stage_spiceinit()` |
| `ipmarg/spice.py` | `render(template, **ctx)` for `ipmarg/benches/*.cir.j2`; `Job(label, deck, outputs, extra_files)`; `run_job`, `run_jobs` (parallel ngspice processes, progress line per job; `runner=` runs them on Dask workers); `read_wrdata` |
| `ipmarg/mc/cluster.py` | `Runner(workers, scheduler)`: where simulation jobs run — a `dask.distributed` LocalCluster by default, an existing scheduler with `--scheduler ADDRESS` / `IPMARG_SCHEDULER`, a plain process pool only when Dask is not installed; `map`/`submit`/`gather`, Dask progress bar, dead workers retried |
| `ipmarg/mc/ngshared.py` | ngspice as a shared library (ctypes on libngspice), one per worker process, command by command: for benches that decide their next analysis from the last (`ipmarg/mc/fast.py`, `ipmarg/assist/fast.py`) |
| `ipmarg/cells/<cell>.py` | one leaf cell a file: parameters (dataclass, sizes from `cells/<cell>.yaml`), `subckt()` SPICE text, `layout()` klayout.db |
| `ipmarg/measure/*.py` | one module per measurement (snm, ncurve, write_margin, iread, drv, leakage, ...) — pure numpy on arrays |
| `ipmarg/characterize.py` | the `cell` matrix: one ngspice process per (corner, temperature), on the `Runner`'s workers |
| `ipmarg/commands/<cmd>.py` | `run(args) -> int` for each CLI command; the parser is in `ipmarg/cli.py` |
| `ipmarg/results.py` | the one result-row schema and `save(out, command, rows)` → `<out>/<command>/results.csv` |
| `spec/sg13g2_6t.yaml` | the specification: each row's figure name, filters and limits |
| `signoff/` | Magic / netgen Tcl scripts for extraction and LVS |
| `mk/*.mk` | make targets of each flow, included by the Makefile |
| `ipmarg/tile/` | the block: floor plan, klayout.db tiler, wiring, fill, netlister, block sign-off (docs/tile.md) |
| `ipmarg/pattern/` | the transistor-level pattern test of the block and the wake search (docs/pattern.md) |
| `ipmarg/signoff/context.py` | each leaf cell placed among its real neighbours as the tiler places it, for `make drc` (docs/signoff.md) |
| `ipmarg/views/` | LEF and behavioural Verilog of the block (docs/views.md) |
| `tests/test_NN_*.py` | numbered by hierarchy: 00 spec/unit, 01 DRC, 02 LVS, 03 benches, 04 periphery, 05 tile, 07 pattern, 08 views, 09 next release |

## Rules every module follows
- Errors the user can cause raise `ipmarg.errors.IpmargError("one line")`; the CLI prints it and exits non-zero.
- Results are written atomically (`ipmarg.atomic`), under `--out` (default `build/`), never committed.
- `cell`, `sweep` and `mc` run their simulation jobs on `ipmarg.mc.cluster.Runner` (Dask). A job is a function of
  picklable arguments whose result does not depend on the worker that runs it or on what ran there before
  (per-sample seeds; the shared-library simulator starts every sample from a fixed operating point).
- ngspice decks are jinja2 templates in `ipmarg/benches/`, readable plain SPICE with a `.control` block, batched:
  one process per corner (or per corner and temperature), sweeps inside it, `wrdata` with `wr_vecnames` and
  `wr_singlescale`. Ideal sources/switches live only in benches, never inside a cell's `.subckt`.
- Every tool gets `pdk.tool_env()` (sets PDK=ihp-sg13g2 and OMP_WAIT_POLICY=passive: ngspice links libgomp and
  parallel processes otherwise spin-wait, 50x slower).
- The bitcell's bench ("probe") view has ports `BL BLB WL VDDC VSS Q QB`; the signed-off cell `BL BLB WL VDDC VSS`.
  A post-layout probe view (extracted netlist with Q/QB brought out) plugs into the same benches via
  `characterize.CellView(name, netlist, view="post")`.

## Result rows (ipmarg/results.py)
`figure, value, unit, corner, temp_c, vdd_v, detail, view, bench, assist, bias_v`. Figure names carry their unit.
Spec rows select rows by figure and filters. Names in use:

| figure | from |
|---|---|
| hold_snm_mv, read_snm_mv (+ _q0/_q1), read_svnm_mv, read_sinm_ua, read_wtv_mv, read_wti_ua, wl_write_margin_mv, iread_ua, leakage_na, active_leakage_na, retention_leakage_na, retention_leakage_ratio, drv_mv | `ipmarg cell` |
| same names with assist=<name>, bias_v=<V>; read_snm_droop_mv, read_snm_droop_loss_mv, half_select_snm_mv, column_hold_snm_mv, read_delay_ns, write_delay_ns, sensitivity_<figure>_per_v (+ _r2, _resid_rms) | `ipmarg sweep` |
| drv_mean3sigma_mv, mc_* | `ipmarg mc` |
| cell_area_um2 | layout (signoff) |
| negbl_level_mv, wl_write_margin_mv (assist=negbl_boost: transient, bisected), wl_write_margin_dc_peak_mv (information), boost_delay_ps, bl_swing_at_se_mv, array_retention_leakage_ratio, vddc_wake_ns, periph_area_um2, periphery_area_share_pct, periphery_area_all_share_pct, ... | `ipmarg periph` (docs/periphery.md) |
| wake_to_read_ns | `ipmarg pattern --wake` (not measured yet: README, *What does not hold yet*) |
| rd_vddc_level_mv, rd_vssc_level_mv, rd_assist_settle_ps, half_select_hold_snm_mv, read_energy_fj, assist_energy_fj (assist=rd_assist); wl_underdrive_mv, read_snm_gain_mv, read_delay_cost_ps, write_margin_loss_mv (assist=wl_underdrive_drawn) | `ipmarg periph --cell rd_assist \| wl_driver_ud` (ipmarg/next/, docs/next_release.md) |
| the 8T's matrix (view '8t', never held against the 6T spec): read_snm_minus_hold_mv, iread_ua (read stack), cells_per_rbl, rbl_leak_unsel_na, ... | `ipmarg cell cells/bit8t.yaml` (ipmarg/next/char8t.py) |

Views: 'pre' (schematic), 'post' (extracted), 'peer' (the kit's bitcell sizes; never held against the spec).
