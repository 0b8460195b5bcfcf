# Logic cells: row decoder, data registers, control and timing

Three leaf cells, all ours, kit devices only (`sg13_lv_nmos`, `sg13_lv_pmos`; no kit standard cell or macro), one
cell a file with its parameters in `cells/<name>.yaml`, registered in `ipmarg.cells.REGISTRY` so that
`make drc lvs pex CELL=<name>` signs them off:

| cell | file | size (µm) | what | sign-off |
|---|---|---|---|---|
| `row_decoder` | `ipmarg/cells/row_decoder.py` | 22.99 × 19.04 (R = 16) | address inverters, predecoders gated by WLEN, a NAND2 a row, the `wl_driver` a row | DRC 0, LVS clean |
| `data_io` | `ipmarg/cells/data_io.py` | 4.21 × 8.96 (one column) | write-data latch D → DW/DWB, read-data latch OUT/OUTB → Q | DRC 0 (lone + 1×2 mirrored), LVS clean |
| `ctrl` | `ipmarg/cells/ctrl.py` | 22.99 × 32.02 (a = 4) | cycle flop, address/WE latches, precharge / word-line / write / sense / latch timing, write's `boost_timing` inside | DRC 0, LVS clean; post-layout bench |

DRC = the kit's full deck (main + extra rules + antenna, no density) through `ipmarg/signoff`; LVS = Magic
extraction against the cell's own flat netlist, netgen, pins and sizes compared. The planted layout faults of every
registered cell (spacing cut, mis-sized gate, shorted ports) come from `ipmarg/signoff/plant.py` (tests of `checks`);
the decoder adds its own (two rows crossed, below).

![row decoder](logic_row_decoder.png)
![data_io, a mirrored pair of columns](logic_data_io.png)
![ctrl](logic_ctrl.png)

## How they are built: one gate template, placed in rows, routed by our own router

`ipmarg/cells/logic_gates.py` — one row height and one slot pitch for every gate:

* row 2.82 µm, VSS rail (Metal1, 0.28 wide) along the bottom, VDD along the top; rows are tiled mirrored in y so
  neighbours share a rail and the NWell; NMOS band 0.31–0.75 (W = 0.44 µm a finger), PMOS band 1.80–2.50
  (W = 0.70 µm), gates vertical;
* slot pitch 0.41 µm = the Metal2 pitch (Mn.a 0.20 + Mn.b 0.21), so a Metal2 wire can run over every slot at
  once; diffusion (contact) slots and gate slots alternate, a cell of n slots is (n + 1) × 0.41 wide;
* gate pads on two levels in the gap between the bands (y = 0.97 and 1.58): a gate with different nets on its N and
  P device (a clocked inverter) is split in the gap; access points for the router at
  (x, 0.47) on an N contact column, (x, 2.12) on a P one, (x, 0.97 / 1.58) on a pad. The levels are the kit's rules
  stacked: Cnt.e 0.14 pad-to-Activ, M1.b 0.18 between the two pad landings (0.21 × 0.43 for V1.c and M1.d), a Metal2
  landing's end cap to the next level, NW.c/NW.d around the NWell at 1.06, pSD.i 0.30 around the PMOS gates;
* in-cell Metal1: a net on both bands of one column is strapped across the gap; VSS/VDD columns to their rail; a
  NAND/NOR output's second piece is joined by a Metal1 jog under the (high) pads; the jam latch's cross-coupling is
  two Metal1 links. Everything else is routed.

Gates used: `inv1..4` (fingers), `nand2`, `nand3`, `nor2`, `jlatch`, and the delay stages `stk2` (two series
devices of L = 0.30 µm a band), `stk3` (three), `stk3l` (three of L = 0.44 µm). Delay of a stage driving the next
(pre-layout): min inverter 19–78 ps, stk2 160–480 ps, stk3 340–990 ps (ff/−40 °C/1.2 V … ss/125 °C/0.9 V).

**Jam latch** (`jlatch`, one row of 9 slots, 4.1 µm): two NMOS pass gates on the enable G write D and DB into a
cross-coupled pair of weak (L = 0.30 µm) inverters: X = D while G = 1, held while G = 0. One enable net, no
complement, so the data registers need one Metal3 bar each for LT and LE (a transmission-gate latch needs four
bars and did not route in a 4.21 µm column). The write is a ratio fight like a bitcell write: the pass NMOS in
series with the driver's NMOS against the latch's L = 0.30 µm PMOS; it holds at sf/−40 °C (the bench writes and
reads at every corner).

`ipmarg/cells/logic_block.py` places the gates in rows (left to right, a tap at the left end of every row, a rail
column shared where two gates meet with rail columns), draws rails, wells, pSD and the Metal2 power straps, and
writes the flat netlist that is the LVS reference. `ipmarg/cells/logic_route.py` routes on Metal2 (vertical) and
Metal3 (horizontal), with Metal4 only where a cell does not route on two layers (the 32-row decoder): grid = slot
pitch in x, the template's access levels in y; legality is geometric (a node or wire piece conflicts with another
net's when their drawn boxes are closer than Mn.b / Vn.b, euclidean, fixed shapes block what they come near), runs
are at least a grid step long and vias never stack on one node (Mn.d), and nets are routed by negotiated
congestion (PathFinder: every net by A*, then only the nets in a conflict, shared nodes costing more each time).
The routed cells are cached on disk (`build/cache/logic_cells`, keyed by the parameters and the cell sources):
routing ctrl takes 5–25 s, reading it back 0.2 s.

## `row_decoder` (R = 4, 8, 16, 32)

WL<r> = WLEN AND (A == r). The a = log2 R address bits split in a low group of a // 2 bits, whose predecode lines
P<k> = WLEN AND (A_low == k) (NAND + INV) carry the enable, and a high group Q<k> = (A_high == k) (NAND + INV, or an
inverter for one bit); row r: WLB<r> = NAND2(P, Q) into the existing `wl_driver` of that row (its drawing copied in,
rows mirrored as the array), which drives WL<r> on Metal3. Every word line is low while WLEN = 0.

| R | size (µm) | word rows from y0 | routed on |
|---|---|---|---|
| 4 | 21.35 × 6.64 | 1.88 (one logic row below the word rows) | M2, M3 |
| 8 | 25.45 × 9.52 | 0 | M2, M3 |
| 16 | 22.99 × 19.04 | 0 | M2, M3 |
| 32 | 19.71 × 38.08 | 0 | M2, M3, M4 |

Abutment (for the tiler): word row r spans y0 + 1.19 r … y0 + 1.19 (r + 1), odd rows mirrored like the array; WL<r>
on Metal3 at y = y0 + 1.19 r + 0.595 reaching the right edge, which abuts the array's left edge (the tile leaves
the NWell clearance and bridges WL on Metal3). The wl_driver column is the rightmost 5.36 µm; its bottom and top
rows' ties straddle the word rows' outer edges (0.39 µm of NWell beyond), as the array's do. Inputs A<i>, WLEN: Metal2
pins at the bottom edge (R = 16: x = 2.46, 3.69, 4.51, 5.74, WLEN 7.38; `row_decoder.build(p).port_xy` for any R).
Power: Metal2 straps VSS x = 0.41, VDD x = 1.23 (pins at the bottom), a second pair over the wl_driver column
joined by Metal3 buses along the bottom (VSS) and top (VDD) edges. The wl_driver leaves a 0.02 µm pSD notch where
two of its rows meet bottom to bottom; the decoder fills it.

## `data_io` (one column, 4.21 µm)

Input latch: D → DW (= D) and DWB (= NOT D) for the write driver's D / DB, transparent while LT = 1 (ctrl closes it
at the rising CLK edge and keeps it closed for the whole access). Output latch: the sense amplifier's OUT / OUTB →
Q, transparent while LE = 1 (a pulse on reads only, after the amplifier has resolved), so Q changes only after a
read. It takes both amplifier outputs: with a local inverter of OUT (one pin fewer) the amplifier's small output
inverter lost the fight against the latch through the other pass gate in the bench (Q read wrong at tt/27 °C); fed
differentially, the low side pulls its node down and the latch flips.

Abutment: drawn for an even column, odd columns mirrored in x. Pins (column frame): top edge Metal2 DWB x = 0.41,
DW 0.82, SAOB 2.46, SAO 3.28; bottom edge Metal2 D x = 1.23, Q 2.46; Metal3 bars LE y = 3.07, LT y = 5.89 across
the full width (abut into row lines). VSS Metal2 strap centred on the left edge, VDD on the right edge, each drawn
whole with its Via1 landings, shared by the mirrored neighbour; Metal1 rails across the width (VSS y = 0.25, 5.89;
VDD y = 3.07, 8.71); taps straddle the right edge (shared by the pair). Metal1–Metal3 only.

## `ctrl` (a = 2..5)

Ports: `CLK CS WE SLEEP NBLEN A0..A<a-1> SE AQ0..AQ<a-1> WLEN RWLB PCB WEN BOOST LT LE DROOP DROOPB VDD VSS`.

| signal | logic | timing contract |
|---|---|---|
| ACT | cycle flop (six NANDs, asynchronous clear): set by CLK rising with CS = 1, cleared by DONE or SLEEP | one edge, one access; CLK's high/low times only need their minimums |
| LT | NOR(CLK, ACT) → drivers | the address/WE/data latches close at the CLK edge, stay closed while ACT |
| PCB | ACT ∨ WLEN ∨ WEN ∨ SLEEP | precharge off before the word line, on only after WL and WEN are off; off in sleep |
| WLEN | ACT ∧ PCB ∧ ¬(SE ∨ WSTOP) | reads: the replica's SE ends it (self-timed); writes: WSTOP |
| RWLB | NAND2(x, x), x = NAND2(NAND3(WLEN, read, read), ¬SLEEP) | the replica column's word line (its own driver) through the decoder's own gate sequence from WLEN (the low-address line's NAND3, the line driver, the row NAND2): RWL rises with the row word line (the schematic block: RWLB and WLB0 within 1 ps at tt/27 °C). Low in sleep: the replica cells then hold RBL at 0, SE/SEI stay high, the sense amplifiers sit latched with their isolation off (docs/pattern.md, "Retention leakage of the block") |
| WEN | WE latched ∧ ACT ∧ PCB through a copy of the decoder path | rises 50–420 ps after the word line (never > 0.1 ns before it), falls after WL |
| WSTOP | WEN + `write_stages` stk3l stages | the write word-line pulse (≥ 1.8 ns at the fastest corner) |
| BOOST | write's `boost_timing` (drawn inside ctrl, its WE on WEN) | ≥ 1.0 ns of word line after BOOST |
| LE | SE + `sense_stages` stk2 ∧ read ∧ ACT | opens after the sense amplifier has resolved |
| DONE | LE + `latch_stages` stk2 (read) ∨ WSTOP + `write_done_stages` stk2 (write) | clears ACT |
| DROOP / DROOPB | WEN delayed, and its complement a gate later | vddc_droop's write assist |

SLEEP is not buffered: the pin drives vddc_header and bl_sleep directly (tile); inside ctrl it clears the cycle
flop, holds PCB high and, through one inverter, holds RWLB low. NBLEN goes to boost_timing only.

Until issue 18's mend RWLB was NAND2(WLEN, read), two gates shorter than the decoder's path to a row's WLB (NAND3,
line driver, row NAND2): in the whole block RWL led the row word line by 80 ps (schematic) to 216 ps (extracted), and
SE fired with 1–6 mV on the bitlines (the replica bench's control model had the two paths equal, the block did not).
The logic rows were refilled at 0.99 (11 rows, 22.99 × 32.02 µm); where two rows' taps met end to end their pSD
touched at a corner (pSD.a/b at a point): `logic_block._heal_psd_corners` joins such corners with a pSD square.

Abutment: as wide as `row_decoder(2^a)`; it sits directly under the decoder (≥ 0.4 µm gap for the wl_driver
ties); AQ<i> and WLEN leave at the top edge exactly under the decoder's A<i>/WLEN pins (Metal2, bridged straight
up). Block inputs at the bottom edge on Metal2 (a = 4: CLK 2.87, CS 3.28, WE 4.92, SLEEP 5.33, A0..A3 7.38, 8.61,
9.02, 9.43, NBLEN 13.21); the row outputs on the right edge on Metal3 (a = 4: BOOST y = 3.04, SE 5.89 (in), RWLB
8.71, PCB 11.53, WEN 14.35, LT 17.17, LE 19.99, DROOP 22.81, DROOPB 25.63). Power: Metal2 straps VSS x = 0.41, VDD
x = 1.23. boost_timing (write's cell, 9.93 × 4.93 µm) is drawn in the bottom-right corner from its own layout at
build time; the two logic rows beside it end short of it.

## Bench (`ipmarg periph --cell ctrl`, `make logic`, `make logic-post`)

`ipmarg/logic/bench.py`, `ipmarg/benches/logic_ctrl.cir.j2`: ctrl, row_decoder (16 rows) and the data registers
as transistors (schematic, or extracted with R and C by `--post-layout`), one real `sense_amp` on column 0 (ideal
bitlines 100 mV apart, the bottom of the BL-swing window); bench elements only around them: piecewise-linear
sources for CLK, CS, WE, SLEEP, NBLEN (1 at 0.9 V), A, D; each word line loaded by 200 Ω + 33 fF (a 16-cell row,
extracted bitcell WL capacitance); the replica column as its wl_driver on RWLB, an ideal 40 fF replica bitline
discharged while RWL is high and recharged while PCB is low, SE an ideal comparator at 0.8 VDD; columns 1.. as
ideal sense-amplifier outputs once SE, delayed 0.2 ns, is high; lumped loads on PCB (45 fF), WEN (40 fF), BOOST
(50 fF), DROOP/DROOPB (30/60 fF), DW/DWB (4 fF), Q (10 fF), the LT/LE bars (10 fF + the columns not simulated).
The program: wake, write word 5, read word 5, an idle cycle (CS = 0) with a new address, read word 10, write word
15, sleep. `ipmarg/logic/setup_hold.py` sweeps the A0, D0 and CS edges against CLK (25 ps steps) in the same run.

Limits (`ipmarg.logic.bench.LIMITS`, the verdict and the tests): every read returns its data on Q, every write
drives DW/DWB, only the addressed word line rises, idle and sleep keep every word line low and PCB high in sleep;
write WL pulse ≥ 1.8 ns; WL ≤ 0.1 ns after WEN; WEN falls ≥ 50 ps after WL; PCB rises ≥ 50 ps before WL and falls ≥
50 ps after it; LE opens after the real sense amplifier's output (≥ 0 ps); WL ≥ 1.0 ns after BOOST (0.9 V);
setup ≤ 200 ps, hold ≤ 250 ps.

Results (`make logic` / `make logic-post`, 2026-12-16): pre-layout, every corner and temperature at 0.9 and 1.2 V
passes (the bench's behavioural sources now drive through 100 ohm; before, the ss 0.9 V run gave up its last step at
the stop time). Post-layout (extracted ctrl, decoder, data latches): tt and ss at 1.2 V pass (clock-to-Q
2.45–3.04 ns); **the ss and ff 0.9 V runs abort** (ngspice "timestep too small" at 74 ns of 107 ns, in the sleep
step): no verdict there yet (README, What does not hold yet). An earlier reading of "sleep: PCB not high" at ss
0.9 V came from the truncated waveform.

## Tests (CI) and make targets

* `tests/test_04_logic_cells.py`: kit devices only; word-line pitch and pins of the decoder (R = 4, 16, 32); ctrl
  as wide as the decoder and its AQ/WLEN under the decoder's pins (a = 4, 5); data_io pins at their edges; LVS of
  the three cells; planted fault: decoder rows 5 and 6 crossed in the layout → LVS fails.
* `tests/test_04_logic_bench.py`: pre-layout ff/−40 °C/1.2 V and ss/125 °C/0.9 V, post-layout tt/27 °C/1.2 V,
  setup/hold tt/27 °C/1.2 V (two data columns as transistors, the rest as load); every figure within LIMITS;
  planted fault: the write chain cut to one stage → the verdict fails on `wl_write_pulse_ns` alone.
* CI time: about 3–4 min on 2 cores together (most of it the four transistor-level runs).
* `make logic` / `make logic-post` (full matrix), `make pex CELL=ctrl` (extraction + the post-layout matrix),
  `make logic-png`. DRC of the three cells: the batch of `tests/test_01_drc_cells.py` (every registered cell).
