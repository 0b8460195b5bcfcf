# Periphery leaf cells

One leaf cell a file under `ipmarg/cells/` (parameters in `cells/<cell>.yaml`, SPICE subcircuit, klayout.db layout
in `<cell>_layout.py`), one bench a cell under `ipmarg/periph/` (template `ipmarg/benches/periph_<cell>*.cir.j2`),
all run by `ipmarg periph --cell <cell>|all [--post-layout] [--short]`. Only kit devices are inside a cell
(`sg13_lv_nmos`, `sg13_lv_pmos`, `cap_cmim`); ideal sources and the state-setting switches live in the benches.
Every cell is signed off with `make drc lvs pex CELL=<cell>`; `make pex` runs the cell's post-layout bench over the
full matrix (5 corners × −40/27/125 °C) and fails when the bench's verdict fails. `make periph` runs every
periphery bench before and after extraction and then `ipmarg check`.

Common bench facts (`ipmarg/periph/column.py`):

* **Array load = real cells.** A column is 16 instances of the bitcell's probe view joined by bitline segments;
  a row is 16 instances on a word line. Segment capacitance per µm is `ipmarg/bitline.py`'s wire model (kit Magic
  coefficients) over the drawn bitcell pitch (4.21 × 1.19 µm), resistance from the kit's sheet resistance. In the
  post-layout benches the cells are the extracted bitcell, which already carries its wire capacitance, so the
  segments keep only their resistance (counting it twice had cost the boost about 60 mV at tt/27).
* **Corners.** One ngspice process per MOS corner with every temperature and supply inside
  (`alterparam`/`reset`, temperature set after each reset). The write driver runs each MOS corner at both
  `cap_cmim` extremes (`cap_bcs` 0.9×, `cap_wcs` 1.1×: the MIM is a separate process step, so a window must hold
  for either).
* **Short form** (`--short`, the CI tests): tt/27, ss/−40, ss/125, ff/−40, ff/125, sf/−40 — the spec's extreme
  corners plus where each figure is worst in the full matrix.

| cell | pitch | size (µm) | area (µm²) | layout |
|---|---|---|---|---|
| `wl_driver` | row (1.19 µm), rows mirrored in Y | 5.36 × 1.19 | 6.38 | ![](periph_wl_driver.png) |
| `precharge` | column (4.21 µm), BL/BLB on the bitcell's Metal2 tracks | 4.21 × 3.96 | 16.67 | ![](periph_precharge.png) |
| `write_driver` | column (4.21 µm), cap over its devices | 4.21 × 4.72 | 19.87 | ![](periph_write_driver.png) |

`make periph-png` redraws the pictures.

## Word-line driver (`wl_driver`)

One inverter per row from the decoder's active-low `WLB` to `WL` (Metal3 at half the row height, as the bitcell's
word line): PU 1.6/0.13, PD 0.8/0.13 µm, gates horizontal so the widths run along the row. The substrate and NWell
ties straddle the bottom edge and are shared with the mirrored row below, as the bitcell's ties are.

Bench (`periph_wl_driver.cir.j2`): WLB edges of 50 ps; the driver's far end is the 16th cell of the row.
Figures at the far end: `wl_rise_ps`, `wl_fall_ps` (10–90 %), `wl_delay_ps` (WLB 50 % → WL 50 %, slower edge),
`wl_high_mv` (settled level). Budget (`cells/wl_driver.yaml`): edges ≤ 500 ps at every condition, WL ≥ 98 % VDD.

| full matrix | rise (ps) | fall (ps) | delay (ps) | WL high |
|---|---|---|---|---|
| schematic, 0.9 V | 165–308 | 185–333 | 118–214 | ≥ 899.6 mV |
| schematic, 1.2 V | 97–166 | 99–161 | 68–106 | ≥ 1198.7 mV |
| extracted, 0.9 V | 240–449 | 269–486 | 160–297 | ≥ 898.1 mV |
| extracted, 1.2 V | 142–242 | 146–239 | 92–144 | ≥ 1196.7 mV |

Worst everywhere at ss/−40 °C. The extracted word line carries 2.1 fF a cell (its Metal3, the pass-gate gates and
the coupling to BL/BLB), about 1.5× the schematic estimate; the edges at ss/−40/0.9 V use 97 % of the budget.
No WL boost or underdrive is applied in this cell (WL swings rail to rail).

## Precharge and equalize (`precharge`)

PMOS only: PRE_L/PRE_R (0.8/0.13) pull BL/BLB to VDD and EQ (0.3/0.13) ties them while PCB is low; two
cross-coupled keepers (0.3/0.13, gate on the other bitline) hold the unselected bitline at VDD while the write
driver pulls the selected one to ground and below — without them the floating high bitline was pulled to 0.08 V
through the written cell's still-low node before the cell flipped.

Bench (`periph_precharge.cir.j2`): the column with an idle write driver starts from the worst state a write
leaves (written bitline at −250 mV, the most negative level the spec allows, the other at VDD); PCB falls and
`precharge_restore_ps` is the time until both far-end bitlines stay within 20 mV of VDD and of each other.
Budget (`cells/precharge.yaml`): 1000 ps, the precharge phase of the cycle.

| full matrix | restore (ps), 0.9 V | restore (ps), 1.2 V | \|BL−BLB\| at the budget |
|---|---|---|---|
| schematic | 218–413 | 133–228 | ≤ 0.1 mV |
| extracted | 368–703 | 223–383 | ≤ 0.1 mV |

## Write driver with capacitive negative-BL boost (`write_driver`)

Schematic (`ipmarg/cells/write_driver.py`): dual-rail data from the column's data latch. DB high selects BL, D high
selects BLB (SELL/SELR 2.0/0.13); the selected bitline is pulled through the write-enable device (WEN 2.0/0.13) into
**NBL**, which the clamp (2.0/0.13) holds at VSS. At **BOOST** one inverter (KIP 0.45, KIN 2.0) pulls **KICK** from
VDD to 0: KICK is the clamp's gate (it lets go) and the bottom plate (Metal5, MINUS) of the `cap_cmim`, whose top
plate (MIM → Vmim → TopMetal1, PLUS) is NBL, so NBL — and through SELL/WEN the bitline — goes below ground. A
separate, earlier clamp release measured no better than this one shared inverter (−125 vs −123 mV worst, within
2 %), so the cell has six transistors and the capacitor. NBL and KICK are ports; mirrored neighbour columns share
their Metal5 (KICK) plates at the common edge.

Layout (`ipmarg/cells/write_driver_layout.py`, 4.21 × 4.72 µm = 19.87 µm², first drawn 4.21 × 7.23 µm = 30.44 µm²
with the MIM beside the devices): the MIM stack needs only Metal5 and above, so the capacitor lies on top of the
transistors and their Metal1–Metal4 wiring. Two N strips side by side (BL | DB | X | D | BLB and
X | WE | NBL | KICK | VSS | BOOST | KICK, all 2.0 µm wide along y) over KIP, which shares KIN's BOOST poly; the Metal5
plate spans the column (it merges with the mirrored neighbour's, both KICK), the MIM is as wide as the Metal5
enclosure MIM.c allows (4.21 − 2 × 0.60 = 3.01 µm) and as tall as the capacitance needs (2.34 µm); above the plate a
Metal5 island takes NBL from a Metal4 strap up through TopVia1 to the TopMetal1 top plate, whose TopVia1 enclosure
(TV1.d) is the cell's top edge; the TopMetal1 reaches the column's right edge and merges with the mirrored
neighbour's NBL (0.60 µm from its MIM, MIM.e). The plate over the devices adds KICK's coupling to the nodes beneath it (Magic
extracts it); extracted, the level moved by at most 2 mV against the first layout (−125…−186 vs −125…−187 mV).

### Sizing the capacitor

Charge sharing, `shared/refs` has no formula for it (Mann 2010 treats the negative BL as a bias,
`shared/refs/mann2010_assist_margin_6t_sram.txt` line 121); the kick divides the KICK swing between Cb and the rest
of NBL's load:

  ΔV_NBL ≈ −VDD · Cb / (Cb + C_rest),  C_rest = C_BL + C_NBL

C_BL (16 rows): wire 16 × 0.454 fF = 7.3 fF (schematic; the extracted cell carries 0.83 fF a cell, 13 fF) plus 16
pass-gate drains ≈ 2.9 fF (kit model, `bitline.measure_lumped_cap`) plus the written cell's Q node ≈ 1 fF.
C_NBL: the precharge and write-driver junctions on BL, X and NBL ≈ 5 fF and the channels of the two conducting
2.0 µm devices (SELL, WEN: ≈ 2.6 fF each) — together C_rest ≈ 27 fF (schematic). The bitline level must stay in
−100…−250 mV over every corner, both cap corners and the post-layout load, while its spread is about 1.5×
(−172…−231 mV schematic, −125…−186 mV extracted): target ΔV_NBL ≈ −0.23 V at 0.9 V →
Cb ≈ 0.23/(0.9 − 0.23) × 27 fF ≈ 9.5 fF → MIM 3.01 × 2.34 µm = 7.04 µm², 10.99 fF nominal (cmim_core:
1.5 fF/µm² + 40 aF/µm perimeter), 9.9 fF at `cap_bcs`, 12.1 fF at `cap_wcs` (the first layout's 1.80 × 3.90 µm had
the same 10.99 fF).

Measured (NBL node minimum after the kick, `negbl_nbl_node_mv`): −215…−230 mV (bcs) and −233…−252 mV (wcs)
schematic, −184…−192 / −200…−211 mV extracted; the C_rest these imply, Cb·(VDD/|ΔV| − 1), is 29–35 fF schematic
and 37–42 fF extracted, against the 27 fF estimate above (the test `test_boost_level_follows_charge_sharing`
holds it in 15–50 fF). The bitline at the far-end cell follows NBL through SELL and WEN while the written cell and
the leaking unselected cells draw charge from it, so it peaks 20–55 mV short of NBL; the 2.0 µm select devices
(first 0.6, then 1.0 µm) were widened for that: with 1.0 µm the far-end level spread to −87…−158 mV extracted and
no capacitor could keep both ends of the window.

### Bench and method (`periph_write_driver.cir.j2`, `periph_write_driver_wm.cir.j2`)

A WL sweep is a DC measurement and the boost is a transient, so the figure is made in two steps:

1. **Transient** (per MOS corner × cap corner, every temperature inside): the 16-row column of real cells with the
   precharge cell and the write driver at row 0; the far-end cell (row 15) is written with its word line at
   VDD − 250 mV (the limit of the write-margin row), BOOST kicks 0.8 ns after WE. The 15 unselected cells hold the
   data that leaks into the boosted bitline (Q = 1 on the BL side). Each run writes once on the BL side (D = 0)
   and once on the BLB side (D = 1). **`negbl_level_mv`** = the lowest voltage of the written bitline at the
   far-end cell between the kick and the word line's fall. Also reported: `negbl_nbl_node_mv`, `write_bl_fall_ps`
   (WE → far-end bitline at 10 % VDD) and `negbl_write_at_limit_ok` (1 if the cell was written in this transient).
2. **DC**: the WL-sweep write margin of the cell (`ipmarg/measure/write_margin.py`, WM = VDD − VWL at flip) with the
   written bitline held at the level measured in step 1 for the same corner, cap corner, temperature, supply and
   side; the smaller side is **`wl_write_margin_mv`** with `assist = negbl_boost`, `bias_v = 0` (the level is a
   measurement, given in `detail`, not an applied bias). The same sweep with the bitline at 0 V is given in `detail`
   ("no boost").

The boost is a low-voltage assist: the spec rows are at 0.9 V, and the bench runs at 0.9 V unless `--vdd` says
otherwise (at 1.2 V the same capacitor would kick the bitline about 1.33× further, outside the window; BOOST stays
low there).

### Results (full matrix, 0.9 V; `ipmarg periph --cell write_driver [--post-layout]`)

Negative-BL level at the far-end cell (mV, the less negative of BL/BLB), window −250…−100 mV:

| | bcs −40 | bcs 27 | bcs 125 | wcs −40 | wcs 27 | wcs 125 |
|---|---|---|---|---|---|---|
| schematic tt | −196 | −188 | −172 | −218 | −210 | −193 |
| schematic ss | −208 | −201 | −184 | **−231** | −223 | −206 |
| schematic ff | −182 | −174 | −184 | −204 | −195 | −202 |
| schematic sf | −202 | −194 | −177 | −225 | −216 | −198 |
| schematic fs | −191 | −187 | −189 | −213 | −209 | −208 |
| extracted tt | −154 | −146 | −133 | −173 | −165 | −151 |
| extracted ss | −165 | −158 | −144 | **−186** | −178 | −163 |
| extracted ff | −141 | −133 | **−125** | −159 | −152 | −142 |
| extracted sf | −159 | −152 | −138 | −179 | −171 | −156 |
| extracted fs | −148 | −142 | −136 | −167 | −161 | −155 |

Write margin at 0.9 V with the measured boost (mV, limit 250): schematic 355 (sf/−40, bcs) … 555; extracted
**311** (sf/−40, bcs) … 493. Without the boost the same sweep gives 153 mV at sf/−40 (the hand analysis' 153 mV).

`negbl_write_at_limit_ok`: the transient write at WL = VDD − 250 mV succeeds at every condition in the schematic
and at 28 of 30 extracted (corner, cap) pairs; it fails at ss/−40 and sf/−40 with `cap_bcs`, where the cell sits
near its trip point and the boost, charge-limited, has decayed before the weak pull-up finishes the flip. The DC
margin there is 311–331 mV: the DC method holds the measured peak level for as long as the cell needs, the
transient does not. This figure is reported, not a pass mark.

### Planted fault: boost capacitor opened

`write_driver.default_params().with_fault()` draws the layout without the Vmim: the MIM's top plate floats and NBL
reaches the capacitor no more. Extracted and benched (`tests/test_04_periph_write_driver.py`, at the conditions
`ipmarg check --short` holds): the level is −22…−24 mV at tt/27 and −29…−31 mV at sf/−40 (what is left is the
plates' parasitic coupling), the write margin 181 mV at sf/−40 (253 mV at tt/27, where the unassisted cell already
has 231 mV) — `negbl_level` fails at every condition and `write_margin_negbl` at its worst corner, both FAIL in
`ipmarg.spec.evaluate`, and LVS fails (the cap_cmim's PLUS is a floating net).

### Spec rows

* `negbl_level`: rows `negbl_level_mv`, `bench = periph_write_driver`, `vdd_v = 0.9`, detail names the side (BL/BLB)
  and the cap corner. Checked over both cap corners.
* `write_margin_negbl`: select `{figure: wl_write_margin_mv, vdd_v: 0.9, corners: [tt, ss, ff, sf, fs],
  temps: [-40, 27, 125], assist: negbl_boost, bias_v: 0.0}`.

## Area: the assist periphery's share of a 16×16 tile (`ipmarg/periphery_area.py`)

Definition of the spec row `periphery_share` ("Assist periphery, share of 16x16 tile ≤ 15 %"):

* **assist periphery** = the circuits that exist only because of the assists: the negative-BL write drivers with
  their boost capacitors (counted whole, conservatively, since boost cap, kick inverter and clamp dominate them)
  and the VDDc header with its retention clamp (and a WL-boost circuit, were one drawn);
* **base periphery** = what every SRAM has: WL drivers, precharge, sense amplifiers, the replica bitline and its
  self-timed sense enable — it counts in the tile, not in the numerator;
* **share** = assist periphery / (array + all drawn periphery): `periphery_area_share_pct`, the spec row.
  `periphery_area_all_share_pct` (all drawn periphery / tile) is reported as information.

`periphery_share(rows=16, cols=16)` reads every periphery cell's prBoundary from its layout through the registry and
the bitcell's, and `ipmarg periph` writes `periph_area_um2` (detail = cell), `periphery_area_share_pct` and
`periphery_area_all_share_pct` (both views) under `<out>/periph_area/`. Floorplan assumed (first estimate; the tile
issue makes it final): 16 WL drivers (one a row), 16 precharge, 16 write drivers and 16 sense amplifiers (one a
column, no column mux), one replica column and one VDDc header a tile; no decoder, I/O or routing channel (leaving
them out of the tile makes the share pessimistic).
`python -c "from ipmarg import periphery_area as p; print(p.periphery_share().table())"` prints:

| cell | kind | count | w × h (µm) | one (µm²) | total (µm²) |
|---|---|---|---|---|---|
| wl_driver | base | 16 | 5.36 × 1.19 | 6.38 | 102.1 |
| precharge | base | 16 | 4.21 × 3.96 | 16.67 | 266.7 |
| write_driver | assist | 16 | 4.21 × 4.72 | 19.87 | 317.9 |
| sense_amp | base | 16 | 4.21 × 6.60 | 27.79 | 444.6 |
| replica_column | base | 1 | 4.21 × 25.86 | 108.87 | 108.9 |
| vddc_header | assist | 1 | 4.21 × 4.15 | 17.47 | 17.5 |
| assist periphery | | | | | 335.4 |
| all periphery | | | | | 1257.7 |
| array | | 256 | 4.21 × 1.19 | 5.01 | 1282.5 |
| tile | | | | | 2540.2 |

**Share 13.2 % against ≤ 15 %: the row passes** (all periphery: 49.5 % of the tile, information). The write driver
is 95 % of the assist periphery; its capacitor sets its size: 7.04 µm² of MIM a column plus the 0.60 µm Metal5
enclosure (MIM.c) on the column pitch is 4.21 × 3.54 µm of plate, and the NBL island with its TopMetal1 enclosure
above it brings the cell to 4.72 µm. With the other cells as drawn, the row holds up to ≈ 23 µm² a write driver.
What would lower it further: the boost plates over the array (Metal5/TopMetal1 above the array's Metal1–Metal3, the
tile issue), or a column mux (4:1 needs 4 write drivers a tile).

## VDDc header with retention clamp (`vddc_header`)

![](periph_vddc_header.png)

One a tile, at the foot of a column (4.21 × 4.15 µm = 17.47 µm²). `HDR0`, `HDR1` (PMOS 2 × 2/0.13 µm, gate SLEEP)
tie VDDC to VDD in active mode. In sleep they are off and the array's leakage pulls VDDC down until the clamp — two
diode-connected NMOS in series, `CL1` (VDD → M) and `CL2` (M → VDDC), 0.6/0.13 µm each — carries it:
VDDC ≈ VDD − Vgs1 − Vgs2 at nano-amperes, in subthreshold. The clamp carries nothing in active mode (Vds = 0).

Why this clamp (DC equilibria of a 16×16 array of the schematic cell + a 2 µm header, BL = BLB = 0, all corners):
one NMOS diode leaves VDDC at 0.80–0.88 V and a PMOS diode at 0.85–1.02 V, where the retention leakage is hardly
lower than at 1.2 V (these devices have little DIBL: the cell's ratio is 0.39 even at 0.35 V, ff/27 °C); a stack
of ten PMOS diodes, each in its own NWell, gives a ratiometric 0.40–0.54 V but costs ~40 µm² of wells; two NMOS
diodes give 0.41–0.61 V in two small devices. Their width sets the level: 0.45 µm → ff/125 °C 0.38 V, 0.6 µm → 0.41 V,
1 µm → 0.46 V but 0.57 V (ratio 0.48) at ff/27 °C.

Bench (`ipmarg periph --cell vddc_header`, `benches/periph_vddc_header.cir.j2`, VDD = 1.2 V): the header feeds the
VDDC rail of 256 cells of the bitcell's schematic probe view (instances with `m=`: 16 cells of one row that the
transient writes, 120 storing Q = 0, 120 storing Q = 1) and a rail estimate of 16 word-line-long Metal1 rails
(124 fF, `ipmarg/bitline.py`). Per corner, at each temperature: a DC operating point in sleep (SLEEP = VDD,
bitlines at 0 V as in the cell bench's retention condition) and one at 1.2 V (header on, bitlines at VDD, WL = 0);
then a transient: wake at 1 ns (SLEEP falls, bitlines precharged through `R_PRECHARGE`), a row write of 16 cells at
5.2 ns. Rows: `retention_vddc_mv`, `array_sleep_current_na`, `array_active_current_na`,
`array_retention_leakage_ratio` (sleep / 1.2 V, ∞ if any instance lost its state), `retention_state_ok`,
`vddc_wake_ns` (SLEEP at VDD/2 until VDDC stays within 2 % of VDD), `vddc_write_droop_mv`, `periph_area_um2`.

| corner | retention VDDc −40 / 27 / 125 °C (mV) | array leakage ratio −40 / **27** / 125 °C | VDDc wake 27 °C (ns) | write droop 27 °C (mV) |
|---|---|---|---|---|
| tt | 592 / 555 / 447 | 0.035 / **0.326** / 0.582 | 1.62 | 46 |
| ss | 554 / 582 / 480 | 0.013 / **0.114** / 0.573 | 1.86 | 46 |
| ff | 592 / 534 / 408 | 0.089 / **0.464** / 0.596 | 1.32 | 46 |
| sf | 530 / 500 / 408 | 0.052 / **0.434** / 0.686 | 1.50 | 50 |
| fs | 605 / 559 / 448 | 0.045 / **0.353** / 0.557 | 1.76 | 42 |

Pre-layout and post-layout (`make pex CELL=vddc_header`: the extracted header, R and C) agree to the digit here;
wake is 1.2–2.2 ns over the whole matrix.

* **Retention level** 408–605 mV; at tt/27 °C 555 mV, the `retention_vddc_v: 0.55` of `cells/bit6t.yaml` (the cell
  bench's retention condition) — no change needed. It stays ≥ 290 mV above the DRV mean + 3σ of the Monte Carlo
  (79 + 3 × 12.2 = 116 mV, tt/27 °C, docs/monte_carlo.md) and ≥ 240 mV above the worst nominal DRV (≈ 160 mV);
  every instance keeps its state at every corner and temperature (`retention_state_ok` = 1).
* **Retention leakage of the array** (header and clamp included, they are what VDD delivers in sleep): ≤ 0.464 at
  27 °C (ff), against the spec's ≤ 1/2; at 125 °C 0.56–0.69 (as the cell's ~0.6: little DIBL).
  **Proposal for the lead:** the spec row `retention_leakage` can read `array_retention_leakage_ratio` (the
  array with its real header and clamp, at the clamp's own level per corner) instead of the cell bench's
  `retention_leakage_ratio` (one cell at a fixed 0.55 V); same filters (five corners, 27 °C). Both pass today.
* **Wake:** `vddc_wake_ns` is VDDC only — it is not a wake-to-correct-first-read, so `wake_to_read_ns` is not
  emitted (the pattern test owns it); the VDDC part uses ≤ 2.2 ns of the 20 ns budget.
* **Write droop** (for the vddc_droop write assist): a row write of 16 cells dips the shared VDDC by 41–51 mV,
  whatever the header width (4 µm and 2 µm in all gave the same): it is charge sharing of the flipping cells with
  the rail, not the header's resistance.

## Replica bitline with self-timed sense enable (`replica_column`)

![](periph_replica_column.png)

One a tile, a column at the bitcell's pitch (4.21 × 25.86 µm = 108.9 µm²). **Replica cell** = the bitcell's own six
devices and drawing (`bit6t_layout.draw`) with three changes, in schematic and layout alike: a Via1 from QB's contact
on PR to the VDDC column over it (QB = VDD, so Q is a hard 0 held by the pull-down with its gate at VDD, as in a
real read), a Metal2 strap BLB → VDDC, and the word line kept inside the column. `active_cells` (8) rows have their
pass gate on RWL (a Metal3 spine), the other 8 on VSS (load, as a column's unselected cells). RBL is the replica's
BL column. Foot: RBL precharge (PMOS 0.3 µm, gate PCB), the **SE driver** — one skewed inverter RBL → SE (PMOS 6 × 2
µm, NMOS 0.3/0.26 µm so it trips high on a falling RBL) — and the **SEI driver** (1 µm / 0.3 µm) for the sense
amplifiers' isolation gates.

Swing at SE ≈ (RBL drop at the trip) × C_RBL / (k · C_BL) + (BL slope × SE edge delay). What this design learned:

* the second term dominates on a 16-row bitline: 74 µA into ~20 fF is 4 mV/ps at 1.2 V, so 100–300 mV is 25–75 ps
  of bitline time and every picosecond of SE edge counts; a 1-, 3-stage and a distributed (local SE buffers)
  driver were simulated: one skewed stage is fastest; driver fingers beyond 6 × 2 µm load RBL more than they gain;
* SE's load is the design: 16 sense amplifiers plus their wiring (1 fF more per amplifier = +25 mV); hence the
  sense amplifier's isolation gates sit on their own line SEI with their own driver, and SE drives the tails only;
* `active_cells` then sets the level: 8 of 16.

Bench (`ipmarg periph --cell replica_column`, `benches/periph_replica.cir.j2`): per MOS corner, all temperatures,
VDD 0.9 and 1.2 V, both read polarities. Main column = 16 real cells with the wire RC of `periph/column.py`, the
precharge cell, an idle write driver and the sense amplifier at row 0; the far-end cell is read. RWL = the read
row's word-line source (50 ps edge); SE and SEI drive the column's sense amplifier plus 15 more (`m=15`, the other
columns) and a Metal4 wire each along the row of sense amplifiers (16 × 4.21 µm, 6.8 fF, `SE_WIRE`). The schematic
replica gets the main bitline's wire capacitance on RBL; the extracted one carries its own.
`bl_swing_at_se_mv` = |BLB − BL| at the sense-amplifier inputs when SE crosses VDD/2; `se_delay_ps` (WL 50 % → SE
50 %); `sa_read_ok` (output and cell state right at the end).

BL swing at SE, worst of both polarities (mV; spec 100–300 mV):

| corner | pre-layout 0.9 V (−40/27/125 °C) | pre-layout 1.2 V | post-layout 0.9 V | post-layout 1.2 V |
|---|---|---|---|---|
| tt | 204 / 202 / 191 | 263 / 260 / 247 | 140 / 139 / 133 | 182 / 180 / 172 |
| ss | 205 / 202 / 192 | 259 / 256 / 246 | 139 / 138 / 133 | 178 / 177 / 171 |
| ff | 206 / 202 / 188 | 265 / 259 / 244 | 142 / 140 / 132 | 183 / 180 / 171 |
| sf | 184 / 181 / 170 | 241 / 237 / 224 | 127 / 125 / 119 | 167 / 165 / 157 |
| fs | 230 / 227 / 214 | 287 / 283 / 270 | 157 / 156 / 148 | 197 / 195 / 187 |

Range: pre-layout 170–287 mV, post-layout 118–197 mV (min over polarities 118 mV), all 60 reads correct in both.
SE comes 107–240 ps (0.9 V) and 63–98 ps (1.2 V) after the word line. Post-layout = every cell extracted as
`ipmarg periph --post-layout` takes them (bitcell probe view, precharge, write driver, sense amplifier), the replica
column with capacitance only (below). The post-layout swing is lower than pre-layout mainly because the extracted
precharge and write driver add capacitance to the main bitline that the replica bitline does not see (a dummy of
the column periphery on RBL would track it; not drawn).

**Planted fault, replica cell count halved** (`active_cells` 8 → 4, `tests/test_04_periph_replica.py`): pre-layout
swing 274–457 mV (tt 305–423, ss 314–425, ff 296–418, sf 274–390, fs 341–457): the `bl_swing` row FAILS
(`ipmarg.spec.evaluate`, short form). LVS also catches a count changed in one view only (netgen: "Netlists do not
match").

**Post-layout with resistance:** Magic's `extresist` on this 16-cell column ties the pull-down sources to the VSS
port through a 49.8 kΩ element (the substrate node, which carries the VSS name); the replica's VSS then floats to
0.58 V in the transient and RBL stops at 0.61 V, although the metal path (VSS columns, a Via1 at every cell) is
there and LVS-clean. The module sets `PEX_WITH_RES = False`; `ipmarg/periph/post.py` honours it (capacitance only,
99 C): tens of ohms of wire against tens of fF are a few ps. `ipmarg/commands/periph.py:extracted()` does not yet
honour it, so `make pex CELL=replica_column` fails (ss: "timestep too small") until it does (one-line change, lead).

## Sense amplifier (`sense_amp`)

![](periph_sense_amp.png)

One a column (4.21 × 6.60 µm = 27.79 µm²): a latch with PMOS isolation. SEI low: `ISOL`/`ISOR` (0.4/0.13 µm) pass
BL/BLB onto SBL/SBLB; SE high: the tails `TAILL` + `TAILR` (0.25/0.13 µm each, one a side, shared TAIL) turn the
cross-coupled pair on (NMOS 0.8/0.25 µm — W·L = 0.2 µm² against Vt mismatch; PMOS 0.3/0.13 µm); SEI high closes the
isolation. Output inverters on both nodes (0.3/0.3 µm, equal load): OUT high when BL > BLB. The left half (BL) is
drawn and mirrored; the two cross-couplings (Metal3, one row apart) are the only asymmetric wires.

Bench (`ipmarg periph --cell sense_amp`, `benches/periph_sense_amp.cir.j2`, `periph_sense_amp_mc.cir.j2`):
1. resolve: ideal bitline sources, one side low by 100 mV (the bottom of the spec's BL-swing window, so every
   swing the replica may deliver is at least this), both polarities, every corner, temperature and supply:
   `sa_resolve_ok`, `sa_resolve_ps` (SE 50 % → output 50 %);
2. offset: the kit's mismatch library (`mos_tt_mismatch`, `setseed` + `mc_source` per sample, seeds 6100…6129),
   tt/27 °C, input common mode VDD − 50 mV, the input offset of each sample by a 9-step bisection of the
   transient decision on d = BL − BLB (±150 mV, 0.6 mV resolution): `sa_offset_{mean,sigma,max_abs,3sigma}_mv`.

| | resolve at 100 mV | resolve time (ps) | offset mean / σ / max / (|mean| + 3σ) 0.9 V | same, 1.2 V |
|---|---|---|---|---|
| pre-layout | 60/60 | 87–339 | −1.6 / 10.9 / 28.4 / 34.4 mV | −1.1 / 11.2 / 29.0 / 34.6 mV |
| post-layout (R+C) | 60/60 | up to 350 (ss/125 °C, 0.9 V) | 7.0 / 12.8 / 31.9 / 45.4 mV | 12.1 / 13.3 / 39.0 / 52.0 mV |

σ matches Pelgrom for the latch pair (3.9 mV·µm × √(2 / 0.2 µm²) = 12.3 mV): the Monte Carlo has its variance.
Offset (|mean| + 3σ ≤ 52 mV, largest sample ≤ 39 mV) < the smallest swing the replica delivers (118 mV
post-layout) and < the spec floor 100 mV. The post-layout mean (7–12 mV) is the two cross-couplings' different
wiring. `RESOLVE_BUDGET_PS` = 500 ps is a design budget (no spec row).

**Area note (for the periphery share):** one sense amplifier a column is 445 µm² of the tile; with a 4:1 column
mux it would be 111 µm² (not in this issue).

## Reproduce (helper-5 cells)

    ipmarg periph --cell vddc_header,replica_column,sense_amp [--post-layout] [--out build]
    make drc lvs pex CELL=vddc_header     # likewise sense_amp, replica_column
    pytest tests/test_04_periph_vddc_header.py tests/test_04_periph_replica.py tests/test_04_periph_sense_amp.py
