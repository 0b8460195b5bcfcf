# ipmarg specification for the SG13G2 6T cell and its assists.
# Every row of the brief's table (shared/BRIEF.md, "Specification"), in the brief's order, with the brief's figure
# printed beside the limit in force. Limits were confirmed or revised once, at milestone 1, from the hand analysis
# in docs/hand_analysis.md (section numbers in `reason`). The table is fixed after that.
#
# measure: which result rows hold the figure (see ipmarg/results.py for the row schema):
#   figure, and filters vdd_v, corners, temps, assist, bias_v; `worst` is min for a lower limit, max for an upper.
# level: cell  -> a cell-level row, also held after extraction by `ipmarg check --post-layout`.
# command: the command whose results hold the row (its short form must run every condition `check --short` asks;
#          tests/test_00_spec.py holds the periphery's short form to it); `ipmarg check` prints it for unmet rows.
# conditions: corners/temperatures of the full form; the CI short form runs tt/27, ss/125 and ff/-40 (and the
# row's own worst corner where it differs: sf/-40 for write margin, fs/125 for read SNM).
title: ipmarg SG13G2 6T SRAM cell and assists
temperature_note: all at 27 C unless noted; worst corner over tt, ss, ff, sf, fs and -40..125 C
design_array_bits: 1048576     # the array size the mismatch room (eta * sigma) is derived for, 1 Mb
rows:
  - id: hold_snm_tt
    figure: Hold SNM at 1.2 V, TT
    brief: "≥ 300 mV"
    min: 300
    unit: mV
    level: cell
    bench: ipmarg cell (benches/cell_char.cir.j2, hold butterfly, Seevinck)
    command: ipmarg cell cells/bit6t.yaml
    measure: {figure: hold_snm_mv, vdd_v: 1.2, corners: [tt], temps: [27]}
    reason: "confirmed (hand analysis 3.1): 1 Mb room eta*sigma = 5.74 x 9.0 mV (Monte Carlo) = 52 mV, far below 300 mV"

  - id: hold_snm_worst
    figure: Hold SNM at 1.2 V, worst corner
    brief: "≥ 200 mV"
    min: 200
    unit: mV
    level: cell
    bench: ipmarg cell (hold butterfly)
    command: ipmarg cell cells/bit6t.yaml
    measure: {figure: hold_snm_mv, vdd_v: 1.2, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125], short_extra: [[ff, 125]]}
    reason: "confirmed (hand analysis 3.1)"

  - id: read_snm
    figure: Read SNM at 0.9 V, no assist, worst corner
    brief: "≥ 80 mV"
    min: 155
    unit: mV
    level: cell
    bench: ipmarg cell (read butterfly, BL = BLB = WL = VDD)
    command: ipmarg cell cells/bit6t.yaml
    measure: {figure: read_snm_mv, vdd_v: 0.9, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125], short_extra: [[fs, 125]]}
    reason: >-
      revised 80 -> 155 mV (hand analysis 3.2): 80 mV leaves no floor above the mismatch room of a 1 Mb array
      at the limiting corner (eta * sigma = 5.74 x 11.4 mV = 65 mV, sigma from Monte Carlo at fs 125 C; floor for
      supply and coupling noise 0.1 VDD = 90 mV; 65 + 90 = 155), and it cannot tell a cell-ratio-1 pull-down
      (worst 129 mV) from the sized cell (worst 172 mV); 155 mV does both.

  - id: read_snm_vddc_raise
    figure: Read SNM at 0.9 V, with VDDc raise, worst corner
    brief: "≥ 120 mV"
    min: 195
    unit: mV
    level: cell
    bench: ipmarg sweep --assist vddc_raise (VDDc = VDD + 0.10 V, BL/WL at VDD)
    command: ipmarg sweep --assist vddc_raise
    measure: {figure: read_snm_mv, vdd_v: 0.9, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125], assist: vddc_raise, bias_v: 0.1, short_extra: [[fs, 125]]}
    reason: >-
      revised 120 -> 195 mV (hand analysis 3.3): the brief asks the assist for 40 mV over the no-assist row;
      with that row at 155 mV the assisted row keeps the same 40 mV step at the spec bias of +100 mV VDDc
      (Monte Carlo sigma under the assist 11.2 mV, the same room).

  - id: write_margin_negbl
    figure: Write margin at 0.9 V, with negative BL, worst corner
    brief: "≥ 250 mV"
    min: 250
    unit: mV
    level: cell
    bench: ipmarg periph --cell write_driver (transient write of the far-end cell of the 16-row column, BL from the real write driver and its cap_cmim + MOS kick, BOOST from the drawn boost_timing cell, WL pulse 2.2 ns; margin = VDD - lowest WL level at which the cell is written and stays written after WL falls, by bisection; both cap_cmim corners. The DC WL sweep with the BL held at its peak is information only, figure wl_write_margin_dc_peak_mv; ideal-source sweep in ipmarg sweep --assist negbl)
    command: ipmarg periph --cell write_driver
    measure: {figure: wl_write_margin_mv, vdd_v: 0.9, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125], assist: negbl_boost, bias_v: 0.0, short_extra: [[sf, -40]]}
    reason: "confirmed (hand analysis 3.4): 1 Mb room eta*sigma = 5.74 x 21.5 mV (Monte Carlo, sf -40 C, BL -150 mV) = 123 mV plus a 0.1 VDD = 90 mV floor is 213 mV, under 250 mV"

  - id: negbl_level
    figure: Negative-BL level
    brief: "between -100 and -250 mV"
    min: -250
    max: -100
    unit: mV
    level: cell
    bench: ipmarg periph --cell write_driver (cap_cmim boost on the 16-row bitline, far-end cell)
    command: ipmarg periph --cell write_driver
    measure: {figure: negbl_level_mv, vdd_v: 0.9, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125], short_extra: [[ss, -40], [ff, 125]]}
    reason: "confirmed (hand analysis 3.5): above -100 mV the write row fails at sf/-40; below -250 mV the unselected pass gates of the written column conduct at ff/125"

  - id: iread_ss
    figure: Iread at 0.9 V, SS
    brief: "≥ 10 µA"
    min: 10
    unit: uA
    level: cell
    bench: ipmarg cell (Q = 0, WL = VDD, BL held at VDD)
    command: ipmarg cell cells/bit6t.yaml
    measure: {figure: iread_ua, vdd_v: 0.9, corners: [ss], temps: [-40, 27, 125], short_extra: [[ss, -40]]}
    reason: "confirmed as a nominal floor (hand analysis 3.6): sigma(Iread) = 2.0 uA at ss -40 C; the -5.74 sigma cell (5.4 uA) must still be sensed, which the BL-swing row and the sense-amplifier offset cover"

  - id: drv_mc
    figure: DRV, mean + 3σ
    brief: "≤ 0.6 V"
    max: 600
    unit: mV
    bench: ipmarg mc (DRV per sample, tt 27 C, mismatch)
    command: ipmarg mc
    measure: {figure: drv_mean3sigma_mv}
    reason: "confirmed (hand analysis 3.7): first-order mean + 3 sigma 0.17 V (tt) to 0.25 V (fs 125 C); Monte Carlo 0.116 V (tt) and 0.202 V (fs 125 C)"

  - id: retention_leakage
    figure: Retention leakage against 1.2 V leakage
    brief: "≤ 1/2"
    max: 0.5
    unit: "1"
    level: cell
    bench: "the whole 16x16 block (ipmarg pattern --array 16x16 --seq none --retention, ipmarg/pattern/retention.py, 1.2 V): the current the block feeds into the array's retention domain (VDDC, the column rails, every bitline, every storage node) from every device on its boundary -- header and clamp, precharge, sense-amplifier isolation, write-driver data devices, replica column -- in the block's own DC retention steady state (the bitline, sense-amplifier and replica states the drawn circuits produce) against the same in active idle; schematic and Magic R+C extraction. Beside it the component bench ipmarg periph --cell vddc_header (256 bitcells behind the drawn header, clamp, precharge and bl_sleep cells, pre- and post-layout). The whole block's VDD current ratio (periphery not power-gated) is written as block_retention_leakage_ratio, information"
    command: ipmarg pattern --array 16x16 --seq none --retention
    measure: {figure: array_retention_leakage_ratio, corners: [tt, ss, ff, sf, fs], temps: [27], short_extra: [[ff, 27]]}
    reason: >-
      confirmed at 27 C as the brief's table states (hand analysis 3.8): DIBL of 37 mV/V over 0.65 V of VDDc drop
      gives ~0.56 per device; the array's leakage is the row (the hand analysis is the cell's), measured as the
      array is built: in the 16x16 block with the sleep state its own circuits set (issue 18). At 125 C the ratio
      rises to ~0.55 because the off-current of these devices has little DIBL (printed as information). The
      block's periphery stays at VDD in sleep (no power gating in this design): its whole VDD current falls only
      to ~0.7-0.8 of active idle (README, block_retention_leakage_ratio)

  - id: wake_time
    figure: Wake from retention to a correct first read (16x16)
    brief: "≤ 20 ns"
    max: 20
    unit: ns
    bench: "ipmarg pattern --wake (transistor-level 16x16 block: from the retention steady state (DC operating point in sleep, the end of an arbitrarily long sleep), SLEEP falls, the first read's clock edge searched to 0.5 ns; SLEEP fall to the last Q bit valid); schematic and Magic R+C extraction"
    command: ipmarg pattern
    measure: {figure: wake_to_read_ns, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125]}
    post_layout: {corners: [tt, ss, ff, sf, fs], temps: [27], short: [[tt, 27]]}
    reason: "confirmed (hand analysis 3.9): the header recharges ~0.4 pF of VDDc by 0.65 V in well under 1 ns; a first read adds < 1 ns"

  - id: bl_swing
    figure: BL swing at sense enable, all corners
    brief: "100 to 300 mV"
    min: 100
    max: 300
    unit: mV
    bench: "periphery read-path bench: the far-end read of the 16x16 tile (row WL driver, the control's and decoder's gate sequence from WLEN, real cells and column periphery) with the replica column (dummy column periphery on RBL, own RWL driver) driving SE and shutting the WL off; Monte Carlo (make readpath): mean -/+ 4.55 sigma for a 256-bit tile, read yield in sigma; and every read of the whole 16x16 block in ipmarg pattern (the smallest and largest |BL - BLB| over the 16 columns when SE crosses VDD/2), schematic and extracted"
    command: ipmarg periph --cell replica_column
    measure: {figure: bl_swing_at_se_mv, corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125]}
    post_layout: {corners: [tt, ss, ff, sf, fs], temps: [-40, 27, 125], short: [[tt, 27]]}
    reason: "confirmed (hand analysis 3.10): 100 mV covers ~6 sigma of a latch sense-amplifier offset; 300 mV bounds precharge energy"

  - id: cell_area
    figure: Cell area
    brief: "≤ 6 µm²"
    max: 6.0
    unit: um2
    level: cell
    bench: bitcell layout (klayout.db), prBoundary extent
    command: make drc CELL=bit6t
    measure: {figure: cell_area_um2}
    reason: "confirmed (hand analysis 3.11): logic-rule pitch budget 4.2-5.2 um2"

  - id: periphery_share
    figure: Assist periphery, share of 16x16 tile
    brief: "≤ 15 %"
    max: 15
    unit: "%"
    bench: tile (the 16x16 block built by ipmarg/tile; ipmarg periph and ipmarg tile both write the row)
    command: ipmarg periph
    measure: {figure: periphery_area_share_pct}
    reason: "confirmed (hand analysis 3.12; issue 10: from the 16x16 block's own extents, ipmarg/tile/figures.py): numerator = assist periphery only, the placed cells' prBoundary extents: negbl = write_driver x16 (counted whole, with its boost capacitor) and boost_timing (inside ctrl); sleep = vddc_header (with retention clamp) and bl_sleep x16; vddc_droop = vddc_droop x16; denominator = the block's prBoundary (array, replica, decoder, control, data latches, routing lanes included) (docs/tile.md)"
