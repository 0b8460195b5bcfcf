# Assist bias sweeps (ipmarg sweep): margin sensitivity and margin/delay paths, docs/assist_study.md.
SWEEP_ASSISTS ?= negbl,vddc_droop,wl_boost,vddc_raise,vssc_raise,vssc_neg,wl_underdrive
SWEEP_BIAS ?= 0:0.3:0.05
SWEEP_JOBS ?=

.PHONY: sweep bench-sweep

# The full study: every Table 1 assist we model, 0..0.3 V, 5 corners x 3 temperatures at 0.9 V (fast benches on a
# Dask LocalCluster; IPMARG_SCHEDULER for an existing cluster).
sweep: $(STAMP)
	$(IPMARG) sweep --assist $(SWEEP_ASSISTS) --bias $(SWEEP_BIAS) --out $(BUILD) $(if $(SWEEP_JOBS),--jobs $(SWEEP_JOBS))

# The 4-assist x 7-bias x 5-corner sweep by the batch reference deck and by the fast benches, in one run: the
# ratio and the largest difference of every figure (within 1 mV / 1 %).
bench-sweep: $(STAMP)
	$(PY) -m ipmarg.assist.bench_speed --out $(BUILD) $(if $(SWEEP_JOBS),--jobs $(SWEEP_JOBS))
