# Hand-over views of the block (issue 12)

**State (2026-12-16):** the LEF and the behavioural Verilog are written and committed (`views/sram16x16/`), and
their checks pass (OpenROAD reads the LEF; iverilog plays the pattern file; yosys `read_slang` parses the model).
The Verilog carries placeholder timing. **No Liberty is written yet**: it is characterized through the pattern
bench, which now runs to its end on the 16x16 block (`docs/pattern.md`, "How the block is simulated"), but the
characterization itself has not been run and checked since; the Liberty section below describes the method, not
files that exist, and `make macro-flow` stops with "--flow needs the typ, slow and fast Liberty files".

`make views` (= `ipmarg views --array 16x16 --check --install views`) writes, under `build/views/sram16x16/`, and
copies the small text files into `views/sram16x16/` (committed):

| view | file | made from |
|---|---|---|
| LEF | `sram16x16.lef` | the block's layout (klayout.db): SIZE = prBoundary, pins = `<metal>.pin` shapes under their labels, OBS = every metal shape of the filled block (circuit and fill, drawing and filler datatypes) less a clearance around the pins (`ipmarg/views/lef.py`, `templates/lef_macro.lef.j2`) |
| Liberty | `sram16x16_<corner>.lib` | ngspice on the extracted block (`ipmarg/views/char.py`, `templates/liberty_block.lib.j2`) |
| Verilog | `sram16x16.v` | `templates/verilog_model.v.j2`, timing from the typical Liberty |

## LEF

MACRO `sram16x16`, CLASS BLOCK, ORIGIN 0 0, SIZE from the prBoundary (5 nm grid). Signal pins `CLK CS WE SLEEP NBLEN
A[3:0] D[15:0] Q[15:0]` with DIRECTION and USE (CLK: USE CLOCK), power pins VDD (USE POWER), VSS (USE GROUND) and
VDDC (USE POWER: the array supply behind the sleep header, exposed for observation and decoupling — never connect
it to a supply; the flow's power grid ties VDD and VSS only).

OBS covers every metal shape of the block as `ipmarg tile` writes it, the fill cell `sram16x16_fill` included
(Metal1–Metal5 dummies on the drawing datatype, TopMetal1/2 blocks on the filler datatype 22), less a ring of the
layer's spacing around each pin (0.22 µm on Metal1–5). A gap between shapes narrower than a wire of the layer with
its two spacings (width + 2 × spacing of `sg13g2_tech.lef`: 0.52 µm on Metal1, 0.62 µm on Metal2–5) is obstructed
with its neighbours: no track a router could use is lost, and the thousands of fill islands become a few thousand
hole-free shapes (a shape with a pin's ring inside it is cut into trapezoids so the ring stays open). Until issue
26 the LEF was read off the block without its fill, and 2186–3079 µm² of fill on each of Metal1–5 lay under no OBS.

Checked (`ipmarg views --check`, `tests/test_08_views_lef.py`): the written LEF, read back by a parser of its own,
against the GDS's metal per layer: any piece of metal under no PIN or OBS shape beyond the pin clearance fails, and
so does an OBS shape over a pin. Measured on the 16×16 block: 0 µm² beyond the clearance on every layer (1.8 µm² on
Metal4 and 0.4 µm² on Metal5 inside the pins' rings). Planted in the test and caught: the LEF read off the block
without its fill (fails on Metal1–5, TopMetal1/2), the Metal3 OBS dropped, an OBS laid over the CLK pin.

## Liberty

Corners (names in the kit's SRAM convention `<cell>_<process>_<V>_<T>`):

| file | MOS corner | T | VDD | NBLEN |
|---|---|---|---|---|
| `sram16x16_typ_1p20V_27C.lib` | tt | 27 °C | 1.2 V | 0 |
| `sram16x16_slow_1p08V_125C.lib` | ss | 125 °C | 1.08 V | 0 |
| `sram16x16_fast_1p32V_m40C.lib` | ff | −40 °C | 1.32 V | 0 |
| `sram16x16_sf_1p20V_27C.lib` | sf | 27 °C | 1.2 V | 0 |
| `sram16x16_fs_1p20V_27C.lib` | fs | 27 °C | 1.2 V | 0 |
| `sram16x16_typ_0p90V_27C.lib` | tt | 27 °C | 0.9 V | 1 (negative-bitline write assist) |

Units: time 1 ns, capacitance 1 pF, voltage 1 V, current 1 µA, leakage 1 nW, internal energy pJ. Slews 20–80 %,
delays at 50 %.

How each number is measured (all through the pattern bench of `ipmarg pattern`, `docs/pattern.md`):

* **clock-to-Q** (NLDM, `cell_rise`/`cell_fall` and Q transitions over CLK slew 0.02/0.1/0.3 ns × Q load
  1/5/20 fF): write word 0 (checker) and word 1 (inverse), read 1, read 0, idle, read 1 — the two reads after the
  first flip every Q bit; the largest delay over the rising (falling) bits.
* **setup / hold** of A, D, WE, CS: one edge moved against the CLK edge in a grid of trials in one transient, each
  trial judged by reading the word back (and by which word line rose); three rounds narrow the grid to < 20 ps.
  D: every bit its own skew; A: all address bits change (X ↔ ~X); WE and CS: a write that must (setup) or must not
  be lost (hold). The value is the smallest skew that passed. One value a pin (scalar constraints).
* **min pulse width** high and low of CLK, and `min_period` (the larger of the busy time — CLK edge until every word
  line and SE are low and every bitline is precharged again — and high + low).
* **pin capacitance**: each input ramped alone with CS = 0, C = charge of its source / VDD.
* **leakage**: operating point with CS = CLK = 0 (active standby) and with SLEEP = VDD (the settled retention state).
* **energy**: VDD × supply charge of a read, a write and an idle clock cycle, less the leakage over the cycle.

## Behavioural Verilog

Same ports (power pins under `USE_POWER_PINS`). A rising CLK with CS = 1 writes D into word A (WE = 1) or shows word
A on Q `T_ACCESS` later (WE = 0); Q holds until the next read. SLEEP = 1: data kept, an access returns X (read) or
makes word A unknown (write); after SLEEP falls an access earlier than `T_WAKE` does the same. `row` is the row the
decoder chose (the testbench compares it with the transistor level's word line). Timing checks (`$setuphold`,
`$width`) sit in a `specify` block outside `SYNTHESIS`; yosys (`read_slang`, which defines SYNTHESIS) sees a plain
synchronous memory.

## How the views are proven (tests/test_08_views_*.py)

| check | tool | asserts | planted fault that must fail |
|---|---|---|---|
| LEF | OpenROAD reads tech LEF + stdcell LEF + ours | every pin has geometry, every shape inside SIZE, SIZE on the 5 nm grid and equal to the prBoundary, CLASS BLOCK, pin count, VDD/VSS power/ground | a pin without geometry |
| Liberty | OpenSTA, flops around the block | clock-to-Q, setup and hold arc counts (16 / 22 / 22); clock-to-Q within 5 % of the transistor-level access time | `time_unit : "1ps"` |
| Verilog | iverilog through the pattern file | rows and read data equal the transistor level bit for bit | two address bits swapped |
| Verilog | yosys `read_slang` + `hierarchy -check` | parses | a truncated model |
| flow | OpenROAD flow, ihp-sg13g2 | place, power grid on VDD/VSS, route with 0 violations | — |

## Our views beside the kit's RM_IHPSG13_1P_64x64

| | RM_IHPSG13_1P_64x64_c2_bm_bist (kit) | sram16x16 (ours) |
|---|---|---|
| size | 64 words × 64 bits, 784.48 × 64.36 µm = 50 489 µm², 12.3 µm²/bit | see below |
| Liberty corners | typ 1.2 V 25 °C, slow 1.08 V 125 °C, fast 1.32 V −55 °C | tt/ss/ff/sf/fs + 0.9 V mode |
| clock-to-Q | 3.07 / 5.15 / 1.88 ns (typ/slow/fast) | see below |
| arcs | clk→Q per output bit; setup/hold per input (7×7 tables over both slews), `when` on access | clk→Q per bit (3×3 NLDM); setup/hold per input bit (scalar), `when` on CS / CS & WE |
| pin caps | CLK 3.8 fF, ADDR 4.8–7.7 fF, DIN 3.7 fF, MEN 3.1 fF | see below |
| leakage | 49.5 / 326.6 / 117.4 nW (typ/slow/fast) | active and sleep, see below |
| LEF pins | signals Metal2 (with antenna areas), power VDD!/VDDARRAY!/VSS! on Metal4 | signals Metal4 at the bottom edge, power on Metal5 |
| what ours adds | — | SLEEP (retention, X on access during sleep and the wake window), NBLEN (0.9 V negative-bitline write mode), VDDC observation pin, sleep leakage in the Liberty |
| what the kit's has that ours lacks | BIST port, bit mask, antenna data in the LEF, 2-D constraint tables | — |
