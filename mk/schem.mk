# Schematic-level sanity benches of hand CDLs (bench/schem/schem.py), before and beside the layout:
# function against the Verilog model, swing, HBT Vce and current (ICMAX x Nx) at typ, slow and fast.
#   make schem-x          one cell (build/schem/x/summary.txt)
#   make schem-check      every cell of SCHEM_CELLS (in TEST_TARGETS)
#   make schem-damage-check  damaged CDLs that the bench must reject (in TEST_TARGETS)
SCHEM_CELLS := rg_bufdat_1 rg_bufclk_1 rg_bufo50_1
SCHEM_PY    := bench/schem/schem.py
SCHEM_DEPS  := $(SCHEM_PY) $(BUILD)/sizing/sizing.md
SCHEM_JOBS  ?= 2
# a load cell's hand CDL (the .desc's load: {cell: ...}) is a prerequisite of the bench
schem_load = $(shell sed -n 's/^load: *{cell: *\([a-z0-9_]*\).*/cells\/\1\/\1.cdl/p' cells/$(1)/$(1).desc)

define schem_rule
$$(BUILD)/schem/$(1)/summary.ok: cells/$(1)/$(1).cdl cells/$(1)/$(1).desc cells/$(1)/$(1).v $(call schem_load,$(1)) $(SCHEM_DEPS)
	@rm -f $$@
	$$(PY3) $(SCHEM_PY) --cell $(1) --sizes $$(SIZE_BUILD)/sizes.csv --budget $$(SIZE_BUILD)/budget.csv \
	  --spiceinit $$(SPICEINIT) --jobs $$(SCHEM_JOBS) --out $$(BUILD)/schem/$(1)
	@cp $$(BUILD)/schem/$(1)/summary.txt $$@
.PHONY: schem-$(1)
schem-$(1): $$(BUILD)/schem/$(1)/summary.ok
endef
$(foreach c,$(SCHEM_CELLS),$(eval $(call schem_rule,$(c))))

.PHONY: schem-check schem-damage-check
schem-check: $(foreach c,$(SCHEM_CELLS),$(BUILD)/schem/$(c)/summary.ok)
	@echo "schem-check: $(SCHEM_CELLS) pass at typ, slow, fast"

# Damaged copies (never committed), each must make the bench fail:
#   rg_bufo50_1 with its back-termination RL1 cut (output resistance check),
#   rg_bufdat_1 with its two output followers' emitters swapped (bits against the Verilog model).
schem-damage-check: $(BUILD)/schem/rg_bufo50_1/summary.ok $(BUILD)/schem/rg_bufdat_1/summary.ok
	@mkdir -p $(BUILD)/schem/damage
	@grep -v '^RL1 ' cells/rg_bufo50_1/rg_bufo50_1.cdl > $(BUILD)/schem/damage/rg_bufo50_1.cdl
	@! cmp -s cells/rg_bufo50_1/rg_bufo50_1.cdl $(BUILD)/schem/damage/rg_bufo50_1.cdl
	@if $(PY3) $(SCHEM_PY) --cell rg_bufo50_1 --cdl $(BUILD)/schem/damage/rg_bufo50_1.cdl --corners typ \
	  --sizes $(SIZE_BUILD)/sizes.csv --budget $(SIZE_BUILD)/budget.csv --spiceinit $(SPICEINIT) \
	  --out $(BUILD)/schem/damage/bufo50_cut > $(BUILD)/schem/damage/bufo50_cut.log; then \
	  echo "schem-damage-check: rg_bufo50_1 without back-termination was not caught"; exit 1; fi
	@grep -q 'FAIL typ: output resistance' $(BUILD)/schem/damage/bufo50_cut.log
	@sed -e 's/^\(QF1 VDD Y\) Z /\1 ZN /' -e 's/^\(QF2 VDD YN\) ZN /\1 Z /' cells/rg_bufdat_1/rg_bufdat_1.cdl > $(BUILD)/schem/damage/rg_bufdat_1.cdl
	@! cmp -s cells/rg_bufdat_1/rg_bufdat_1.cdl $(BUILD)/schem/damage/rg_bufdat_1.cdl
	@if $(PY3) $(SCHEM_PY) --cell rg_bufdat_1 --cdl $(BUILD)/schem/damage/rg_bufdat_1.cdl --corners typ \
	  --sizes $(SIZE_BUILD)/sizes.csv --budget $(SIZE_BUILD)/budget.csv --spiceinit $(SPICEINIT) \
	  --out $(BUILD)/schem/damage/bufdat_swap > $(BUILD)/schem/damage/bufdat_swap.log; then \
	  echo "schem-damage-check: rg_bufdat_1 with Z/ZN swapped was not caught"; exit 1; fi
	@grep -q 'FAIL typ: Z bit' $(BUILD)/schem/damage/bufdat_swap.log
	@echo "schem-damage-check: back-termination cut (rg_bufo50_1) and swapped outputs (rg_bufdat_1) caught"
TEST_TARGETS += schem-check schem-damage-check
