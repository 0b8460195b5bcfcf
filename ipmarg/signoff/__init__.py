"""Sign-off of ipmarg leaf cells: KLayout DRC (the kit's full deck), Magic extraction + netgen LVS against the
schematic netlist the same Python writes, and Magic parasitic extraction (PEX) for post-layout benches.

Generic over any cell in ipmarg.cells.REGISTRY: the layout is `mod.layout(mod.default_params())`, the LVS
reference `mod.subckt(mod.default_params())`. Optional module attributes:
  DRC_TILE = (rows, cols)        also check a mirrored tile of the cell (abutment) in the same DRC run
  AREA_FIGURE = "cell_area_um2"  result figure for the cell's prBoundary area (default "layout_area_um2")
  POST_LAYOUT_COMMANDS = [[...]] ipmarg command lines `make pex` runs after extraction (post-layout benches)

Command line: `python -m ipmarg.signoff drc|lvs|pex --cell NAME [--out build]` (make drc|lvs|pex CELL=NAME).
Everything generated (GDS, .ext, netlists, reports) goes to <out>/signoff/<cell>/ and is never committed.
"""
