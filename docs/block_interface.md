# The block's interface: ports, protocol and the internal names benches probe

This page fixes what every part of the block work builds against (issues 10, 11, 12): the tiler and its netlister,
the control and decoder cells, the pattern test, and the hand-over views. Change it only together with all of them.

## Names
- Block (layout top cell and SPICE subcircuit): `sram<R>x<C>`, e.g. `sram16x16`, `sram32x32`, `sram8x8`.
  Sign-off: `make drc lvs pex CELL=sram16x16`; `make tile` = 16×16, `make tile32` = 32×32.
- R rows (word lines) and C columns (bits per word, no column mux: word width = C), each a power of two, 4…32.
  Address bits `a = log2(R)`.

## Ports (SPICE subcircuit order)
`CLK CS WE SLEEP NBLEN A0 … A<a-1> D0 … D<C-1> Q0 … Q<C-1> VDD VSS VDDC`

| port | dir | meaning |
|---|---|---|
| CLK | in | a rising edge starts one access (self-timed inside; the clock's high and low times only need their minimums) |
| CS | in | chip select, active high, sampled at the rising CLK edge; 0 = no access that cycle |
| WE | in | 1 = write D to word A, 0 = read word A to Q; sampled at the rising CLK edge |
| SLEEP | in | level, asynchronous: 1 = retention (header off, clamp holds VDDC; every WL low; the bitlines clamped to VDDC by bl_sleep, the precharge off; the replica word line on, so RBL = 0 and SE = SEI = 1: each sense amplifier latched with its isolation off; the periphery stays at VDD, not power-gated); CS must be 0 while SLEEP = 1 and until the wake time after SLEEP falls |
| NBLEN | in | static: 1 enables the negative-bitline boost on writes (the 0.9 V mode), 0 at 1.08–1.32 V |
| A0… | in | word address, A0 = LSB, sampled at the rising CLK edge |
| D0… | in | write data, sampled at the rising CLK edge |
| Q0… | out | read data; changes only after a read and holds until the next read (output latch) |
| VDD, VSS | power | periphery supply and ground; VDD is 0.9 V (NBLEN = 1) or 1.08–1.32 V |
| VDDC | power (out) | the array supply behind the header; exposed for observation and decoupling, never driven from outside |

In LEF, Liberty and Verilog the buses are `A[a-1:0]`, `D[C-1:0]`, `Q[C-1:0]`; in SPICE and in the layout's pin texts
`A0`, `D0`, `Q0`, ... (brackets stay out of SPICE node names).

## Protocol
- **Write:** CS = 1, WE = 1, A, D set up before the rising CLK edge and held after it (setup/hold from the Liberty).
- **Read:** CS = 1, WE = 0; Q is valid `t_access` after the rising CLK edge and holds until the next read.
- **Sleep:** after the last access has finished, SLEEP rises; the array keeps its data at the retention VDDC.
- **Wake:** SLEEP falls; the first access may have its CLK edge `t_wake_clk` later. The spec row *wake to a correct
  first read* is the time from SLEEP falling to Q valid and correct (all bits) for the first read, with that read's
  clock edge as early as it can be and still read correctly.
- Reads during sleep or before the wake time return X in the behavioural model; data is retained.

## Internal nets the benches probe (names kept in the netlister's netlist and as labels in the layout, so the
extracted netlist keeps them too)
`vddc` (= VDDC), `wl<r>` (word line r at its driver), `bl<c>`, `blb<c>` (bitlines of column c at the sense
amplifier's input), `se` (sense enable), `pcb` (precharge, active low), `nbl` (the boost node of the write drivers),
`boost`, `rbl` (replica bitline). In the RC-ladder netlist the nodes along a bitline are `bl<c>_<r>` (at row r's
cell); `bl<c>` is the periphery end.
