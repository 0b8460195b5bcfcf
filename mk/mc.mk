# Mismatch Monte Carlo (ipmarg mc), docs/monte_carlo.md.
MC_SEED ?= 11
MC_LONG_RUNS ?= 500
MC_VALIDATE_RUNS ?= 100000
MC_JOBS ?=
MC_LONG := $(BUILD)/mc_long
MC_J := $(if $(MC_JOBS),--jobs $(MC_JOBS))

.PHONY: mc mc-long mc-validate bench-mc

# The CI short form: 40 fixed-seed samples of every figure at tt/27 C; writes the DRV mean + 3 sigma row.
mc: $(STAMP)
	$(IPMARG) mc --runs 40 --seed $(MC_SEED) --out $(BUILD) $(MC_J)

# 500 samples per figure at each figure's worst corner (from `ipmarg cell`: hold SNM ff/125 C at 1.2 V, read SNM
# fs/125 C, write margin sf/-40 C, Iread ss/-40 C; DRV at the spec's tt/27 C and at its worst corner fs/125 C), the
# tail estimator at each figure's failure limit, and the assist sweeps of Mann Fig. 9/11 (sigma and the bias a
# 99 % yield needs) at the worst corner of the figure each assist acts on; the last line repeats the negative-BL
# sweep at 0.7 V, where the bare cell's write margin at sf/-40 C has eta ~2.8 and the bias matters (Fig. 11).
# Every command runs on a Dask LocalCluster of MC_JOBS workers (default: all cores), or on IPMARG_SCHEDULER.
mc-long: $(STAMP)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner ff --temp 125 --figures hold_snm --tail hold_snm --out $(MC_LONG)/hold_ff125 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner fs --temp 125 --figures read_snm --tail read_snm --out $(MC_LONG)/read_fs125 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner sf --temp -40 --figures wl_write_margin --tail wl_write_margin --out $(MC_LONG)/write_sfm40 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner ss --temp -40 --figures iread --tail iread --out $(MC_LONG)/iread_ssm40 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner tt --temp 27 --figures drv --out $(MC_LONG)/drv_tt27 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner fs --temp 125 --figures drv --tail drv --out $(MC_LONG)/drv_fs125 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner fs --temp 125 --assist vddc_raise=0:0.3:0.05 --tail read_snm --out $(MC_LONG)/vddc_raise_fs125 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner sf --temp -40 --assist negbl=0:0.3:0.05 --tail wl_write_margin --out $(MC_LONG)/negbl_sfm40 $(MC_J)
	$(IPMARG) mc --runs $(MC_LONG_RUNS) --seed $(MC_SEED) --corner sf --temp -40 --vdd 0.7 --assist negbl=0:0.2:0.05 --tail wl_write_margin --out $(MC_LONG)/negbl_sfm40_0p7V $(MC_J)

# The tail estimator against >= 1e5 plain Monte Carlo samples (read SNM and write margin, tt 27 C 0.9 V) at limits
# mean - 3 sigma and mean - 4 sigma; effective sample sizes, restarted design-point searches (too slow for CI).
mc-validate: $(STAMP)
	$(PY) -m ipmarg.mc.validate --runs $(MC_VALIDATE_RUNS) --seed $(MC_SEED) --k-sigma 3,4 --out $(BUILD)/mc_validate $(MC_J)

# Samples/s of the fine-grid reference benches against the fast ones (same draws, same workers, one run), the
# per-analysis profile of a sample, and the tail estimator's simulation count against plain Monte Carlo.
bench-mc: $(STAMP)
	$(PY) -m ipmarg.mc.speed --seed $(MC_SEED) $(MC_J)
