# The transistor-level pattern test (`ipmarg pattern`, issue 11)

```
ipmarg pattern --array 8x8 --cycles 24 --seq write,sleep,wake,read
```
runs ngspice on the whole block `sram<R>x<C>` — decoder, control, periphery and array as `ipmarg tile` netlists
them — with only the supplies and the block's inputs (CLK, CS, WE, SLEEP, NBLEN, A, D) driven by ideal sources in
the bench, outside the block's subcircuit (`ipmarg/benches/pattern_block.cir.j2`). Each Q drives 5 fF.

| option | meaning |
|---|---|
| `--array RxC` | 4x4 … 16x16 (powers of two) |
| `--cycles N` | access cycles (clock edges with CS = 1), shared equally by the write and read phases |
| `--seq` | phases: `write` (walk the words upward, wrap to the next data pass), `read` (read them back), `sleep`, `wake`, `idle` |
| `--data` | `checker` (bit c of word r = (r + c + pass) mod 2), `inverse`, `random` (`--seed`), `march` (March C−) |
| `--corners --temp --vdd` | as elsewhere; NBLEN = 1 below 1.0 V (the 0.9 V mode) |
| `--clock` | clock period in ns (default 10) |
| `--sleep-ns`, `--wake-ns` | length of a sleep step (default 2000) and of a wake step (SLEEP fall to the next step) |
| `--pattern FILE` | run a pattern file instead of building one |
| `--post-layout` | the extracted block (Magic R+C, `make pex CELL=sram<R>x<C>`) instead of the schematic netlist |
| `--netlist FILE` | any netlist holding `.subckt sram<R>x<C>` with the interface's ports |
| `--fault NAME` | a planted fault (below) |
| `--wake` | the wake-to-correct-first-read search (the spec row `wake_time`) |
| `--retention` | the block's retention leakage (the spec row `retention_leakage`; 16x16 at 1.2 V; below) |
| `--seq none` | no pattern run: only `--wake` and/or `--retention` (results in `pattern[_post]_<what>/`) |
| `--verilog` | the behavioural Verilog through the same pattern file, compared bit for bit |

Exit status 0 when every step passed (and the model agreed) and the wake and retention figures measured meet their
spec rows, 1 when a step failed or a figure misses its row, 2 on bad input, 3 when a simulation did not run to its
end (the other conditions' rows are still written). Every run of every condition (pattern transients, retention
runs, wake searches) shares one pool of `--jobs` workers.

## The pattern file: one source of the sequence

`ipmarg pattern` writes the pattern it runs to `<out>/pattern/<block>/pattern.pat`; the Verilog testbench
(`ipmarg/views/verilog.py: testbench_text`) is generated from the same file, so both simulators play one sequence
on one timeline.

```
# ipmarg pattern 1
# seq=write,sleep,wake,read data=checker cycles=24 seed=1
rows 8
cols 8
clock_ns 10
setup_ns 2.5
slew_ns 0.1
# op   addr data ns
write    0 10101010
...
sleep    - - 2000
wake     - - 8
read     0 01010101
```

One step a line: `op addr data [ns]`. `data` is C bits, MSB first (D[C−1] … D0): what a write drives and what a read
must return (`-` = no expectation). A step starting at t0 (after a 2 ns lead-in):

* `write`, `read`, `idle`: the inputs change at t0 (linear edges of `slew_ns`, 50 % at t0 + slew/2); CLK rises at
  t0 + `setup_ns` and falls half a clock later; `idle` keeps CS = 0. Q is sampled at the end of the step.
* `sleep`: SLEEP rises at t0 (CS = 0, CLK low) for `ns`.
* `wake`: SLEEP falls at t0; the next step's clock edge comes `ns` + `setup_ns` later.

## What the reader reports (`<out>/pattern/<block>/<condition>/cycles.csv`)

Per step: address, data written, data expected, data read (Q against VDD/2; `x` between 25 % and 75 % of VDD),
pass/fail and why, the row whose word line rose (exactly `wl<A>` must rise: a swap of two decoder outputs is a
bijection that no read-back can see, the word-line probe sees it), the BL swing at SE (the smallest and the largest
|bl − blb| over the columns when `se` crosses VDD/2), the negative-BL level of a write (the lowest bl/blb during it),
the lowest VDDC during the step, the access time (CLK 50 % to the last changing Q bit's 50 %) and the busy time (CLK
edge until every word line and SE are low and every bitline is back above 90 % of VDD). The probed nets are the
interface's (`docs/block_interface.md`).

Result rows (`<out>/pattern[_post]/results.csv`): `pattern_pass`, `pattern_failed_steps`, `access_time_ns` (the
largest of the run), `cycle_time_ns` (the largest busy time), the BL swing at SE (the smallest and the largest over
every read and column: on the **extracted 16x16 block** as `bl_swing_at_se_mv`, which the spec row `bl_swing` holds
beside the replica bench; on the schematic or a smaller block as `pattern_bl_swing_at_se_mv`, information — the
netlister's schematic, the LVS reference, carries no wire capacitance, so its bitlines, RBL and word lines are
lighter than drawn, and a smaller block reuses the 16-row replica), `pattern_negbl_mv` (least and most negative),
`pattern_vddc_write_min_mv`, `pattern_vddc_sleep_end_mv` with its slope (`pattern_vddc_sleep_slope_mv_per_us`),
`sim_speed_ns_per_s`, with `--wake` the spec row's `wake_to_read_ns` with `wake_clk_ns`, and with `--retention`
the retention rows (below). A run with a planted fault writes `fault=<name>` in each row's detail; `ipmarg check`
never counts such a row.

## Wake from retention to a correct first read (`wake_to_read_ns`)

`ipmarg/pattern/wake.py`. Each run starts **in retention at its steady state**: SLEEP is high from t = 0, so
ngspice's operating point is the end of an arbitrarily long sleep — VDDC at the level the header, the clamp and the
block's own leakage settle to, the deepest it gets and so the worst case for the wake (a transient sleep long enough
to settle would take hundreds of microseconds of simulated time on the 16×16 block). Word 0 holds checker data,
word 1 its inverse, every other word 0, and the output latches hold the inverse of word 0, so the first read after
the wake must flip every Q bit. SLEEP falls 4 ns into the run; the read of word 0 has its clock edge t_wake_clk
later. A ladder of single edges (0.5, 1, 2, 5, 10, 20, 40, 80 ns) runs up to the first that reads correctly, then a
k-section cuts the interval from the last wrong edge to 0.5 ns (2.5 % of the row's 20 ns): the usual case is two to
four runs. `wake_to_read_ns` = SLEEP falling
(50 %) to the last Q bit valid (50 %) of that read. The pattern's own `write, sleep, wake, read` steps check the
other half: data written in the block survive a sleep transient and read back after the wake.

(The wake runs start with the bench's `rshunt` of 1e12 ohm on every node, a convergence aid of the transient, which
at the cold corners pulls the starting VDDC below the retention level the clamp sets, 371 instead of 580 mV at
ss/−40 °C: the wake measured there starts from a deeper sleep than the block's, a pessimistic figure.)

## Retention leakage of the block (`--retention`, `ipmarg/pattern/retention.py`)

The spec row `retention_leakage` is the array's retention leakage as built (issue 18): measured on the whole 16×16
block, schematic and extracted, in the sleep state its own circuits produce.

* **What is counted.** The array's retention domain is VDDC, the column rails `vddcol<c>`, every bitline and every
  bitcell's storage nodes. Every device with a source, drain or body terminal on the domain and another on a net
  outside it is on the domain's boundary — the header and its clamp, the precharge devices, the sense amplifiers'
  isolation devices, the write drivers' data devices, the replica column's devices on VDDC (169 devices in the
  schematic block and 169 in the extracted one). The block netlist is flattened (the extraction is flat already)
  and each boundary terminal gets a 0 V source; the feed is the sum of the positive net currents of the boundary
  devices into the domain — the VDD current the array costs in that state, whatever the periphery does to it. A
  periphery circuit that feeds the clamped bitlines or VDDC in sleep raises it (the planted fault `sleep_sense`).
* **The two states, one ngspice run a condition.** t = 0: the DC operating point in sleep (SLEEP = 1; cells, sense
  amplifiers and output latches in their states by `.ic`, as the wake bench starts). SLEEP then falls and the block
  idles (CS = 0, CLK = 0) for 1 ms, with steps growing to 50 µs: the active-idle state is the end of that transient
  (every node settled; checked against the value at 0.5 ms, 2 %). Why not a second operating point with SLEEP = 0:
  the control's cycle flop is bistable at CLK = 0, and an operating point landed on its half-set solution (a word
  line half on, 0.6 mA, ff/−40 °C); from sleep, whose clear sets it, the transient carries the state the block has.
* **Precision.** Nano-amperes (pico-amperes at ss/−40 °C): reltol 1e-4, abstol 1e-15 A, gmin 1e-14 S and no
  `rshunt` (at 1e12 ohm a node it carried ~1 nA over the block: the first measurement read 4.65 / 15.36 nA at
  tt/27 °C, 4.17 / 13.84 nA without it).
* **The sleep state is checked, not assumed.** The row's figure is infinite (`retention_state_ok` = 0, with the
  reason) unless the block draws less from VDD asleep than in active idle and its sleep state is the drawn one: SE
  and SEI high, RBL at 0, every bitline within 20 mV of VDDC. The planted fault `sleep_sense` (the replica word line
  no longer held on in sleep, RBL floating) shows why: at ff/27 °C its array feed ratio is 0.436, under the limit
  (SEI at 1.17 V keeps the isolation nearly off), while the block draws 15.4 µA asleep against 0.21 µA idle — the
  SE/SEI drivers in crossover on a floating RBL of 467 mV. It fails the row (tt/27 °C: 0.516 and 20 µA).
* **Rows.** `array_retention_leakage_ratio` (the spec row), `array_retention_feed_ratio` (the feed ratio whatever
  the state), `retention_state_ok`, `array_retention_feed_sleep_na`,
  `array_retention_feed_idle_na`, `retention_block_vddc_mv`, `retention_block_bl_max_mv`, and the whole block's VDD
  current in both states with its ratio, `block_sleep_current_na`, `block_idle_current_na`,
  `block_retention_leakage_ratio` — information: **the periphery is not power-gated in sleep**, so the block's whole
  current falls only to 0.7–0.8 of active idle at 27 °C (the decoder, control, data latches, write drivers and sense
  amplifiers leak at VDD as before). A sleep mode that gates the periphery is not part of this design (README).

## How the block is simulated (what made the 16×16 block run)

Two causes of ngspice's "timestep too small" on the block, both found this way (2026-12-16): moving the first
bitcell instance to the end of the netlist moved the named "trouble node" with it — ngspice was naming the first
non-source node of a solution that had failed as a whole, not a node of the circuit's making.

* **Every bitcell started metastable.** Without initial conditions the operating point put all cells at Q = QB ≈
  0.43 V (1.2 V), 256 cells drawing crowbar current; VDDC sagged to 1.02 V and the VDDc droop's floating column
  collapsed on the first write. The bench now sets each cell's state with `.ic` on its low storage node only (0 V;
  the high side settles at whatever VDDC is, 1.2 V active or the retention level), held for the operating point
  and released by the transient (`ipmarg/pattern/bench.py`, `ic_lines`). The pattern's first write to a word
  finds each of its cells in the opposite state, so every first write must flip every bit it writes. The
  schematic's cells are named by instance; in an extracted (flat) netlist each cell's storage nodes are found from
  its pass gates (gate on `wl<r>`, one side on `bl<c>` / `blb<c>`).
* **Steps too long through the block's own edges.** ngspice's truncation-error control let the step grow to a few
  hundred ps through the word line, DROOP/DROOPB and the control's edges; from such a step the next solve failed
  at every step size. Found by elimination on the 8×8 block at tt/27 (1.2 and 0.9 V) and ss/125 °C: Sparse or KLU,
  Gear or trapezoidal, vntol 1e-5 or 1e-6, rshunt or not, a tighter `chgtol` — each aborted at one condition or
  another; `.tran` tmax = 50 ps ran all three to the end, tmax = 200 ps did not. A bench-only source
  (`stimulus.step_control`) puts a breakpoint every 0.2 ns while the block is active (every access and wake step,
  the first 20 ns of a sleep step, the lead-in): at each breakpoint ngspice restarts with a first-order step of a
  tenth of the spacing, so accesses advance in steps of 20 ps and up while the quiet part of a sleep takes steps up
  to its own tmax. Its node drives nothing.
* The matrix is factored with **KLU** (`.options klu`): the 16×16 operating point converges by plain gmin stepping
  (Sparse 1.3 fell back to source stepping, or ran for minutes), and each run is ~3× faster.
* **The extracted block** (`--post-layout`, Magic R+C: 2,900 devices, 12,000 R, 12,000 C). Magic's resistors run from
  1.2 mΩ (via and contact arrays) to 0.8 MΩ; the 2,800 below 1 Ω are shorted when the netlist is read
  (`ipmarg/pattern/block.py: short_tiny_resistors`, their nodes merged, ports and named nets kept): conductances of
  up to 860 S beside gmin = 1e-12 S left the matrix so ill-conditioned that the operating point took 400 s instead of
  60 s; the drop across them is under 1 mV at a milliampere. gmin stepping still fails at the extracted block's
  operating point (singular-matrix warnings at the PSP models' internal nodes) and costs ~3 min before source
  stepping finds it in ~20 s, so the extracted block's runs go straight to source stepping (`gminsteps=0`: the same
  point, VDDC and every probe equal to six digits).

## Faults (`--fault`, pre-layout)

Planted in the netlister's own netlist (`ipmarg/pattern/block.py`). One catalogue, `ipmarg/pattern/faultcases.py`,
names every case, what is expected of it (`caught`, or `miss`: no check of the block catches it today) and its short
(CI) and long (`make pattern-faults`) form. A fault counts as caught only when the check's own verdict fails (exit
1), never when the run errors out. Every case runs in CI (short form `faults`, `tests/test_07_pattern_faults.py`)
and `.ci/run` prints the list at its end: the caught ones, then the **listed misses with their measured outcome**. A
miss does not fail CI; a must-catch case not caught, a run that errored, or a case with no outcome (the list stopped
being reported) does. A miss is never dropped or swapped for a case that passes (issue 30).

Short form (CI, measured 2026-12-17; 8x8 cases: the faulted word written with 1s and read, then 0s and read, 10 ns
accesses, or rows R/2 and R/2+1 written and read; 16x16 cases: `--seq none --retention`):

| case | what is planted | expect | short form: measured outcome |
|---|---|---|---|
| `stuck_cell` | bitcell r(R/2−1) c(C/2) with its storage node Q bridged to VSS | caught | tt/27 °C 1.2 V: the read of 1s on word 3 returns 0 on bit 4 (1 step failed, exit 1) |
| `swap_decoder` | the decoder outputs of rows R/2 and R/2+1 exchanged | caught | tt/27 °C 1.2 V: the word line of the other row rises (4 steps failed) |
| `sleep_sense` | the control's gate that holds the replica word line on in sleep gets VSS on its SLEEP input (RBL floats in sleep) | caught | ff/27 °C: the block draws 15.4 µA asleep against 0.21 µA in active idle, `retention_state_ok` = 0, the row's figure infinite |
| `open_pulldown` | the same bitcell as `stuck_cell` with its Q-side pull-down (XPDL) removed | **miss** | tt/27 °C 1.2 V: all 4 steps pass — Q is held low only dynamically and reads back right within a cycle; no row of the block holds a cell's static hold |
| `boost_open` | every write driver's boost capacitor opened | **miss** | sf/−40 °C 0.9 V (NBLEN = 1): all 4 steps pass — the cell writes at the full word line without the boost. The write driver's negative-BL level and write-margin rows and LVS catch the opened capacitor in the cell's own bench, the block's pattern does not |
| `no_clamp` | the VDDc header's retention clamp removed | **miss** | tt/27 °C: VDDC 205 mV in sleep (clamped: 504–563 mV), array ratio 0.107, `retention_state_ok` = 1: still above the cell's DRV (`drv_mc`, mean + 3σ 116 mV at tt/27 °C), every cell keeps its data and the ratio only falls; no row of the block bounds VDDC from below. The VDDc header bench holds the clamp level |

Long form (`make pattern-faults`, `python -m ipmarg.pattern.faultcases --long`): the 8x8 cases with March C−
write/sleep/wake/read (2 µs sleep) at sf/−40 °C (`boost_open` at 0.9 V), the 16x16 cases at tt/27 and ff/27 °C.
Measured 2026-12-17 (20.2 min on 4 cores, `--jobs 4`): `stuck_cell` caught (2 steps failed), `swap_decoder` caught
(20 steps failed), `sleep_sense` caught at both (ff/27 °C: 15.4 µA asleep against 0.21 µA idle); listed misses:
`open_pulldown` (every step passes, the 2 µs sleep included), `boost_open` (every step passes), `no_clamp` (VDDC
205 mV at tt/27 °C and **125 mV at ff/27 °C** in sleep, `retention_state_ok` = 1 — at ff/27 °C within ~10 mV of
the cell's DRV mean + 3σ at tt/27 °C, 116 mV; nothing flags it).

Until issue 30 the misses were not run in CI at all: the opened pull-down had been the first `stuck_cell` (its
"caught" was an aborted simulation) and was replaced by the bridge, and `boost_open` and `no_clamp` had been taken
off the must-fail list.

## What runs today, and what does not (2026-12-17)

`make pattern-spec` (the main job's step; 16x16, 1.2 V; 6 workers on the 8-core development machine, beside a CI
run on the other two cores): schematic, 4 cycles write/sleep/wake/read, the wake search and the retention run, 5
corners × −40/27/125 °C, 20.0 min; extracted (Magic R+C), 2 cycles, the same at the 5 corners at 27 °C, 18.0 min.
Every pattern passes, every retention state is the drawn one (`retention_state_ok` = 1: SE = SEI = 1.20 V, RBL 0 mV,
every bitline at VDDC):

| corner | wake to read −40 / 27 / 125 °C, schematic (ns) | access (ns) | array retention ratio −40 / 27 / 125 °C | whole block sleep / idle −40 / 27 / 125 °C | VDDC in sleep (mV) | BL swing at SE, schematic (mV) |
|---|---|---|---|---|---|---|
| tt | 2.49 / 2.51 / 2.59 | 1.54 / 1.56 / 1.64 | 0.020 / **0.301** / 0.542 | 0.71 / 0.77 / 0.82 | 582 / 512 / 393 | 470–518 |
| ss | 2.79 / 2.84 / 2.93 | 1.87 / 1.90 / 2.00 | 0.005 / **0.094** / 0.544 | 0.71 / 0.75 / 0.88 | 580 / 541 / 432 | 486–496 |
| ff | 1.76 / 1.82 / 2.32 | 1.27 / 1.29 / 1.37 | 0.072 / **0.438** / 0.555 | 0.72 / 0.79 / 0.81 | 580 / 504 / 359 | 461–511 |
| sf | 2.53 / 2.54 / 2.63 | 1.58 / 1.60 / 1.68 | 0.043 / **0.409** / 0.682 | 0.73 / 0.81 / 0.86 | 579 / 563 / 434 | 430–483 |
| fs | 2.46 / 2.49 / 2.57 | 1.51 / 1.53 / 1.62 | 0.028 / **0.330** / 0.505 | 0.71 / 0.76 / 0.79 | 583 / 506 / 376 | 500–560 |

The extracted block at 27 °C:

| corner | pattern | wake to read (first edge after SLEEP falls) | access / busy (ns) | BL swing at SE (mV) | array retention ratio (sleep / idle feed, nA) | whole block sleep / idle |
|---|---|---|---|---|---|---|
| tt | PASS 4/4 | 4.25 ns (1.5 ns) | 2.73 / 7.31 | 215–221 | **0.301** (4.17 / 13.84) | 0.771 |
| ss | PASS 4/4 | 5.35 ns (2.0 ns) | 3.33 / 7.50 | 214–220 | **0.094** (0.19 / 2.07) | 0.750 |
| ff | PASS 4/4 | 3.73 ns (1.5 ns) | 2.23 / 6.16 | 228–235 | **0.438** (37.83 / 86.32) | 0.789 |
| sf | PASS 4/4 | 4.30 ns (1.5 ns) | 2.76 / 7.27 | 226–233 | **0.409** (3.88 / 9.49) | 0.806 |
| fs | PASS 4/4 | 4.21 ns (1.5 ns) | 2.70 / 7.34 | 210–216 | **0.330** (9.74 / 29.50) | 0.763 |

* **Retention leakage (spec ≤ 1/2 at 27 °C): met, worst ff/27 °C 0.438, before and after extraction.** The array's
  feed in both states agrees between the views to 0.1 ‰ (DC: the extraction adds R and C, the devices are the same);
  the whole block's currents differ by up to 0.3 %. At 125 °C the ratio is 0.505–0.682 (information: the row is
  written at 27 °C, hand analysis 3.8). **The block as a whole does not halve its current in sleep**: the periphery
  (decoder, control, data latches, write drivers, sense amplifiers) stays at VDD, not power-gated, and draws
  ~73 % of the block's sleep current (tt/27 °C: 27.6 nA of which the array domain's feed is 4.2 nA), so the
  whole block's ratio is 0.71–0.88. A power-gated periphery is not part of this design.
* **Wake (≤ 20 ns): met**, 1.76–2.93 ns schematic, 3.73–5.35 ns extracted (ss/27 °C the slowest; the extracted
  block needs its first clock edge 1.5–2 ns after SLEEP falls, the schematic one 0.5–1 ns).
* **BL swing at SE (100–300 mV): met on the extracted block**, 210–235 mV at 27 °C, beside the replica bench's
  111–171 mV (schematic) and 150–213 mV (extracted replica) over all corners, temperatures and both supplies
  (`docs/periphery.md`). The schematic block's 430–560 mV is information only: the netlister's netlist, the LVS
  reference, has no wire capacitance, so its bitlines move faster than the replica's (which carries the bitline's
  wire estimate in its bench). Before the control's RWLB was mended (issue 18 work) the extracted block's swing
  at SE was 0.25 mV: SE fired before the word line rose (`docs/periphery.md`, replica).
* The extracted block at 0.9 V is in neither `make` nor CI: `make pattern-spec` runs 1.2 V (the wake and
  retention rows are 1.2 V rows), and a 0.9 V read of the extracted block needs a clock longer than the default
  10 ns (`--clock 20` was used in development). The BL-swing row's 0.9 V conditions are held by the replica bench,
  both views.

CI (`.ci/run`, `ipmarg/shortforms.py`): the schematic 16x16 pattern (4 accesses: checker and inverse words written,
a 100 ns sleep, the wake, both read) with the wake search at tt/27, ss/125 and ff/−40 °C (`pattern_wake`), the
retention run at tt/27 and ff/27 °C (`pattern_retention`), the block's Magic extraction (`pex_sram16x16`), and on
it the 2-access pattern, wake search and retention run at tt/27 °C (`pattern_post`) with the retention run at ff/27
°C beside it (`pattern_post_retention`); the block's DRC and LVS run in `tests/test_05_tile_signoff.py`, the 8x8
block's 8-access pattern at 1.2 and 0.9 V in `tests/test_07_pattern_block.py`. The CI pattern's sleep is 100 ns:
VDDC falls only ~40 mV/µs at tt/27 °C (the header's leakage discharges the array), 20 mV in the 500 ns CI used
before and 4 mV in 100 ns, so no CI-length sleep reaches the retention level; what the pattern's sleep checks is
the entry and the exit with the data kept. The deepest sleep, VDDC at the clamp, is the DC state every wake run
starts from (its first read must return every bit). `tests/test_07_pattern_block.py` holds their rows against the
spec (and the 8x8 rows); `tests/test_07_pattern_faults.py` the planted faults. `ipmarg check --short --unmet` then lists every row not met in
either view, and CI fails while it holds one.

How each figure is held against a known answer (issue 27; `tests/test_07_pattern_readers.py`, no ngspice, ~4 s):
the readers are pure functions that production calls — `bench.analyze` (each step's access time and BL swing at
SE), `wake.wake_figures` (`wake_to_read_ns`), `retention.read_states` (feeds, block currents, sleep-state levels) —
and waveforms or currents whose answers are known by construction go through them, and through the rows `ipmarg
pattern` writes, to 1 ps, 1 µV or 1e-9 relative. Access: 16 Q bits crossing 50 % at distinct known times, the
slowest a different bit in each case, an unchanged bit glitching later (not counted), the largest read kept
(`test_access_time_is_clk_to_the_last_changed_q_bit`). BL swing: each column's known differential where SE rises
through VDD/2, another differential everywhere else (`test_bl_swing_at_se_is_the_differential_where_se_rises`). Wake: the
search runs end to end with only `spice.run_job` replaced, by a stand-in that plays the deck's own SLEEP and
CLK sources and answers with Q edges at known delays; the figure must equal the last Q crossing minus SLEEP's 50 %
fall read from the deck (`test_wake_to_read_is_sleep_fall_to_the_last_q_bit`; never correct gives infinity).
Retention: `retention.measure` end to end on a small netlist, each boundary source given the current its device
feeds in sleep (t = 0) and idle (the end), with devices that sink and a transient between (so a swapped ratio, a
factor of 2, a sum of every current instead of the positive ones, or a wrong sample point fails); every sleep-state
check makes the figure infinite, and an unsettled or truncated run is refused. Planted in the readers, the issue's
swapped edge, a factor of 2 in a current or the swing, and min for max over the Q bits each fail these tests.

Not run in CI: the corners beyond the short forms (`make pattern-spec`), the 32-cycle patterns (`make
pattern-wake`), March C− and the long forms of the planted faults (`make pattern-faults`; their short forms run in
CI, above).

What the 8x8 block shows that the leaf benches do not: the BL swing at SE is 509–583 mV at 1.2 V and 440–499 mV at
0.9 V (the replica column is the 16-row one, so the 8-row bitline moves twice as fast before SE) and the negative BL
at 0.9 V reaches −266 mV (the boost capacitor is sized for the 16-row bitline); at 1.2 V (NBLEN = 0) the written
bitline still undershoots to −67 … −97 mV (2026-12-16, before the control's RWLB change). Neither is the spec's
16x16 block, so neither is held against the spec rows; a block smaller than 16 rows needs its own replica and
boost sizing before it is offered.
