# Hand-over views of the block (issue 12; docs/views.md). Outputs under $(BUILD)/views/, the small text views
# installed into views/<block>/ (committed).
#   make views         LEF (from the layout) and Verilog, with their checks. Liberty (--corners, without --no-liberty)
#                      is characterized through the pattern bench; the characterization has not been run and
#                      checked on the 16x16 block yet (README, What does not hold yet): not part of the target
#   make views-check   the tool checks only, on the views already written (no characterization)
#   make macro-flow    the wrapper design with the block through the OpenROAD flow (floorplan .. route)
VIEWS_ARRAY ?= 16x16
VIEWS_JOBS ?= 2

.PHONY: views views-check macro-flow

views: $(STAMP)
	$(IPMARG) views --array $(VIEWS_ARRAY) --no-liberty --check --install views --jobs $(VIEWS_JOBS) --out $(BUILD)

views-check: $(STAMP)
	$(PY) -m pytest -q tests/test_08_views_verilog.py tests/test_08_views_lef.py

macro-flow: $(STAMP)
	$(IPMARG) views --array $(VIEWS_ARRAY) --no-liberty --flow --jobs $(VIEWS_JOBS) --out $(BUILD)
