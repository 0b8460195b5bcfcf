# ipmarg flows. `make` = venv + characterize the bitcell + check + datasheet; `make test` = the CI test suite.
SHELL := /bin/bash
PY_SYS ?= python3
VENV := .venv
PY := $(VENV)/bin/python
IPMARG := $(VENV)/bin/ipmarg
BUILD := build
CELL ?= bit6t
STAMP := $(VENV)/.installed
export PYTHONPYCACHEPREFIX := $(CURDIR)/$(BUILD)/pycache

.PHONY: all venv characterize assists post-layout spec spec-report gate check datasheet test size peer bench-cell clean \
        drc lvs pex signoff sweep mc mc-long bench-sweep bench-mc

# The main job: every bench that feeds the datasheet, then the spec check and the datasheet itself. (`make periph`,
# every periphery bench in both views, is a target of its own: README, What does not hold yet.)
all: characterize assists mc periph-spec pattern-spec post-layout spec-report datasheet gate

$(STAMP): pyproject.toml
	$(PY_SYS) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $(STAMP)

venv: $(STAMP)

# The main job: the full corner matrix of the cell benches (5 corners x 3 temperatures x 3 supplies).
characterize: $(STAMP)
	$(IPMARG) cell cells/bit6t.yaml --corners tt,ss,ff,sf,fs --temp -40,27,125 --vdd 0.9,1.2,1.32 --out $(BUILD)

# The assisted rows (ipmarg sweep): the four assists of the brief over the full corner matrix at 0.9 V.
assists: $(STAMP)
	$(IPMARG) sweep --assist negbl,vddc_droop,wl_boost,vddc_raise --bias 0:0.3:0.05 --out $(BUILD) --no-plots

# The bitcell's extraction and every cell-level row after it (make pex CELL=bit6t).
post-layout: $(STAMP)
	$(MAKE) pex CELL=bit6t

# Spec check; exit 1 = a row fails, 4 = rows not yet measured (incomplete).
spec check: $(STAMP)
	$(IPMARG) check --results $(BUILD)

# Same report, but `make` goes on to the datasheet when rows fail or are incomplete (the datasheet shows them);
# `make gate`, last, then fails the main job while the one list of unmet rows (both views) holds a row.
spec-report: $(STAMP)
	$(IPMARG) check --results $(BUILD); rc=$$?; [ $$rc -eq 0 ] || [ $$rc -eq 1 ] || [ $$rc -eq 4 ]

gate: $(STAMP)
	$(IPMARG) check --unmet --results $(BUILD)

datasheet: $(STAMP)
	$(IPMARG) datasheet --results $(BUILD)

size: $(STAMP)
	$(IPMARG) size cells/bit6t.yaml --out $(BUILD)

peer: $(STAMP)
	$(IPMARG) peer --out $(BUILD)

# `make bench-cell`: the full 5x3x3 matrix batched against one deck per point, in one run.
bench-cell: $(STAMP)
	$(PY) -m ipmarg.bench_speed cell

# the whole suite in TEST_JOBS pytest processes at once (tests/shards.py; default 2); TEST_ARGS passes pytest
# options or named files (then one process)
TEST_JOBS ?= 2
test: $(STAMP)
	TEST_JOBS=$(TEST_JOBS) $(PY) tests/shards.py -q -ra $(TEST_ARGS)

clean:
	rm -rf $(BUILD)

# flows of each part of the kit (sign-off, sweeps, Monte Carlo, periphery)
-include mk/*.mk
