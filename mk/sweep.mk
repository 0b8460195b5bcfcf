# Assist bias sweeps (ipmarg sweep): margin sensitivity and margin/delay paths, docs/assist_study.md.
SWEEP_ASSISTS ?= negbl,vddc_droop,wl_boost,vddc_raise,vssc_raise,vssc_neg,wl_underdrive
SWEEP_BIAS ?= 0:0.3:0.05

.PHONY: sweep bench-sweep

# The full study: every Table 1 assist we model, 0..0.3 V, 5 corners x 3 temperatures at 0.9 V.
sweep: $(STAMP)
	$(IPMARG) sweep --assist $(SWEEP_ASSISTS) --bias $(SWEEP_BIAS) --out $(BUILD)

# Time of the 4-assist x 7-bias x 5-corner sweep, batched against one deck per point, in one run.
bench-sweep: $(STAMP)
	$(PY) -m ipmarg.assist.bench_speed --out $(BUILD)
