# Our characterized cells beside the kit's nearest sg13g2_stdcell cell (issue 11): area, delay, power.
#   make kit-compare   build/char/kit_compare.md from cells/*/char.json and the kit's typ / slow Liberty
# Cells: those whose .desc names a kit_nearest cell and that have a committed char.json.
KITCMP_CELLS := $(sort $(foreach d,$(shell grep -l '^kit_nearest:' cells/*/*.desc 2>/dev/null),$(if $(wildcard $(dir $(d))char.json),$(notdir $(basename $(d))))))
KITCMP_LIB   := $(KIT)/libs.ref/sg13g2_stdcell/lib
.PHONY: kit-compare
kit-compare: $(BUILD)/char/kit_compare.md
	@cat $<
$(BUILD)/char/kit_compare.md: bench/char/kitcompare.py $(foreach c,$(KITCMP_CELLS),cells/$(c)/char.json cells/$(c)/$(c).desc)
	@mkdir -p $(@D)
	$(PY3) bench/char/kitcompare.py --kit-lib-typ $(KITCMP_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib \
	  --kit-lib-slow $(KITCMP_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib $(KITCMP_CELLS) > $@.tmp && mv $@.tmp $@
