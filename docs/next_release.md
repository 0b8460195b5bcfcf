# Next-release blocks: a drawn VDDc/VSSc read assist, a drawn WL underdrive, an 8T comparison cell

Issue 14. Three new leaf cells, each signed off like the others (`docs/signoff.md`), each with its bench over the
15 corner/temperature pairs (tt ss ff sf fs × −40/27/125 °C) before and after extraction, and each an assist of
`ipmarg sweep` or a cell of `ipmarg cell`. The comparison with the 6T is `docs/cell_comparison.md`.

Reproduce every number on this page:

```
make next-signoff   # DRC, LVS, PEX (+ each cell's post-layout bench over the full matrix) of rd_assist, wl_driver_ud, bit8t
make next-faults    # the planted DRC / mis-size / short faults of the three cells
make next-benches   # ipmarg periph --cell rd_assist; ipmarg periph --cell wl_driver_ud; ipmarg cell cells/bit8t.yaml ...
make next-sweep     # ipmarg sweep --assist vddc_raise,vddc_vssc,rd_assist,wl_underdrive,wl_underdrive_drawn ...
python -m ipmarg.next.report --results build/next --fill docs/next_release.md   # the tables below
```

(`NEXT_OUT`, default `build/next`, is where these targets write; `NEXT_JOBS=2` workers.)

| cell | what | size (µm) | area (µm²) | DRC (alone + mirrored tile, main + extra + antenna) | LVS (pins, sizes) | planted faults |
|---|---|---|---|---|---|---|
| `rd_assist` | VDDc/VSSc read assist, one a column | 4.21 × 4.99 | 21.01 | clean (+ 1×2 tile) | clean | M1.b cut, L 0.13 → 0.16 µm, VDDH–VDD short: all caught |
| `wl_driver_ud` | WL driver with underdrive, one a row | 6.75 × 1.19 | 8.03 | clean (+ 2×1 tile) | clean | M1.b cut, L 0.13 → 0.16 µm, WL–VDD short: all caught |
| `bit8t` | 8T comparison cell | 5.36 × 1.23 | 6.59 | clean (+ 2×2 tile) | clean | M1.b cut, L 0.13 → 0.16 µm, BL–WL short, RWL–WL short: all caught |

![rd_assist](rd_assist_layout.png) ![wl_driver_ud](wl_driver_ud_layout.png)

![bit8t 2x2](bit8t_tile_2x2.png)

## 1. Combined VDDc/VSSc read assist (`rd_assist`)

### Circuit and why

Mann's type-2 read assists raise VDDc and lower VSSc (`shared/refs/mann2010_assist_margin_6t_sram.txt` lines 87–105,
115–117). The ideal-source study (`docs/assist_study.md`) found +VDDc the strongest for read SNM (495 mV/V) and −VSSc
the strongest for Iread and read delay (+178 µA/V, −0.24 ns/V). The combined assist takes both: the bias *b* is the
extra voltage across the cell, split evenly (VDDc + b/2, VSSc − b/2); the cell's design point is b = 0.2 V
(VDDH = VDD + 0.1 V, VSSL = −0.1 V, `cells/rd_assist.yaml`).

`ipmarg/cells/rd_assist.py`: four kit devices, one cell a column.

| device | from → to | gate | on when | W/L (µm) |
|---|---|---|---|---|
| HDR (PMOS, bulk VDDH) | VDD → VDDC | RA | RA = 0 (writes, standby, sleep) | 1.0/0.13 |
| BST (PMOS, bulk VDDH) | VDDH → VDDC | RAB | RA = 1 (read) | 1.0/0.13 |
| FTR (NMOS) | VSS → VSSC | RAB | RA = 0 | 2.0/0.13 |
| UND (NMOS) | VSSL → VSSC | RA | RA = 1 | 2.0/0.13 |

Why switched rails, not charge-shared kicks. A cap_cmim kick would suit VDDc (it carries no read current, only
leakage and, in a write, the pull-up's charge), but VSSc carries the accessed cell's read current for the whole read:
25 µA × 0.3 ns ≈ 7.5 fC a column; holding −100 mV within 30 mV takes ≈ 250 fF, a 165 µm² MIM a column (33 bitcells).
So both halves switch to a block rail (VDDH, VSSL), one control for both, and levels that do not depend on the
load or the MIM corner. The cost is two more supplies for the block (VSSL negative: an on-chip charge pump or LDO,
not part of this issue). The PMOS sit in an NWell on VDDH so that VDDC at VDDH never forward-biases a drain.

**The isolated p-well.** The drawn bitcell has its substrate ties inside the cell, on its VSS column
(`docs/signoff.md`): the array's VSS *is* its p-well. Moving VSSc therefore moves the p-well, and the array must sit
in the kit's isolated p-well (`isolbox`: nBuLay under an NWell ring), or VSSL would drive the substrate of the whole
chip through the periphery's ties a few tenths of a µm away. The bench loads VSSc with this column's share of the
kit's `isolbox` model (inner p-well = the 16×16 array, `mf = 1/16`; ≈ 1 fF/µm² of p-well to nBuLay), and the cells'
NMOS bodies follow VSSc (their VSS port). The ring is **not drawn** in this issue: by the kit's rules it costs its
1.05 µm ring plus NBL.d = 2.2 µm of p-well to the periphery's NWells on every side, ≈ 2.4 µm² a bit on a 16×16 array
(1.1 on 32×32; `ipmarg.next.compare.isolation_per_bit`). With VSSL tied to VSS the same cell is a VDDc-only raise
that needs no isolation (the variant `6t_rd_vddc_negbl` of `docs/cell_comparison.md`).

### Layout

4.21 × 4.99 µm at the column pitch (`ipmarg/cells/rd_assist_layout.py`): the NMOS strip (footer under the VSSL switch,
one Activ) at the foot, the PMOS strip (header and boost) above in its NWell, the two RAB gates joined by poly on the
left, the two RA gates on the right. Every rail is a Metal2 column over the full height: VSSC on both edges (the
bitcell's VSS columns, shared with the mirrored neighbour), VDDC at the bitcell's two VDDC columns, VSS, VSSL,
VDDH and VDD on free tracks off the BL/BLB tracks so that the bitlines end under the cell (it sits at the top of the
array; the tile keeps the array's VSS columns off the block VSS — `/work/coord/next.md` for the tile).

### Bench (`ipmarg periph --cell rd_assist`, `ipmarg/next/rd_bench.py`, `benches/next_rd_assist.cir.j2`)

One column of 16 real cells (the bitcell's probe view; extracted with `--post-layout`) on BL/BLB and on the rails
VDDC/VSSC with their wire R and C, the rd_assist cell at the rails' far end from the accessed cell (row 15, also the
far end of the bitline from the precharge: the worst cell), the isolbox share on VSSC, the row's other 15 pass gates
and the word-line wire as the WL load. RA rises 600 ps before the WL (the lead is part of the read cycle); the WL is
self-timed off when |BL − BLB| reaches 300 mV (a latch on the bitline differential stands for the replica column's
sense enable, spec row `bl_swing`'s upper limit); then the precharge restores and RA falls. Two reads per point:
the accessed cell storing 0, then 1, the other 15 cells the opposite (the pattern that leaks the reference
bitline). At the bitline and rail levels each read shows when |BL − BLB| = 300 mV, static butterflies of one cell:
the read SNM (bitlines clamped), the read SNM with droop, and the hold SNM of an unaccessed cell of the column
(WL = 0, same rails, drooped bitlines: the cells that share VDDC/VSSC without being read). Energy: every supply over
one access, the word line once and the column 16 times (a 16-bit row access, no column mux).

The verdict (`rd_bench.verdict`, every flag the bench computes, at the design point, every condition): both reads
right and no unaccessed cell flipped; rails settled within the 600 ps lead; each rail at ≥ 80 % of its step at the
sense point; read SNM ≥ the assisted read-SNM row (195 mV); Iread ≥ the `iread_ss` row (10 µA).

<!-- BEGIN rd_pre -->
`ipmarg periph --cell rd_assist` (VDD 0.9 V, VDDH = VDD + 0.1 V, VSSL = -0.1 V):

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VDDc at the cell (mV) | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 999 | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 1e+03 | 1e+03 |
| VSSc at the cell (mV) | -89.5 | -88.9 | -87.6 | -90.6 | -90 | -88.6 | -88.6 | -88 | -86.6 | -90.3 | -89.7 | -88.5 | -88.8 | -88.2 | -86.8 |
| settling (ps) | 472 | 481 | 486 | 496 | 501 | 506 | 438 | 448 | 458 | 458 | 468 | 472 | 486 | 491 | 496 |
| read SNM (mV) | 311 | 292 | 254 | 330 | 315 | 283 | 291 | 269 | 226 | 331 | 314 | 280 | 291 | 269 | 228 |
| read SNM gain (mV) | 80.3 | 71.8 | 59.6 | 93.1 | 83.3 | 68.6 | 69.5 | 62.5 | 52.3 | 82.5 | 75.6 | 63.8 | 76.7 | 67.6 | 55.8 |
| read SNM with droop (mV) | 310 | 291 | 253 | 329 | 315 | 283 | 291 | 268 | 226 | 330 | 314 | 280 | 291 | 269 | 228 |
| unaccessed cells' hold SNM (mV) | 458 | 431 | 387 | 481 | 457 | 415 | 434 | 407 | 361 | 470 | 447 | 407 | 437 | 409 | 365 |
| Iread (uA) | 39.3 | 39.7 | 38.3 | 28.7 | 29.2 | 28.8 | 52.5 | 52 | 48.8 | 33.7 | 34.1 | 33.3 | 45.4 | 45.4 | 43.2 |
| Iread gain (uA) | 15.8 | 14.6 | 12.5 | 12.8 | 11.9 | 10.3 | 18.9 | 17.2 | 14.4 | 14.3 | 13.2 | 11.4 | 17.2 | 15.8 | 13.3 |
| read delay (ns) | 0.116 | 0.11 | 0.105 | 0.138 | 0.132 | 0.125 | 0.0974 | 0.0933 | 0.0898 | 0.126 | 0.12 | 0.114 | 0.106 | 0.102 | 0.0969 |
| read energy / 16-bit row (fJ) | 152 | 154 | 157 | 145 | 146 | 148 | 164 | 165 | 177 | 147 | 149 | 152 | 159 | 160 | 167 |
| of it the assist (fJ) | 61.8 | 62.3 | 63.2 | 61.9 | 61.7 | 61.9 | 66 | 65.6 | 71.3 | 61.7 | 61.6 | 61.2 | 64.8 | 64.2 | 67.9 |
| assist standby leakage / column (nA) | 0.0177 | 0.553 | 19.6 | 0.000506 | 0.0382 | 2.91 | 0.209 | 3.87 | 84.6 | 0.0276 | 0.701 | 21.8 | 0.0373 | 0.932 | 27 |
<!-- END rd_pre -->

Post-layout (the extracted rd_assist and the extracted bitcell probe view, Magic R + C):

<!-- BEGIN rd_post -->
`ipmarg periph --cell rd_assist --post-layout` (VDD 0.9 V, VDDH = VDD + 0.1 V, VSSL = -0.1 V):

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VDDc at the cell (mV) | 992 | 990 | 989 | 989 | 987 | 985 | 995 | 994 | 993 | 993 | 993 | 991 | 990 | 988 | 986 |
| VSSc at the cell (mV) | -93.2 | -92.5 | -91.2 | -93.9 | -93.3 | -92 | -92.5 | -91.8 | -90.4 | -93.9 | -93.3 | -92.1 | -92.5 | -91.7 | -90.3 |
| settling (ps) | 511 | 511 | 516 | 521 | 521 | 521 | 491 | 496 | 501 | 501 | 506 | 506 | 516 | 516 | 516 |
| read SNM (mV) | 305 | 286 | 248 | 323 | 308 | 277 | 286 | 264 | 222 | 326 | 309 | 275 | 284 | 263 | 222 |
| read SNM gain (mV) | 78.2 | 69.7 | 57.4 | 90 | 80.2 | 65.6 | 68.3 | 61.1 | 50.9 | 80.8 | 73.8 | 62.1 | 74.3 | 65 | 53.1 |
| read SNM with droop (mV) | 305 | 285 | 248 | 322 | 308 | 276 | 286 | 263 | 221 | 325 | 309 | 275 | 284 | 262 | 221 |
| unaccessed cells' hold SNM (mV) | 455 | 429 | 384 | 478 | 454 | 413 | 432 | 405 | 359 | 468 | 445 | 405 | 434 | 407 | 362 |
| Iread (uA) | 39.6 | 40 | 38.6 | 29 | 29.4 | 29 | 53 | 52.4 | 49.1 | 34 | 34.4 | 33.5 | 45.8 | 45.7 | 43.4 |
| Iread gain (uA) | 15.8 | 14.6 | 12.4 | 12.8 | 11.9 | 10.2 | 18.9 | 17.1 | 14.3 | 14.3 | 13.2 | 11.3 | 17.2 | 15.6 | 13.2 |
| read delay (ns) | 0.147 | 0.141 | 0.136 | 0.177 | 0.17 | 0.163 | 0.123 | 0.119 | 0.116 | 0.161 | 0.155 | 0.148 | 0.135 | 0.13 | 0.126 |
| read energy / 16-bit row (fJ) | 211 | 214 | 218 | 205 | 208 | 211 | 222 | 226 | 237 | 205 | 206 | 211 | 221 | 224 | 228 |
| of it the assist (fJ) | 89 | 90.3 | 91.6 | 90.6 | 91.8 | 93.1 | 90.8 | 92.9 | 97.4 | 87.7 | 86.9 | 89.1 | 94.8 | 95.6 | 97.3 |
| assist standby leakage / column (nA) | 0.0177 | 0.553 | 19.6 | 0.000506 | 0.0382 | 2.91 | 0.209 | 3.87 | 84.6 | 0.0276 | 0.701 | 21.8 | 0.0373 | 0.932 | 27 |
<!-- END rd_post -->

What the numbers say (pre-layout; extracted in brackets). VDDc reaches its rail (≥ 99.9 % of VDDH; extracted
985–995 mV, the extracted rails' resistance), VSSc 87–91 % of its step (85–94 %): the column's read current through
the 2 µm UND switch (≈ 350 Ω) costs 9–13 mV. Over the same bench at bias 0 the read SNM gains 52–93 mV (51–90),
Iread 10–19 µA (+42–80 %), the read delay falls by 21–48 ps (27–65), and every unaccessed cell's hold SNM rises by
49–78 mV (its supply rises by 0.19 V). The price: the 600 ps RA lead (settling 438–506 ps, 491–521 extracted, set
by the isolated p-well's capacitance behind UND), 61–71 fJ (87–97 fJ) more per 16-bit row access (+66–80 %:
recharging the isolbox share and VDDC every access), up to 85 nA a column of standby current from the two extra
rails at ff/125 °C (the off BST and UND see 0.1 V of reverse gate drive), two more supplies and the isolation ring.
The assisted read SNM is ≥ 226 mV (222 extracted) at every condition, against 171.7 mV for the bare 6T.

### In `ipmarg sweep`: drawn against ideal sources

`rd_assist` (drawn) sits beside `vddc_vssc` (the same split bias, ideal sources, `ipmarg/assist/defs.py`), and
`wl_underdrive_drawn` beside `wl_underdrive`; `ipmarg sweep` hands the drawn ones to their benches
(`ipmarg/next/drawn.py`; dispatch in `ipmarg/assist/bench.py` and `fast.py`), so the fit (Eq. 1) and the
margin/delay paths (Fig. 12 analogue, `<out>/sweep/plots/`) treat them alike.

<!-- BEGIN sweep -->
`ipmarg sweep --assist vddc_raise,vddc_vssc,rd_assist,wl_underdrive,wl_underdrive_drawn --bias 0:0.3:0.05 --vdd 0.9` (15 pairs; `make next-sweep`):

| assist | read SNM mV/V tt 27 | range | Iread uA/V tt 27 | range | read delay ns/V tt 27 | range |
|---|---|---|---|---|---|---|
| vddc_raise | 495 | 386 … 617 | 11.3 | 7.54 … 15.7 | -0.0198 | -0.0379 … -0.0113 |
| vddc_vssc | 319 | 215 … 427 | 89.3 | 63.3 … 115 | -0.162 | -0.257 … -0.112 |
| rd_assist | 341 | 250 … 440 | 75.2 | 53.1 … 97.1 | -0.146 | -0.215 … -0.0964 |
| wl_underdrive | 348 | 289 … 392 | -73.5 | -95.3 … -53 | 1.15 | 0.405 … 5.32 |
| wl_underdrive_drawn | 319 | 257 … 364 | -77 | -99.4 … -60.2 | 0.854 | 0.36 … 1.77 |
<!-- END sweep -->

Why drawn and ideal differ:

1. **Bodies.** The ideal benches put every NMOS body on the substrate (`bench.substrate_bulk`, a tap-row array):
   −VSSc then gives the pull-downs and pass gates a forward body bias. In the drawn array the bodies follow VSSc
   (the isolated p-well): −VSSc by b is exactly +b on VDDc, WL and BL together, with no body effect.
2. **Levels.** The drawn VSSc reaches ≈ 88 % of its step at the sense point (the read current's IR drop in UND)
   and the drawn VDDc ≈ 100 %: the drawn slope of Iread is lower than the ideal one in proportion.
3. **Load.** The drawn bench has 16 real cells at the drawn pitch (C_BL ≈ 10 fF) and the accessed cell at the far
   end of the rails, the ideal one a lumped 17.5 fF estimate (`docs/assist_study.md` §2): absolute read delays
   differ (0.142 vs 0.134 ns at tt/27 °C without assist), the slopes compare.
4. **Time.** The drawn rails need the 600 ps lead before the WL; the ideal ones are there at t = 0.

At tt/27 °C the drawn combined assist gives 341 mV/V of read SNM against 319 for its ideal version (no body effect
in the isolated p-well outweighs the 12 % of the VSSc step lost), 75 against 89 µA/V of Iread (the lost step) and
−0.146 against −0.162 ns/V; the drawn underdrive gives 319 against 348 mV/V and −77 against −74 µA/V per volt of
its measured underdrive, and +0.85 against +1.15 ns/V (its read delay includes the real driver's WL edge, which
the underdrive slows further). For the same extra voltage across the cell, splitting it between VDDc and VSSc buys
less read SNM than putting it all on VDDc (`vddc_raise`, 495 mV/V) but seven times its Iread gain and eight times
its speed; the study's ranking (`docs/assist_study.md` §5) holds for the drawn circuits too. The drawn
underdrive's worst-case path (right panel) is a scatter: each condition has its own underdrive, not a common bias.

![margin/delay, drawn and ideal read assists](next_margin_delay_read.png)

## 2. WL underdrive (`wl_driver_ud`)

### Circuit and why

The `wl_driver` inverter (PU 1.6/0.13, PD 0.8/0.13 µm, unchanged and still used by the block) plus one NMOS, UD
(0.30/0.13 µm), from WL to VSS, gated by UDEN (`ipmarg/cells/wl_driver_ud.py`). With UDEN = 1 (reads) UD pulls
against the on pull-up: WL settles at VDD − I_UD · R_PU, a ratioed level and no extra supply. Because UD is an NMOS
and PU a PMOS, the level tracks the corner that needs it: fast NMOS / slow PMOS (fs, the 6T's read-SNM corner) gets
the deepest underdrive, slow NMOS (ss, the Iread corner) the shallowest. UD draws only while this row's WL is high
in a read (one row at a time, self-timed). UDEN = 0 for writes: a plain `wl_driver`, so the write margin is
untouched. A lowered rail for the PU's source was the other choice; it needs a regulator and does not track.

UD width: 0.15 µm gave 50–105 mV, 0.30 µm 57–128 mV at 0.9 V (DC); a longer L gives no less current at −40 °C
(the halo's reverse short-channel effect). 0.30 µm is the contact landing: no dog bone.

### Layout

6.75 × 1.19 µm (`ipmarg/cells/wl_driver_ud_layout.py`): wl_driver's drawing (same x plan, same pins WLB / WL / VDD /
VSS at the same places, checked by `tests/test_09_next_cells.py`) with UD right of the NWell, its source on the
substrate tie's VSS by a Metal2 bar along the bottom edge, UDEN a Metal2 column over the full row height (rows abut
into one spine). `ipmarg tile --assist wl_underdrive` swaps it in for `wl_driver`: `/work/coord/next.md`.

### Bench (`ipmarg periph --cell wl_driver_ud`, `ipmarg/next/wlud_bench.py`, `benches/next_wlud.cir.j2`)

The driver on a 16-cell word line (real cells, wire RC); the far-end cell is read, its bitlines a 16-row column of
real cells. WLB comes from switches driven by a self-timed control (the same sense-enable latch as above). Per
condition UDEN = 0 then UDEN = 1; then static benches of one cell at the far-end WL level at sense enable (read
butterfly, drooped butterfly, Iread), the WL-sweep write flip, and a DC point with WLB low for the settled level.
The verdict: every read right, read SNM gained everywhere, Iread with the underdrive ≥ the `iread_ss` row, the WL
delay within the driver's edge budget.

<!-- BEGIN ud_pre -->
`ipmarg periph --cell wl_driver_ud` (VDD 0.9 V; UDEN = 1 unless noted):

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| WL underdrive, settled (mV) | 80.9 | 90.7 | 94.8 | 71.2 | 80.7 | 85.6 | 89 | 96.7 | 97 | 57.1 | 64.6 | 68.7 | 116 | 129 | 128 |
| WL at sense enable (mV) | 810 | 796 | 787 | 824 | 812 | 803 | 795 | 783 | 778 | 839 | 830 | 823 | 763 | 745 | 739 |
| read SNM gain (mV) | 27.5 | 28.9 | 26.8 | 25.8 | 27.7 | 26.5 | 28.5 | 28.6 | 25.5 | 20.8 | 22.2 | 21.3 | 36.9 | 37.3 | 33 |
| read SNM with it (mV) | 264 | 256 | 229 | 266 | 264 | 247 | 258 | 244 | 209 | 271 | 264 | 241 | 262 | 252 | 219 |
| Iread with it (uA) | 15.8 | 16.8 | 17.9 | 10.7 | 11.5 | 12.7 | 23.3 | 23.6 | 24.4 | 14.8 | 15.7 | 17 | 15.6 | 16.3 | 17.4 |
| Iread cost (uA) | 6.78 | 6.98 | 6.56 | 5.16 | 5.36 | 5.15 | 8.85 | 8.84 | 7.61 | 4.59 | 5.25 | 4.67 | 10.1 | 10.1 | 9.29 |
| read delay with it (ns) | 0.348 | 0.333 | 0.288 | 0.518 | 0.496 | 0.422 | 0.237 | 0.226 | 0.198 | 0.309 | 0.296 | 0.262 | 0.413 | 0.391 | 0.324 |
| read-delay cost (ps) | 80 | 77.4 | 58.4 | 126 | 123 | 93.3 | 51.2 | 47.7 | 34.9 | 53.5 | 52.3 | 41.6 | 128 | 120 | 82.8 |
| UD static current (uA) | 47.2 | 52 | 57.1 | 30.4 | 33.7 | 37.6 | 74.7 | 80.5 | 84.9 | 37.8 | 42.1 | 47 | 56.2 | 60.3 | 64.8 |
| read energy / 16-bit row (fJ) | 109 | 110 | 111 | 103 | 104 | 105 | 118 | 118 | 120 | 106 | 107 | 108 | 112 | 112 | 112 |
| write-margin loss if UDEN stayed on (mV) | 80.9 | 90.7 | 94.9 | 71.2 | 80.7 | 85.6 | 89.1 | 96.7 | 97 | 57.2 | 64.6 | 68.7 | 116 | 129 | 128 |
| read energy, UDEN = 0 (fJ) | 109 | 111 | 113 | 99.9 | 101 | 104 | 119 | 122 | 124 | 105 | 106 | 110 | 112 | 113 | 115 |
<!-- END ud_pre -->

Post-layout:

<!-- BEGIN ud_post -->
`ipmarg periph --cell wl_driver_ud --post-layout` (VDD 0.9 V; UDEN = 1 unless noted):

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| WL underdrive, settled (mV) | 80.5 | 90.6 | 94.5 | 71 | 80.4 | 85.3 | 88.5 | 96.2 | 96.6 | 57.2 | 64.7 | 69 | 115 | 128 | 128 |
| WL at sense enable (mV) | 812 | 799 | 791 | 825 | 814 | 806 | 799 | 788 | 784 | 840 | 831 | 825 | 768 | 751 | 745 |
| read SNM gain (mV) | 27.9 | 29.4 | 27.3 | 26 | 28.1 | 27 | 29 | 29.2 | 26.1 | 21 | 22.5 | 21.6 | 37.4 | 38 | 33.7 |
| read SNM with it (mV) | 262 | 254 | 227 | 265 | 263 | 246 | 256 | 242 | 207 | 271 | 263 | 241 | 260 | 250 | 217 |
| Iread with it (uA) | 16.2 | 16.8 | 18.2 | 11.1 | 11.5 | 13 | 23.3 | 24.1 | 24.8 | 15.2 | 16.1 | 17 | 16.1 | 16.7 | 18.2 |
| Iread cost (uA) | 6.82 | 7.44 | 6.59 | 4.81 | 5.74 | 5.18 | 9.42 | 9.42 | 8.1 | 4.62 | 4.86 | 5.04 | 10.2 | 10.7 | 8.95 |
| read delay with it (ns) | 0.519 | 0.496 | 0.43 | 0.772 | 0.739 | 0.63 | 0.353 | 0.336 | 0.295 | 0.462 | 0.443 | 0.394 | 0.612 | 0.581 | 0.482 |
| read-delay cost (ps) | 121 | 117 | 88.7 | 190 | 186 | 141 | 77.3 | 72.2 | 53.3 | 81.2 | 79.4 | 63.5 | 192 | 181 | 126 |
| UD static current (uA) | 43.9 | 48.1 | 51.8 | 29.2 | 32.1 | 35.4 | 67 | 71.7 | 74.5 | 35.5 | 39.1 | 42.3 | 53.1 | 56.9 | 60.4 |
| read energy / 16-bit row (fJ) | 159 | 161 | 162 | 153 | 155 | 155 | 167 | 168 | 170 | 154 | 156 | 159 | 163 | 164 | 163 |
| write-margin loss if UDEN stayed on (mV) | 80.5 | 90.7 | 94.5 | 71 | 80.4 | 85.3 | 88.6 | 96.2 | 96.7 | 57.2 | 64.7 | 69.1 | 115 | 128 | 128 |
| read energy, UDEN = 0 (fJ) | 155 | 158 | 162 | 145 | 147 | 152 | 168 | 171 | 175 | 151 | 154 | 158 | 160 | 161 | 166 |
<!-- END ud_post -->

What the numbers say (pre-layout; extracted in brackets). The underdrive is 57 mV (sf −40 °C) to 129 mV (fs
27 °C), the same extracted: deepest where the read SNM is worst, and the read SNM gains 21–37 mV (21–38). Iread
falls 4.6–10 µA; at ss −40 °C it is 10.7 µA (11.1), just over the 10 µA row: the 0.30 µm UD is the largest that
keeps it. The read delay grows 35–128 ps (53–192; a lower WL, and UD slows the WL edge). Energy per access moves
within −3…+5 %: UD's static current (29–85 µA) flows only until sense enable, and the smaller WL swing saves about
what it costs. Write-margin loss: none, writes run with UDEN = 0; were UDEN left high, the write would lose exactly
the underdrive (57–129 mV), as the WL-sweep metric defines it.

**Not a low-voltage assist.** The level is a PU/UD ratio: as VDD falls the PMOS pull-up loses drive faster than
UD, and at ss/−40 °C the word line no longer rises in time (`python -m ipmarg.next.vmin`, build/next/vmin/nominal.csv):

| VDD (V) | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.90 |
|---|---|---|---|---|---|---|
| far-end WL at sense, ss/−40 °C (mV) | 279 | 509 | 659 | 709 | 748 | 824 |
| Iread with UDEN = 1, ss/−40 °C (µA) | 0.00 | 0.06 | 1.75 | 3.42 | 5.40 | 10.73 |

Below 0.75 V UDEN must stay low (a supply-dependent enable); the underdrive helps between 0.75 and about 1.0 V.

## 3. The 8T comparison cell (`bit8t`)

### Cell

`cells/bit8t.yaml`, `ipmarg/cells/bit8t.py`: the 6T core device for device (PD 0.70/0.13, PG 0.20/0.13, PU
0.15/0.18 µm) and a read stack, RPD (gate Q) in series with RPG (gate RWL) from VSS to the read bitline RBL, both
0.40/0.13 µm. A read raises RWL only: the storage nodes see RPD's gate and nothing else, so the read SNM is the hold
SNM (shown below: equal to 10⁻⁶ mV pre-layout, within 0.05 mV extracted). The core's cell ratio is free in an 8T, but 0.70 µm is already the smallest pull-down
this drawn topology takes (0.62 µm was drawn and broke M2.b/V1.b at the WL via). The read stack is free too: 0.40 µm
gives at least the 6T's read current at ss −40 °C (0.30 µm gave 13.1 µA against the 6T's 16.7 µA).

Layout (`ipmarg/cells/bit8t_layout.py`, 5.36 × 1.23 µm = 6.59 µm², 1.32 × the 6T): the 6T core drawn by
`bit6t_layout` itself, the read column right of it. RPD's gate is the core's PDR/PUR gate line carried on across the
read column. RWL is a Metal3 row 0.41 µm above WL; with the Y-mirrored row's RWL 0.21 µm away that sets the height
1.23 µm (the 6T's 1.19 µm has no room for a second Metal3 row); the RWL poly pad and its via stack sit on the right
edge, shared with the X-mirrored cell (same row). The read column keeps pSD.j from the core's corner substrate tie,
which sets its x.

### Cell matrix (`ipmarg cell cells/bit8t.yaml ...`, `ipmarg/next/char8t.py`, `rbl8t.py`)

Three benches per condition: the 6T cell bench (`benches/cell_char.cir.j2`, unchanged) on the 8T's 6T-port view
(the same eight devices, read port idle) for hold SNM, write margin, leakage (the read stack's included), retention
leakage and DRV — its read butterfly and Iread go through the WL port and are reported as `wport_read_snm_mv`
(the stability of a cell half-selected by a write) and `wport_iread_ua`; the read-port bench
(`benches/next_cell8t.cir.j2`): the disturb-free read butterflies (WL = 0, RWL = VDD, RBL at VDD and at 0 V),
the read-stack current, the selected '0' cell's current and an unselected cell's RBL leakage, and from them
`cells_per_rbl`: the largest N with I_read1 ≥ 10 × (I_read0 + (N − 1) I_leak) (all unselected cells in their
leakiest state; 10× on/off is our choice); the read-bitline bench (`benches/next_rbl8t.cir.j2`): 16 real 8T cells
on RBL, RWL self-timed off at a 300 mV RBL drop, read delay to 100 mV (as the 6T's), to VDD/2 (an inverter sense),
the RBL drop of a '0' read, and the energy of a 16-bit row access. Rows carry view `8t` (`8t_post`): no 6T
specification row selects them.

<!-- BEGIN 8t_pre -->
`ipmarg cell cells/bit8t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2` (VDD 0.9 V):

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold SNM (mV) | 395 | 374 | 336.2 | 404.9 | 390.6 | 359.7 | 378.8 | 355 | 314.4 | 400.3 | 385 | 352.5 | 371.9 | 352.2 | 314.8 |
| read SNM, disturb-free (mV) | 395 | 374 | 336.2 | 404.9 | 390.6 | 359.7 | 378.8 | 355 | 314.4 | 400.3 | 385 | 352.5 | 371.9 | 352.2 | 314.8 |
| read minus hold SNM (mV) | 0 | 5.894e-08 | 0 | -1.933e-12 | -1.942e-07 | 0 | 0 | 2.16e-10 | 0 | 0 | 3.634e-07 | 0 | 0 | -1.274e-07 | 0 |
| write margin (mV) | 199.2 | 231.2 | 273.3 | 165.2 | 193.2 | 233.2 | 235.2 | 265.2 | 307.3 | 153.2 | 179.2 | 219.3 | 249.2 | 281.2 | 323.3 |
| read-stack current (uA) | 24.61 | 27.02 | 28.36 | 17.54 | 19.42 | 20.99 | 34.42 | 36.66 | 36.91 | 20.86 | 23.01 | 24.49 | 29.27 | 31.64 | 32.48 |
| RBL leakage, unselected (nA) | 0.0001729 | 0.006513 | 0.4354 | 1.984e-05 | 0.0002899 | 0.04512 | 0.001681 | 0.05109 | 2.09 | 4.895e-05 | 0.001428 | 0.1452 | 0.0005257 | 0.01844 | 0.9608 |
| cells per RBL (10x on/off) | 1.424e+07 | 4.149e+05 | 6512 | 8.839e+07 | 6.701e+06 | 4.651e+04 | 2.048e+06 | 7.176e+04 | 1766 | 4.261e+07 | 1.611e+06 | 1.686e+04 | 5.569e+06 | 1.715e+05 | 3380 |
| standby leakage (nA) | 0.003341 | 0.02758 | 1.577 | 0.0007597 | 0.00213 | 0.1834 | 0.01718 | 0.2211 | 8.127 | 0.002206 | 0.01924 | 1.055 | 0.006663 | 0.06555 | 3.075 |
| read delay, 100 mV (ns) | 0.1925 | 0.1783 | 0.1638 | 0.2314 | 0.214 | 0.1954 | 0.1613 | 0.1508 | 0.1399 | 0.2106 | 0.1949 | 0.1786 | 0.1757 | 0.1636 | 0.1512 |
| read delay, VDD/2 (ns) | 0.4137 | 0.3836 | 0.3623 | 0.5276 | 0.4854 | 0.4506 | 0.3306 | 0.3125 | 0.3015 | 0.465 | 0.4296 | 0.4025 | 0.3677 | 0.3445 | 0.3292 |
| read energy / 16-bit row (fJ) | 117.5 | 120 | 124.1 | 109.2 | 112 | 115.6 | 128.3 | 131.3 | 134.5 | 112.8 | 116.1 | 119.7 | 122 | 126.4 | 128.8 |
| SNM through WL (write half-select, mV) | 230.2 | 219.4 | 193.5 | 236.7 | 231.6 | 214.4 | 220.8 | 205.4 | 173.1 | 248.3 | 238.5 | 215.9 | 213.5 | 201.1 | 171.7 |

DRV (no mismatch) worst 130.1 mV (fs/125 °C).
<!-- END 8t_pre -->

Post-layout (`ipmarg cell cells/bit8t.yaml --post-layout`, the extracted 8T with R and C):

<!-- BEGIN 8t_post -->
`ipmarg cell cells/bit8t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2 --post-layout` (VDD 0.9 V):

| figure | tt -40 | tt 27 | tt 125 | ss -40 | ss 27 | ss 125 | ff -40 | ff 27 | ff 125 | sf -40 | sf 27 | sf 125 | fs -40 | fs 27 | fs 125 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hold SNM (mV) | 395 | 374 | 336.2 | 404.9 | 390.6 | 359.7 | 378.8 | 354.9 | 314.3 | 400.3 | 385 | 352.5 | 371.9 | 352.2 | 314.8 |
| read SNM, disturb-free (mV) | 395 | 374 | 336.2 | 404.9 | 390.6 | 359.7 | 378.8 | 354.9 | 314.3 | 400.3 | 385 | 352.4 | 371.9 | 352.1 | 314.8 |
| read minus hold SNM (mV) | -0.0002528 | -0.007048 | -0.01816 | -0.004663 | -1.845e-05 | -0.006718 | -0.01442 | -0.02022 | -0.04064 | -0.003556 | -0.003648 | -0.01348 | -0.008679 | -0.0107 | -0.02502 |
| write margin (mV) | 199.2 | 231.2 | 273.3 | 165.2 | 193.2 | 233.2 | 235.2 | 263.3 | 307.3 | 153.2 | 179.2 | 219.3 | 249.2 | 281.2 | 323.3 |
| read-stack current (uA) | 24.51 | 26.91 | 28.25 | 17.48 | 19.36 | 20.92 | 34.25 | 36.49 | 36.75 | 20.78 | 22.92 | 24.41 | 29.14 | 31.49 | 32.35 |
| RBL leakage, unselected (nA) | 0.0001729 | 0.006513 | 0.4354 | 1.984e-05 | 0.0002898 | 0.04512 | 0.001681 | 0.05109 | 2.09 | 4.896e-05 | 0.001428 | 0.1452 | 0.0005257 | 0.01844 | 0.9608 |
| cells per RBL (10x on/off) | 1.418e+07 | 4.132e+05 | 6488 | 8.81e+07 | 6.678e+06 | 4.636e+04 | 2.038e+06 | 7.142e+04 | 1758 | 4.245e+07 | 1.605e+06 | 1.681e+04 | 5.543e+06 | 1.708e+05 | 3367 |
| standby leakage (nA) | 0.003341 | 0.02758 | 1.577 | 0.0007596 | 0.00213 | 0.1833 | 0.01718 | 0.2211 | 8.127 | 0.002206 | 0.01924 | 1.055 | 0.006663 | 0.06555 | 3.075 |
| read delay, 100 mV (ns) | 0.2229 | 0.2065 | 0.1902 | 0.2693 | 0.249 | 0.2276 | 0.186 | 0.174 | 0.162 | 0.2444 | 0.2262 | 0.2077 | 0.203 | 0.1891 | 0.1753 |
| read delay, VDD/2 (ns) | 0.4814 | 0.446 | 0.4213 | 0.6172 | 0.5671 | 0.5262 | 0.3828 | 0.3617 | 0.3495 | 0.5425 | 0.5006 | 0.4691 | 0.4267 | 0.3996 | 0.3823 |
| read energy / 16-bit row (fJ) | 133.2 | 137.1 | 140.7 | 125.7 | 127.6 | 131.2 | 144.8 | 149 | 150.7 | 129.1 | 132.5 | 135.9 | 138.2 | 142 | 145.4 |
| SNM through WL (write half-select, mV) | 230.1 | 219.1 | 193.2 | 236.6 | 231.5 | 214.2 | 220.5 | 205 | 172.7 | 248.2 | 238.3 | 215.7 | 213.3 | 200.8 | 171.3 |

DRV (no mismatch) worst 130.1 mV (fs/125 °C).
<!-- END 8t_post -->

Monte Carlo (`python -m ipmarg.next.mc8t --runs 40 --seed 11`, ipmarg mc's own bench `ipmarg.mc.bench.run_kit` on
the 8T's eight devices, and `benches/next_mc_rstack.cir.j2` for the read stack, kit mismatch):

<!-- BEGIN mc8t -->
`python -m ipmarg.next.mc8t --runs 40 --seed 11` (40 samples, seed 11):

| figure | condition | value | unit | |
|---|---|---|---|---|
| mc8t_hold_snm_mean_mv | tt/27 °C, 0.9 V | 374 | mV | worse state 1, 40 samples, seed 11 (hold at the supply = the disturb-free read) |
| mc8t_hold_snm_sigma_mv | tt/27 °C, 0.9 V | 8.951 | mV | state 1 |
| mc8t_hold_snm_eta_room_mv | tt/27 °C, 0.9 V | 322.6 | mV | mu - 5.74 sigma |
| mc8t_hold_snm_mean_mv | ff/125 °C, 0.9 V | 314.4 | mV | worse state 1, 40 samples, seed 11 (hold at the supply = the disturb-free read) |
| mc8t_hold_snm_sigma_mv | ff/125 °C, 0.9 V | 9.299 | mV | state 1 |
| mc8t_hold_snm_eta_room_mv | ff/125 °C, 0.9 V | 261.1 | mV | mu - 5.74 sigma |
| mc8t_wl_write_margin_mean_mv | tt/27 °C, 0.9 V | 228.4 | mV | worse state 0, 40 samples, seed 11 |
| mc8t_wl_write_margin_sigma_mv | tt/27 °C, 0.9 V | 21.88 | mV | state 0 |
| mc8t_wl_write_margin_eta_room_mv | tt/27 °C, 0.9 V | 102.8 | mV | mu - 5.74 sigma |
| mc8t_wl_write_margin_mean_mv | sf/-40 °C, 0.9 V | 151 | mV | worse state 0, 40 samples, seed 11 |
| mc8t_wl_write_margin_sigma_mv | sf/-40 °C, 0.9 V | 21.48 | mV | state 0 |
| mc8t_wl_write_margin_eta_room_mv | sf/-40 °C, 0.9 V | 27.72 | mV | mu - 5.74 sigma |
| mc8t_drv_mean_mv | tt/27 °C, 0.9 V | 81.57 | mV | 40 samples, seed 11 |
| mc8t_drv_sigma_mv | tt/27 °C, 0.9 V | 12.8 | mV |  |
| mc8t_drv_mean3sigma_mv | tt/27 °C, 0.9 V | 120 | mV | mu + 3 sigma (as the spec's drv_mc row) |
| mc8t_drv_mean_mv | fs/125 °C, 0.9 V | 158.9 | mV | 40 samples, seed 11 |
| mc8t_drv_sigma_mv | fs/125 °C, 0.9 V | 14.47 | mV |  |
| mc8t_drv_mean3sigma_mv | fs/125 °C, 0.9 V | 202.3 | mV | mu + 3 sigma (as the spec's drv_mc row) |
| mc8t_iread_mean_ua | tt/27 °C, 0.9 V | 26.66 | uA | read stack, 40 samples, seed 11 |
| mc8t_iread_sigma_ua | tt/27 °C, 0.9 V | 1.402 | uA | read stack |
| mc8t_iread_eta_room_ua | tt/27 °C, 0.9 V | 8.612 | uA | mu - 5.74 sigma - 10 uA (iread_ss floor) |
| mc8t_rbl_leak_max_na | tt/27 °C, 0.9 V | 0.0125 | nA | largest unselected-cell RBL leakage (Q = 1) |
| mc8t_iread_mean_ua | ss/-40 °C, 0.9 V | 19.1 | uA | read stack, 40 samples, seed 11 |
| mc8t_iread_sigma_ua | ss/-40 °C, 0.9 V | 1.162 | uA | read stack |
| mc8t_iread_eta_room_ua | ss/-40 °C, 0.9 V | 2.43 | uA | mu - 5.74 sigma - 10 uA (iread_ss floor) |
| mc8t_rbl_leak_max_na | ss/-40 °C, 0.9 V | 0.0005541 | nA | largest unselected-cell RBL leakage (Q = 1) |
<!-- END mc8t -->

## Limits of this work

* The isolated p-well the VSSc half needs is estimated, not drawn (above); so is the VSSL supply.
* Drivers of WL/RA, precharge and the sense enable are bench elements behind resistors and switches (as in
  `ipmarg sweep`); the WL-underdrive bench drives its own WL with the real cell.
* The negative-BL level in the lowest-supply study is the extracted boost's level at 0.9 V scaled by its charge
  sharing (∝ VDD), not re-simulated at each supply.
