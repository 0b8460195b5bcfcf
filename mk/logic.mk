# Logic cells: row decoder, data registers, control (ipmarg/cells/{row_decoder,data_io,ctrl}.py, docs/logic_cells.md)
#   make logic        the control + decoder + registers bench, pre-layout, 5 corners x 3 temperatures x 0.9/1.2 V
#                     (with setup/hold); PASS/FAIL against ipmarg.logic.bench.LIMITS
#   make logic-post   the same on the extracted cells (also run by `make pex CELL=ctrl`)
#   make logic-png    docs/logic_*.png
.PHONY: logic logic-post logic-png

logic: $(STAMP)
	$(IPMARG) periph --cell ctrl --out $(BUILD)

logic-post: $(STAMP)
	$(IPMARG) periph --cell ctrl --post-layout --out $(BUILD)

logic-png: $(STAMP)
	$(PY) -m ipmarg.logic.png
