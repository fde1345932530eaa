# Schematic-level sanity bench of a cell's hand CDL (issue 11 phase A; bench/cdl/cdl_bench.py, README there).
#   make cdl-bench CELL=x          typ, slow, fast: bits against cells/x/x.v, swing, HBT Vce, HBT current (ICMAX)
#   make cdl-bench-damage CELL=x   the clock pins swapped (or, without a clock, the first data input's pins) /
#                                  one output load halved: each must fail
# Needs build/sizing (make size) for the supply, the bias copy, the limits.
CDL_BENCH_JOBS ?= 3
CDL_BENCH_OUT   = $(BUILD)/cdlbench
# VB from the rg_bias_1 hand CDL once it exists
CDL_BENCH_BIAS  = $(if $(wildcard cells/rg_bias_1/rg_bias_1.cdl),--bias-cdl cells/rg_bias_1/rg_bias_1.cdl)

.PHONY: cdl-bench cdl-bench-damage
cdl-bench: $(BUILD)/sizing/sizes.csv
	python3 bench/cdl/cdl_bench.py $(CDL_BENCH_BIAS) --cell $(CELL) --out $(CDL_BENCH_OUT)/$(CELL) --jobs $(CDL_BENCH_JOBS)

cdl-bench-damage: $(BUILD)/sizing/sizes.csv
	@for d in $(if $(shell grep -q '^clock:' cells/$(CELL)/$(CELL).desc && echo y),swap-clock,swap-input) halve-load; do \
	  if python3 bench/cdl/cdl_bench.py $(CDL_BENCH_BIAS) --cell $(CELL) --out $(CDL_BENCH_OUT)/$(CELL)-damage-$$d --jobs $(CDL_BENCH_JOBS) \
	       --corners typ --damage $$d > $(CDL_BENCH_OUT)/$(CELL)-damage-$$d.log 2>&1; then \
	    echo "cdl-bench-damage $(CELL): damage $$d was NOT caught"; exit 1; fi; \
	  grep -E '^FAIL' $(CDL_BENCH_OUT)/$(CELL)-damage-$$d.log | grep -v 'collector current' | head -2 | sed "s/^/caught ($$d): /"; \
	  grep -qE '^FAIL.*(differ|swing)' $(CDL_BENCH_OUT)/$(CELL)-damage-$$d.log \
	    || { echo "cdl-bench-damage $(CELL): $$d failed only for another reason"; exit 1; }; \
	done; echo "cdl-bench-damage $(CELL): every damage caught"

# Divide-by-2 sweep of a flip-flop's hand CDL (schematic, no wiring parasitics: an upper bound of the extracted
# toggle rate), typ and slow.   make cdl-toggle CELL=rg_dff_1
.PHONY: cdl-toggle
cdl-toggle: $(BUILD)/sizing/sizes.csv
	python3 bench/cdl/cdl_bench.py $(CDL_BENCH_BIAS) --cell $(CELL) --out $(CDL_BENCH_OUT)/$(CELL) --toggle \
	  --corners typ slow --jobs 2
