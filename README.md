# ipmarg — 6T SRAM cell and assists on IHP SG13G2

ipmarg sizes, lays out, measures and writes the datasheet for our own 6T SRAM cell and its assist circuits on
IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim), for arrays that sleep at retention voltage and
must wake fast.

## The two commands

```sh
make          # venv from pyproject.toml, characterize the cell, assists, Monte Carlo, periphery, the 16x16 block's pattern/wake/retention (schematic and extracted), post-layout; check the spec; write docs/datasheet.md; fail while a row is unmet
make test     # the test suite CI runs (.ci/run calls it, after the spec rows' short forms), in TEST_JOBS=2 pytest processes
```

Both need `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, and ngspice, klayout, magic and netgen on
PATH. `make` creates `.venv/` with `python3 -m venv` and installs the project (`pip install -e '.[test]'`); the
venv's Python is the only one the project uses. `make test` splits the test files over `TEST_JOBS` (default 2)
pytest processes by their measured times (`tests/shards.py`, `tests/durations.json`; `make test TEST_ARGS=tests/x.py`
runs named files in one process); the shards share one folder of the spec rows' short forms (a step runs once).
The block's netlist and its filled layout are built once per state of the sources and kept under `$IPMARG_CACHE`
(default `ipmarg-cache-<uid>` in the system temporary folder; delete it freely): pattern runs, sign-off and the views read them from there.

## Commands

| command | what it does |
|---|---|
| `ipmarg cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32` | hold and read butterflies (Seevinck rotated-axis SNM, both lobes, each half-cell its own curve), read N-curve (SVNM, SINM, WTV, WTI), WL-sweep write margin (both states), Iread, DRV, leakage at each supply and at the retention VDDc; one ngspice process per (corner, temperature), all in parallel; `build/cell/results.csv` + butterfly/N-curve PNGs. `--post-layout` simulates the extracted layout instead. |
| `ipmarg check` (`make spec`) | one line per row of `spec/sg13g2_6t.yaml`: figure, brief's limit, limit in force, measured worst value and its condition, margin, verdict. Exit 0 all pass, 1 a row fails, 4 rows not yet measured (listed by name). `--short`: the CI form (tt/27, ss/125, ff/−40 and each row's own worst corner). `--post-layout`: the cell-level rows on the extracted cell and the block rows (wake, retention, BL swing) on the extracted 16×16 block. `--unmet` (`make gate`, `make unmet`): the one list of rows not yet met in either view; exit non-zero while it holds a row (`make` and `.ci/run` then fail). |
| `ipmarg size` (`make size`) | sweeps cell ratio (pull-down W), pull-up ratio (pull-up L) and pass-gate W; holds each candidate against read SNM, write margin with negative BL, Iread, hold SNM and area; table + plot in `build/size/`. |
| `ipmarg peer` (`make peer`) | the same benches on the kit's SRAM bitcell sizes, read at run time from the kit's CDL (nothing copied); `docs/peer_comparison.md`. |
| `ipmarg sweep --assist negbl,vddc_droop,wl_boost,vddc_raise --bias 0:0.3:0.05` | each assist as a bias sweep: margins with the assist applied, margin sensitivity (Mann Eq. 1, own least-squares fit), read/write delay, margin/delay paths. See `docs/assist_study.md`. |
| `ipmarg mc --runs 40 --seed 11` (`make mc-long`: 500) | mismatch Monte Carlo with the kit's mismatch libraries, Gaussian fit, η, Pf, yield (Mann Eq. 4–6), importance-sampled tail. See `docs/monte_carlo.md`. |
| `ipmarg periph --cell all [--post-layout] [--short]` (`make periph`) | benches of the periphery leaf cells (WL driver, precharge, negative-BL write driver on cap_cmim, VDDc header with retention clamp, replica bitline with self-timed sense enable, sense amplifier), schematic or extracted. See `docs/periphery.md`. |
| `make drc lvs pex CELL=<cell>` (`make signoff CELL=<cell>`) | sign-off with the kit's decks: KLayout DRC (full deck incl. extra and antenna rules: the cell, its mirrored tile and, for every cell the block places, the cell among its real neighbours as the tiler places it — `docs/signoff.md`), Magic extraction + netgen LVS (verdict read from netgen's whole report: pins, every size against the kit setup's tolerance, and a cell reference's port order against the cell's interface; CI plants sizes just past and just inside the tolerance, read from the kit's `ihp-sg13g2_setup.tcl`, and ports swapped in a `.subckt` line, in cells and in the block — `docs/signoff.md`), extraction with parasitics and the post-layout benches/check. Cells: every cell of `ipmarg.cells.REGISTRY` with a layout (bit6t, the periphery, the logic cells, the next-release cells) and the blocks `sram<R>x<C>`. The bitcell is 4.21 × 1.19 µm = 5.01 µm² with its well and substrate taps inside. See `docs/signoff.md`. |
| `ipmarg datasheet` | `docs/datasheet.md` from the spec and the latest results (post-layout beside pre-layout). |
| `ipmarg tile --rows 16 --cols 16 --assist negbl,vddc_droop,sleep` (`make tile`, `make tile32`) | the block laid out whole by our own klayout.db tiler and netlister: array, row decoder with the WL drivers, control with the boost timing, column periphery (bl_sleep, precharge, write driver with its boost cap, sense amplifier, data latches), VDDc droop switches, replica column, VDDc header, power straps, fill; schematic and RC netlists. `make tile` adds its sign-off: DRC (full deck, antenna, density on the filled block), flat LVS against the netlister's netlist, Magic R+C extraction. Rows and columns powers of two from 4 to 32; assists any subset of `negbl, vddc_droop, sleep` or `none`. See `docs/tile.md`. |
| `ipmarg pattern --array 8x8 --cycles 24 --seq write,sleep,wake,read` (`make pattern-spec`: the 16×16 rows) | the transistor-level write/sleep/wake/read pattern on the whole block in ngspice, schematic or extracted (`--post-layout`); `--wake`: the wake-to-first-read search of the spec row from the block's retention steady state; `--retention`: the retention-leakage row, the array's feed asleep against active idle in the sleep state the block's circuits set, checked (`--seq none` runs only these). `make pattern-spec` runs all 15 conditions on the schematic 16×16 block and the five corners at 27 °C on the extracted one; CI runs the 16×16 block at tt/27, ss/125 and ff/−40 °C, its retention at tt/27 and ff/27 °C, and the extracted block at tt/27 °C (retention also ff/27 °C). `docs/pattern.md` |
| `ipmarg views --array 16x16 --no-liberty --check --install views` | the block's LEF (from its filled layout: OBS over every metal shape, fill included, checked against the GDS layer by layer; OpenROAD reads it) and behavioural Verilog (iverilog plays the pattern file, yosys `read_slang` parses it), committed in `views/sram16x16/`. Liberty is **not** produced yet: it is characterized through the pattern bench. See `docs/views.md`. |
| `make faults` | every signed-off cell's planted DRC fault (a spacing cut), edge fault (a shape grown toward its placed neighbour), mis-sized gate and short; each must be caught with its signature. |
| `make next` | the next-release cells (`rd_assist`, `wl_driver_ud`, `bit8t`): sign-off, benches, sweeps, comparison. See `docs/next_release.md`, `docs/cell_comparison.md`. |

Valid ranges: corners `tt ss ff sf fs` (MOS corners of `cornerMOSlv.lib`; `_mismatch` variants for Monte Carlo);
temperatures −55…150 °C; supplies 0…1.452 V (1.32 V + 10 %); device W 0.15…5 µm, L 0.13…2 µm. Anything else
is refused with one error line and a non-zero exit; earlier results are left untouched (every result file is
written to a temp file and renamed).

## What does not hold yet

Said plainly, with what was measured (2026-12-17); each is on the list `ipmarg check --unmet` keeps or in its doc.
Today that list is empty in both views (`make`, `.ci/run`); CI and `make` fail while it holds a row.

* **Retention leakage is met on the array, not on the whole block.** The row (≤ 1/2 at 27 °C) is measured on the
  whole 16×16 block in the sleep state its own circuits set (`ipmarg pattern --array 16x16 --seq none --retention`;
  `docs/pattern.md`): bitlines clamped to VDDC by `bl_sleep` with the precharge off, the replica word line held on
  so RBL = 0 and every sense amplifier sits latched with its isolation off, VDDC where header, clamp and leakage
  settle (504–563 mV at 27 °C). The figure is the current the block feeds into the array's retention domain (VDDC,
  column rails, bitlines, storage nodes) from every device on its boundary, asleep against active idle: **0.094–0.438
  at 27 °C over the five corners (worst ff), the same before and after extraction**; the sleep state itself is
  checked each run (a wrong one makes the figure infinite). The **periphery is not power-gated**: decoder, control,
  data latches, write drivers and sense amplifiers stay at VDD in sleep and carry ~73 % of the block's sleep
  current, so the **whole block's VDD current falls only to 0.71–0.88 of active idle** (information,
  `block_retention_leakage_ratio`; 0.75–0.81 at 27 °C). A user who needs the block's total to halve needs a
  periphery sleep switch this design does not have. At 125 °C the array ratio is 0.505–0.682 (the row is
  written at 27 °C).
* **Found on the way, mended: SE fired before the word line.** In the whole block the BL swing at SE was 1–6 mV
  (schematic) and 0.25 mV (extracted): the control's replica word line was two gates shorter than the decoder's
  path. The control now builds RWLB through the decoder's gate sequence and the replica bench models both paths;
  the extracted block's swing at SE is 210–235 mV at 27 °C, the replica bench's 111–213 mV over every corner,
  temperature, supply and both views (`docs/periphery.md`).
* **The brief's block check, what runs where.** CI (`.ci/run`): the 16×16 block laid out whole and signed off
  (`tests/test_05_tile_signoff.py`: full DRC deck with extra, antenna and density rules on the filled block, 0
  markers; flat LVS against the netlister's netlist with pins and sizes; Magic R+C extraction; planted block
  faults caught); the transistor-level write/sleep/wake/read pattern with the wake search on the schematic block at
  tt/27, ss/125 and ff/−40 °C and the retention run at tt/27 and ff/27 °C; **the extracted block**'s pattern, wake
  search, retention run and BL swing at tt/27 °C and its retention run at ff/27 °C. `make` adds all 15 conditions
  on the schematic block and the five corners at 27 °C on the extracted one: every pattern passes, wake 1.76–2.93
  ns (schematic) and 3.73–5.35 ns (extracted) against ≤ 20 ns. Not run: the extracted block at −40/125 °C and at
  0.9 V (a 0.9 V read of the extracted block needs a clock longer than the default 10 ns).
* **Three planted block faults are not caught**, and CI lists them as misses with what it measured
  (`ipmarg/pattern/faultcases.py`, printed at the end of `.ci/run`; docs/pattern.md "Faults"): `no_clamp` (retention
  clamp removed: VDDC falls to 205 mV in sleep at tt/27 °C, still above the cell's DRV, the data survive and the
  retention ratio only falls; no block row bounds VDDC from below), `open_pulldown` (one cell's Q-side pull-down
  removed: Q is held dynamically and reads right within a 10 ns cycle) and `boost_open` (every boost capacitor
  opened: at sf/−40 °C 0.9 V the pattern still passes; the write driver's own rows and LVS catch it).
* **CI's 60-minute budget is met only narrowly on this machine, and its speed varies.** `.ci/run` on two pinned
  cores of the 8-vCPU development VM took 84.3 min before issue 29 (short forms 46.6 min, tests 37.3 min in one
  pytest process) and 52.8 min after it alone on its cores (59.2–66.5 min with another CI run on two other cores of the
  same VM; every run PASS, 444 tests, every row met, see "Speed and run times"). The same short form took up to 1.3× longer
  from one run to the next on this VM, alone on its cores (`pattern_wake` 439 s and 573 s). A two-core machine with other work beside it
  (issue 29: 175.7 min with six busy cores beside) will not meet 60 minutes.
* **No Liberty view**: it is characterized through the same block transient, which now runs on the 16×16 block,
  but the characterization has not been run or checked (`docs/views.md`); the LEF and the behavioural Verilog
  (placeholder timing) are committed and checked; `make macro-flow` needs the Liberty.
* **The assist-periphery share** (10.3 %) is computed from the placed cells' extents in the drawn 16×16 block
  (`ipmarg/tile/figures.py`), but the block's area, 6530 µm² (109.10 × 59.85 µm), misses its < 5000 µm² target by 31 % (`docs/tile.md`).
* **`make periph` does not pass**: the control's post-layout bench (`ipmarg periph --cell ctrl --post-layout
  --corners ss,ff --vdd 0.9`, extracted control, decoder and data latches) aborts at ff, 0.9 V: ngspice
  "timestep too small" at 74 ns of its 107 ns (the sleep step), so the command gives no verdict (rerun 2026-12-17
  with the control's new replica word-line gating: the same abort at ff; it had aborted at ss too before). Before this
  change ngspice's partial waveform was read as if whole and gave "sleep: PCB not high" at ss; an aborted run is
  now an error of the bench, never a result (`ipmarg/spice.py`; a last step given up exactly at the stop time is
  still a whole waveform). The pre-layout control passes at every corner; CI holds it pre-layout at ff/−40 °C/1.2 V
  and ss/125 °C/0.9 V and extracted at tt/27 °C/1.2 V. `make` (the main job) runs the benches the specification
  names (`make periph-spec`), not the control's.
* Smaller blocks (4×4, 8×8) reuse the 16-row replica column and boost capacitor: on the 8×8 block the BL swing at
  SE is 440–583 mV and the 0.9 V negative BL −266 mV at tt/27 °C, outside the 16×16 rows' windows. Only the 16×16
  block is held against the spec.

## Libraries

All the brief's libraries are served and installed from `pyproject.toml`. Used: numpy, scipy (erfc⁻¹, fits),
pandas (result tables), matplotlib (plots), jinja2 (benches, datasheet, views), klayout (klayout.db layout, the
kit's DRC/LVS scripts), pytest, plus pyyaml for the YAML inputs and dask[distributed] (not in the brief: the
simulation jobs of `cell`, `sweep` and `mc` run on a Dask LocalCluster, or on an existing scheduler with
`--scheduler`; `docs/architecture.md`). gdstk and spicelib are installed but not used: GDS is written with
klayout.db (the kit's PCells and DRC deck are KLayout's), and ngspice results are read from its `wrdata` text
files with numpy (we never write .raw waveforms).

## Speed and run times

Whole processes timed against the naive way in one run, on the shared 8-core development machine (details and
dates in the docs named):

| what | fast / batched | naive or reference | ratio |
|---|---|---|---|
| `make bench-cell`: 5 corners × 3 temperatures × 3 supplies, every cell figure | 6.8 s wall (8 cores); 12.5 s (4 cores) | 41.1 s; 38.4 s (one deck per point, in turn) | 6.2× on 8 cores, 3.1× on 4 |
| `make bench-sweep`: 4 assists × 7 biases × 5 corners, 3 workers (`docs/assist_study.md` §8) | 36.0 s wall, 50.0 s CPU | 108.0 s wall, 239.2 s CPU (batch reference deck) | 2.95× wall, 4.8× CPU (pinned to 3 CPUs) |
| `make bench-mc`: `ipmarg mc --runs 500 --jobs 3` (`docs/monte_carlo.md`, "Speed") | 51.4 s, 9.73 samples/s | 305.7 s, 1.64 samples/s (fine-grid reference benches, same draws) | 6.83× wall, 7.45× CPU |
| importance-sampled tail at Pf 5e-13 | 2053 simulations | 100/Pf = 2e14 samples | |
| block LVS, `python -m ipmarg.signoff lvs --cell sram16x16`, the filled block read from `$IPMARG_CACHE` (`farm-bench -n 3 --pin 4,5`, 2026-12-17) | 9.6 s wall | 35.3 s (cache empty: the tiler builds and fills the block first) | 0.30× wall |

ngspice 45 links libgomp: every tool process gets `OMP_WAIT_POLICY=passive` and `OMP_NUM_THREADS=1`
(`ipmarg/pdk.py`), without which parallel ngspice processes spin-wait and a 3 s deck takes minutes.

Run times of `.ci/run` (2026-12-17, fresh clones, `CI=true taskset -c <two cores> bash .ci/run`, a fresh
`$IPMARG_CACHE`, on this 8-vCPU development VM; every run PASS, every row met, the planted-fault list 3 caught and 3
listed misses):

| code | short forms | `make test` | total | beside it |
|---|---|---|---|---|
| the last landing (before issue 29): one pytest process, 387 tests | 46.6 min | 37.3 min | **84.3 min** | nothing for its first 45 min, then the next row's run |
| issue 29's cuts, two fixed test shards, 444 tests | 39.4 min | 19.3 min | **59.2 min** | the row above's tests for its first 46 min |
| + the block cache, the extracted retention run beside its pattern step | 33.9 min | 25.8 min | **60.2 min** | another CI run for its last 22 min |
| + the test queue (this commit's code) | 44.2 min | 21.8 min | **66.5 min** | another CI run for all but ~20 min of it |
| the same code, alone | 33.6 min | 18.9 min | **52.8 min** | nothing |

What issue 29 changed, each measured in those runs or alone: a bench that ran twice now runs once (the cell's full
matrix and the bit6t extraction with its post-layout benches were run by the short forms and again by the tests;
the planted stuck cell and sleep-state fault ran in the tests and now run once in the fault catalogue's short
form); the 8x8 block's test pattern runs 8 accesses and a 100 ns sleep instead of 24 cycles with 2 µs sleeps (344 s
→ 165 s on two cores, the same checks); the 16x16 short forms sleep 100 ns, not 500 (VDDC falls ~40 mV/µs: no CI
sleep reaches the retention level, which the wake runs start from); the write driver's short form bisects the write
margin only where `ipmarg check --short` asks for it (tt/27, ss/125, ff/−40, sf/−40; 303 s → 218 s pre-layout); the
block's netlist and filled layout are built once per state of the sources (`$IPMARG_CACHE`; the tiler took 32 s for
the 16x16 block, 18 s for 8x8, in every pattern run and every sign-off step); `make test` runs a queue of pytest runs
on two workers, longest first (one pytest process kept the two cores 71 % busy, two workers 97 %); the
extracted block's ff/27 °C retention run goes beside its pattern step, whose wake search leaves a core idle. Running
the short forms beside the tests (the rest of the idle time) was tried once, beside another CI run, and stopped at
38 min, when its short forms had got as far as the sequential run's got in 29 min (the tests that need no short
form were done by then); it is not in. `make` (the main job) took 74 min on six cores beside a CI run before issue 29 (its
`pattern-spec` step: 20.0 min schematic over 15 conditions, 18.0 min extracted over the five corners at 27 °C);
`make mc-long` took 11.7 min on 3 workers (`docs/monte_carlo.md`).

## Layout of the repository

See `docs/architecture.md`. Specification: `spec/sg13g2_6t.yaml`; hand analysis behind its limits:
`docs/hand_analysis.md`; sizing: `docs/sizing.md`.
