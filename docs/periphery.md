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
| `precharge` | column (4.21 µm), BL/BLB on the bitcell's Metal2 tracks | 4.21 × 4.04 | 17.01 | ![](periph_precharge.png) |
| `bl_sleep` | column (4.21 µm), between the array and the precharge | 4.21 × 1.11 | 4.67 | ![](periph_bl_sleep.png) |
| `vddc_droop` | column (4.21 µm), on the array's far edge (VDDC rails) | 4.21 × 3.17 | 13.35 | ![](periph_vddc_droop.png) |
| `write_driver` | column (4.21 µm), cap over its devices | 4.21 × 4.72 | 19.87 | ![](periph_write_driver.png) |
| `boost_timing` | one a block | 9.93 × 4.93 | 48.95 | ![](periph_boost_timing.png) |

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
cross-coupled keepers (0.3/0.13, gate on the other bitline) hold the unselected bitline high while the write
driver pulls the selected one to ground and below — without them the floating high bitline was pulled to 0.08 V
through the written cell's still-low node before the cell flipped.

**The keepers are sourced from VDDC** (5th port, `BL BLB PCB VDD VDDC`; a Metal3 bar across the cell like PCB):
in sleep both bitlines sit at VDDC (the bitline sleep clamp below), and keepers on VDD would then be on (gate
≈ 0.5 V, source 1.2 V) and pump VDDC up to 1.03 V (array retention ratio 0.75 at ff/27 °C, measured). On VDDC
they are off in sleep; in active mode VDDC = VDD through the header and nothing changes. Layout: the keepers are
two strips mirrored about the cell centre, each with its own VDDC row (Via1 + Via2 up to the VDDC bar), their gate
pads raised 0.08 µm; 4.21 × 4.04 µm (was 4.21 × 3.96).

Bench (`periph_precharge.cir.j2`): the column with an idle write driver starts from the worst state a write
leaves (written bitline at −250 mV, the most negative level the spec allows, the other at VDD); PCB falls and
`precharge_restore_ps` is the time until both far-end bitlines stay within 20 mV of VDD and of each other.
Budget (`cells/precharge.yaml`): 1000 ps, the precharge phase of the cycle.

| full matrix | restore (ps), 0.9 V | restore (ps), 1.2 V | \|BL−BLB\| at the budget |
|---|---|---|---|
| schematic | 218–413 | 133–228 | ≤ 0.1 mV |
| extracted | 368–703 | 223–383 | ≤ 0.1 mV |

With the keepers on VDDC and the new layout (extracted, CI short form, 0.9 and 1.2 V): 382–708 ps worst per corner
(ss/−40 °C, 0.9 V), inside the 1000 ps budget (`pytest tests/test_04_periph_precharge.py`).

## Write driver with capacitive negative-BL boost (`write_driver`) and its boost timing (`boost_timing`)

Schematic (`ipmarg/cells/write_driver.py`): dual-rail data from the column's data latch. DB high selects BL, D high
selects BLB (SELL/SELR 2.0/0.13); the selected bitline is pulled through the write-enable device (WEN 2.0/0.13) into
**NBL**, which the clamp (2.0/0.13) holds at VSS. At **BOOST** one inverter (KIP 0.45, KIN 2.0) pulls **KICK** from
VDD to 0: KICK is the clamp's gate (it lets go), the bottom plate (Metal5, MINUS) of the `cap_cmim`, whose top plate
(MIM → Vmim → TopMetal1, PLUS) is NBL, and the gate of an **NMOS kick capacitor** (two fingers 0.60/0.36, source
and drain on NBL): while KICK is high its channel holds an inversion charge that leaves into NBL when KICK falls. So
NBL — and through SELL/WEN the bitline — goes below ground. NBL and KICK are ports; mirrored neighbour columns share
their Metal5 (KICK) plates at the common edge. BOOST comes from `boost_timing` (below), one a block.

Layout (`ipmarg/cells/write_driver_layout.py`, 4.21 × 4.72 µm = 19.87 µm², unchanged in size): the MIM stack needs
only Metal5 and above, so the capacitor lies on top of the transistors and their Metal1–Metal4 wiring. Two N strips
side by side (BL | DB | X | D | BLB and X | WE | NBL | KICK | VSS | BOOST | KICK, all 2.0 µm wide along y) over KIP,
which shares KIN's BOOST poly; the MIM is as wide as the Metal5 enclosure MIM.c allows (3.01 µm) and 2.34 µm tall
(the most the cell height holds); above the plate a Metal5 island takes NBL from a Metal4 strap up through TopVia1
to the TopMetal1 top plate; the TopMetal1 reaches the column's right edge and merges with the mirrored neighbour's
NBL. The kick capacitor sits in the band left of the KIP NWell, under the DB/D gate pads (its width is what fits
between the pads and the VDD rail, its length what fits before the NWell, NW.d); its gates are joined by a poly
strap under it and reach the KICK plate through a via stack; its NBL rows join the NBL strap through a Metal2 /
Metal4 riser. To free that band of Metal3 for the via stacks, the **WE and BOOST Metal3 bars moved over the N
strips (y = 2.035 and 2.44 µm; they were at 1.045 and 0.585 µm)** — BOOST reaches its bar by a Metal4 riser.

### What limits the write margin, and the design choices

The row is the transient write of the far-end cell (below). Measured on the old design with this bench, the
post-layout margin was **218 mV at sf/−40 °C, cap_bcs** (the issue's review: ~220 mV): the boost is a charge
packet; after the kick the written cell's pull-up (about 8 µA at the trip point) drains it, the far-end bitline
decays from its peak within ~0.5 ns, and a cell near its trip point then recovers. The DC figure that holds the
bitline at its peak (now `wl_write_margin_dc_peak_mv`, information only) gave 311 mV there.

Options tried (post-layout sf/−40 bcs margin; the design must also keep the level row inside −100…−250 mV, whose
ceiling is the *pre-layout* ss/−40 cap_wcs write at WL = VDD − 250 mV, −231 mV before):

| option | result | kept? |
|---|---|---|
| kick timing relative to WL: kick 0.4 ns earlier or later, WL rising after the kick, WL falling 0.4 ns after the kick | margin within ±3 mV, or worse (a WL that falls soon after the kick: −30 mV) | kick ≥ 1.0 ns before WL falls |
| longer WL pulse (1.7 → 2.7 ns) | +2 mV at sf/−40 (the boost has decayed); needed at ss/−40, where the kick comes late | **2.2 ns** |
| BOOST edge (BOOST driver 4 / 6 / 8 fingers) | 248 / 253 / 256 mV: a slow kick loses charge through the clamp, which lets go only as KICK falls | 6 fingers (area) |
| staggered second kick, or a BOOST pulse train (re-clamp and kick again) | −14 mV / −3…−5 mV: the re-clamp pulls the bitline through 0 | no |
| bigger MIM alone | level scales with it at every corner; the window (pre-layout ceiling) caps it before the margin is met | no (MIM already maximal) |
| slower kick edge (to let the flipped cell clamp the peak) | level −8 %, margin −19 mV | no |
| keeping the bitline driven low during the kick = a lengthened write-enable device as a fixed NBL capacitor (hold) | more C on NBL: the level drops faster than the decay slows, −14 mV | no |
| **MOS kick capacitor beside the MIM** (NMOS, gate KICK, S/D NBL, 0.43 µm²) | the kick charge is no longer all MIM: its spread over the cap_cmim corners shrinks (wcs/bcs level ratio 1.12 → 1.09), so the window holds a stronger kick: **253 mV** | **yes** |
| larger MOS kick + fixed MOS load (3 µm² of gate) | 253 mV post at a −203 mV pre-layout ceiling, ≈ 285 mV when scaled to the ceiling | no: ~6 µm² more a column, +96 µm² a tile |

The margin is bounded by the ratio of the deepest level (pre-layout, ss/−40, cap_wcs, write at WL = VDD − 250 mV)
to the level at the margin's worst corner (post-layout, sf/−40, cap_bcs): 1.45 before, 1.40 now; the pre-layout
view lacks ~6 fF of layout capacitance on the boosted net (2/3 of it the periphery's wiring, 1/3 the bitcell's),
so any design whose post-layout level meets the margin must keep its pre-layout level under −250 mV.

### Bench and method (`ipmarg/periph/write_driver.py`, `periph_write_driver.cir.j2`)

One ngspice process per (MOS corner, cap_cmim corner), every temperature inside. The 16-row column of real cells
(`periph/column.py`, wire RC) with the precharge cell and the write driver at row 0; the far-end cell (row 15) is
written, the 15 unselected cells hold the data that leaks into the boosted bitline (Q = 1 on the written side).
BOOST is **not** a bench source: the drawn `boost_timing` cell makes it from WE, and it drives the other 15 columns'
write drivers too (one instance `m=15`). The bench drives the cycle (PCB, WE, the word line), the data and the
supplies, as the control will: WE rises at 0.4 ns, the word line 0.1 ns later for **2.2 ns** (0.1 ns edges), WE
falls 0.1 ns after the word line, the precharge 0.1 ns after WE. For each temperature and side (BL written with
D = 0, BLB with D = 1):

* a write at WL = VDD (the array's write) and one at WL = VDD − 250 mV (the row's limit): **`negbl_level_mv`** =
  the lowest voltage of the written bitline at the far-end cell while the word line is high — both writes are rows
  of the level window (the limit write is the deeper one at all but the ff/125 corners: a cell that flips late does
  not clamp the bitline during the kick); flags **`write_ok_nominal`** and **`negbl_write_at_limit_ok`** (written
  and still written after the word line fell);
* **`wl_write_margin_mv`** (`assist = negbl_boost`, the row `write_margin_negbl`) = VDD − the lowest WL level at which
  the cell is written and stays written (|Q − QB| > 0.8 VDD, written polarity, 0.4 ns and 1.4 ns after the word
  line fell), found by bisection inside ngspice: 8 steps over [VDD − 0.6 V, VDD] (2.3 mV resolution);
* information: `boost_delay_ps`, `bl_at_kick_mv`, `negbl_nbl_node_mv`, and `wl_write_margin_dc_peak_mv` (the old DC
  WL sweep with the bitline held at the limit write's peak: never the row).

`verdict()` holds the level window, the margin limit and **every flag** (`FLAGS`); a flag at 0 or not measured fails
it (`tests/test_04_periph_write_driver.py` plants both).

### Results (full matrix, 0.9 V; `ipmarg periph --cell write_driver [--post-layout] --out build/write/full`)

Transient write margin (mV, the smaller of the BL and BLB writes; limit 250):

| corner | pre bcs −40 / 27 / 125 | pre wcs −40 / 27 / 125 | post bcs −40 / 27 / 125 | post wcs −40 / 27 / 125 |
|---|---|---|---|---|
| tt | 352 / 391 / 427 | 375 / 415 / 448 | 302 / 338 / 375 | 321 / 359 / 394 |
| ss | 302 / 342 / 391 | 326 / 363 / 415 | **255** / 291 / 338 | 274 / 309 / 356 |
| ff | 403 / 427 / 448 | 427 / 450 / 464 | 345 / 373 / 401 | 366 / 391 / 417 |
| sf | 302 / 338 / 377 | 328 / 363 / 401 | **253** / 286 / 323 | 272 / 305 / 345 |
| fs | 403 / 441 / 471 | 424 / 462 / 488 | 354 / 389 / 424 | 373 / 408 / 441 |

Before (old design, old DC row): pre 355 … 555, post 311 … 493 mV (DC, bitline held at its peak); the same old design
in this transient bench: **218 mV post-layout at sf/−40 cap_bcs** (fails). The DC-at-peak figure of the new design
(information): pre 375 … 555, post 323 … 489 mV.

Negative-BL level at the far-end cell (mV; deepest / shallowest of both writes and both sides; window −250…−100):

| corner | pre bcs −40 / 27 / 125 | pre wcs −40 / 27 / 125 | post bcs −40 / 27 / 125 | post wcs −40 / 27 / 125 |
|---|---|---|---|---|
| tt | −212…−206 / −202 / −193…−186 | −230…−222 / −220…−218 / −207…−201 | −163…−160 / −158…−153 / −152…−139 | −178…−173 / −171…−168 / −164…−153 |
| ss | −222…−206 / −214…−203 / −197 | **−241**…−222 / −232…−219 / −214…−212 | −173…−159 / −165…−157 / −154…−151 | −189…−173 / −181…−171 / −168…−165 |
| ff | −206…−200 / −201…−191 / −188…**−175** | −221…−217 / −215…−207 / −200…−190 | −161…−150 / −157…−142 / −148…**−127** | −174…−164 / −170…−155 / −160…−140 |
| sf | −221…−211 / −212…−208 / −199…−194 | −240…−228 / −230…−224 / −214…−210 | −172…−163 / −164…−161 / −155…−148 | −187…−177 / −179…−174 / −168…−162 |
| fs | −202…−201 / −196 / −191…−186 | −220…−215 / −213…−211 / −208…−200 | −156…−152 / −153…−145 / −147…−136 | −169…−167 / −166…−160 / −159…−151 |

Range: pre-layout −241 … −175 mV (before: −231 … −172), post-layout −189 … −127 mV (before: −186 … −125).
Flags: `write_ok_nominal` and `negbl_write_at_limit_ok` are 1 at all 60 conditions pre- and post-layout (before,
the limit write failed at ss/−40 and sf/−40 cap_bcs post-layout). BOOST 0.39 … 0.82 ns after WE pre-layout,
0.45 … 0.93 ns post-layout; the far-end bitline is 2 … 10 mV (pre) and 6 … 37 mV (post, ff/125 °C) above ground
when the kick starts.

**Margins are thin**: the row passes at every corner and cap corner post-layout, by 3.1 mV at sf/−40 °C cap_bcs
(5.5 mV at ss/−40); the level row passes with 9 mV to its ceiling pre-layout (ss/−40 cap_wcs) and 27 mV to its
floor post-layout (ff/125 cap_bcs). More margin needs more MOS capacitance on NBL (table above) and so area.

### Boost timing (`boost_timing`, one a block)

`ipmarg/cells/boost_timing.py`, `cells/boost_timing.yaml`, layout `boost_timing_layout.py`: 9.93 × 4.93 µm
(48.95 µm², assist periphery), ports `WE NBLEN BOOST VDD VSS`. BOOST = WE, delayed by a **replica of the write
driver's bitline discharge**, while NBLEN is high: the replica node RB is recharged while WE is low (PMOS 0.5) and
pulled down when WE rises through three NMOS in series (0.4/0.13 each: write enable, select, clamp as in the
driver; the two lower gates are NBLEN, so NBLEN low keeps RB high and BOOST low) into a MOS load (0.4/0.9); an
inverter detects RB low (DLY), and two more (buffer 2 × 0.8/0.4, driver 6 × 2.0 PMOS / 0.5 NMOS) drive BOOST onto
the 16 kick inverters. Only the edges that make the kick are sized strong (RB falling, DLY rising, B1 falling,
BOOST rising); the return edges are weak. Why these inputs: WE is a logic signal the control has; a bitline-low
detect would watch a node that its own kick takes below ground, and the replica tracks the NMOS discharge path
(slow NMOS: later kick) with no analog sensing.

Timing contract for the control (0.9 V, from WE rising at the write drivers): the written word line rises within
0.1 ns and stays high 2.2 ns; BOOST rises 0.39 … 0.93 ns after WE, ≥ 1.0 ns before the word line falls; WE falls
≥ 0.1 ns after the word line; the precharge after WE; BOOST falls ≤ 1.5 ns after WE falls (weak return edges):
WE stays low ≥ 1.5 ns between writes.

Bench (`ipmarg/periph/boost_timing.py`, `periph_boost_timing.cir.j2`): the cell in its place on the write-driver
bench's column (extracted write driver, precharge and bitcells post-layout), every corner, both cap corners:
`boost_delay_ps` (≤ WL pulse − 1.0 ns = 1300 ps), `boost_rise_ps` (≤ 350: the edge the write-margin row is measured with; 301 ps at ss/−40 post-layout), `boost_off_ps` (≤ 1500),
`bl_at_kick_mv` (|·| ≤ 50) and the flag `boost_off_nblen0_ok`; `verdict()` holds all of them.
Measured (full matrix, both cap corners): pre-layout delay 395 … 820 ps, rise 119 … 205 ps, off 538 … 1154 ps,
bitline at the kick 2 … 10 mV; post-layout 449 … 935 ps, 176 … 307 ps, 636 … 1357 ps, 6 … 33 mV; BOOST stays low
with NBLEN low at all 30 conditions. `make drc lvs pex CELL=boost_timing` signs it off (DRC 0 errors with the
antenna rules, LVS clean).

### Planted fault: boost capacitor opened

`write_driver.default_params().with_fault()` draws the layout without the Vmim: the MIM's top plate floats and NBL
reaches the MIM no more (the MOS kick capacitor stays). Extracted and benched (`tests/test_04_periph_write_driver.py`,
at the conditions `ipmarg check --short` holds, tt/27 and sf/−40): the level is −65…−78 mV (what is left is the MOS kick capacitor and the plates' coupling), the
transient write margin 150 mV at sf/−40 (232 mV at tt/27), and the limit write fails everywhere — `negbl_level` and
`write_margin_negbl` both FAIL in `ipmarg.spec.evaluate`, and LVS fails (the cap_cmim's PLUS is a floating net).

### Spec rows

* `negbl_level`: rows `negbl_level_mv`, `bench = periph_write_driver`, `vdd_v = 0.9`, detail names the side (BL/BLB),
  the cap corner and the write (WL = VDD or the limit WL). Checked over both cap corners and both writes.
* `write_margin_negbl`: select `{figure: wl_write_margin_mv, vdd_v: 0.9, corners: [tt, ss, ff, sf, fs],
  temps: [-40, 27, 125], assist: negbl_boost, bias_v: 0.0}` — now the transient bisection row; the DC-at-peak figure
  is `wl_write_margin_dc_peak_mv` (assist `negbl_boost_dc_peak`), which no row selects.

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
| vddc_header | assist | 1 | 4.21 × 3.85 | 16.21 | 16.2 |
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

One a tile, at the foot of a column (4.21 × 3.85 µm = 16.21 µm²). `HDR0`, `HDR1` (PMOS 2 × 2/0.13 µm, gate SLEEP)
tie VDDC to VDD in active mode. In sleep they are off and the array's leakage pulls VDDC down until the clamp — two
diode-connected NMOS in series, `CL1` (VDD → M) and `CL2` (M → VDDC), **0.30/0.13 µm** each (0.60 before issue 9) —
carries it: VDDC ≈ VDD − Vgs1 − Vgs2 at nano-amperes, in subthreshold. The clamp carries nothing in active mode.

Why this clamp (DC equilibria of the 16×16 array, all corners): one NMOS diode leaves VDDC at 0.80–0.88 V and a
PMOS diode at 0.85–1.02 V, where the retention leakage is hardly lower than at 1.2 V; a stack of ten PMOS diodes,
each in its own NWell, gives a ratiometric 0.40–0.54 V but costs ~40 µm² of wells; two NMOS diodes give the level in
two small devices. Their size sets it, within limits (single diode at ff/27 °C and 30 nA: Vgs 0.344 V at 0.6/0.13,
0.368 V at 0.3/0.13, 0.375 V at 0.2/0.13, 0.367 V at 0.15/0.13 — narrow-width Vt — and 0.29 V at L = 0.25 µm —
the halo's reverse short-channel effect lowers Vt at longer L): 0.30/0.13 lowers VDDC by ~40 mV against 0.60
(ff/27 °C 550 → 510 mV, ratio −0.02). Lower still is not available from this clamp: the level falls ~140 mV from
27 to 125 °C (the array's leakage grows ×30), and a stack of two devices a diode (0.45 V at ff/27 °C) left
ff/125 °C at 0.15 V, below retention.

### Bitlines in sleep: clamped to VDDC (`bl_sleep`)

![](periph_bl_sleep.png)

One a column, between the array and the precharge (4.21 × 1.11 µm = 4.67 µm²): `SLL` (BL → VDDC) and `SLR`
(BLB → VDDC), NMOS 0.30/0.50 µm, gates on SLEEP (a Metal3 bar, as VDDC; BL/BLB Metal2 through at the bitcell's x;
a substrate tie). In sleep the precharge is off (PCB = 1) and the clamp holds both bitlines at VDDC.

Why VDDC, measured on the 256-instance array (pre-layout, 27 °C, ratio = sleep / active current; per cell at
ff/27 °C: 284 pA active, of which 36.5 pA is the pass gate on the 0-side at Vds = 1.2 V):

| bitline state in sleep | what leaks | ff/27 °C | sf/27 °C |
|---|---|---|---|
| precharged to VDD (before; old clamp) | the 0-side pass gate at Vds = VDD, every cell | **0.527** | **0.503** |
| discharged to 0 V (the old bench's assumption) | the 1-side pass gate at Vds = VDDC, plus the precharge PMOS VDD → BL (0.14 at ff, 0.44 at sf, no device can sink it for free) | ≈ 0.61 | ≈ 0.89 |
| floating | the precharge PMOS leakage charges the bitlines to near VDD at ff/sf: as precharged | ≈ 0.52 | ≈ 0.50 |
| **clamped to VDDC** (chosen) | the 0-side pass gate at Vds = VDDC; the precharge leakage flows *into* VDDC, which the array draws anyway: it costs nothing from VDD | **0.445** | **0.401** |

(The per-cell rows are single-cell estimates, `build/sleep/exp/leak3.py`; the first and last are the array bench.)
What is left is the cells' own leakage: the pull-down and pull-up off-currents at VDDC ≈ 0.5 V are 0.37 of their
1.2 V value at ff/27 °C (little DIBL: with the bitlines at VDDC the ratio is still 0.37 at 0.30 V), so no bitline state or clamp level of the periphery
takes the ratio below ~0.40 at ff; an NWell bias of the bitcell's pull-ups (their body on VDD in sleep) would be the
next step (bitcell layout, not done). With the precharge keepers on VDD the VDDC-clamped bitlines turn the keepers on
(VDDC 1.03 V, ratio 0.75): they are on VDDC now (precharge section).

### Bench (`ipmarg periph --cell vddc_header`, `benches/periph_vddc_header.cir.j2`, `periph/retention_array.py`)

VDD = 1.2 V. The header feeds a **real 16 × 16 array: 256 instances** of the bitcell's probe view (the extracted
cell post-layout; no `m=` multipliers), each column's bitlines as a chain of wire segments (`periph/column.py`), at
each column's foot the drawn precharge and bl_sleep cells (extracted post-layout, as the header). Data: a
checkerboard (every bitline sees both states). One ngspice process per corner, every temperature inside, three
analyses on one circuit (no `reset`: the DC points take each source's `dc` value, the transient its pwl):

* **sleep** (SLEEP = PCB = VDD, every WL = 0) and **active standby** (SLEEP = PCB = 0, bitlines precharged): each a
  two-point DC sweep of a state-setter control — first point with 512 bench switches (1 kΩ) tying each cell's
  stored-high node to VDDC and its low node to VSS, second with them open, the state carried by continuation.
  (An operating point from node sets alone landed on the metastable solution of all 256 cells at once, post-layout
  at ss/−40 °C.) The currents every source delivers are the array's; `.option rshunt` is 1e16 Ω (a 1e12 Ω shunt on
  each of the ~3000 nodes drew ~1 nA at 0.35 V and had faked a "temperature-independent" leakage at −40 °C);
* **wake and write** (transient, starting asleep): SLEEP and PCB fall together at 0.5 ns, then a row write of 16
  cells (bench switches pull every BL to ground, WL pulse 4.2–5.2 ns); every storage node is checked after it.

Rows: `retention_vddc_mv`, `retention_bl_mv`, `array_sleep_current_na`, `array_active_current_na`,
`array_retention_leakage_ratio` (∞ if a cell lost its state), `retention_state_ok`, `vddc_wake_ns` (SLEEP 50 % to
VDDC within 2 % of VDD), **`bl_restore_ns`** (SLEEP 50 % to all 32 far-end bitlines within 2 % of VDD),
**`array_wake_ns`** (the later of the two: the input to the wake budget), `vddc_write_droop_mv`, `array_write_ok`,
`periph_area_um2` (header, bl_sleep). The verdict holds both flags, the ratio at 27 °C against the spec row and the
wake against a quarter of the 20 ns wake-to-read budget. The short form (`--short`) adds every condition
`ipmarg check --short` asks of the retention row (tt/27 and ff/27 °C).

Run time (8-core machine shared by nine agents, load 25–45): one corner with three temperatures 7–12 min
schematic, 24–36 min extracted (5 corners in parallel: 12 min / 36 min); ~30 s a temperature on an idle core
(load 6 s, each DC sweep ~5 s, transient ~15 s).

### Results (full matrix, `ipmarg periph --cell vddc_header [--post-layout] --out build/sleep`)

| corner | retention VDDc −40 / 27 / 125 °C (mV) | array leakage ratio −40 / **27** / 125 °C | wake VDDC + BL, pre / post (ns, worst T) | BL restore post (ns) |
|---|---|---|---|---|
| tt | 582 / 522 / 404 | 0.035 / **0.302** / 0.556 | 1.97 / 2.94 | ≤ 0.24 |
| ss | 552 / 548 / 443 | 0.021 / **0.104** / 0.550 | 2.28 / 3.39 | ≤ 0.29 |
| ff | 581 / 510 / 368 | 0.083 / **0.445** / 0.574 | 1.62 / 2.44 | ≤ 0.24 |
| sf | 559 / 531 / 421 | 0.050 / **0.401** / 0.688 | 1.72 / 2.59 | ≤ 0.24 |
| fs | 587 / 517 / 391 | 0.043 / **0.332** / 0.521 | 2.17 / 3.29 | ≤ 0.29 |

**This is the header bench's circuit; the row is held on the whole block too.** Until issue 18's mend the whole
16×16 block's sleep state was not this bench's: VDDC settled at ~1.0 V because the sense amplifiers' open isolation
devices and latch PMOS fed the clamped bitlines, and the floating replica bitline let SE fire in sleep. With the
mend (the replica word line on in sleep, `docs/pattern.md`, "Retention leakage of the block") the block's own retention state is
this bench's — VDDC 0.50–0.56 V at 27 °C, the bitlines at VDDC — and the block's array-domain ratio
(`ipmarg pattern --retention`) agrees with this bench's to ±0.01 (0.094–0.438 at 27 °C).

Pre- and post-layout agree to the third digit in level and ratio (the leakage is the devices'); the extracted
cells' VDDC capacitance (NWell, wiring) slows the wake by ~0.7–1.1 ns. **Worst ratio 0.445 at ff/27 °C, pre and
post, against ≤ 0.5** (before: 0.527 at ff, 0.503 at sf, bitlines precharged). At 125 °C (information) 0.52–0.69.

* **Retention level** 368–587 mV (VDD = 1.2 V): ≥ 168 mV above the worst DRV mean + 3σ of the Monte Carlo
  (0.20 V, fs/125 °C, docs/monte_carlo.md); all 256 cells keep their data at every condition. The level follows VDD
  one to one (a VDD-referenced clamp): at VDD = 1.08 V it would sit ~120 mV lower (not benched).
* **Wake:** `array_wake_ns` = VDDC and every bitline back: ≤ 2.3 ns schematic, ≤ 3.4 ns extracted. The bitlines
  (0.12–0.29 ns, from VDDC to VDD through the precharge) are never the slower part. It is not a wake to a correct
  first read: the pattern test adds the access (`wake_to_read_ns`); this is the part of its 20 ns budget before the
  first clock edge may come.
* **Write droop** of the shared VDDC while a whole row flips: 35–39 mV schematic, 16–22 mV extracted.
* **Control contract:** PCB = PCB_logic OR SLEEP (precharge off in sleep; at wake it falls with SLEEP), every WL = 0,
  DROOP = 0; SLEEP drives the header and every bl_sleep directly.

## VDDc droop write assist (`vddc_droop`)

![](periph_vddc_droop.png)

One a column, on the array's far edge where the column's two VDDC Metal2 rails end (4.21 × 3.17 µm = 13.35 µm²);
the column's cells and NWell get VDDC only through it, as **VDDCOL**. PMOS only, one NWell on VDDCOL (it merges
with the bitcell column's NWell, kept NW.b/2 inside the column so neighbouring columns' wells stay apart):

* `MH` 1.0/0.13 µm, VDDC → VDDCOL, gate **DROOP**: the column switch. DROOP high (a write) lets go of the rail.
* `MC0`, `MC1` 1.0/0.50 µm each (1 µm² of gate), source/drain/NWell on VDDCOL, gate **DROOPB**: the kick
  capacitor. DROOPB falling (one gate delay after DROOP rises: the switch is off first) pulls VDDCOL down by charge
  sharing with the column's own capacitance; the written cell's contention then droops it further (the pull-up
  being overpowered draws from the floating rail — the larger the fight, the deeper the droop). DROOP falling turns
  the switch on, DROOPB rising returns the charge.

Why a column circuit: the rail it droops is the column's own (16 cells and their NWell), so the level does not
depend on what else hangs on the array's VDDC (the VDDC pin may carry decoupling, which would swallow an array-wide
droop), and with a column mux (next release) only the written column would droop. Why a MOS capacitor, not
cap_cmim: ~13 fF/µm² against 1.5 fF/µm², no MIM enclosure; the PMOS body on VDDCOL couples in accumulation as well as
in inversion. What the parts give (column of extracted cells, schematic droop devices, 0.9 V, no negative BL,
far-end write-margin gain at tt/27 °C / sf/−40 °C, `build/sleep/exp/droop1.py`): the switch alone (floating VDDCOL)
+41 / +44 mV at a 60–70 mV droop; with 0.5 µm² of kick +58 / +60 mV; with 1 µm² +71 / +77 mV at ~145 mV. The
drawn cell (1 µm²) gives +56 / +61 mV extracted: its own NWell and wiring add to VDDCOL's capacitance. (Schematic
levels are deeper: the schematic bitcell carries no VDDC wiring or NWell capacitance.) 1 µm² is the chosen size:
the margin grows slowly beyond it (2 µm² with the schematic bitcell: +123 mV at a 380 mV droop) while the unselected cells'
hold SNM and the cell pay.

Bench (`ipmarg periph --cell vddc_droop`, `benches/periph_vddc_droop.cir.j2`, `periph/vddc_droop.py`): a column of
16 real cells (extracted post-layout) whose VDDC rail is VDDCOL, the precharge (keepers on the array's VDDC) and the
write driver (BOOST held low: the droop alone) at row 0, the far-end cell written. The cycle as the write driver's
bench: WE and DROOP rise at 0.4 ns, DROOPB falls 50 ps later, WL 0.5–2.3 ns (1.8 ns), WE and DROOP fall at 2.4 ns,
DROOPB rises 50 ps later, precharge at 2.5 ns. Per (temperature, supply, side): a write at WL = VDD with the droop
(levels, recovery, flags: written, 15 unselected cells kept), the WL-level bisection (8 steps, 2.3 mV) with and
without the droop, and the hold butterfly (Seevinck) of an unselected cell of the drooped column at the lowest
VDDCOL with its bitlines at the written column's levels (0 V / VDD), WL = 0. The short form writes the BL side only
(the bitcell is point-symmetric). Verdict: both flags everywhere, a positive margin gain everywhere, column hold
SNM ≥ 100 mV, recovery ≤ 1000 ps (`cells/vddc_droop.yaml`).

Results, post-layout, short form (`ipmarg periph --cell vddc_droop --short --post-layout`):

| VDD | corner/T | VDDCOL at WL rise / lowest (mV) | WM no droop → droop (mV) | gain | column hold SNM | recovery | overshoot |
|---|---|---|---|---|---|---|---|
| 0.9 | tt/27 | 794 / 749 | 216 → 272 | +56 | 317 mV | 230 ps | 13 mV |
| 0.9 | ss/−40 | 807 / 763 | 143 → 183 | +40 | 340 mV | 290 ps | 7 mV |
| 0.9 | ss/125 | 791 / 746 | 206 → 251 | +45 | 303 mV | 290 ps | 22 mV |
| 0.9 | ff/−40 | 790 / 750 | 223 → 295 | +73 | 326 mV | 180 ps | 6 mV |
| 0.9 | ff/27 | 785 / 742 | 251 → 323 | +73 | 304 mV | 180 ps | 14 mV |
| 0.9 | ff/125 | 777 / 730 | 288 → 366 | +77 | 266 mV | 180 ps | 25 mV |
| 0.9 | sf/−40 | 799 / 755 | 136 → 197 | +61 | 333 mV | 210 ps | 4 mV |
| 1.2 | tt/27 | 1033 / 983 | 382 → 497 | +115 | 400 mV | 140 ps | 14 mV |
| 1.2 | worst of 7 | 1020–1045 / 963–1001 | 302 → 427 (sf/−40) | +96 … +131 | ≥ 330 mV | ≤ 170 ps | ≤ 36 mV |

Schematic (same short form): VDDCOL 624–664 mV (0.9 V) and 855–904 mV (1.2 V), gain +59 … +103 mV and
+129 … +169 mV, column hold SNM ≥ 232 mV, recovery ≤ 200 ps — the schematic column has less VDDC capacitance.
Extracted, the droop is 135–170 mV at 0.9 V and 200–240 mV at 1.2 V; the write margin rises by 40–77 mV (0.9 V) and
96–131 mV (1.2 V); the unselected cells keep ≥ 266 mV of hold SNM; VDDCOL is back within 2 % ≤ 290 ps after DROOP
falls, inside the precharge phase. The write-margin rows carry `assist = vddc_droop` (`wl_write_margin_mv`) and are
information: the spec's write-margin row is the negative-BL one.

**Timing contract** (for the control; also in the coordination notes): DROOP = WE of the write drivers when the block
is built with `--assist vddc_droop` (0 on reads, in sleep and otherwise); DROOPB = NOT DROOP from one inverter that
lags by ≤ 0.1 ns and drives 16 × ~15 fF of gate (≤ 100 ps edge); DROOP must fall after the word line has fallen.

## Replica bitline with self-timed sense enable (`replica_column`)

![](periph_replica_column.png)

One a tile, a column at the bitcell's pitch (7.81 × 42.59 µm with its drivers, trunks and dummy periphery).
**Replica cell** = the bitcell's own six devices and drawing with QB tied to VDDC (Q a hard 0), BLB to VDDC and the
word line kept inside the column. `active_cells` (5) rows have their pass gate on RWL, the other 11 on VSS (load,
as a column's unselected cells). RBL is the replica's BL column. Under RBL the **dummy column periphery**: the same
write driver, precharge (RBL's own precharge, gate PCB) and bitline sleep clamp as under a main bitline, drawn from
their own layout code. The **SE driver** — one skewed inverter RBL → SE (PMOS 8 × 1.5 µm, NMOS 0.3/0.26 µm so it
trips high on a falling RBL) — and the **SEI driver** (1 µm / 0.3 µm) for the sense amplifiers' isolation gates sit
above the rows with the RWL driver (the word-line driver's sizes, from RWLB) and its gate capacitor `rwl_cap`.

**What the 16×16 block showed (issue 18 and 19 work, 2026-12-17).**

* **SE fired before the bitlines moved.** In the whole block (`ipmarg pattern`, which probes `se`, `bl<c>`, `blb<c>`
  and reports |BL − BLB| when SE crosses VDD/2) the swing at SE was **1.3–6.3 mV** (tt/ff/ss 27 °C, schematic) and
  0.25 mV extracted — the reads passed only because a simulated sense amplifier has no offset. Cause: the control
  made RWLB with one NAND2 from WLEN, the decoder makes a row's WLB with three gates (the low-address line's NAND3,
  its line driver loaded by four row gates, the row NAND2), so RWL led the row word line by 80 ps (schematic) to
  216 ps (extracted). This bench's control model had the two paths equal and reported 129–233 mV. Mend: the control
  now makes RWLB through the decoder's own gate sequence (`docs/logic_cells.md`, ctrl), and this bench's control
  model follows both real paths gate for gate, the row's line loaded by its four row gates (`control_lines`).
  In the schematic block RWLB and WLB0 now switch within 1 ps of each other; the extracted block's swing at SE is
  the spec row's figure beside this bench's (`docs/pattern.md`).
* **No dummy sense amplifier.** In sleep RBL is held at 0 (below); a dummy sense amplifier on RBL with its BLB on
  VDDC and SE/SEI tied low (isolation open) fed RBL from its latch PMOS (gate at VDDC) against the replica cells;
  tied any other way its latch floats or sits metastable. It is gone from `dummy_stack`; its ~3 fF of RBL load is
  inside what `active_cells` trims.
* `active_cells` stays 5: with the control fixed, 3 gave 230–320 mV on this bench and 311–327 mV in the extracted
  block at tt/27 °C, 4 gave 155–226 mV and 242–284 mV (ff/−40 °C 1.2 V the highest), 5 gives the numbers below.

Bench (`ipmarg periph --cell replica_column`, `benches/periph_replica.cir.j2`): per MOS corner, all temperatures,
VDD 0.9 and 1.2 V, both read polarities. Main column = 16 real cells with the wire RC of `periph/column.py`, the
precharge cell, an idle write driver, the bitline clamp and the sense amplifier at row 0; the far-end cell is read.
The control model (kit-device gates) makes WLEN from EN and NOT SE and from it WLB (decoder path) and RWLB (the
control's copy); SE and SEI drive the column's sense amplifier plus 15 more (`m=15`) and a Metal4 wire each along
the row of sense amplifiers (`SE_WIRE`). The schematic replica gets the main bitline's wire capacitance on RBL; the
extracted one carries its own. `bl_swing_at_se_mv` = |BLB − BL| at the sense-amplifier inputs when SE crosses
VDD/2; `se_delay_ps` (far-end WL 50 % → SE 50 %); `rwl_lead_ps`; `wl_off_ps` (SE → far-end WL falling: seven stages
through the control and decoder, up to ~1 ns at ss/−40 °C 0.9 V); `sa_read_ok` (output, cell state and the word
line off at the end of the 4 ns run).

Results (`make periph-spec`, 2026-12-17; 5 corners × −40/27/125 °C, both read polarities; min–max over
temperature and polarity; every read correct, `sa_read_ok` = 1 everywhere, both views):

| corner | BL swing at SE 0.9 V, schematic / extracted (mV) | 1.2 V, schematic / extracted (mV) | SE delay schematic / extracted (ps) | WL off after SE, schematic (ps) |
|---|---|---|---|---|
| tt | 126–144 / 151–174 | 154–160 / 188–206 | 86–232 / 164–413 | 322–727 |
| ss | 129–151 / 154–180 | 151–159 / 187–205 | 113–354 / 213–622 | 393–1003 |
| ff | 127–141 / 150–172 | 162–169 / 191–213 | 68–156 / 129–281 | 260–530 |
| sf | 134–164 / 150–180 | 157–171 / 184–207 | 95–271 / 175–462 | 327–753 |
| fs | 111–117 / 150–164 | 149–154 / 193–207 | 79–197 / 156–370 | 317–712 |

All 60 conditions of each view sit inside the 100–300 mV window: 111–171 mV schematic, 150–213 mV extracted (the
extracted replica column's own RBL is heavier than the schematic's wire estimate, so SE comes later). The swing
the spec row also holds is the whole extracted block's (`docs/pattern.md`).

**Planted fault, replica cell count halved** (`active_cells` 5 → 2, `tests/test_04_periph_replica.py`): the swing
rises far above 300 mV and the `bl_swing` row FAILS (`ipmarg.spec.evaluate`, short form). LVS also catches a count
changed in one view only.

**Post-layout with resistance:** Magic's `extresist` on this column ties the pull-down sources to the VSS port
through a 49.8 kΩ element (the substrate node, which carries the VSS name); the replica's VSS then floats in the
transient. The module sets `PEX_WITH_RES = False`; `ipmarg/periph/post.py` honours it (capacitance only): tens of
ohms of wire against tens of fF are a few ps. (The whole block's extraction is R+C and simulates.)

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
    ipmarg periph --cell vddc_header,vddc_droop [--short] [--post-layout] --out build/sleep   # retention (256 cells), droop
    make drc lvs pex CELL=bl_sleep        # likewise vddc_droop, precharge
    pytest tests/test_04_periph_precharge.py tests/test_04_periph_vddc_droop.py
