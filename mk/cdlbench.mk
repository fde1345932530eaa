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
# CI: the buffers' schematic benches at their stated fanout, and their own damaged copies (issue 12):
#   rg_bufo50_1 with its back-termination cut (output-resistance check), rg_bufdat_1 with its outputs swapped (bits).
# The logic cells (issue 11) whose benches pass: rg_dff_1 and rg_dff_2 also with their clock phases swapped (bits;
# rg_dff_2's damage run: 6.6 s, typ only).
CDL_CI_CELLS := rg_bufdat_1 rg_bufclk_1 rg_bufo50_1 rg_dff_1 rg_dff_2 rg_mux2_1
CDL_BENCH_ARGS_rg_bufdat_1 ?= --fanout 1
CDL_BENCH_ARGS_rg_bufclk_1 ?= --fanout 1
define cdl_ci_rule
$(CDL_BENCH_OUT)/$(1)/ci.ok: cells/$(1)/$(1).cdl cells/$(1)/$(1).desc cells/$(1)/$(1).v cells/common/cml_models.vh bench/cdl/cdl_bench.py bench/common/cellkit.py $(BUILD)/sizing/sizes.csv $(wildcard cells/rg_bias_1/rg_bias_1.cdl) \
    $$(foreach l,$$(shell sed -n 's/^load: *{cell: *\([a-z0-9_]*\).*/\1/p' cells/$(1)/$(1).desc),cells/$$(l)/$$(l).cdl cells/$$(l)/$$(l).desc)
	@rm -f $$@; mkdir -p $(CDL_BENCH_OUT)
	python3 bench/cdl/cdl_bench.py $$(CDL_BENCH_BIAS) --cell $(1) --out $(CDL_BENCH_OUT)/$(1) --jobs $$(CDL_BENCH_JOBS) $$(CDL_BENCH_ARGS_$(1)) \
	  > $(CDL_BENCH_OUT)/$(1).log 2>&1 || { cat $(CDL_BENCH_OUT)/$(1).log; exit 1; }
	@cat $(CDL_BENCH_OUT)/$(1).log; cp $(CDL_BENCH_OUT)/$(1).log $$@
endef
$(foreach c,$(CDL_CI_CELLS),$(eval $(call cdl_ci_rule,$(c))))

# $(call cdl_damage,cell,damage,pattern of the FAIL line that must catch it)
define cdl_damage
	@if python3 bench/cdl/cdl_bench.py $(CDL_BENCH_BIAS) --cell $(1) --damage $(2) --corners typ --out $(CDL_BENCH_OUT)/$(1)-damage-$(2) \
	    --jobs $(CDL_BENCH_JOBS) > $(CDL_BENCH_OUT)/$(1)-damage-$(2).log 2>&1; then \
	  echo "cdl-bench-ci-damage: $(1) with $(2) was NOT caught"; exit 1; fi
	@grep -qE '^FAIL.*$(3)' $(CDL_BENCH_OUT)/$(1)-damage-$(2).log \
	  || { echo "cdl-bench-ci-damage: $(1) $(2) failed only for another reason"; cat $(CDL_BENCH_OUT)/$(1)-damage-$(2).log; exit 1; }
	@echo "caught ($(1), $(2)): $$(grep -E '^FAIL.*$(3)' $(CDL_BENCH_OUT)/$(1)-damage-$(2).log | head -1)"
endef
.PHONY: cdl-bench-ci cdl-bench-ci-damage
cdl-bench-ci: $(foreach c,$(CDL_CI_CELLS),$(CDL_BENCH_OUT)/$(c)/ci.ok)
	@echo "cdl-bench-ci: $(CDL_CI_CELLS) pass at typ, slow, fast"
cdl-bench-ci-damage: $(BUILD)/sizing/sizes.csv
	@mkdir -p $(CDL_BENCH_OUT)
	$(call cdl_damage,rg_bufo50_1,cut-termination,output resistance)
	$(call cdl_damage,rg_bufdat_1,swap-outputs,differ from the Verilog)
	$(call cdl_damage,rg_dff_1,swap-clock,differ from the Verilog)
	$(call cdl_damage,rg_dff_2,swap-clock,differ from the Verilog)
	@echo "cdl-bench-ci-damage: every damage caught"
TEST_TARGETS += cdl-bench-ci cdl-bench-ci-damage
