# Periphery leaf cells (WL driver, precharge, write driver with negative-BL boost, and the cells of
# ipmarg/periph_benches.py): every bench over the full matrix (5 corners x -40/27/125 C), schematic and extracted
# layout, the periphery's area share of the 16x16 tile, then the spec check.
#   make periph            pre- and post-layout benches of every periphery cell, area share, ipmarg check
#   make periph-short      the CI short form (tt/27, ss/-40,125, ff/-40,125, sf/-40)
#   make periph-png        docs/periph_<cell>.png from the layouts
#   make periph-spec       the benches the specification's rows name (write driver, VDDc header, replica column), both
#                          views: what `make` needs for the check and the datasheet
PERIPH_CELLS ?= all

.PHONY: periph periph-short periph-png periph-spec

periph-spec: $(STAMP)
	cells=$$($(PY) -c "from ipmarg.shortforms import spec_periph_cells as s; print(','.join(s()))"); \
	$(IPMARG) periph --cell $$cells --out $(BUILD) && $(IPMARG) periph --cell $$cells --out $(BUILD) --post-layout

periph: $(STAMP)
	$(IPMARG) periph --cell $(PERIPH_CELLS) --out $(BUILD)
	$(IPMARG) periph --cell $(PERIPH_CELLS) --out $(BUILD) --post-layout
	$(IPMARG) check --results $(BUILD) || [ $$? -eq 4 ]

periph-short: $(STAMP)
	$(IPMARG) periph --cell $(PERIPH_CELLS) --out $(BUILD) --short
	$(IPMARG) periph --cell $(PERIPH_CELLS) --out $(BUILD) --short --post-layout

periph-png: $(STAMP)
	$(PY) -c "from ipmarg.cells.periph_layout import write_pngs; print(*write_pngs('docs'), sep='\n')"
