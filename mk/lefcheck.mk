# lef-check: does a cell's LEF tell a block router the truth about its GDS (issue 8, scripts/lefcheck/, docs/lef-check.md)
#   make lef-check CELL=x         build/cells/x/x.lef against build/cells/x/x.gds, ORFS ihp-sg13g2 tracks and sites
#   make lef-check-damage CELL=x  a copy of the LEF with one OBS shape deleted (metal hidden) must fail, and (cells
#                                 with signal pins) a copy with a signal pin moved off its shape
#   make lef-check-case           hand-made layout tests/cases/lefcheck passes, its damaged LEF fails
ORFS_PLATFORM ?= $(FLOW_HOME)/platforms/ihp-sg13g2
LC_DIR   := scripts/lefcheck
LC_PY    ?= $(LC_DIR)/lefcheck.py
LC_DMG   ?= $(LC_DIR)/lef_damage.py
# cells whose only pins are VB/VDD/VSS: no signal pin to move in the pin-move damage
LC_NOPIN_CELLS := rg_bias_1
LC_KIT    = --site-lef $(ORFS_PLATFORM)/lef/sg13g2_stdcell.lef --tech-lef $(ORFS_PLATFORM)/lef/sg13g2_tech.lef \
            --tracks $(ORFS_PLATFORM)/make_tracks.tcl --stdcell-gds $(STDCELL_GDS)
# the rulegrid site LEF (the SITE the cells name) comes from the technology table
LC_SITE  ?= $(BUILD)/rulegrid_site.lef
$(LC_SITE): $(RULEGRID)
	$(RULEGRID) template --lef > $@.tmp && mv $@.tmp $@

define lef_check_cell
.PHONY: lef-check-$(1) lef-check-damage-$(1)
lef-check-$(1): $(BUILD)/cells/$(1)/lefcheck.ok
lef-check-damage-$(1): $(BUILD)/cells/$(1)/lefcheck-damage.ok
$(BUILD)/cells/$(1)/lefcheck.ok: $(BUILD)/cells/$(1)/$(1).gds $(BUILD)/cells/$(1)/$(1).lef $(LC_SITE) $(LC_PY)
	@rm -f $$@
	$(KIT_PYTHON) $(LC_PY) --gds $$< --cell $(1) --lef $(BUILD)/cells/$(1)/$(1).lef --site-lef $(LC_SITE) $(LC_KIT) \
	  --report $(BUILD)/cells/$(1)/lefcheck.log > /dev/null || { cat $(BUILD)/cells/$(1)/lefcheck.log; exit 1; }
	@tail -1 $(BUILD)/cells/$(1)/lefcheck.log; cp $(BUILD)/cells/$(1)/lefcheck.log $$@
$(BUILD)/cells/$(1)/lefcheck-damage.ok: $(BUILD)/cells/$(1)/lefcheck.ok $(LC_DMG)
	@rm -f $$@
	$(KIT_PYTHON) $(LC_DMG) --gds $(BUILD)/cells/$(1)/$(1).gds --cell $(1) --lef $(BUILD)/cells/$(1)/$(1).lef --out $(BUILD)/cells/$(1)/damaged/$(1).lef
	@$(EM_DIR)/expect_fail.sh $(BUILD)/cells/$(1)/lefcheck-damage.log $(KIT_PYTHON) $(LC_PY) --gds $(BUILD)/cells/$(1)/$(1).gds --cell $(1) \
	  --lef $(BUILD)/cells/$(1)/damaged/$(1).lef --site-lef $(LC_SITE) $(LC_KIT) | tee $$@.tmp
	@if [ -n "$(filter $(1),$(LC_NOPIN_CELLS))" ]; then echo "lef-check-damage-$(1): no signal pin (VB, VDD, VSS only): no pin to move" | tee -a $$@.tmp; else \
	  $(KIT_PYTHON) $(LC_DMG) --gds $(BUILD)/cells/$(1)/$(1).gds --cell $(1) --lef $(BUILD)/cells/$(1)/$(1).lef \
	    --out $(BUILD)/cells/$(1)/damaged/$(1).pinmove.lef --pin-move || exit 1; \
	  rc=0; $(KIT_PYTHON) $(LC_PY) --gds $(BUILD)/cells/$(1)/$(1).gds --cell $(1) --lef $(BUILD)/cells/$(1)/damaged/$(1).pinmove.lef \
	    --site-lef $(LC_SITE) $(LC_KIT) > $(BUILD)/cells/$(1)/lefcheck-pinmove.log 2>&1 || rc=$$$$?; \
	  if [ $$$$rc = 1 ] && grep -q "is not all metal in the GDS" $(BUILD)/cells/$(1)/lefcheck-pinmove.log; then \
	    grep -m1 "is not all metal" $(BUILD)/cells/$(1)/lefcheck-pinmove.log | sed 's/^ */CAUGHT (pin moved off its shape): /' | tee -a $$@.tmp; \
	  else cat $(BUILD)/cells/$(1)/lefcheck-pinmove.log; echo "lef-check-damage-$(1): a LEF pin moved off its shape was NOT caught"; exit 1; fi; fi
	@mv $$@.tmp $$@
endef
$(foreach c,$(sort $(CHECK_CELLS) $(CELL)),$(eval $(call lef_check_cell,$(c))))

.PHONY: lef-check lef-check-damage lef-check-case
lef-check: lef-check-$(CELL)
lef-check-damage: lef-check-damage-$(CELL)

LC_CASE := $(BUILD)/cases/lefcheck
lef-check-case: $(LC_CASE)/case.ok
$(LC_CASE)/case.ok: tests/cases/lefcheck/lc_case.py tests/cases/lefcheck/lc_case.lef $(LC_PY) $(LC_DMG)
	@rm -f $@; mkdir -p $(LC_CASE)
	$(KIT_PYTHON) tests/cases/lefcheck/lc_case.py $(LC_CASE)/lc_case.gds
	$(KIT_PYTHON) $(LC_PY) --gds $(LC_CASE)/lc_case.gds --cell lc_case --lef tests/cases/lefcheck/lc_case.lef $(LC_KIT) --report $(LC_CASE)/clean.log
	$(KIT_PYTHON) $(LC_DMG) --gds $(LC_CASE)/lc_case.gds --cell lc_case --lef tests/cases/lefcheck/lc_case.lef --out $(LC_CASE)/damaged.lef
	@$(EM_DIR)/expect_fail.sh $(LC_CASE)/damaged.log $(KIT_PYTHON) $(LC_PY) --gds $(LC_CASE)/lc_case.gds --cell lc_case \
	  --lef $(LC_CASE)/damaged.lef $(LC_KIT)
	@echo "lef-check-case: the test layout's LEF passes, its damaged copy (a hidden shape) is caught" | tee $@

TEST_TARGETS += lef-check-case
# Expected to pass after template v2 (fail on today's cells: issue 8):
TEST_TARGETS += $(foreach c,$(CHECK_CELLS),lef-check-$(c) lef-check-damage-$(c))
