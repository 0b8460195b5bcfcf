# 6T, 6T with each drawn assist, and 8T on SG13G2: which cell below which supply

The designer's question: **below which VDD does the 8T's area pay for itself on SG13G2?** Answered here with the
drawn cells of this kit — the 6T `bit6t` (`docs/signoff.md`), its drawn assists (the negative-BL boost of the write
driver, `docs/periphery.md`; the VDDc/VSSc read assist `rd_assist` and the WL underdrive `wl_driver_ud`,
`docs/next_release.md`) and the 8T `bit8t` (`docs/next_release.md` §3) — each simulated by the benches of this kit.

Reproduce every number on this page (`make next` runs all of it; `NEXT_OUT` = build/next):

```
make next-benches next-sweep                          # the per-cell matrices at 0.9 V (docs/next_release.md)
python -m ipmarg.next.vmin --out build/next --runs 40 --seed 11 --jobs 2          # the lowest supplies
python -m ipmarg.next.compare --results build/next --fill docs/cell_comparison.md # the tables below
```

## Variants

| variant | read | write |
|---|---|---|
| 6T, no assist | through WL (read SNM, Iread of the 6T) | WL sweep, bitline at 0 V |
| 6T + negative-BL boost | as 6T | bitline at the drawn boost's level (extracted, sf/−40 °C, cap_bcs: −159 mV at 0.9 V, ∝ VDD) |
| 6T + VDDc/VSSc read assist + boost | `rd_assist` at its design point (VDDH = VDD + 0.1 V, VSSL = −0.1 V), the levels the drawn cell reaches | as the boost (RA = 0 in writes) |
| 6T + rd_assist as VDDc raise only + boost | the same cell with VSSL = VSS (no isolated p-well needed) | as the boost |
| 6T + WL underdrive + boost | `wl_driver_ud` with UDEN = 1, the WL level it gives at each corner | as the boost (UDEN = 0 in writes) |
| 8T, no assist | read port (disturb-free: the read margin is the hold SNM at the supply) | the 6T core's WL sweep |
| 8T + negative-BL boost | as 8T | as the boost |

Every 6T variant but the first carries the boost: without it the 6T's write margin is 153 mV at sf/−40 °C and 0.9 V,
below the 250 mV write row at every supply up to 1.2 V (next section), so "6T with a read assist" alone is not a
working cell. The same holds for the 8T, whose write port is the 6T core.

## Area per bit

The cell plus the periphery that exists only because of the variant, on a 16 × 16 tile (16 rows a column): the
write driver with its boost capacitor counted whole (as the spec's periphery-share row does), the rd_assist cell a
column, the underdrive's extra width of the WL driver a row, the 8T's second word-line driver (RWL) a row, and the
isolated p-well that a moving VSSc needs (estimated from the kit's rules; not drawn). Made by
`ipmarg.next.compare.areas()` from the drawn layouts' prBoundary.

<!-- BEGIN cmp_area -->
| variant | area per bit (µm²) | what is counted |
|---|---|---|
| 6T, no assist | 5.01 | cell |
| 6T + negative-BL boost | 6.25 | cell + write driver with boost /16 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 9.92 | cell + write driver /16 + rd_assist /16 + the isolated p-well's ring and spacing (2.36, estimate from the kit's rules, not drawn) |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 7.56 | cell + write driver /16 + rd_assist /16 (no isolation needed) |
| 6T + WL underdrive + negative-BL boost | 6.36 | cell + write driver /16 + (wl_driver_ud - wl_driver) /16 |
| 8T, no assist | 6.99 | cell + RWL driver /16 |
| 8T + negative-BL boost | 8.23 | cell + RWL driver /16 + write driver /16 |
<!-- END cmp_area -->

## Side by side at 0.9 V

Worst over the 15 corner/temperature pairs, tt/27 °C in brackets; per-corner tables below (worst over the three
temperatures). Sources: `ipmarg cell` (6T), `ipmarg periph --cell rd_assist | wl_driver_ud`, `ipmarg cell
cells/bit8t.yaml`, and, for the boost, the cell bench's write sweep with the bitline at the boost's level. Read
delay and energy of every 6T variant come from one bench (`ipmarg/next/rd_bench.py`: 16 real cells, the same ideal
WL driver, WL self-timed off at a 300 mV bitline swing); the underdrive's cost is measured on its own bench against
UDEN = 0 and added; the 8T's come from its read-bitline bench with the same drivers (`ipmarg/next/rbl8t.py`).
Energy per bit = a 16-bit row access / 16. Leakage: the cell's standby current at the supply (VDDc = BL = VDD,
WL = 0; the 8T's read stack included), plus the rd_assist cell's own per bit.

<!-- BEGIN cmp_09 -->
| figure | unit | 6T, no assist | 6T + negative-BL boost | 6T + VDDc/VSSc read assist + negative-BL boost | 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 6T + WL underdrive + negative-BL boost | 8T, no assist | 8T + negative-BL boost |
|---|---|---|---|---|---|---|---|---|
| supply | V | 0.90 | 0.90 | 0.90 | 0.90 | 0.90 | 0.90 | 0.90 |
| area per bit (cell + its extra periphery) | um2 | 5.01 | 6.25 | 9.92 | 7.56 | 6.36 | 6.99 | 8.23 |
| read stability: read SNM (8T: disturb-free = hold SNM) | mV | 171.7 (219.4) | 171.7 (219.4) | 226.2 (291.7) | 216.5 (275.2) | 209.1 (255.8) | 314.4 (374.0) | 314.4 (374.0) |
| write margin (WL sweep) | mV | 153.2 (231.2) | 311.2 (395.3) | 311.2 (395.3) | 311.2 (395.3) | 311.2 (395.3) | 153.2 (231.2) | 311.2 (395.3) |
| read current | uA | 16.7 (26.1) | 16.7 (26.1) | 28.7 (39.7) | 17.2 (26.6) | 10.7 (16.8) | 17.5 (27.0) | 17.5 (27.0) |
| read delay (WL on -> 100 mV) | ns | 0.186 (0.142) | 0.186 (0.142) | 0.138 (0.11) | 0.183 (0.141) | 0.312 (0.22) | 0.231 (0.178) | 0.231 (0.178) |
| standby leakage per bit (VDD = supply) | nA | 6.77 (0.0228) | 6.77 (0.0228) | 12.1 (0.0573) | 9.11 (0.035) | 6.77 (0.0228) | 8.13 (0.0276) | 8.13 (0.0276) |
| read energy per bit (16-bit row access) | fJ | 6.61 (5.75) | 6.61 (5.75) | 11.1 (9.64) | 7.26 (6.44) | 6.36 (5.66) | 8.41 (7.5) | 8.41 (7.5) |

read stability: read SNM (8T: disturb-free = hold SNM) (mV), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 193.5 | 214.4 | 173.1 | 215.9 | 171.7 |
| 6T + negative-BL boost | 193.5 | 214.4 | 173.1 | 215.9 | 171.7 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 253.7 | 283.3 | 226.2 | 280.0 | 228.2 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 241.4 | 267.8 | 216.5 | 266.1 | 217.0 |
| 6T + WL underdrive + negative-BL boost | 229.0 | 247.0 | 209.1 | 241.4 | 219.3 |
| 8T, no assist | 336.2 | 359.7 | 314.4 | 352.5 | 314.8 |
| 8T + negative-BL boost | 336.2 | 359.7 | 314.4 | 352.5 | 314.8 |

write margin (WL sweep) (mV), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 199.2 | 165.2 | 235.2 | 153.2 | 249.2 |
| 6T + negative-BL boost | 361.2 | 325.2 | 401.3 | 311.2 | 413.3 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 361.2 | 325.2 | 401.3 | 311.2 | 413.3 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 361.2 | 325.2 | 401.3 | 311.2 | 413.3 |
| 6T + WL underdrive + negative-BL boost | 361.2 | 325.2 | 401.3 | 311.2 | 413.3 |
| 8T, no assist | 199.2 | 165.2 | 235.2 | 153.2 | 249.2 |
| 8T + negative-BL boost | 361.2 | 325.2 | 401.3 | 311.2 | 413.3 |

read current (uA), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 24.5 | 16.7 | 35.0 | 20.3 | 29.4 |
| 6T + negative-BL boost | 24.5 | 16.7 | 35.0 | 20.3 | 29.4 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 38.3 | 28.7 | 48.8 | 33.3 | 43.2 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 25.1 | 17.2 | 35.7 | 20.9 | 30.1 |
| 6T + WL underdrive + negative-BL boost | 15.8 | 10.7 | 23.3 | 14.8 | 15.6 |
| 8T, no assist | 24.6 | 17.5 | 34.4 | 20.9 | 29.3 |
| 8T + negative-BL boost | 24.6 | 17.5 | 34.4 | 20.9 | 29.3 |

read delay (WL on -> 100 mV) (ns), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 0.151 | 0.186 | 0.125 | 0.167 | 0.137 |
| 6T + negative-BL boost | 0.151 | 0.186 | 0.125 | 0.167 | 0.137 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 0.116 | 0.138 | 0.0974 | 0.126 | 0.106 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 0.149 | 0.183 | 0.123 | 0.165 | 0.136 |
| 6T + WL underdrive + negative-BL boost | 0.231 | 0.312 | 0.176 | 0.221 | 0.265 |
| 8T, no assist | 0.193 | 0.231 | 0.161 | 0.211 | 0.176 |
| 8T + negative-BL boost | 0.193 | 0.231 | 0.161 | 0.211 | 0.176 |

standby leakage per bit (VDD = supply) (nA), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 1.3 | 0.154 | 6.77 | 0.961 | 2.45 |
| 6T + negative-BL boost | 1.3 | 0.154 | 6.77 | 0.961 | 2.45 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 2.52 | 0.336 | 12.1 | 2.32 | 4.14 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 1.75 | 0.219 | 9.11 | 2.01 | 2.63 |
| 6T + WL underdrive + negative-BL boost | 1.3 | 0.154 | 6.77 | 0.961 | 2.45 |
| 8T, no assist | 1.58 | 0.183 | 8.13 | 1.06 | 3.07 |
| 8T + negative-BL boost | 1.58 | 0.183 | 8.13 | 1.06 | 3.07 |

read energy per bit (16-bit row access) (fJ), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 5.86 | 5.37 | 6.61 | 5.66 | 6.18 |
| 6T + negative-BL boost | 5.86 | 5.37 | 6.61 | 5.66 | 6.18 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 9.81 | 9.24 | 11.1 | 9.48 | 10.4 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 6.53 | 6.11 | 7.26 | 6.33 | 6.86 |
| 6T + WL underdrive + negative-BL boost | 5.7 | 5.44 | 6.36 | 5.57 | 6 |
| 8T, no assist | 7.76 | 7.22 | 8.41 | 7.48 | 8.05 |
| 8T + negative-BL boost | 7.76 | 7.22 | 8.41 | 7.48 | 8.05 |
<!-- END cmp_09 -->

## The lowest working supply

Two criteria, each split into the read side and the write side; a variant works from the larger of its two
(`ipmarg/next/vmin.py`):

* **spec Vmin**: the lowest supply from which up the spec's read and write rows hold at the conditions that limit
  them on this cell — read SNM ≥ 155 mV (row `read_snm`) at fs/125 °C and tt/27 °C, Iread ≥ 10 µA (row `iread_ss`) at
  ss/−40 °C, write margin ≥ 250 mV (row `write_margin_negbl`) at sf/−40 °C; grids 0.35–1.2 V (DC benches) and
  0.5–1.0 V (the drawn read assists' transient benches), 50 mV steps.
* **Monte Carlo Vmin**: the lowest supply where μ − 5.74σ of the limiting margin stays ≥ 0 (5.74σ: the room of a
  1 Mb array, `spec/sg13g2_6t.yaml`; Mann 2010 Eq. 4–6, `shared/refs/mann2010_assist_margin_6t_sram.txt:239–249`),
  per state (the worse), 40 samples of the kit's mismatch per point, at the margin's limiting condition (read SNM
  at fs/125 °C; the 8T's hold SNM at its worst condition of the nominal runs; write margin at sf/−40 °C),
  interpolated between grid points. Benches: `ipmarg.mc.bench.run_kit` (ipmarg mc's own) for the 6T read, every
  write margin and the 8T's hold; the rd_assist read by translation (VSSc moved to 0 with every other terminal:
  exact, the bodies follow VSSc); the WL-underdrive read by `benches/next_mc_read.cir.j2` at the WL level the
  drawn driver gives (ipmarg mc's read bench holds WL at VDD).

<!-- BEGIN cmp_vmin_table -->
| variant | area per bit (µm²) | read SNM row from (V) | write row from (V) | **spec Vmin** (V) | Iread row (10 µA) from (V) | read works (1 µA) from (V) | read μ−5.74σ ≥ 0 from (V) | write μ−5.74σ ≥ 0 from (V) | **lowest working VDD** (V) |
|---|---|---|---|---|---|---|---|---|---|
| 6T, no assist | 5.01 | 0.85 | 1.1 | **1.1** | 0.85 | 0.65 | 0.46 | 0.84 | **0.84** |
| 6T + negative-BL boost | 6.25 | 0.85 | 0.85 | **0.85** | 0.85 | 0.65 | 0.46 | 0.608 | **0.65** |
| 6T + VDDc/VSSc read assist + negative-BL boost | 9.92 | 0.55 | 0.85 | **0.85** | 0.75 | 0.55 | 0.5 | 0.608 | **0.608** |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 7.56 | 0.6 | 0.85 | **0.85** | 0.85 | 0.65 | 0.5 | 0.608 | **0.65** |
| 6T + WL underdrive + negative-BL boost | 6.36 | 0.7 | 0.85 | **0.85** | 0.9 | 0.7 | 0.5 | 0.608 | **0.7** |
| 8T, no assist | 6.99 | 0.5 | 1.1 | **1.1** | 0.85 | 0.65 | 0.35 | 0.84 | **0.84** |
| 8T + negative-BL boost | 8.23 | 0.5 | 0.85 | **0.85** | 0.85 | 0.65 | 0.35 | 0.608 | **0.65** |
<!-- END cmp_vmin_table -->

## Side by side at each variant's spec Vmin

The same tables as at 0.9 V, each variant at its own spec Vmin (the supply row of the table), over the 15 pairs.

<!-- BEGIN cmp_vmin -->
| figure | unit | 6T, no assist | 6T + negative-BL boost | 6T + VDDc/VSSc read assist + negative-BL boost | 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 6T + WL underdrive + negative-BL boost | 8T, no assist | 8T + negative-BL boost |
|---|---|---|---|---|---|---|---|---|
| supply | V | 1.10 | 0.85 | 0.85 | 0.85 | 0.85 | 1.10 | 0.85 |
| area per bit (cell + its extra periphery) | um2 | 5.01 | 6.25 | 9.92 | 7.56 | 6.36 | 6.99 | 8.23 |
| read stability: read SNM (8T: disturb-free = hold SNM) | mV | 197.2 (259.9) | 163.2 (207.6) | 221.1 (282.9) | 210.0 (265.6) | 198.6 (239.3) | 363.4 (433.3) | 300.0 (356.6) |
| write margin (WL sweep) | mV | 257.2 (337.3) | 277.2 (359.3) | 277.2 (359.3) | 277.2 (359.3) | 277.2 (359.3) | 257.2 (337.3) | 277.2 (359.3) |
| read current | uA | 39.5 (54.5) | 12.0 (20.3) | 22.6 (32.8) | 12.5 (20.8) | 7.9 (13.3) | 45.1 (59.6) | 12.5 (20.8) |
| read delay (WL on -> 100 mV) | ns | 0.12 (0.0999) | 0.22 (0.161) | 0.155 (0.121) | 0.215 (0.158) | 0.381 (0.254) | 0.147 (0.124) | 0.275 (0.202) |
| standby leakage per bit (VDD = supply) | nA | 7.57 (0.0341) | 6.58 (0.0211) | 11.9 (0.0556) | 8.92 (0.0333) | 6.58 (0.0211) | 9.08 (0.0413) | 7.89 (0.0255) |
| read energy per bit (16-bit row access) | fJ | 10.2 (9.09) | 5.89 (5.02) | 10.2 (8.94) | 6.57 (5.69) | 5.72 (5.02) | 13.2 (12.3) | 7.44 (6.62) |

read stability: read SNM (8T: disturb-free = hold SNM) (mV), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 224.8 | 254.5 | 197.2 | 250.0 | 200.8 |
| 6T + negative-BL boost | 184.7 | 203.0 | 166.4 | 206.6 | 163.2 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 246.9 | 274.3 | 221.1 | 272.7 | 221.7 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 234.1 | 258.3 | 211.0 | 258.4 | 210.0 |
| 6T + WL underdrive + negative-BL boost | 216.1 | 231.7 | 198.6 | 228.8 | 206.8 |
| 8T, no assist | 389.4 | 418.7 | 363.4 | 409.0 | 367.6 |
| 8T + negative-BL boost | 321.3 | 342.5 | 301.0 | 336.3 | 300.0 |

write margin (WL sweep) (mV), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 303.2 | 265.2 | 349.3 | 257.2 | 353.3 |
| 6T + negative-BL boost | 327.2 | 293.2 | 363.3 | 277.2 | 379.3 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 327.2 | 293.2 | 363.3 | 277.2 | 379.3 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 327.2 | 293.2 | 363.3 | 277.2 | 379.3 |
| 6T + WL underdrive + negative-BL boost | 327.2 | 293.2 | 363.3 | 277.2 | 379.3 |
| 8T, no assist | 303.2 | 265.2 | 349.3 | 257.2 | 353.3 |
| 8T + negative-BL boost | 327.2 | 293.2 | 363.3 | 277.2 | 379.3 |

read current (uA), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 51.0 | 39.5 | 63.2 | 44.9 | 56.8 |
| 6T + negative-BL boost | 18.5 | 12.0 | 27.7 | 15.0 | 22.8 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 31.9 | 22.6 | 42.1 | 26.9 | 37.0 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 19.2 | 12.5 | 28.4 | 15.6 | 23.4 |
| 6T + WL underdrive + negative-BL boost | 12.2 | 7.9 | 18.7 | 11.4 | 12.1 |
| 8T, no assist | 56.3 | 45.1 | 68.1 | 50.5 | 62.1 |
| 8T + negative-BL boost | 18.4 | 12.5 | 26.8 | 15.2 | 22.4 |

read delay (WL on -> 100 mV) (ns), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 0.103 | 0.12 | 0.0895 | 0.111 | 0.0963 |
| 6T + negative-BL boost | 0.173 | 0.22 | 0.139 | 0.194 | 0.154 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 0.128 | 0.155 | 0.106 | 0.14 | 0.117 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 0.17 | 0.215 | 0.137 | 0.19 | 0.152 |
| 6T + WL underdrive + negative-BL boost | 0.27 | 0.381 | 0.201 | 0.257 | 0.322 |
| 8T, no assist | 0.13 | 0.147 | 0.115 | 0.138 | 0.122 |
| 8T + negative-BL boost | 0.221 | 0.275 | 0.181 | 0.246 | 0.199 |

standby leakage per bit (VDD = supply) (nA), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 1.47 | 0.177 | 7.57 | 1.05 | 2.8 |
| 6T + negative-BL boost | 1.25 | 0.149 | 6.58 | 0.94 | 2.37 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 2.48 | 0.331 | 11.9 | 2.3 | 4.06 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 1.71 | 0.213 | 8.92 | 1.99 | 2.54 |
| 6T + WL underdrive + negative-BL boost | 1.25 | 0.149 | 6.58 | 0.94 | 2.37 |
| 8T, no assist | 1.78 | 0.21 | 9.08 | 1.15 | 3.49 |
| 8T + negative-BL boost | 1.53 | 0.177 | 7.89 | 1.03 | 2.97 |

read energy per bit (16-bit row access) (fJ), worst over −40/27/125 °C:

| variant | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 6T, no assist | 9.16 | 8.49 | 10.2 | 8.84 | 9.66 |
| 6T + negative-BL boost | 5.2 | 4.78 | 5.89 | 4.98 | 5.42 |
| 6T + VDDc/VSSc read assist + negative-BL boost | 9.08 | 8.64 | 10.2 | 8.8 | 9.6 |
| 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost | 5.92 | 5.53 | 6.57 | 5.69 | 6.15 |
| 6T + WL underdrive + negative-BL boost | 5.17 | 4.95 | 5.72 | 5 | 5.27 |
| 8T, no assist | 12.3 | 11.4 | 13.2 | 11.9 | 12.7 |
| 8T + negative-BL boost | 6.82 | 6.34 | 7.44 | 6.59 | 7.11 |
<!-- END cmp_vmin -->

## Answer

The smallest (area per bit) variant that still works, as the supply falls, under four readings of "works"
(computed by `ipmarg.next.compare.answer` from the table above):

<!-- BEGIN cmp_answer -->
* **working with mismatch (read and write μ − 5.74σ ≥ 0, read current ≥ 1 µA at ss/−40 °C)** — 1.200 → 0.840 V: 6T, no assist (5.01 µm²); 0.835 → 0.650 V: 6T + negative-BL boost (6.25 µm²); 0.645 → 0.610 V: 6T + VDDc/VSSc read assist + negative-BL boost (9.92 µm²); 0.605 → 0.350 V: nothing works.
  → on this reading the 8T is never the smallest working cell.
* **meeting the spec's read-SNM and write rows (drawn boost), the read working** — 1.200 → 1.100 V: 6T, no assist (5.01 µm²); 1.095 → 0.850 V: 6T + negative-BL boost (6.25 µm²); 0.845 → 0.350 V: nothing works.
  → on this reading the 8T is never the smallest working cell.
* **meeting the spec's read-SNM row with the read working, the write assumed assisted enough (areas without the write driver)** — 1.200 → 0.850 V: 6T, no assist (5.01 µm²); 0.845 → 0.700 V: 6T + WL underdrive + negative-BL boost (5.11 µm²); 0.695 → 0.650 V: 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost (6.32 µm²); 0.645 → 0.550 V: 6T + VDDc/VSSc read assist + negative-BL boost (8.68 µm²); 0.545 → 0.350 V: nothing works.
  → on this reading the 8T is never the smallest working cell.
* **stability only: the spec's read-SNM row, read speed and the write set aside (areas without the write driver)** — 1.200 → 0.850 V: 6T, no assist (5.01 µm²); 0.845 → 0.700 V: 6T + WL underdrive + negative-BL boost (5.11 µm²); 0.695 → 0.600 V: 6T + rd_assist as VDDc raise only (VSSL = VSS) + negative-BL boost (6.32 µm²); 0.595 → 0.500 V: 8T + negative-BL boost (6.99 µm²); 0.495 → 0.350 V: nothing works.
  → the 8T's area pays for itself **below 0.600 V** on this reading.
<!-- END cmp_answer -->

**Below which VDD does the 8T's area pay for itself on SG13G2? On stability alone, below 0.60 V; counting read
current and mismatch as this kit does, at no supply.**

* *Stability alone* (the spec's 155 mV read-SNM row, nominal, worst corner): the bare 6T holds it down to 0.85 V,
  the WL underdrive to 0.70 V, the VDDc raise of `rd_assist` to 0.60 V, the combined VDDc/VSSc assist to 0.55 V,
  and the 8T to 0.50 V (its read is its hold). Below 0.60 V the only 6T option is the combined assist, whose
  isolated p-well makes it 8.7 µm² a bit against the 8T's 7.0: **there the 8T's extra 32 % of cell area pays for
  itself.** Above 0.60 V a drawn 6T read assist costs less area (0.1–1.3 µm² a bit) than the 8T's 2.0.
* *With mismatch at 5.74σ* (1 Mb), the 6T's read margin is not what fails: at fs/125 °C its μ − 5.74σ stays above
  0 down to 0.46 V, because its cell ratio of 3.5 leaves a read SNM σ of only ≈ 11 mV. What stops the cells is the
  write (the same 6T core in the 8T: 0.84 V unassisted, 0.61 V with the drawn boost) and the **read current**:
  at ss/−40 °C the 6T and the 8T (read stack 0.40 µm) both fall below 1 µA — no 100 mV on the bitline within 1 ns —
  under 0.65 V (0.56 and 0.61 µA at 0.60 V). Only the combined VDDc/VSSc assist, which raises Iread by 40–80 %, reads lower (0.55 V) and so takes
  the 6T to 0.61 V (write-limited). An 8T whose read stack were widened to read there would need ≈ 5× the width at
  0.55 V (0.18 µA at 0.40 µm), several µm² a bit: it never becomes the smallest working cell.
* *By the spec's rows as they stand* (write 250 mV with the drawn boost), nothing works below 0.85 V: the boost's
  level scales with VDD and the write row, a constant 250 mV, fails first for 6T and 8T alike. A stronger write
  assist is the first thing a sub-0.85 V design needs, whichever cell it uses.

So on SG13G2, with this 6T (cell ratio 3.5, 5.01 µm²), the 8T is the better cell only for a design that must meet a
fixed read-SNM floor below 0.6 V and can accept its read speed there; a design limited by yield at 5.74σ or by read
current is better served by the 6T with a drawn read assist (the VDDc raise alone, 6.3 µm² a bit without the write
driver, or with VSSc too, down to 0.61 V).

Limits: Vmin grids in 50 mV steps (0.5–1.0 V for the drawn read assists' transient benches, 0.35–1.2 V for the
DC benches; a "0.35" or "0.5" is "at or below"); Monte Carlo of 40 samples a point (σ within ±22 % at 95 %); the
8T's read stack is one sizing (0.40 µm); the isolated p-well is an estimate; pre-layout cells in the Vmin study
(the extracted cells move the 0.9 V figures by ≤ 5 mV of SNM, `docs/next_release.md`).
