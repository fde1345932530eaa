# Schematic-level sanity bench of a cell's hand CDL (issue 11 phase A; bench/cdl/cdl_bench.py, README there).
#   make cdl-bench CELL=x          typ, slow, fast: bits against cells/x/x.v, swing, HBT Vce, HBT current (ICMAX)
#   make cdl-bench-damage CELL=x   the clock pins swapped / one output load halved: each must fail
# Needs build/sizing (make size) for the supply, the bias copy, the limits.
CDL_BENCH_JOBS ?= 3
CDL_BENCH_OUT   = $(BUILD)/cdlbench

.PHONY: cdl-bench cdl-bench-damage
cdl-bench: $(BUILD)/sizing/sizes.csv
	python3 bench/cdl/cdl_bench.py --cell $(CELL) --out $(CDL_BENCH_OUT)/$(CELL) --jobs $(CDL_BENCH_JOBS)

cdl-bench-damage: $(BUILD)/sizing/sizes.csv
	@for d in $(if $(shell grep -q '^clock:' cells/$(CELL)/$(CELL).desc && echo y),swap-clock) halve-load; do \
	  if python3 bench/cdl/cdl_bench.py --cell $(CELL) --out $(CDL_BENCH_OUT)/$(CELL)-damage-$$d --jobs $(CDL_BENCH_JOBS) \
	       --corners typ --damage $$d > $(CDL_BENCH_OUT)/$(CELL)-damage-$$d.log 2>&1; then \
	    echo "cdl-bench-damage $(CELL): damage $$d was NOT caught"; exit 1; fi; \
	  grep -E '^FAIL' $(CDL_BENCH_OUT)/$(CELL)-damage-$$d.log | grep -v 'collector current' | head -2 | sed "s/^/caught ($$d): /"; \
	  grep -qE '^FAIL.*(differ|swing)' $(CDL_BENCH_OUT)/$(CELL)-damage-$$d.log \
	    || { echo "cdl-bench-damage $(CELL): $$d failed only for another reason"; exit 1; }; \
	done; echo "cdl-bench-damage $(CELL): every damage caught"
