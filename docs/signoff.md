# Sign-off: bitcell layout, DRC, LVS, PEX

Everything on this page is produced by the repository: the layout is drawn by `ipmarg/cells/bit6t_layout.py`
(klayout.db) from the same `cells/bit6t.yaml` sizes as the schematic, and checked by `ipmarg/signoff/` with the
kit's own decks. Generated GDS, extraction files and reports go to `build/signoff/<cell>/` and are never committed.

| command | what it runs | verdict |
|---|---|---|
| `make drc CELL=bit6t` | KLayout, the kit's full deck (`run_drc.py`: main tables, the extra deck **and** the antenna deck `--antenna`, `--no_density`) on one GDS holding the lone cell, its mirrored tile (`DRC_TILE`, 2×2 for the bitcell) and, for every cell the block places, the cell **among its real neighbours as the tiler places it** (below) | one line naming the part each marker lies in; exit 1 on any marker |
| `make lvs CELL=bit6t` | Magic extraction with the kit magicrc (`signoff/extract.tcl`, `ext2spice lvs`), netgen with the kit setup (`signoff/lvs.tcl`) against `bit6t.subckt(default_params())` | one line; exit 1 unless the final result is "Circuits match uniquely.", no property error (the report's `(delta=…, cutoff=…)` lines, not the final line alone), both pin lists equal with no `**Mismatch**` or failed pin matching in the report, the extracted ports exactly the schematic's, the schematic's `.subckt` line in the cell's declared port order (`PORTS` / `ports(params)`), and no black box other than kit devices |
| `make pex CELL=bit6t` | Magic extraction with coupling + ground C and R (`extresist`), area row, then `ipmarg cell cells/bit6t.yaml --post-layout` and `ipmarg check --post-layout` | one line; exit 1 if extraction or any post-layout command fails |
| `make signoff CELL=bit6t` | the three above | |
| `python -m ipmarg.signoff fault NAME` | plants one bitcell fault and runs the check that must catch it | exit 0 only if caught |
| `make faults` (`python -m ipmarg.signoff faults`) | every signed-off cell's DRC, mis-size and short faults: one DRC run for all cells, netgen per LVS fault | the fault table; exit 0 only if every fault is caught with its signature |
| `python -m ipmarg.signoff png --cell bit6t` | redraws `docs/bit6t_layout.png` and `docs/bit6t_tile_2x2.png` | |

netgen exits 0 whatever it finds and prints "Circuits match uniquely." even when it then reports "Property errors
were found." (seen with the `pd_width` fault below): the verdict reads the report lines and the JSON, never the exit
code or the final line alone.

The flow is generic over `CELL=<name>` (any cell of `ipmarg.cells.REGISTRY` with `default_params`, `subckt`,
`layout`). Optional module attributes: `DRC_TILE = (rows, cols)` adds the mirrored tile to the DRC run;
`AREA_FIGURE` names the area result row (default `layout_area_um2`); `POST_LAYOUT_COMMANDS` lists ipmarg command
lines `make pex` runs after extraction. cap_cmim devices are compared by area and perimeter (kit setup, 1 %):
`tests/test_02_lvs_bit6t.py::test_lvs_handles_cap_cmim` draws a 5 × 5 µm MIM and checks both a match and a 10 %
size error.

## Each cell where it is placed (issue 21)

A cell that is clean alone and in a mirrored copy of itself can still break where the block puts it: next to a
copy of itself at the column pitch (sense amplifier, write driver, precharge, ...), next to a different cell (the
replica column beside the array, the header under the replica, the decoder against the control), or inside another
cell's drawing (the WL drivers in the row decoder, the boost timing in the control). `ipmarg/signoff/context.py`
builds the 16×16 block with every assist (the tiler itself, once a process, ~26 s) and, for cell X, a check
layout: one instance of X for every distinct neighbourhood it has in the block (neighbours within 2.5 µm, each
with its cell and transform: an X mirrored, an X at the end of its row and an X next to another cell are different
neighbourhoods; at least two adjacent copies where X repeats), every leaf instance within 2.5 µm of those, whole
and in its real transform with the tiler's access stacks, the tile's wires and implant patches that touch them. A
marker counts when it lies within 2.5 µm of a kept instance of X (the far edges of its neighbours meet cells left
out of the check layout; their own checks cover them). 2.5 µm is above every spacing rule between the layers the
cells draw (NW.b1 1.8, TM1.b 1.64, TM2.b 2.0 µm).

`make drc CELL=X` runs the lone cell, its tile and this placement in one run of the deck; `tests/test_01_drc_cells.py`
puts every cell's placement into the one batch run and plants an **edge fault** in each placed cell
(`plant.edge_cut`: a Metal1–3 shape grown toward its placed neighbour, the next copy of itself first, to the space
rule − 0.04 µm, while the lone cell keeps every rule): the lone faulted cell must be clean and its placement must
fail with the layer's space rule. The issue's own case — the sense amplifier's outer SBL track moved from x = 0.30
to 0.12 µm — gives `DRC sense_amp: FAIL 54 errors: sense_amp in block: Cnt.b 6, M1.b 30, M2.b 3, V1.b 12, V2.b 3`
(lone cell clean). Cells the block does not place (the next-release cells) are checked in their own mirrored tile.
The whole block's DRC (`make drc CELL=sram16x16`, `tests/test_05_tile_signoff.py`) is the final check of every
placement, with the tile's wiring and fill.

## The bitcell layout

![bit6t layout](bit6t_layout.png)

* Pitch **4.21 × 1.19 µm = 5.01 µm²** (prBoundary; spec row `cell_area` ≤ 6 µm², measured by `make drc|pex`).
  Logic rules only: no SRAM marker (25/0), no waived rule, no nSD/Substrate over a device.
* Thin, point-symmetric cell: diffusions vertical, all gates horizontal; NMOS outside (NL, NR), PMOS in the central
  NWell (PL, PR). PG 0.20/0.13, PD 0.70/0.13, PU 0.15/0.18 µm, exactly the schematic's sizes (LVS checks them).
* Tiles mirrored in X and Y (`layout_util.tile`): every edge shape is shared and drawn whole across the boundary,
  so the lone cell is DRC-clean too. Edges: BL/BLB contacts, VSS contact (NL top, NR bottom), VDD contacts and
  rails; the WL Metal3 row, BL/BLB/VDDC/VSS Metal2 columns reach the edges on their tracks.
* Taps inside the cell: a P+ substrate tie on the corners (0, 0) and (W, H) beside the pass gates (shared by four
  cells), an N+ NWell tie on each supply edge (under PL / above PR, shared by two). The lone cell's bodies are tied
  (NMOS bulk VSS, PMOS bulk VDDC in the extraction), and an array needs no tap row (LU.b asks a tie within 20 µm).
* Tracks: Metal2 columns VSS (x = 0 and W, shared), BL (x = 0.82), VDDC (x = 1.85 and 2.36), BLB (x = 3.39);
  Metal3 row WL (y = H/2). Pins on the pin datatypes with their text; Q and QB carry Metal1 text only (they
  become ports for the bench extraction only).
* Cross-coupling without a shared contact (not in the logic rules): each inverter gate ends in a poly pad with a
  contact beside the other inverter's PMOS, tied to Q/QB by Metal1.

What sets the size (µm, rule names of the kit deck):

* Width 4.21 = 2 × (0.27 + 0.70 + 0.73 + 0.405). 0.27: the PD gate end cap (Gat.c 0.18) plus half the poly space
  to the X-mirrored neighbour (Gat.b); 0.70 the PD; 0.73 from NL to PL: the PG end cap (0.18), poly space (0.18),
  the Q gate pad (0.30) and poly-to-Activ (0.07) — 0.11 more than the 0.62 the wells alone need (NW.d + NW.c);
  0.405: half the PL–PR pitch (contact land 0.30 + Act.b 0.21).
* Height 1.19: PR's VDD land, gate and QB contact take 0.62 (a 0.15 µm device needs a wider "dog-bone" land at its
  contacts; Gat.d keeps that step 0.07 from the gate, so its contacts sit 0.14, not Cnt.f 0.11, from the gate);
  the Q gate line runs under PL above the NWell tie (0.22–0.35) and PL's land clears it by Gat.d. The NMOS column
  alone needs 1.08.
* The in-cell taps cost about 0.5 µm² (the 0.11 µm of height); a tap-row architecture would reach about
  4.2–4.5 µm² at the price of tap rows in every tile and a lone cell that cannot pass LVS alone.

## Results (reproduce with the commands shown)

`make drc CELL=bit6t` (20 s on a quiet 8-core machine, 60 s on 2 loaded cores):

    DRC bit6t: PASS  0 errors (cell 4.21 x 1.19 um + 2x2 mirrored tile; kit deck main + extra + antenna rules, no density) [19 s]

`make lvs CELL=bit6t` (0.3 s):

    LVS bit6t: PASS  circuits match uniquely; pins VDDC VSS WL BL BLB matched in the interface order; no property errors, no black box [0.3 s]

`make pex CELL=bit6t`: 6 devices, 29 R, 43 C extracted; the bench view shorts the 8 resistors under 1 Ω (see
below) and runs the full 5 corners × 3 temperatures × 3 supplies matrix on it (21 s with 3 jobs). Worst case over
that matrix, schematic (`make characterize`) against extraction (`build/cell_post/results.csv`):

| figure | pre-layout | post-layout | change |
|---|---|---|---|
| hold SNM 1.2 V, tt 27 °C | 459.1 mV | 459.1 mV | −0.09 mV |
| hold SNM 1.2 V, worst (ff 125 °C) | 385.9 mV | 385.6 mV | −0.23 mV |
| read SNM 0.9 V, worst (fs 125 °C) | 171.7 mV | 171.3 mV | −0.40 mV |
| WL write margin 0.9 V, no assist, worst (sf −40 °C) | 153.2 mV | 153.2 mV | −0.001 mV |
| Iread 0.9 V, SS (worst −40 °C) | 16.67 µA | 16.67 µA | −0.002 µA |
| retention / 1.2 V leakage, 27 °C worst (ff) | 0.472 | 0.472 | < 0.001 |
| DRV per corner (no mismatch), worst (fs 125 °C) | 130.1 mV | 130.1 mV | < 0.001 mV |
| cell area | — | 5.01 µm² | |

The cell benches are DC, so only the extracted resistance (15–35 Ω per contact/strap, ~1 kΩ of well path to the
bulk terminals) acts, and it moves no figure by more than 2 mV over the whole matrix. The capacitance (43 C; total
per cell: WL 2.08 fF, BL and BLB 0.83 fF each, Q and QB 0.95 fF each) matters for the tile and periphery benches,
which take the extracted netlist as it is.

`ipmarg check --post-layout` (run by `make pex`) holds the cell-level rows: hold SNM tt and worst, read SNM,
Iread SS, retention leakage and cell area pass post-layout. The two assisted cell-level rows (read SNM with VDDc
raise, write margin with negative BL) come from `ipmarg sweep`, which has no `--post-layout` yet: until it has,
`check --post-layout` reports them "not yet measured" and `make pex` exits non-zero with that reason.

### Sub-ohm resistors in the bench view

Magic's `extresist` leaves resistors of 0.05–0.19 Ω (via stacks, straps). Next to the benches' 1 mΩ forcing
resistors and femtoampere currents at low VDDc, ngspice then accepted wrong DC points in the nested DRV sweep
(ss, −40 °C: DRV 60 → 185 mV, with the cell actually holding at 0.15 V in a plain `op`). The bench view therefore
shorts extracted resistors under 1 Ω (`pex.merge_small_resistors`, never between two ports); that changes no figure
by more than 50 µV (1 Ω × 50 µA) and puts DRV back at 60 mV. The raw extraction stays in
`build/signoff/bit6t/pex/bit6t.pex.spice`.

## Planted faults (each a test that passes only if the check catches it)

| fault | how it is planted | check | what it reports |
|---|---|---|---|
| `wl_vddc_short` | a Via2 where the WL row crosses a VDDC column (DRC-clean) | LVS | "Top level cell failed pin matching"; extracted ports VSS BL BLB WL (VDDC merged into WL) |
| `poly_space` | PG end cap 0.02 µm longer: 0.16 µm from the Q gate pad | DRC | Gat.b 1 |
| `pd_width` | both pull-downs drawn 0.65 µm (schematic 0.70 µm) | LVS | "Circuits match uniquely." then "Property errors were found": w 6.5e-07 vs 7e-07 (delta 7.4 %, cutoff 1 %) |

### Every cell's faults (`make faults`)

Every cell of `ipmarg.cells.REGISTRY` with a layout gets three planted faults, from (first match) the cell module's
`signoff_fault(kind, params)` hook, the bitcell's named faults above, or the generic generators of
`ipmarg/signoff/plant.py`, which find their place in the drawn geometry (no per-cell code):

| kind | generic generator | check | signature the tests assert |
|---|---|---|---|
| `drc` | `spacing_cut`: two facing shapes on GatPoly (else Metal1, Metal2, Metal3) brought to the space rule − 0.02 µm by growing one of them, away from any third shape (poly: away from Activ and contacts) | DRC | exactly that layer's space rule (Gat.b, M1.b, ...), no other marker in the cell's band |
| `mis_size` | `lengthen_gate`: the widest gate drawn 0.03 µm longer over its full width | LVS | "Circuits match uniquely." and property errors (delta > 1 %) |
| `short` | `short_nets`: nets traced by KLayout (diffusion, poly, contacts, metals, vias, pin texts); a via where two ports' metals cross, else a bridge where they run side by side | LVS | "Top level cell failed pin matching" and exactly one of the two ports gone from the extraction |

`drc_batch` puts every cell, its mirrored tile and its placement in the block (as drawn), every cell's DRC-fault variant and edge-fault variant side by side in
ONE flat layout, 10 µm apart, with an antenna probe (a 15 µm² Metal1 plate on a 0.039 µm² gate, no diode: must
give Ant.b), and runs the deck once; each marker is attributed to its part by x. The LVS faults run one after the
other (about 0.5 s each).

| cell | DRC fault → seen | mis-size → seen | short → seen |
|---|---|---|---|
| bit6t | `poly_space` → Gat.b 1 | `pd_width` → w 0.65 vs 0.70 µm (7.4 %) | `wl_vddc_short` → pin matching, VDDC lost |
| precharge | M1 0.21 → 0.16 µm → M1.b 1 | L 0.13 → 0.16 µm (W 0.8) → l 20.7 % | M2 bridge BL–BLB → pin matching, BLB lost |
| wl_driver | M1 0.215 → 0.16 µm → M1.b 1 | L 0.13 → 0.16 µm (W 1.6) → l 20.7 % | M1 bridge WL–VDD → pin matching, VDD lost |
| write_driver | poly 0.295 → 0.16 µm → Gat.b 1 | L 0.13 → 0.16 µm (W 2) → l 20.7 % | M2 bridge BL–BLB → pin matching, BLB lost |
| vddc_header | M1 0.20 → 0.16 µm → M1.b 1 | L 0.13 → 0.16 µm on one 2 µm finger → w 2 vs 4 µm (fingers no longer combine) | M1 bridge VDDC–VDD → pin matching, VDDC lost |
| sense_amp | poly 0.325 → 0.16 µm → Gat.b 1 | L 0.25 → 0.28 µm (W 0.8) → l 11.3 % | M2 bridge SEI–VDD → pin matching, SEI lost |
| replica_column | poly 0.39 → 0.16 µm → Gat.b 1 | L 0.13 → 0.16 µm (W 2) → w 10 vs 12 µm | M2 bridge RWL–RBL → pin matching, RBL lost |

### At the tolerance's edge, and swapped ports (issue 28)

The faults above sit far from netgen's cutoff. These sit at it: a device just past the kit setup's tolerance and
one just inside it, and two ports swapped in a `.subckt` line. Each is a patch in `tests/cases/lvs_faults/` (first
line: `DELIBERATE TEST BUG`) that `ipmarg.signoff.refpatch` applies to a **copy** of the LVS reference in a temp
folder, with no fuzz: a patch whose lines are no longer in the reference, or stand there twice, raises and fails its
test. netgen then compares the copy with an extraction made once (each cell once; the block's is the one
`test_lvs_flat_clean` makes, so the six block cases add ~4 s of netgen, no Magic run).

The tolerance is not written into the tests: `lvs.setup_tolerances()` reads it from the kit's
`ihp-sg13g2_setup.tcl` (the `foreach dev $devices { property "-circuitN $dev" tolerance {w 0.01} {l 0.01} }`
blocks: 1 % on W and L of sg13_lv_nmos/pmos), and a patch writes the planted size as `w=@past@` / `l=@inside@`:
`lvs.size_near_tolerance` puts it at nominal × (1 + 1.5 tol) (past) or × (1 + 0.5 tol) (inside) on the 5 nm grid,
or on 1 nm where 5 nm has no value that close (1 % of a 0.13–0.25 µm length is 1.3–2.5 nm). The tests assert the
value is past (inside) the tolerance however the difference is normalised (netgen divides by the mean: 0.70 vs
0.71 µm is 1.42 %), and that the setup handed to netgen is the kit's file found from `$PDK_ROOT` (a flow pointed at a
copied setup with a loosened tolerance would pass a "past" case and fail the test).

| case (patch) | planted | netgen reports | verdict |
|---|---|---|---|
| `bit6t_w_past` | XPDL (nmos) W 0.70 → 0.71 µm | "Circuits match uniquely." + `w circuit1: 7e-07 circuit2: 7.1e-07 (delta=1.42%, cutoff=1%)` | FAIL |
| `bit6t_w_inside` | XPDL W 0.70 → 0.705 µm (0.71 %) | "Circuits match uniquely.", no property error | PASS |
| `bit6t_l_past` | XPUR (pmos) L 0.18 → 0.183 µm | `l circuit1: 1.8e-07 circuit2: 1.83e-07 (delta=1.65%, cutoff=1%)` | FAIL |
| `bit6t_l_inside` | XPUR L 0.18 → 0.181 µm (0.55 %) | match, no property error | PASS |
| `sense_amp_w_past` / `_inside` | XLPL (pmos) W 0.30 → 0.305 / 0.301 µm | `w … 3.05e-07 (delta=1.65%, cutoff=1%)` / clean | FAIL / PASS |
| `sense_amp_l_past` / `_inside` | XLNL (nmos) L 0.25 → 0.254 / 0.251 µm | `l … 2.54e-07 (delta=1.59%, cutoff=1%)` / clean | FAIL / PASS |
| `bit6t_ports_swapped`, `sense_amp_ports_swapped` | WL↔VDDC in `.subckt bit6t`; OUT↔OUTB in `.subckt sense_amp` | "Circuits match uniquely." (a top cell's pins match by name) | FAIL: "port order: reference .subckt BL BLB VDDC WL VSS vs the cell's interface BL BLB WL VDDC VSS" |
| `block_bit6t_w_past` / `_l_past` | the same XPDL W / XPUR L in the 16×16 block reference's `.subckt bit6t` | "Circuits match uniquely." + 256 property errors (delta=1.42 % / 1.65 %, cutoff=1%) | FAIL |
| `block_bit6t_w_inside` / `_l_inside` | 0.705 µm / 0.181 µm there | clean | PASS |
| `block_write_driver_ports_swapped` | WE↔BOOST in the block reference's `.subckt write_driver`, instance lines unchanged | "Top level cell failed pin matching." (32 `**Mismatch**` pin lines) | FAIL |
| `block_sense_amp_ports_swapped` | OUT↔OUTB in its `.subckt sense_amp` | "Top level cell failed pin matching." | FAIL |

Why the verdict checks a cell's port order: netgen matches the pins of the top cell by name, so a cell's `.subckt`
line with two ports swapped passes netgen, while every instance written by position (the benches, the views, a
netlister) would bind the wrong nets -- and the block's netlister reads the order from that very line, so the block's
LVS would follow the swap in step and pass too. `make lvs CELL=<cell>` therefore also requires the reference's
`.subckt` line in the order the cell module declares (`PORTS`, or `ports(params)` for the decoder and ctrl); inside
the block reference a swap fails netgen itself. Tests: `tests/test_02_lvs_tolerance.py` (the setup parser on the kit
file and on other setups, the planted sizes' side of the tolerance, the patches refusing to apply when stale,
unmarked, ambiguous or in place, the ten cell cases, and `lvs_cell` itself with a patched reference),
`tests/test_05_tile_signoff.py::test_block_reference_planted` (the six block cases).

Tests: `tests/test_01_drc_bit6t.py` (area/pins, geometry hash golden in `tests/cases/bit6t_layout.sha256`, `make
drc` of cell + tile), `tests/test_01_drc_cells.py` (the one batch DRC run: every cell and tile clean with the
antenna deck, every DRC fault with exactly its rule, the antenna probe fails Ant.b, the generators on synthetic
layouts), `tests/test_02_lvs_bit6t.py` (LVS, `wl_vddc_short`, `pd_width`, cap_cmim), `tests/test_02_lvs_faults.py`
(every cell's mis-size and short), `tests/test_06_pex_bit6t.py` (extraction, bench ports, resistor merge, post-layout
rows against the spec and against the schematic).
