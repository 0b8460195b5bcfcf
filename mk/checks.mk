# Checks shown able to fail (issue 9 item 5): every signed-off cell's planted DRC, mis-size and short faults.
#   make faults              all cells of ipmarg.cells.REGISTRY with a layout: one DRC run, netgen per fault; the table
#   make faults CELL=name    one cell
.PHONY: faults

faults: $(STAMP)
	$(PY) -m ipmarg.signoff faults --out $(BUILD) $(if $(filter command line,$(origin CELL)),--cell $(CELL),)

# The short form of every command a spec row names (spec/sg13g2_6t.yaml `command`), at the conditions
# `ipmarg check --short` asks for, into $(SHORT_OUT) (ipmarg/shortforms.py); then the single list of rows not yet
# met (`make unmet`). `.ci/run` runs both after `make test` and prints the list at its end.
SHORT_OUT ?= $(BUILD)/ci
.PHONY: short-forms unmet

short-forms: $(STAMP)
	$(PY) -m ipmarg.shortforms --out $(SHORT_OUT)

# exit 0 only when every row is met (CI fails while the list holds a row: failing or not measured)
unmet: $(STAMP)
	$(IPMARG) check --short --unmet --results $(SHORT_OUT)
