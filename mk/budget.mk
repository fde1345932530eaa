# Current budget of each cell from its hand CDL (issue 9, bench/budget/budget.py): fast corner, every static
# input state, VB from the bias reference; build/cells/<c>/<c>.budget holds `<net> <mA>` for every net.
#   make budget                      every cell with a cells/<c>/<c>.cdl and .desc
#   make build/cells/<c>/<c>.budget  one cell
# Checks in TEST_TARGETS: budget-check (sanity bounds: output swing, ICMAX at fast), budget-damage-check (a halved
# load is caught) and budget-icmax-damage-check (a doubled tail is caught by ICMAX).
BUDGET_SRC    := bench/budget
BUDGET_CELLS  := $(sort $(foreach c,$(wildcard cells/*/*.cdl),$(if $(wildcard $(c:.cdl=.desc)),$(notdir $(c:.cdl=)))))
# VB from the rg_bias_1 hand CDL once it exists, else from today's mirror in sizes.csv
BUDGET_BIAS   := $(wildcard cells/rg_bias_1/rg_bias_1.cdl)
BUDGET_FILES  := $(foreach c,$(BUDGET_CELLS),$(BUILD)/cells/$(c)/$(c).budget)
BUDGET_ARGS    = --budget $(BUILD)/sizing/budget.csv --sizes $(BUILD)/sizing/sizes.csv \
  --levels bench/ft/results/levels.csv --spiceinit $(KIT)/libs.tech/ngspice/.spiceinit \
  $(if $(BUDGET_BIAS),--bias-cdl $(BUDGET_BIAS))

.PHONY: budget budget-check budget-damage-check budget-icmax-damage-check
budget: $(BUDGET_FILES)

# one ngspice process (one thread) per cell; --check: fails on a sanity bound, the file is still written
$(BUILD)/cells/%.budget: cells/%.cdl cells/%.desc $(BUDGET_SRC)/budget.py bench/common/cellkit.py $(BUILD)/sizing/sizing.md $(BUDGET_BIAS)
	@mkdir -p $(@D)
	$(PY3) $(BUDGET_SRC)/budget.py --cdl $< --desc cells/$*.desc $(BUDGET_ARGS) $(if $(wildcard cells/$*.sym),--sym cells/$*.sym) \
	  --workdir $(BUILD)/budget/$(notdir $*) --out $@.tmp --check
	@mv $@.tmp $@

budget-check: $(BUDGET_FILES)
	@for f in $^; do grep -E '^# (largest HBT|smallest output|pin )' $$f | sed "s|^#|$$(basename $$f):|"; done
	@echo "budget-check: $(words $^) budgets written, every sanity bound holds"
TEST_TARGETS += budget-check

# Damaged copy: rg_latcht_1 with both load resistors twice as wide (half the resistance) must fail the swing bound.
BUDGET_DMG := $(BUILD)/budget/damaged
budget-damage-check: $(BUILD)/sizing/sizing.md
	@mkdir -p $(BUDGET_DMG)
	@$(PY3) -c 'import re,sys; print(re.sub(r"^(RL[12] .* w=)([0-9.]+)u", lambda m: m.group(1) + format(2 * float(m.group(2)), "g") + "u", open(sys.argv[1]).read(), flags=re.M), end="")' \
	  cells/rg_latcht_1/rg_latcht_1.cdl > $(BUDGET_DMG)/rg_latcht_1.cdl
	@! cmp -s $(BUDGET_DMG)/rg_latcht_1.cdl cells/rg_latcht_1/rg_latcht_1.cdl || { echo "budget-damage-check: damage not applied"; exit 1; }
	@if $(PY3) $(BUDGET_SRC)/budget.py --cdl $(BUDGET_DMG)/rg_latcht_1.cdl --desc cells/rg_latcht_1/rg_latcht_1.desc \
	  $(BUDGET_ARGS) --workdir $(BUDGET_DMG)/run --out $(BUDGET_DMG)/rg_latcht_1.budget --check > $(BUDGET_DMG)/log 2>&1; then \
	  cat $(BUDGET_DMG)/log; echo "budget-damage-check: a halved load resistor was NOT caught"; exit 1; \
	elif grep -q "FAIL output" $(BUDGET_DMG)/log; then grep -m1 "FAIL" $(BUDGET_DMG)/log | sed 's/^/expected, damaged copy (loads halved): /'; \
	  echo "budget-damage-check: halved load resistor caught by the swing bound"; \
	else cat $(BUDGET_DMG)/log; echo "budget-damage-check: failed, but not on the swing bound"; exit 1; fi
TEST_TARGETS += budget-damage-check

# Damaged copy: rg_latcht_2 with twice the tail fingers must fail the ICMAX bound at the fast corner.
budget-icmax-damage-check: $(BUILD)/sizing/sizing.md
	@mkdir -p $(BUDGET_DMG)
	@$(PY3) -c 'import re,sys; print(re.sub(r"^(MT .* W=)([0-9.]+)u(.* ng=)([0-9]+)", lambda m: m.group(1) + format(2 * float(m.group(2)), "g") + "u" + m.group(3) + str(2 * int(m.group(4))), open(sys.argv[1]).read(), flags=re.M), end="")' \
	  cells/rg_latcht_2/rg_latcht_2.cdl > $(BUDGET_DMG)/rg_latcht_2.cdl
	@! cmp -s $(BUDGET_DMG)/rg_latcht_2.cdl cells/rg_latcht_2/rg_latcht_2.cdl || { echo "budget-icmax-damage-check: damage not applied"; exit 1; }
	@if $(PY3) $(BUDGET_SRC)/budget.py --cdl $(BUDGET_DMG)/rg_latcht_2.cdl --desc cells/rg_latcht_2/rg_latcht_2.desc \
	  $(BUDGET_ARGS) --workdir $(BUDGET_DMG)/run2 --out $(BUDGET_DMG)/rg_latcht_2.budget --check > $(BUDGET_DMG)/log2 2>&1; then \
	  cat $(BUDGET_DMG)/log2; echo "budget-icmax-damage-check: a doubled tail was NOT caught"; exit 1; \
	elif grep -q "over ICMAX" $(BUDGET_DMG)/log2; then grep -m1 "over ICMAX" $(BUDGET_DMG)/log2 | sed 's/^/expected, damaged copy (tail doubled): /'; \
	  echo "budget-icmax-damage-check: doubled tail caught by the ICMAX bound"; \
	else cat $(BUDGET_DMG)/log2; echo "budget-icmax-damage-check: failed, but not on ICMAX"; exit 1; fi
TEST_TARGETS += budget-icmax-damage-check

# The hand CDLs carry the sizes rulegrid size wrote: every cell with a hand CDL, every device (a split device's
# parts sum to the sized value). Damaged copies, each caught: rg_latcht_1 with MC1 ten times the fingers (ng 1x),
# rg_bufo50_1 with one quarter of the Z load narrower (the split no longer sums), rg_latcht_1 with
# a device no rule maps, and a cell with no mapping at all.
.PHONY: cdl-sizes-check
cdl-sizes-check: $(BUILD)/sizing/sizing.md
	@$(PY3) $(BUDGET_SRC)/cdl_sizes.py --sizes $(BUILD)/sizing/sizes.csv $(sort $(wildcard cells/*/*.cdl))
	@mkdir -p $(BUDGET_DMG)
	@sed -E '/^MC1 /s/ ng=([0-9]+)/ ng=1\1/' cells/rg_latcht_1/rg_latcht_1.cdl > $(BUDGET_DMG)/mc1.cdl
	@sed -E '/^RL1A /s/ w=([0-9.]+)u/ w=0.5u/' cells/rg_bufo50_1/rg_bufo50_1.cdl > $(BUDGET_DMG)/split.cdl
	@sed -E 's/^(MT .*)$$/\1\nMX9 E VB VSS VSS sg13_lv_nmos W=2u L=0.5u ng=1 m=1/' cells/rg_latcht_1/rg_latcht_1.cdl > $(BUDGET_DMG)/extra.cdl
	@sed -E 's/rg_latcht_1/rg_unmapped_1/g' cells/rg_latcht_1/rg_latcht_1.cdl > $(BUDGET_DMG)/unmapped.cdl
	@for d in mc1:'MC1 ng=' split:'RL1 \(RL1A\+RL1B\+RL1C\+RL1D, summed\) w=' extra:'device MX9 .* matches no rule' unmapped:'cell rg_unmapped_1 has no mapping'; do \
	  f=$${d%%:*}; pat=$${d#*:}; \
	  if $(PY3) $(BUDGET_SRC)/cdl_sizes.py --sizes $(BUILD)/sizing/sizes.csv $(BUDGET_DMG)/$$f.cdl > $(BUDGET_DMG)/$$f.log; then \
	    cat $(BUDGET_DMG)/$$f.log; echo "cdl-sizes-check: damaged copy $$f was NOT caught"; exit 1; fi; \
	  grep -E "$$pat" $(BUDGET_DMG)/$$f.log | head -1 | sed "s/^/caught ($$f): /" | grep . \
	    || { cat $(BUDGET_DMG)/$$f.log; echo "cdl-sizes-check: damaged copy $$f failed for another reason"; exit 1; }; done
	@echo "cdl-sizes-check: hand CDLs equal sizes.csv; the four damaged copies were caught"
TEST_TARGETS += cdl-sizes-check
