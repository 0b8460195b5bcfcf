# The transistor-level pattern test of the block (issue 11; docs/pattern.md). Outputs under $(BUILD)/pattern*/.
#   make pattern          the brief's command on the extracted 8x8 block, with the behavioural Verilog beside it
#   make pattern-spec     the spec rows of the block (the main job): 16x16 write/sleep/wake/read, the wake search
#                         and the retention leakage, 5 corners x -40/27/125 C, schematic; then the same on the
#                         extracted block (Magic R+C) at the 5 corners at 27 C: wake_time, retention_leakage and
#                         the block's BL swing at SE before and after extraction
#   make pattern-wake     the same with a 32-cycle pattern, schematic and extracted (long)
#   make pattern-march    March C- on the extracted 8x8 block at the CI corners
#   make pattern-faults   the planted faults, caught and listed misses (ipmarg/pattern/faultcases.py; sleep_sense on the
#                         16x16 block's retention state)
#   make pattern-full     all of the above plus the 16x16 pattern over the full corner matrix, pre and post
PATTERN_CORNERS ?= tt,ss,ff,sf,fs
PATTERN_TEMPS ?= -40,27,125
PATTERN_JOBS ?= $(shell nproc 2>/dev/null || echo 2)

.PHONY: pattern pattern-spec pattern-wake pattern-march pattern-faults pattern-full

pattern-spec: $(STAMP)
	$(IPMARG) pattern --array 16x16 --cycles 4 --seq write,sleep,wake,read --sleep-ns 500 --wake --retention \
	  --corners $(PATTERN_CORNERS) --temp $(PATTERN_TEMPS) --jobs $(PATTERN_JOBS) --no-plots --out $(BUILD)
	$(IPMARG) pattern --array 16x16 --cycles 2 --seq write,sleep,wake,read --sleep-ns 500 --wake --retention \
	  --post-layout --corners $(PATTERN_CORNERS) --temp 27 --jobs $(PATTERN_JOBS) --no-plots --out $(BUILD)

pattern: $(STAMP)
	$(IPMARG) pattern --array 8x8 --cycles 24 --seq write,sleep,wake,read --post-layout --verilog --out $(BUILD)

pattern-wake: $(STAMP)
	$(IPMARG) pattern --array 16x16 --cycles 32 --seq write,sleep,wake,read --wake --corners $(PATTERN_CORNERS) \
	  --temp $(PATTERN_TEMPS) --jobs $(PATTERN_JOBS) --out $(BUILD)
	$(IPMARG) pattern --array 16x16 --cycles 32 --seq write,sleep,wake,read --wake --corners $(PATTERN_CORNERS) \
	  --temp $(PATTERN_TEMPS) --jobs $(PATTERN_JOBS) --post-layout --out $(BUILD)

pattern-march: $(STAMP)
	$(IPMARG) pattern --array 8x8 --seq write,read --data march --post-layout --corners tt,ss,ff \
	  --temp 27 --jobs $(PATTERN_JOBS) --out $(BUILD)

# the block's planted faults, long form (8x8 March C- write/sleep/wake/read at sf/-40 C; 16x16 retention at tt/27
# and ff/27 C), from the one catalogue CI runs in short form (ipmarg/pattern/faultcases.py). A fault is caught when
# the check's own verdict fails (exit 1); a run that errors out caught nothing. The cases no check catches today
# (open_pulldown, boost_open, no_clamp) run too and are listed as misses with their measured outcome; the target
# fails when a must-catch case is not caught or a case errors.
pattern-faults: $(STAMP)
	$(PY) -m ipmarg.pattern.faultcases --long --out $(BUILD) --jobs $(PATTERN_JOBS)

pattern-full: pattern pattern-wake pattern-march pattern-faults
	$(IPMARG) pattern --array 16x16 --cycles 64 --seq write,sleep,wake,read,write,read --data checker \
	  --corners $(PATTERN_CORNERS) --temp $(PATTERN_TEMPS) --vdd 1.2 --jobs $(PATTERN_JOBS) --verilog --out $(BUILD)
	$(IPMARG) pattern --array 16x16 --cycles 64 --seq write,sleep,wake,read,write,read --data checker \
	  --corners $(PATTERN_CORNERS) --temp $(PATTERN_TEMPS) --vdd 1.2 --jobs $(PATTERN_JOBS) --post-layout --out $(BUILD)
