# ipmarg SG13G2 6T SRAM cell and assists — datasheet

Written by `ipmarg datasheet` on 2026-12-17 from `spec/sg13g2_6t.yaml` and the results under `build/`.
Every number below can be rerun with the command in its row. Conditions: all at 27 °C unless noted; worst corner over tt, ss, ff, sf, fs and −40..125 °C.
Cell: bit6t: PD 0.7/0.13  PG 0.2/0.13  PU 0.15/0.18 um  cell ratio 3.50  pull-up ratio 0.54.

## Specification

Measured = post-layout where the extracted cell has been simulated (`make pex`), else pre-layout; the other view
is printed beside it. A row that fails in either view shows the failing one and its verdict (as `ipmarg check`). `*` = limit revised once at milestone 1 from hand analysis (docs/hand_analysis.md); the brief's
figure stays printed beside it.

| figure | brief | limit in force | measured | other view | worst condition | margin | verdict | rerun with |
|---|---|---|---|---|---|---|---|---|
| Hold SNM at 1.2 V, TT | ≥ 300 mV | >= 300 mV | 459.1 mV (post) | 459.1 mV (pre) | tt 27C 1.2V lobe Q1 | +159 | PASS | `ipmarg cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32 [--post-layout]` |
| Hold SNM at 1.2 V, worst corner | ≥ 200 mV | >= 200 mV | 385.6 mV (post) | 385.9 mV (pre) | ff 125C 1.2V lobe Q1 | +186 | PASS | `ipmarg cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32 [--post-layout]` |
| Read SNM at 0.9 V, no assist, worst corner | ≥ 80 mV | >= 155 mV * | 171.3 mV (post) | 171.7 mV (pre) | fs 125C 0.9V lobe Q1 | +16.3 | PASS | `ipmarg cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32 [--post-layout]` |
| Read SNM at 0.9 V, with VDDc raise, worst corner | ≥ 120 mV | >= 195 mV * | 215.7 mV (post) | 216.3 mV (pre) | ff 125C 0.9V lobe Q1, BL = BLB = 0.9 V clamped | +20.7 | PASS | `ipmarg sweep --assist vddc_raise --bias 0:0.3:0.05` |
| Write margin at 0.9 V, with negative BL, worst corner | ≥ 250 mV | >= 250 mV | 253.1 mV (post) | 302.3 mV (pre) | sf -40C 0.9V transient, BL written, cap bcs, WL pulse 2.2 ns; lowest WL that writes 646.9 mV (resolution 2.3 mV) | +3.13 | PASS | `ipmarg periph --cell write_driver [--post-layout]` |
| Negative-BL level | between -100 and -250 mV | -250 to -100 mV | -189.1 mV .. -126.7 mV (post) | -241.0 mV .. -174.5 mV (pre) | ff 125C 0.9V BLB, cap bcs, far-end cell, WL = VDD-250 mV | +26.7 | PASS | `ipmarg periph --cell write_driver [--post-layout]` |
| Iread at 0.9 V, SS | ≥ 10 µA | >= 10 uA | 16.7 uA (post) | 16.7 uA (pre) | ss -40C 0.9V Q=0, BL held at VDD | +6.67 | PASS | `ipmarg cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32 [--post-layout]` |
| DRV, mean + 3σ | ≤ 0.6 V | <= 600 mV | 111.5 mV | not measured (post) | tt 27C DRV per sample = max of the two states; mean 77.4 + 3 x sigma 11.38 mV, n=40, seed 11, WL=0, BL=BLB=0 | +488 | PASS | `ipmarg mc --runs 40 --seed 11` |
| Retention leakage against 1.2 V leakage | ≤ 1/2 | <= 0.5 | 0.445 (post) | 0.445 (pre) | ff 27C 1.2V I(sleep, VDDC 510 mV, BL at VDDC) / I(1.2 V, BL at VDD), 16x16 array (256 instances, post-layout cells) + header + clamp + precharge + bl_sleep | +0.0548 | PASS | `make pattern-spec (ipmarg pattern --array 16x16 --retention [--post-layout]); ipmarg periph --cell vddc_header [--post-layout]` |
| Wake from retention to a correct first read (16x16) | ≤ 20 ns | <= 20 ns | 5.35 ns (post) | 2.93 ns (pre) | ss 27C 1.2V first read after sleep; tried 4 | +14.7 | PASS | `make pattern-spec (ipmarg pattern --array 16x16 ... --wake) [--post-layout]` |
| BL swing at sense enable, all corners | 100 to 300 mV | 100 to 300 mV | 149.9 mV .. 235.1 mV (post) | 111.3 mV .. 171.1 mV (pre) | ff 125C 0.9V read Q=1 (BLB falls), far-end cell | +49.9 | PASS | `ipmarg periph --cell replica_column [--post-layout]; make pattern-spec (the block's reads)` |
| Cell area | ≤ 6 µm² | <= 6 um2 | 5.01 um2 (pre) | 5.01 um2 (post) | bit6t prBoundary 4.21 x 1.19 um | +0.99 | PASS | `make drc lvs pex CELL=bit6t` |
| Assist periphery, share of 16x16 tile | ≤ 15 % | <= 15 % | 10.3 % (post) | 10.3 % (pre) | 671 um2 assist periphery (write_driver, boost_timing, vddc_header, bl_sleep, vddc_droop) / 6530 um2 block sram16x16 109.1 x 59.85 um prBoundary (decoder, control, routing included), from the tile's own extents | +4.72 | PASS | `ipmarg periph --cell all` |

Reasons for the limits:
- **Hold SNM at 1.2 V, TT**: confirmed (hand analysis 3.1): 1 Mb room eta*sigma = 5.74 x 9.0 mV (Monte Carlo) = 52 mV, far below 300 mV
- **Hold SNM at 1.2 V, worst corner**: confirmed (hand analysis 3.1)
- **Read SNM at 0.9 V, no assist, worst corner**: revised 80 -> 155 mV (hand analysis 3.2): 80 mV leaves no floor above the mismatch room of a 1 Mb array at the limiting corner (eta * sigma = 5.74 x 11.4 mV = 65 mV, sigma from Monte Carlo at fs 125 C; floor for supply and coupling noise 0.1 VDD = 90 mV; 65 + 90 = 155), and it cannot tell a cell-ratio-1 pull-down (worst 129 mV) from the sized cell (worst 172 mV); 155 mV does both.
- **Read SNM at 0.9 V, with VDDc raise, worst corner**: revised 120 -> 195 mV (hand analysis 3.3): the brief asks the assist for 40 mV over the no-assist row; with that row at 155 mV the assisted row keeps the same 40 mV step at the spec bias of +100 mV VDDc (Monte Carlo sigma under the assist 11.2 mV, the same room).
- **Write margin at 0.9 V, with negative BL, worst corner**: confirmed (hand analysis 3.4): 1 Mb room eta*sigma = 5.74 x 21.5 mV (Monte Carlo, sf -40 C, BL -150 mV) = 123 mV plus a 0.1 VDD = 90 mV floor is 213 mV, under 250 mV
- **Negative-BL level**: confirmed (hand analysis 3.5): above -100 mV the write row fails at sf/-40; below -250 mV the unselected pass gates of the written column conduct at ff/125
- **Iread at 0.9 V, SS**: confirmed as a nominal floor (hand analysis 3.6): sigma(Iread) = 2.0 uA at ss -40 C; the -5.74 sigma cell (5.4 uA) must still be sensed, which the BL-swing row and the sense-amplifier offset cover
- **DRV, mean + 3σ**: confirmed (hand analysis 3.7): first-order mean + 3 sigma 0.17 V (tt) to 0.25 V (fs 125 C); Monte Carlo 0.116 V (tt) and 0.202 V (fs 125 C)
- **Retention leakage against 1.2 V leakage**: confirmed at 27 C as the brief's table states (hand analysis 3.8): DIBL of 37 mV/V over 0.65 V of VDDc drop gives ~0.56 per device; the array's leakage is the row (the hand analysis is the cell's), measured as the array is built: in the 16x16 block with the sleep state its own circuits set (issue 18). At 125 C the ratio rises to ~0.55 because the off-current of these devices has little DIBL (printed as information). The block's periphery stays at VDD in sleep (no power gating in this design): its whole VDD current falls only to ~0.7-0.8 of active idle (README, block_retention_leakage_ratio)
- **Wake from retention to a correct first read (16x16)**: confirmed (hand analysis 3.9): the header recharges ~0.4 pF of VDDc by 0.65 V in well under 1 ns; a first read adds < 1 ns
- **BL swing at sense enable, all corners**: confirmed (hand analysis 3.10): 100 mV covers ~6 sigma of a latch sense-amplifier offset; 300 mV bounds precharge energy
- **Cell area**: confirmed (hand analysis 3.11): logic-rule pitch budget 4.2-5.2 um2
- **Assist periphery, share of 16x16 tile**: confirmed (hand analysis 3.12; issue 10: from the 16x16 block's own extents, ipmarg/tile/figures.py): numerator = assist periphery only, the placed cells' prBoundary extents: negbl = write_driver x16 (counted whole, with its boost capacitor) and boost_timing (inside ctrl); sleep = vddc_header (with retention clamp) and bl_sleep x16; vddc_droop = vddc_droop x16; denominator = the block's prBoundary (array, replica, decoder, control, data latches, routing lanes included) (docs/tile.md)

## Cell figures per corner (pre-layout, `ipmarg cell`)

Worst value over −40/27/125 °C for each corner; supply as given.

| figure | unit | supply | tt | ss | ff | sf | fs | 
|---|---|---|---|---|---|---|---|
| hold_snm_mv | mV | 1.2 V | 413 | 444 | 386 | 434 | 391 | 
| read_snm_mv | mV | 0.9 V | 193 | 214 | 173 | 216 | 172 | 
| read_svnm_mv | mV | 0.9 V | 348 | 361 | 337 | 374 | 332 | 
| read_sinm_ua | uA | 0.9 V | 68.6 | 57.1 | 76 | 65.3 | 69.9 | 
| read_wtv_mv | mV | 0.9 V | 492 | 489 | 491 | 472 | 502 | 
| read_wti_ua | uA | 0.9 V | 5.1 | 3.74 | 6.98 | 6.08 | 4.3 | 
| wl_write_margin_mv | mV | 0.9 V | 199 | 165 | 235 | 153 | 249 | 
| iread_ua | uA | 0.9 V | 24.5 | 16.7 | 35 | 20.3 | 29.4 | 
| drv_mv | mV | — | 70.2 | 67.7 | 70 | 81.7 | 130 | 
| leakage_na | nA | 1.2 V | 1.56 | 0.19 | 7.99 | 1.1 | 2.98 | 
| retention_leakage_ratio | 1 | — | 0.641 | 0.614 | 0.671 | 0.742 | 0.62 | 

## Plots
![datasheet_plots/butterfly_tt.png](datasheet_plots/butterfly_tt.png)
![datasheet_plots/ncurve_tt.png](datasheet_plots/ncurve_tt.png)

## Not yet measured
Every row is measured.
