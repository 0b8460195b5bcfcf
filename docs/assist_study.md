# Assist study: every assist as a bias sweep (SG13G2, 6T `bit6t`)

Method: Mann et al. 2010 (`shared/refs/mann2010_assist_margin_6t_sram.txt`, cited below as *Mann* with line
numbers): Table 1 (lines 87–105), margin sensitivity Eq. 1 (line 133) over a 300 mV window (line 262), delays
Eq. 2–3 (lines 147–157), margin/delay paths §4.3 and Fig. 12 (lines 159–161, 266–268, 282), half-selected cells
Fig. 13 (lines 274, 285).

Reproduce every number on this page:

```
make sweep            # = ipmarg sweep --assist negbl,vddc_droop,wl_boost,vddc_raise,vssc_raise,vssc_neg,wl_underdrive \
                      #                --bias 0:0.3:0.05 --out build   (5 corners x -40/27/125 C, VDD 0.9 V)
make bench-sweep      # the batch reference deck against the fast benches, same table
ipmarg check          # the two assisted specification rows
```

The brief's short form `ipmarg sweep --assist negbl,vddc_droop,wl_boost,vddc_raise --bias 0:0.3:0.05` runs the
four named assists; the comparison with the paper's read-assist ranking needs the other read assists too, which
is why `make sweep` adds `vssc_raise,vssc_neg,wl_underdrive` (the rows it cannot rank are marked *not evaluated*).

Outputs under `<out>/sweep/`: `results.csv` (every row, schema of `ipmarg/results.py`), `sensitivity.csv/json`,
`margin_delay_read.csv/json`, `margin_delay_write.csv/json` (+ `_worst`: smallest margin and longest delay over all
conditions per assist and bias), `paper_trends.md/csv`, `window.json` (functional window and array loads),
`plots/margin_delay_read.png`, `plots/margin_delay_write.png`, `plots/sensitivity.png`. A progress line is printed
per (assist, corner). A bias the kit does not model is refused before anything runs (below).

## 1. Assists: which terminal moves

The bias *b* is a positive magnitude; each assist moves exactly one terminal of the accessed cell by *b*, everything
else held (`ipmarg/assist/defs.py`, tested by reading the generated deck: `tests/test_03_bench_sweep_unit.py`).

| assist | kind | Mann type | terminal | level | shared by |
|---|---|---|---|---|---|
| `vddc_raise` | read | 2 | VDDc | VDD + b | row (Mann Table 2 note a) |
| `vssc_neg` | read | 2 | VSSc | −b | row |
| `wl_underdrive` | read | 1 | WL | VDD − b | row |
| `negbl` | write | 1 | BL low level | −b | column (ideal source here; the periphery's cap_cmim boost replaces it) |
| `vddc_droop` | write | 2 | VDDc | VDD − b | column (column supply, Mann ref. [17]) |
| `wl_boost` | write | 1 | WL | VDD + b | row |
| `vssc_raise` | write | 2 | VSSc | +b | row (VSSc bus parallel to the WL, Mann line 276) |

*Shared by* decides what the neighbours see: a half-selected cell (asserted WL, other column) sees a row line's
assist, an unselected cell of the written column (WL = 0) sees a column line's assist.

**Body terminals.** SG13G2 lv NMOS sit in the grounded p-substrate, so the sweep benches put every NMOS bulk on
node 0 (`bench.substrate_bulk`, a rewrite of the probe view that also works on extracted netlists): a VSSc assist
moves the sources only and the devices see the body effect Mann describes (line 211). Whenever VSSc = 0 this is
the probe view unchanged. The NWell stays on VDDc as drawn (it runs along the column, like a column VDDc).
This needs the VSSc rail of a layout that uses a VSSc assist to be separate from its substrate taps.

**Refused biases** (`defs.check_bias`, one error line, nothing simulated): a negative bias; more than
1.32 V + 10 % = 1.452 V between any two bench terminals (e.g. `--vdd 1.32 --assist vddc_raise --bias 0:0.2:0.1`);
a node below −0.45 V (NMOS junctions to the substrate forward-biased); less than 0.2 V across the cell; a WL
below 0.2 V.

## 2. Benches

One ngspice process per (assist, corner, supply) holds every temperature and bias point
(`ipmarg/benches/sweep_assist.cir.j2`). It contains two benches, each with its own instance of the probe-view cell:

* **static bench** (as `cell_char.cir.j2`): ideal terminal sources, Q/QB forced through switched resistors for the
  butterflies, the state setter closed while WL < −0.15 V for the WL sweeps and Iread;
* **transient bench**: BL/BLB on the array load of a 16 × 16 tile, precharge, write driver and WL driver as ideal
  sources behind switches and resistors (`R_PRECHARGE` = 1 kΩ, `R_WRITE_DRIVER` = 1 kΩ, `R_WL_DRIVER` = 2 kΩ,
  placeholders until the periphery cells land). The state is set at the assisted rails, the precharge released
  at 0.5 ns, WL (and in a write the write driver) switched on at t0 = 0.6 ns. A read runs 4 ns, a write 1.5 ns.

### Array load (`ipmarg/bitline.py`, the one place the periphery benches take it from)

Bitline of 16 rows: `C_BL = 16 · h_cell · c_wire(Metal2) + 16 pass-gate drains`.

* Wire: `c_wire = c_area · w + 2 · c_side / (s + s_off)` with the kit's own nominal Magic extraction coefficients
  for Metal2 (`ihp-sg13g2-extract.tech`, variant "()": 18.18 aF/µm², sidewall 40.981 aF/µm with offset
  −0.033 µm), a 0.20 µm line between two neighbours at 0.25 µm, fringe to substrate shielded by them:
  **381 aF/µm**; over 16 × 2.4 µm (cell height along the bitline, an **estimate until the bitcell layout and
  extraction exist**) = **14.6 fF**.
* Devices: the accessed cell's pass gate (in its subcircuit) plus 15 unselected pass gates as kit `sg13_lv_nmos`
  instances (`m=15`, the cell's pass-gate size, gate at 0 V, kit default drain area `w·0.34 µm`, i.e. an unshared
  contact: pessimistic against a mirrored layout). Junction and overlap capacitance and off-state leakage come from
  the kit model at each corner and temperature. The unselected cells store the data that leaks the reference
  bitline (BLB) down in a Q = 0 read.
* Total, small-signal AC at 0.9 V (`bitline.measure_lumped_cap`): **17.5 fF** at tt (17.4 ff, 17.6 ss).
* Word line (16 columns): Metal1 0.16 µm, 16 × 1.6 µm (estimate) = 7.8 fF + 32 pass-gate gates (kit devices;
  30 of them as half-selected cells) = **15.7 fF** total at tt.

## 3. What is measured (per assist, corner, temperature, bias)

| figure | assists | definition |
|---|---|---|
| `read_snm_mv` | read | Seevinck read SNM, BL = BLB clamped at VDD, WL at its (assisted) high level |
| `read_snm_droop_mv` | read | read SNM with the bitlines at the levels the read transient leaves on them (below) |
| `read_snm_droop_loss_mv` | read | `read_snm_mv − read_snm_droop_mv` (the difference, reported) |
| `iread_ua` | read | Q = 0, WL high, BL held at VDD: current drawn from BL |
| `read_delay_ns` | read | Eq. 2 from the read transient (below) |
| `wl_write_margin_mv` | write | WL-sweep write margin, worse of the two sides: WM = VWL,max − VWL,flip |
| `half_select_snm_mv` | write | read SNM of a half-selected cell on the asserted WL (bitlines precharged; row lines assisted) |
| `column_hold_snm_mv` | write | hold SNM of an unselected cell of the written column (WL = 0, BL at the BL low level, column lines assisted) |
| `write_delay_ns` | write | Eq. 3 from the write transient, worse of the two sides |
| `sensitivity_<figure>_per_v`, `_r2`, `_resid_rms` | all | least-squares line over bias 0…0.3 V (section 4) |

Every row carries `assist`, `bias_v`, `corner`, `temp_c`, `vdd_v`; the bias-0 row is always emitted under each
assist's name so its path starts at the unassisted cell.

**Write margin with WL boost.** WM = VWL,max − VWL,flip with VWL,max = the asserted WL level, i.e. VDD + b for
`wl_boost` and VDD for every other assist. The flip point of the WL sweep does not depend on the final WL level, so
the boost adds exactly b: a slope of 1000 mV/V with R² = 1 by construction, as Mann notes (line 194). Its real cost
shows in `half_select_snm_mv`.

**Read SNM with droop.** The transient read (BL and BLB precharged to VDD, left floating on the 16-row load, WL
pulsed) is run for both stored states. When the bitline differential reaches 300 mV — the largest swing allowed at
sense enable (spec row `bl_swing`, 100–300 mV; `delay.DROOP_DV`, held to the spec by a test) — ngspice measures BL
and BLB (`meas`) and the static bench takes the read butterfly at exactly those levels (the row is refused if the
levels the butterfly ran at differ from the transient's by more than 2 mV). The figure is the SNM (smaller lobe)
over both reads. The detail gives both lobes: the lobe of the state being read *grows* (the drooping '0'-side
bitline disturbs the '0' node less — Table 1's "reduce Q on BLs" read assist), the other lobe shrinks slightly
(the reference bitline overshoots VDD by ~6 mV through the WL coupling). So the droop SNM is never above the clamped
one (tested), and the difference is small on this cell: **0.04–1.0 mV over all 315 read points** (3 assists × 15 conditions × 7
biases); at tt 27 C without assist 219.2 mV with droop against 219.4 mV clamped, while the lobe of the state being
read is 227.5 mV. The clamped butterfly is therefore not optimistic
for this 16-row bitline; a read too slow to develop 300 mV within 4 ns is reported as NaN (one point: WL
under-driven by 0.3 V at ss −40 C).

### Delay thresholds (`ipmarg/assist/delay.py`)

| mark | definition |
|---|---|
| t0 | WL driver (and write driver) switch on |
| t_WL | WL crosses 50 % of the nominal VDD (the same reference for every assist, so boost/underdrive show on the edge) |
| t_sense | \|BL − BLB\| reaches 100 mV (smallest swing at sense enable, spec row `bl_swing`) |
| t_BL | the written bitline comes within 10 % of VDD of its low level |
| t_flip | the written cell flips: Q crosses QB |

Read (Eq. 2): τ_WL = t_WL − t0, τ_ΔBL = t_sense − t_WL, τ_read = t_sense − t0 (from the Q = 0 read, the
leakage-worst pattern). Write (Eq. 3): τ_WL = t_WL − t0, τ_BL = max(0, t_BL − t_WL) (the part not overlapping
τ_WL), τ_wcell = t_flip − max(t_WL, t_BL), τ_write = t_flip − t0. The components are in each row's detail.

## 4. Margin sensitivity (Eq. 1)

`ipmarg/assist/fit.py`: ordinary least squares (closed form) of each figure against bias over 0…0.3 V, per
assist, corner, temperature; slope in mV/V with R² and rms residual as separate rows. Tested on synthetic data
with a known slope and noise. Sensitivities are compared with the paper's trends only — never used as pass marks.

VDD = 0.9 V (the worst-case supply, 0.75 × 1.2 V; Mann uses 0.8 × nominal, line 139). tt 27 C and the range over
the 15 conditions (tt ss ff sf fs × −40/27/125 C):

| assist | read SNM mV/V (R²) at tt 27 | range | Iread µA/V at tt 27 | read delay ns/V at tt 27 |
|---|---|---|---|---|
| +VDDc | 495 (0.997) | 386 … 617 | +11.3 | −0.020 |
| −WL (underdrive) | 348 (1.000) | 289 … 392 | −73.5 | +1.15 |
| −VSSc | 151 (0.995) | 42 … 253 (R² down to 0.949 at ff 125) | +177.8 | −0.240 |

| assist | WL write margin mV/V (R²) at tt 27 | range | half-select SNM mV/V | column hold SNM mV/V | write delay ns/V |
|---|---|---|---|---|---|
| −BL | 1083 (0.999) | 1036 … 1164 | 0 | −6 (−73 at 125 C) | −0.271 |
| +WL (boost) | 1000 (1.000) | 1000 | −329 | 0 | −0.251 |
| −VDDc | 547 (0.998) | 495 … 604 | 0 | −413 | −0.156 |
| +VSSc | 472 (0.988) | 436 … 540 | −249 | 0 | −0.095 |

![sensitivity](assist_sensitivity.png)

## 5. The paper's findings on SG13G2 (from `paper_trends.md` of `make sweep`)

| paper's finding | Mann line | on SG13G2 | our numbers (tt 27 C) |
|---|---|---|---|
| +VDDc is the most effective read assist | 177, 190 | holds (15/15) | +VDDc 495, −WL 348, −VSSc 151 mV/V |
| every read assist raises the read SNM | 177 | holds | as above |
| +VDDc raises Iread only a little, WL underdrive lowers it strongly, −VSSc raises it most | 211 | holds | −VSSc +177.8, +VDDc +11.3, −WL −73.5 µA/V |
| WL boost and negative BL are the most effective write assists | 192, 213, 268 | holds | −BL 1083, +WL 1000, −VDDc 547, +VSSc 472 mV/V |
| raised VSSc is the weakest write assist | 190, 192 | holds | +VSSc 472 mV/V (lowest at every condition) |
| raised VSSc is the least linear write assist | 190, 192 | holds | R² +VSSc 0.988, −VDDc 0.998, −BL 0.999 |
| WL-boost write margin exactly linear (metric definition) | 194 | holds | 1000 mV/V, R² 1 |
| WL boost and negative BL shorten the write most | 213 | holds | −BL −0.271, +WL −0.251, −VDDc −0.156, +VSSc −0.095 ns/V |
| WL boost lowers half-selected cells' SNM; negative BL leaves it | 274, 285 | holds | +WL −329, −BL 0 mV/V |
| type 1 write assists beat type 2 | 268, 335 | holds | see write margins |
| type 2 read assists beat type 1 | 268, 335 | holds for +VDDc; **not for −VSSc** | +VDDc 495 > −WL 348 > −VSSc 151 mV/V |
| margins linear enough over 300 mV for a first-order model (R² ≥ 0.95) | 190 | holds in 14 of 15 conditions | not at ff 125 C: −VSSc R² 0.949 |

Where SG13G2 differs from the paper:

* **−VSSc is the weakest read assist here, weaker than WL underdrive** (151 vs 348 mV/V at tt 27; only 42 mV/V at
  ff 125 C). Lowering VSSc strengthens the pull-down (more V_GS, forward body bias) but the pass gate's source
  sits on the '0' node, which follows VSSc down, so the pass gate gains almost as much: the read divider moves
  little. Mann ranks +VDDc first too (lines 177, 190) but reports every read assist as effective; here −VSSc buys
  only 14 mV at 0.3 V in the worst condition (172 → 186 mV). In exchange −VSSc is by far the best read assist for
  Iread and read delay (−0.24 ns/V).
* **−BL's write-margin slope is above 1000 mV/V** (1036–1164): with the BL below ground the pass gate gains V_GS
  one for one, like a WL boost, and on top of it more V_DS and a forward body bias (its source is below the
  grounded substrate), so the WL at which the cell flips falls faster than the BL level.
* **The negative BL is not free for the column**: at 125 C the unselected cells of the written column lose up to
  26 mV of hold SNM at −0.3 V (−73 mV/V at ff 125): the pass gates of WL = 0 cells see V_GS = b. Negligible at
  −0.15 V (the spec's level). The half-selected cells on the row are untouched, as Mann says.
* **−VDDc costs the written column's retention**: −413 mV/V of hold SNM for the unselected cells of the column
  (374 → 250 mV at −0.3 V, tt 27) — Mann's data-retention concern (line 137) in numbers.

## 6. Margin/delay paths (§4.3, Fig. 12)

Each assist is a path as its bias goes 0 → 0.3 V; left at tt 27 C, right the worst margin and the longest delay over
all 15 conditions at each bias. The functional window (`ipmarg/assist/paths.py`, `window.json`): read SNM ≥ 150 mV
(spec row `read_snm`), write margin ≥ 250 mV (spec row `write_margin_negbl`), delay ≤ **0.197 ns** = the read delay
of a cell delivering exactly the spec's minimum Iread (10 µA, row `iread_ss`) on this bitline:
τ_WL + C_BL · 100 mV / 10 µA = 22 ps + 175 ps. The write must complete within the same WL pulse, so the write
budget is the same number (our choice; no spec row sets it).

![read paths](assist_margin_delay_read.png)

![write paths](assist_margin_delay_write.png)

At tt 27 the unassisted cell reads in 0.134 ns and writes in 0.175 ns. Over all conditions the unassisted write
(153 mV margin, 0.239 ns at the worst) is outside the window on both axes; −BL and +WL bring it in at 0.1 V
(251 / 253 mV, 0.164 / 0.165 ns); −VDDc needs 0.2 V (261 mV, 0.181 ns) and +VSSc 0.25 V (257 mV, 0.203 ns, just
outside the delay budget). For read,
+VDDc moves straight up (margin without delay cost), −VSSc moves left (speed, little margin), −WL up and far right
(0.51 ns at tt 27, 2.1 ns at the worst condition for 0.3 V: outside the budget from 0.05 V on).

## 7. The specification rows this feeds

`ipmarg check` holds them against the rows of `ipmarg sweep` (`assist`, `bias_v` filters in `spec/sg13g2_6t.yaml`):

| row | condition | worst over 15 conditions | limit |
|---|---|---|---|
| Read SNM at 0.9 V, with VDDc raise | `vddc_raise`, bias 0.1 V | **216.2 mV** (ff 125 C); no assist 171.7 mV (fs 125 C) | ≥ 190 mV |
| Write margin at 0.9 V, with negative BL | `negbl`, bias 0.15 V (ideal −150 mV) | **301.2 mV** (sf −40 C); no assist 153.2 mV | ≥ 250 mV |

CI (`tests/test_03_bench_sweep.py`) runs the short form — tt 27, ss 125, ff −40 and the rows' own worst corners
(fs 125, sf −40) — and plants two faults that must fail these rows: the cell-ratio-1 pull-down
(`tests/cases/bit6t_ratio1.yaml`: 180 mV at fs 125 with +0.1 V VDDc) and a negative-BL boost that does not reach
the bitline (BL stays at 0 V). The negative-BL level here is an ideal source; the periphery's capacitive boost
(cap_cmim) replaces it in `wl_write_margin_mv` with `assist=negbl_boost`.

## 8. Speed (`make bench-sweep`, issue 13)

`ipmarg sweep` runs the fast benches (`ipmarg/assist/fast.py`) on Dask workers by default; `--method reference`
runs the batch deck `benches/sweep_assist.cir.j2` as before, on the same workers. What changed:

* The deck held the static bench and the transient bench in one netlist, so every DC point also solved the
  transient bench's cell and its array load (16 devices instead of 6). The two benches are now two circuits,
  loaded once per worker and corner (the assist and supply only set sources).
* Butterflies (read, read with droop, half-selected, column hold): windows of the deck's 301-node grid around the
  four corners (a coarse pass on every 10th node finds them for the first bias of a job, the previous bias after);
  the SNM is the deck's value (the same nodes, the same interpolation).
* WL-sweep write margin: the fold is located without crossing it (0.5 mV continuation and the fold's square-root
  law, as in the Monte Carlo benches), then the deck's own two 2 mV points around it are simulated (the held one by
  continuation, the flipped one in the written state) and interpolated exactly as `write_trip` does.
* Iread: the held point at WL high only.
* Transients: reads with a 30 ps step limit and tighter truncation-error control (trtol 0.25), writes with 10 ps
  (the deck: 5 ps, trtol 7): read delays within 0.45 %, write delays within 0.15 %, droop bitline levels within
  0.003 mV (7 assists at tt 27, sf −40, ff 125, ss −40 °C).

Every figure within 1 mV / 1 % of the deck (`tests/test_03_sweep_fast.py`: a read and a write assist at tt and fs
125 °C; margins within 0.03 mV; a planted 10 mV write grid fails). Per job (one assist, one corner, 7 biases) the
fast benches need 1.0–1.2 s of CPU against 7–17 s for the deck.

`ipmarg sweep --assist negbl,vddc_droop,wl_boost,vddc_raise --bias 0:0.3:0.05 --corners tt,ss,ff,sf,fs --temp 27
--jobs 3` (140 points, plots included) against the same command with `--method reference`, timed as whole
processes in turn (A B A B …, one warm-up, three counted runs each, medians, ratios pair by pair) on the shared
8-core machine, 2026-12-16, load average 26–35 from other agents:

| run | reference: wall / CPU | fast: wall / CPU | ratio wall (min–max) | ratio CPU |
|---|---|---|---|---|
| pinned to CPUs 0–2, 12:06–12:20 | 108.0 s / 239.2 s | 36.0 s / 50.0 s | **2.95×** (2.85–3.00) | 4.80× |
| pinned to CPUs 0–2, 12:25–12:37 (corner-major jobs, loads measured beside the sweep) | 102.5 s / 217.0 s | 42.5 s / 51.3 s | 2.50× (2.19–3.58) | 4.23× |
| not pinned, 11:54–12:06 | 120.3 s / 236.3 s | 60.1 s / 52.1 s | 2.00× (1.66–2.06) | 4.58× |

The CPU ratio (4.2–4.8×) is what the work shrank by; the wall ratio falls short of the issue's 3× on this
machine: the fast run's wall is 9 s of fixed Python work (imports 4.4 s, Dask start, tables, plots) plus ~25 s of
jobs on three workers, and on a saturated machine each of its three single-threaded workers gets a fraction of a
core while every reference ngspice process runs two OpenMP threads (ngspice's default), so the reference takes more
of the shared CPUs per worker. An estimate, not a measurement: on three free cores the same CPU figures would give about (217/3 + 6) / (29/3 + 6) ≈ 5×.


## 9. Limits of this study

* Wire capacitances are estimates from the kit's extraction coefficients and an assumed cell pitch (2.4 × 1.6 µm);
  extraction of the tile replaces them. Driver resistances are placeholders for the periphery cells.
* The VDDc/VSSc/WL levels are ideal and applied before the WL edge: the time a header or a boost takes to move them
  belongs to the periphery benches.
* Schematic cell only; `ipmarg sweep` takes a post-layout probe view through the same `CellView` when extraction
  lands (the bulk rewrite works on extracted X lines).
* No mismatch: Mann's variation analysis (§5.3–5.4) is `ipmarg mc --assist NAME=BIAS`.

## A note on VSSc assists and the drawn cell
The sweep benches put the NMOS bulks on ground so that a moved VSSc rail (vssc_raise, vssc_neg) changes the
source-to-bulk voltage as it would in an array with a separate VSSc rail and substrate taps in tap rows. The drawn
bitcell (`docs/signoff.md`) has its substrate ties inside the cell on its VSS rail, so in that layout VSSc and the
bulk move together: the VSSc rows above are for a tap-row floorplan, not for the drawn cell. The brief's four
assists (negbl, vddc_droop, wl_boost, vddc_raise) do not move VSS and are not affected.
