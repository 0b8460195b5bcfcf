# The block: `ipmarg tile`, its netlister, its floor plan and its sign-off

`ipmarg tile --rows 16 --cols 16 --assist negbl,vddc_droop,sleep` lays the whole block out with the project's own
klayout.db tiler (`ipmarg/tile/`), writes its two netlists, its figures and its floor plan, and `make drc lvs pex
CELL=sram16x16` signs it off whole. Valid: `--rows` and `--cols` powers of two from 4 to 32; `--assist` any subset
of `negbl, vddc_droop, sleep` (or `none`); anything else is one error line, a non-zero exit and nothing written.

![floor plan](tile_sram16x16_floorplan.png)

![layout](tile_sram16x16.png)

## What the tiler does (`ipmarg/tile/`)

| module | job |
|---|---|
| `config.py` | the command's input, checked (`TileConfig`) |
| `lib.py` | every leaf cell's own layout copied into one Layout; its prBoundary and pins read back from the drawing |
| `clear.py` | the smallest distance two different cells may sit at: the kit's spacing rules between their drawn shapes (wells, ties, implants and metals drawn across a prBoundary included) |
| `adapt.py`, `access.py` | where a cell's pin is an inner Metal1/Metal2 shape, the via stack up to the tile's routing layer, found where it fits against the cell, its mirrored neighbours and earlier stacks (width, space incl. wide-line space, area, notches, via space), drawn once into a wrapper `<cell>_t` |
| `place.py` | rows of column cells mirrored in X, columns of row cells mirrored in Y, where each instance's pins land |
| `tiler.py` | the floor plan, the bitline and word-line bridges, the top strap, the planted faults, pins and net labels, the netlist |
| `space.py`, `route.py`, `wiring.py` | the tile's own wires, each checked against what is drawn as it is drawn: power spines and stripes, SE/SEI/PCB to the replica column, the header, VDDC |
| `fill.py` | fill until the kit's density rules hold on the block alone |
| `netlist.py`, `rc.py` | the block netlist (schematic; RC ladders from the extracted bitcell tile) |
| `signoff.py` | DRC, flat LVS, R+C extraction of the block; the three block faults |
| `figures.py`, `output.py` | block area, bits/um2, assist share, PNGs; the files `ipmarg tile` writes |

Nothing of a cell's size is carried in the tiler: pitches and pins come from the cells' layouts, the distance
between two different cells from their shapes (a cell that grows moves its neighbours), and every tile wire is
placed where the drawn shapes leave room (`Space.free_x`, `access.find_stack`). A cell that changes is rebuilt
into the block by the same code; what cannot fit is one error line naming the wire.

### Floor plan (16x16, every assist): 109.1 x 59.85 um = 6530 um2

```
 [ row_decoder 23.0 x 19.0 | lane | vddc_droop x16 (above the array)   + top strap (VDDC, VSS Metal5 pins) | replica ]
 [ (wl_drivers inside)     |  8um | ARRAY 16 x 16 (67.4 x 19.0)                                            | column  ]
 [-------------------------| VDD  | bl_sleep x16                                                          | 7.8 x 43]
 [ ctrl 23.0 x 32.0        | VSS  | precharge x16                                                         |         ]
 [ (boost_timing inside)   | VDDC | write_driver x16 (boost cap)                                          |         ]
 [                         | +10  | sense_amp x16                                                         |         ]
 [                         | trks | data_io x16    VDD / VSS Metal5 stripes (pins) across the whole block | header  ]
 [ pins CLK CS WE SLEEP A* NBLEN (Metal4, bottom edge)   D<c> Q<c> under column c                                 ]
```

* **Array** 16 x 16 bitcells, columns mirrored in X and rows in Y (`layout_util.tile`): wells, contacts, the VSS
  and VDDC tracks and the substrate ties are shared across every edge. **No dummy rows or columns:** the bitcell
  is drawn under logic rules and is DRC-clean alone (its shapes drawn across the prBoundary are whole on every
  edge), so the array's outer edge needs nothing more for DRC; the periphery sits at the clearance the rules
  ask (0.1 to 0.6 um). Matching: the cells are the same drawing in every position; the outer rows and columns see
  a different neighbour (the periphery, the decoder) than the inner ones, the usual edge effect, not corrected
  (a dummy ring would cost ~2 x (67 + 19) x 2.4 um = ~400 um2 here).
* **Row decoder** (logic's `row_decoder`, the `wl_driver` of each row inside) left of the array, its WL<r>
  outputs bridged on Metal3 to the array's word lines (the tiler checks every WL<r> meets row r).
* **ctrl** (logic's; write's `boost_timing` drawn inside it) straight under the decoder, its AQ<i>/WLEN outputs
  bridged up in Metal2 into the decoder's A<i>/WLEN; its block inputs (CLK CS WE SLEEP A<i> NBLEN) lifted to
  Metal4 pins at the block's bottom edge; its right-edge Metal3 outputs (PCB WEN SE LT LE DROOP DROOPB RWLB BOOST)
  each out to its own Metal4 track in the left lane and across on Metal3 to the rows' bars (a small search gives
  each signal a track so that no two Metal3 stubs run side by side).
* **Left lane** (8 um): the column periphery's power spines (Metal4 VDD, VSS, VDDC, every row's rail dropped on
  them) and the ten control tracks.
* **Column periphery** under each column, from the array down: `bl_sleep` (sleep), `precharge`, `write_driver`
  (its cap_cmim boost; without negbl the tile draws a variant without the capacitor), `sense_amp`, `data_io`
  (input latch D -> DW/DWB, output latch SAO/SAOB -> Q); bitlines bridged on Metal2; row-wide Metal3 bars (SLEEP,
  VDDC, PCB, WE, BOOST, SE, LT, LE) abut across the columns; SEI on a Metal5 bar; DW/DWB/SAO/SAOB/D/Q each on a
  Metal4 line of its own column.
* **vddc_droop** (vddc_droop) one a column above the array: the column's VDDC tracks become its VDDCOL.
* **Replica column** (replica's self-contained `replica_column`: rows, dummy periphery, drivers, supply trunks)
  right of the array beyond a 2.2 um lane for its SE/SEI/PCB wires; placed with its top at the top strap, not
  with its rows level with the array's (its word line, bitline and drivers are its own; level rows would put
  its drivers 6 um above everything else).
* **VDDc header** under the replica column, VDDC from the replica's VDDC trunk, VDD/VSS to the stripes. Its NWell
  and the replica column's are joined only by the tile's VDD wiring, so the header keeps NW.b1 (1.8 um, wells of
  different nets) from the replica column and the column periphery (`clear.conflicts(wells_apart=True)`): as the
  cells stand, without the tile's wires, the placement DRC (`ipmarg/signoff/context.py`) sees two nets.
* **Power:** a top strap (Metal3 VDDC and VSS rails on Via2 over every column's VDDC/VSS tracks -- the VDDC rail
  is the droop row's without vddc_droop -- Metal4 and Metal5 over them) whose Metal5 rails are VDDC and VSS pins;
  Metal5 VDD and VSS stripes 1.2 um wide across the whole block over the data_io row (pins, nothing above them);
  TopMetal1/2 free over the block except the NBL strap and fill.
* **NBL** is one net: a TopMetal1 strap over the precharge row joins the write drivers' top plates; **KICK** is one
  net (the Metal5 plates abut).
* **Pins** (LEF by the views helper from this layout): pin-datatype shapes with texts; signal pins Metal4 stubs
  at the bottom edge, power on Metal5; a prBoundary; the internal nets of docs/block_interface.md are texts.

Area against the targets: 6530 um2 for 16x16 against the < 5000 um2 target (missed by 31 %); 25.5 um2/bit
(0.0392 bits/um2). OpenRAM's 16x16 sky130 macro is 27 680 um2 (4.3 x ours); the kit's 64x64 macro is 12.3
um2/bit (it amortises its periphery over 16 x more bits; our array alone is 5.0 um2/bit). Where the area goes
(um2): ctrl 736, decoder 438, array 1283, column periphery 1926 (data_io 604, sense_amp 445, write_driver 318,
precharge 272, vddc_droop 214, bl_sleep 75), replica 333 + its lane ~130, left lane ~480, the rest white space
under the decoder/array edges and the pin band. The 5000 um2 needs a smaller ctrl (its 23 x 32 um is 11 % of
the block) and a replica column no taller than the array + column periphery.

## The netlister (`ipmarg/tile/netlist.py`)

The block `.subckt sram<R>x<C>` (ports in the order of docs/block_interface.md: `CLK CS WE SLEEP NBLEN A0.. D0..
Q0.. VDD VSS VDDC`) from the leaf cells' own subcircuits, instance by instance as placed (`r<r>c<c>`, `dec`,
`ctrl`, `drp<c>`, `bls<c>`, `pre<c>`, `wd<c>`, `sa<c>`, `dio<c>`, `replica`, `header`); mirrored instances are the
same subcircuit. Internal nets are those of docs/block_interface.md (`wl<r> bl<c> blb<c> se sei pcb nbl boost rbl
rwl`, plus `wen lt le droop droopb rwlb aq<i> wlen kick vddcol<c> dw<c> dwb<c> out<c> outb<c>`); the interface's
names are texts in the layout too (word lines and bitlines at both ends), so the extracted netlist keeps them.

* **schematic** (`<block>.spice`): the LVS reference of the layout.
* **RC** (`<block>_rc.spice`): every bitline a ladder of one R and one C a cell, node `bl<c>_<r>` at row r's cell,
  `bl<c>` the periphery end; every word line likewise (`wl<r>_<c>`, `wl<r>` the decoder end). C from Magic on a
  4 x 4 mirrored bitcell tile (nominal coefficients, coupling lumped to ground): **0.41 fF a cell on a bitline,
  1.47 fF on a word line**; R from the kit sheet resistance over the drawn track: **0.52 ohm (BL, Metal2), 1.85
  ohm (WL, Metal3)** a cell.

## Sign-off (`make drc lvs pex CELL=sram16x16`, `make tile`, `make tile32`)

| step | what | verdict |
|---|---|---|
| DRC | the kit's `run_drc.py`: main tables, extra deck, `--antenna`, density, on the filled block | 0 markers |
| LVS | the block flattened (one cell), Magic `ext2spice lvs`, netgen against the schematic netlist | unique match, no property error, pins equal, no black box of ours, **no text short** |
| PEX | Magic R + C (extresist) of the flattened block, fill left out | `<out>/signoff/<block>/pex/<block>.pex.spice`, ports = the block's |

Text shorts: netgen matches the circuits by topology, and rows of an array are interchangeable -- two word lines
crossed between the decoder and the array leave an isomorphic circuit that netgen calls a unique match. Every word
line and bitline is therefore labelled at both ends, and LVS fails when Magic finds two different names on one net
(its `equiv` records), as a commercial LVS flags a text short.

Fill (`ipmarg/tile/fill.py`): the kit's filler scripts fill inside a seal ring only and their filler datatypes need
1 um shapes 0.42 um from any metal (1.1 um from poly for Activ), which in this block reaches about 30 % Metal1-3 and
28 % Activ at most. The tile fills the gaps with floating dummies on the drawing layers at the drawing rules
(islands of at most 2 um, notches cut out, Metal1 0.22 um from wide shapes), poly dummies first (GatPoly >= 15 %),
N+ Activ dummies in the substrate, and filler-datatype blocks on TopMetal1/2; TopMetal1 is kept off the Metal5
power pins.

### Planted block faults (tests/test_05_tile_signoff.py)

| fault | planted | caught by |
|---|---|---|
| `wl_vddc_short` | a Via2 where word line 8 crosses a VDDC track inside the array (with vddc_droop the track is column 8's `vddcol8`, labelled at its droop switch) | LVS: text short vddcol8 = wl8, pin matching fails |
| `swap_wl` | word lines 8 and 9 crossed between the decoder and the array | LVS: text short wl8 = wl9 |
| `poly_space` | a pass-gate end cap 0.02 um longer in cell (8, 8): 0.16 um poly space | DRC Gat.b (the GatPoly table) |
