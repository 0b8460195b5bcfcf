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
| `--post-layout` | the extracted block (Magic R+C, `make pex CELL=sram<R>x<C>`) instead of the RC-ladder netlist |
| `--netlist FILE` | any netlist holding `.subckt sram<R>x<C>` with the interface's ports |
| `--fault NAME` | a planted fault (below) |
| `--wake` | the wake-to-correct-first-read search (the spec row `wake_time`) |
| `--verilog` | the behavioural Verilog through the same pattern file, compared bit for bit |

Exit status 0 when every step passed (and the model agreed), 1 when a step failed, 2 on bad input.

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
bijection that no read-back can see, the word-line probe sees it), the BL swing at SE (the smallest |bl − blb| over
the columns when `se` crosses VDD/2), the negative-BL level of a write (the lowest bl/blb during it), the lowest VDDC
during the step, the access time (CLK 50 % to the last changing Q bit's 50 %) and the busy time (CLK edge until
every word line and SE are low and every bitline is back above 90 % of VDD). The probed nets are the interface's
(`docs/block_interface.md`).

Result rows (`<out>/pattern[_post]/results.csv`): `pattern_pass`, `pattern_failed_steps`, `access_time_ns` (the
largest of the run), `cycle_time_ns` (the largest busy time), `pattern_bl_swing_at_se_mv` (min, max),
`pattern_negbl_mv` (least and most negative), `pattern_vddc_write_min_mv`, `pattern_vddc_sleep_end_mv` with its
slope (`pattern_vddc_sleep_slope_mv_per_us`: the sleep is long enough when VDDC has settled),
`sim_speed_ns_per_s`, and with `--wake` the spec row's `wake_to_read_ns` with `wake_clk_ns`.

## Wake from retention to a correct first read (`wake_to_read_ns`)

`ipmarg/pattern/wake.py`: write word 0 (checker) and word 1 (its inverse), read word 1 (Q now holds the inverse),
sleep `--sleep-ns`, wake, read word 0 — every Q bit must flip. The first read's clock edge comes t_wake_clk after
SLEEP falls; a k-section search (as many runs in parallel as `--jobs`, 0.25 ns resolution, from 0.5 ns up to 20 ns,
widened to 80 ns if needed) finds the earliest edge that still reads every bit correctly (the earlier accesses must
pass too). `wake_to_read_ns` = SLEEP falling (50 %) to the last Q bit valid (50 %) of that read.

## Faults the pattern catches (`--fault`, pre-layout)

Planted in the netlister's own netlist (`ipmarg/pattern/block.py`), each must make the pattern fail:

| fault | what is planted | how it shows |
|---|---|---|
| `stuck_cell` | bitcell r(R/2−1) c(C/2) with its left pull-down's drain opened | the read of that word fails at that bit |
| `swap_decoder` | the decoder outputs of rows R/2 and R/2+1 exchanged | the word line of the wrong row rises |
| `boost_open` | every write driver's boost capacitor opened | the far-end write at sf/−40 °C, 0.9 V fails |
| `no_clamp` | the VDDc header's retention clamp removed | data lost after the sleep |

## What runs today, and what does not (2026-12-16)

Measured with the commands above on the 8-core development machine, pre-layout (the tiler's schematic netlist):

| block, condition | result |
|---|---|
| 8x8, tt 27 °C, 1.2 V (the brief's command) | **PASS** 26/26 steps; access 1.47 ns, busy 4.56 ns; 92 s (24 simulated ns/s) |
| 8x8, tt 27 °C, 0.9 V (NBLEN = 1) | **PASS** 26/26 steps; access 3.23 ns, busy 7.5 ns; negative BL −257 … −266 mV |
| 8x8, ss 125 °C 1.2 V / ff −40 °C 1.2 V / sf −40 °C 0.9 V | ngspice aborts, "timestep too small" at 28 / 67 / 66 ns (trouble node: a bitcell's storage node) |
| 8x8, `--fault stuck_cell --data march`, tt 27 °C | aborts at 7 ns: the planted pattern faults are not shown to fail |
| 16x16, every assist, tt 27 °C 1.2 V | aborts at 7.6 ns (also with trap or Gear, with or without `.ic` power-up states, rshunt 1e10–1e12) |
| 16x16 without `vddc_droop` (a study: `tiler.build(config.make(16, 16, "negbl,sleep"))`), tt 27 °C 1.2 V | aborts at 5.9 ns (its operating point needed source stepping: every cell starts metastable); the same study on 8x8 runs to its end |

`tests/test_07_pattern_block.py` runs the first two rows in CI (3 min on 2 cores). Where the abort comes from:
not found. ngspice names the storage node of the first bitcell (`xdut.xr0c0.q`) every time, with every cell at
the same metastable operating point or with `.ic` power-up states, with or without the VDDc droop switches (the
RC-ladder netlist failed the same way, see `ipmarg/pattern/block.py`); `gmin=1e-12` and `rshunt=1e12` (1 pA/V on
each node, far below every current the pattern judges) took the 8x8 block at tt from an abort at 27 ns to the end. The spec row `wake_to_read_ns` needs
the 16x16 block and stays on the unmet list.

What the 8x8 block shows that the leaf benches do not: the BL swing at SE is 509–583 mV at 1.2 V and 440–499 mV at
0.9 V (the replica column is the 16-row one, so the 8-row bitline moves twice as fast before SE) and the negative BL
at 0.9 V reaches −266 mV (the boost capacitor is sized for the 16-row bitline); at 1.2 V (NBLEN = 0) the written
bitline still undershoots to −67 … −97 mV. Neither is the spec's 16x16 block, so neither is held against the spec
rows; a block smaller than 16 rows needs its own replica and boost sizing before it is offered.
