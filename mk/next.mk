# Next-release blocks (issue 14; docs/next_release.md, docs/cell_comparison.md): the drawn VDDc/VSSc read assist
# (rd_assist), the drawn WL underdrive (wl_driver_ud) and the 8T comparison cell (bit8t). Outputs under
# $(NEXT_OUT) (default build/next).
#   make next-signoff      DRC + LVS + PEX of the three cells (PEX runs each cell's post-layout benches, full matrix)
#   make next-faults       the planted DRC / mis-size / short faults of the three cells (one DRC run)
#   make next-benches      pre-layout: periph rd_assist, periph wl_driver_ud (15 corner/temperature pairs, 0.9 V),
#                          the 8T cell matrix (15 pairs x 0.9/1.2 V)
#   make next-sweep        ipmarg sweep: the drawn read assists beside their ideal-source versions, 15 pairs, 0.9 V
#   make next-vmin         the lowest supplies (nominal spec rows, Monte Carlo mu - 5.74 sigma) and the 8T's MC
#   make next-compare      fills the tables of docs/cell_comparison.md and docs/next_release.md from the results
#   make next              all of the above
NEXT_OUT ?= $(BUILD)/next
NEXT_JOBS ?= 2
NEXT_CORNERS ?= tt,ss,ff,sf,fs
NEXT_TEMPS ?= -40,27,125
NEXT_CELLS := rd_assist wl_driver_ud bit8t

.PHONY: next next-signoff next-faults next-benches next-sweep next-vmin next-compare

next: next-signoff next-faults next-benches next-sweep next-vmin next-compare

next-signoff: $(STAMP)
	set -e; for c in $(NEXT_CELLS); do \
	  $(SIGNOFF) drc --cell $$c --out $(NEXT_OUT); \
	  $(SIGNOFF) lvs --cell $$c --out $(NEXT_OUT); \
	  IPMARG_JOBS=$(NEXT_JOBS) $(SIGNOFF) pex --cell $$c --out $(NEXT_OUT); done

next-faults: $(STAMP)
	$(PY) -m ipmarg.signoff faults --cell rd_assist,wl_driver_ud,bit8t --out $(NEXT_OUT)

next-benches: $(STAMP)
	$(IPMARG) periph --cell rd_assist --out $(NEXT_OUT) --jobs $(NEXT_JOBS)
	$(IPMARG) periph --cell wl_driver_ud --out $(NEXT_OUT) --jobs $(NEXT_JOBS)
	$(IPMARG) cell cells/bit8t.yaml --corners $(NEXT_CORNERS) --temp $(NEXT_TEMPS) --vdd 0.9,1.2 \
	  --out $(NEXT_OUT) --jobs $(NEXT_JOBS)

next-sweep: $(STAMP)
	$(IPMARG) sweep --assist vddc_raise,vddc_vssc,rd_assist,wl_underdrive,wl_underdrive_drawn --bias 0:0.3:0.05 \
	  --corners $(NEXT_CORNERS) --temp $(NEXT_TEMPS) --vdd 0.9 --out $(NEXT_OUT) --jobs $(NEXT_JOBS)

next-vmin: $(STAMP)
	$(PY) -m ipmarg.next.vmin --out $(NEXT_OUT) --base $(BUILD) --runs 40 --seed 11 --jobs $(NEXT_JOBS)
	$(PY) -m ipmarg.next.mc8t --out $(NEXT_OUT) --runs 40 --seed 11 --jobs $(NEXT_JOBS)

next-compare: $(STAMP)
	$(PY) -m ipmarg.next.compare --results $(NEXT_OUT) --base $(BUILD) --jobs $(NEXT_JOBS) --fill docs/cell_comparison.md
	$(PY) -m ipmarg.next.report --results $(NEXT_OUT) --fill docs/next_release.md
