# The read path under mismatch (issue 9 items 3 and 4; ipmarg/periph/readpath.py, docs/periphery.md "Read path").
#   make readpath        pre-layout: the replica bench's full matrix, then 200-sample swing Monte Carlo at tt/27,
#                        ss/125, ff/-40 (both supplies) and at the nominal bench's worst-low and worst-high
#                        conditions, 200-sample in-situ sense-amplifier offset at tt/27, ss/125, ff/-40 (0.9 V, the
#                        supply with the smallest swing), and the read yield in sigma (rows periph_readpath)
#   make readpath-post   the same on the extracted cells (R and C), results in periph_readpath_post
# READPATH_RUNS / READPATH_OFFSET_RUNS set the sample counts, READPATH_SEED the seed, READPATH_JOBS the processes.
READPATH_RUNS ?= 200
READPATH_OFFSET_RUNS ?= 200
READPATH_SEED ?= 9
READPATH_JOBS ?= 3
READPATH_OFFSET_VDD ?= 0.9
READPATH_ARGS = --runs $(READPATH_RUNS) --offset-runs $(READPATH_OFFSET_RUNS) --seed $(READPATH_SEED) \
                --jobs $(READPATH_JOBS) --offset-vdd $(READPATH_OFFSET_VDD) --out $(BUILD)

.PHONY: readpath readpath-post

readpath: $(STAMP)
	$(IPMARG) periph --cell replica_column --out $(BUILD) --jobs $(READPATH_JOBS)
	$(PY) -m ipmarg.periph.readpath $(READPATH_ARGS)

readpath-post: $(STAMP)
	$(IPMARG) periph --cell replica_column --post-layout --out $(BUILD) --jobs $(READPATH_JOBS)
	$(PY) -m ipmarg.periph.readpath --post-layout $(READPATH_ARGS)
