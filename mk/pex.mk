# Parasitic extraction (issue 5): klayout-pex from the project venv, 2.5D engine, CC mode.
#   make pex CELL=x    build/cells/x/x.pex.spice (flat .SUBCKT x with devices and coupling capacitances)
# RC mode stops on cells that hold an npn13G2 (docs/extraction.md); every HBT cell uses CC mode.
PEX_THREADS ?= 2

.PHONY: pex
pex: $(BUILD)/cells/$(CELL)/$(CELL).pex.spice

$(BUILD)/cells/%.pex.spice: $(BUILD)/cells/%.gds cells/%.cdl scripts/pex/pex.sh | venv
	PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) scripts/pex/pex.sh $(KPEX) $< $(notdir $*) cells/$*.cdl $@ $(PEX_THREADS)
