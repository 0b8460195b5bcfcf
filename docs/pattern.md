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

Planted in the netlister's own netlist (`ipmarg/pattern/block.py`). Run on the 8x8 block with March C− at sf/−40 °C
(`make pattern-faults`; 2026-12-16), a fault counts as caught only when the pattern's own check fails (exit 1), never
when the run errors out:

| fault | what is planted | result |
|---|---|---|
| `stuck_cell` | bitcell r(R/2−1) c(C/2) with its storage node Q bridged to VSS | **caught**: every read of word 3 that should return 1 on bit 4 returns 0 (1.2 V; also at tt/27 °C with `--seq write,read,write,read`, in CI) |
| `swap_decoder` | the decoder outputs of rows R/2 and R/2+1 exchanged | **caught**: the word line of the other row rises |
| `boost_open` | every write driver's boost capacitor opened | **not caught by the pattern**: at sf/−40 °C, 0.9 V (NBLEN = 1) all 82 steps pass — the cell writes at the full word line without the boost. The negative-BL level and write-margin rows and LVS catch it (README, planted faults). |
| `no_clamp` | the VDDc header's retention clamp removed | **not caught**: VDDC never falls to the clamp in this block (see below), so the clamp's absence changes nothing the pattern sees |

An opened pull-down (the earlier `stuck_cell`) is not a fault a nanosecond write/read pattern catches: Q is then held
only dynamically and reads back right within a cycle. Before the runs reached their end, every fault counted as
"caught" because ngspice aborted.

## What runs today, and what does not (2026-12-16)

Measured with the commands above on the 8-core development machine:

| block, condition | result |
|---|---|
| 16x16, `--cycles 4 --seq write,sleep,wake,read --sleep-ns 500 --wake`, tt 27 / ss 125 / ff −40 °C, 1.2 V (the CI short form `pattern_wake`) | **PASS** 6/6 steps each; access 1.43 / 1.82 / 1.16 ns, busy 4.72 / 6.16 / 3.72 ns; **wake to a correct first read 1.87 / 2.27 / 1.61 ns** (first clock edge 0.5 ns after SLEEP falls, the earliest searched); 8 min 51 s on 2 cores |
| 16x16, `--cycles 4 --seq write,read`, tt 27 °C 1.2 V | **PASS** 4/4; access 1.42 ns |
| 8x8, `--cycles 24 --seq write,sleep,wake,read`, tt 27 °C 1.2 V and 0.9 V, ss 125 °C 1.2 V, ff −40 °C 1.2 V, sf −40 °C 0.9 V | **PASS** 26/26 each; access 1.47 / 3.16 / 1.86 / 1.18 / 3.90 ns; 4 min 29 s for the five in parallel |
| 8x8 **extracted** (Magic R+C), `--cycles 4 --seq write,sleep,wake,read --sleep-ns 500`, tt 27 °C 1.2 V | **PASS** 6/6; access 2.60 ns (1.47 ns schematic); 87 s |
| 8x8 extracted, `--cycles 2 --seq write,read --wake`, tt 27 °C 1.2 V, three extractions | one aborted at 16.1 ns; two passed, one with the wake search: 3.55 ns (first edge 0.98 ns), VDDC in sleep 1199 mV, **VDD current in sleep 30.7 µA** (not understood). Magic names the R network's pieces (`bl6.t6`, `a_18_152.t0`/`.t1`) differently from one extraction to the next, and ngspice's path with them |

The whole matrix (`make pattern-spec`: 16x16, 4 cycles, write/sleep/wake/read, 5 corners × −40/27/125 °C, 1.2 V,
a fresh clone on four cores, 29 min; the main job):

| corner | wake to read −40 / 27 / 125 °C (ns) | access (ns) | VDDC in sleep (mV) | VDD current sleep / active idle at 27 °C (nA) | ratio −40 / 27 / 125 °C |
|---|---|---|---|---|---|
| tt | 1.85 / 1.87 / 1.95 | 1.41 / 1.43 / 1.51 | 956 / 1003 / 979 | 62.3 / 37.8 | 1.22 / 1.65 / 1.91 |
| ss | 2.35 / 2.38 / 2.27 | 1.72 / 1.74 / 1.82 | 1200 / 1088 / 1139 | 41834 / 8.1 | 5300 / 5152 / 59.7 |
| ff | 1.61 / 1.63 / 1.70 | 1.16 / 1.19 / 1.26 | 1004 / 1129 / 980 | 7313 / 216.9 | 1.57 / 33.7 / 1.91 |
| sf | 1.89 / 1.91 / 1.99 | 1.45 / 1.47 / 1.55 | 943 / 994 / 1004 | 53.6 / 39.4 | 1.38 / 1.36 / 1.60 |
| fs | 1.87 / 1.92 / 1.93 | 1.37 / 1.40 / 1.49 | 1200 / 1027 / 928 | 51713 / 64.7 | 1181 / 800 / 1.87 |

Every pattern passes and the wake row holds with a wide margin. The currents in the µA range were looked at
(`--keep`, the operating points' node voltages):

* **ff/27 °C active idle, 93 µA: a bench fault, mended.** The data outputs' latches (`data_io` qx/qxb) sat
  metastable in the operating point, 0.52 V on both nodes, and their output inverters conducted. The bench now
  starts them in a state (Q = 0 unless a run sets another, `bench.job(q_start=...)`), as it does the bitcells.
* **ss and fs (and ff/27 °C, 7.3 µA) in sleep, 27–52 µA: a design fault, not mended.** In sleep the precharge is off and the replica
  bitline floats; at ss/27 °C its leakage takes RBL to 0.61 V at the steady state, so SE = NOT RBL rises to 1.19 V
  and SEI to 0.38 V: **the sense amplifiers fire in sleep**, their tails on, with both inputs at the clamped
  bitline level. Any sleep long enough for RBL to droop does the same; the replica bitline needs a defined level in
  sleep (or SE gated by SLEEP).

**The block's sleep state is not the one the VDDc header bench assumes.** At the retention steady state of the
16×16 block VDDC sits at 0.94–1.20 V (1003 mV at tt 27 °C), not at the header bench's 522 mV (tt 27 °C, 256
cells, header, precharge and bitline clamps only), and the block draws more VDD current in sleep than in active
idle at every condition: 62.3 nA against 37.8 nA at tt 27 °C (ratio 1.65), 53.6 against 39.4 nA at
sf 27 °C (1.36); the table above has the rest. One cause is measured: in sleep the sense amplifiers' isolation
devices are on (SEI = NOT RBL, and RBL floats high) and their cross-coupled PMOS pull the clamped bitlines up, so
the `bl_sleep` clamps pass VDD current into VDDC; with the sense amplifiers taken off the bitlines (a study deck,
not a design) VDDC settles at 883 mV — the rest (write drivers, replica column, droop switches: cells the header
bench does not have) is not yet apportioned. The spec row `retention_leakage` fails on the block's figure; the
design change it needs (the sense amplifiers isolated in sleep without leaving their nodes floating, and the
other paths found) is not made. The planted `no_clamp` fault cannot show either: VDDC never falls to the clamp.

`tests/test_07_pattern_block.py` holds the 8x8 rows at tt (1.2 and 0.9 V), a planted stuck cell (exit 1 on its
bit), and the 16×16 short form: pattern pass, the wake row against its limit, and the retention row failing
whenever the block's ratio does.

Not run in CI: the 16×16 block extracted (`make pattern-wake` runs it; its extraction has ~4× the 8×8's parasitics),
the corners beyond the short form (`make pattern-spec`: all 15), March C− and the four planted faults on the 8×8
block at sf/−40 °C (`make pattern-faults`).

What the 8x8 block shows that the leaf benches do not: the BL swing at SE is 509–583 mV at 1.2 V and 440–499 mV at
0.9 V (the replica column is the 16-row one, so the 8-row bitline moves twice as fast before SE) and the negative BL
at 0.9 V reaches −266 mV (the boost capacitor is sized for the 16-row bitline); at 1.2 V (NBLEN = 0) the written
bitline still undershoots to −67 … −97 mV. Neither is the spec's 16x16 block, so neither is held against the spec
rows; a block smaller than 16 rows needs its own replica and boost sizing before it is offered.
