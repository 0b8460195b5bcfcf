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

## Speed and run time

(filled in from the measured runs; see below)
