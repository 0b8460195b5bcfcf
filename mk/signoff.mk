# Sign-off of one leaf cell (ipmarg.signoff; cells from ipmarg.cells.REGISTRY). Each target prints one verdict line
# and exits non-zero on failure; everything generated goes to $(BUILD)/signoff/$(CELL)/.
#   make drc CELL=bit6t      KLayout, kit deck main + extra + antenna rules (no density), the cell and its 2x2 mirrored tile
#   make lvs CELL=bit6t      Magic extraction vs the schematic netlist, netgen (verdict from its report/JSON)
#   make pex CELL=bit6t      Magic R+C extraction, then the cell's post-layout benches and `ipmarg check --post-layout`
#   make signoff CELL=bit6t  all three
SIGNOFF = $(PY) -m ipmarg.signoff

.PHONY: drc lvs pex signoff

drc: $(STAMP)
	$(SIGNOFF) drc --cell $(CELL) --out $(BUILD)

lvs: $(STAMP)
	$(SIGNOFF) lvs --cell $(CELL) --out $(BUILD)

pex: $(STAMP)
	$(SIGNOFF) pex --cell $(CELL) --out $(BUILD)

signoff: drc lvs pex
