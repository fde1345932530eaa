# make block: a small block as a block designer builds it (issue 8, block/, docs/block.md).
# plain openroad (block/block.tcl) with ORFS's ihp-sg13g2 platform files where they lie; a ring of
# BLOCK_RING latches, the listed CML cells and sg13g2_stdcell cells, CoreSite rows below and above the
# CML rows; merge DEF + every GDS (block/merge.py); kit DRC (0 errors) and kit LVS (deep) against a
# netlist from the routed Verilog + the cells' hand CDLs + the platform's stdcell CDL (block/v2cdl.py).
# Every LEF of a rulegrid cell in the block passes lef-check first.
#   make block          the block (build/block)
#   make block-damage   the same flow with one cell's LEF hiding a shape again must FAIL
# A later cell joins the block by being listed in BLOCK_CELLS (its LEF, GDS and CDL are found by name).
# (mk/block.mk is read before mk/checks.mk and mk/lefcheck.mk: the paths its prerequisites need)
CHK            ?= scripts/checks
ORFS_PLATFORM  ?= $(FLOW_HOME)/platforms/ihp-sg13g2
LC_SITE        ?= $(BUILD)/rulegrid_site.lef
LC_PY          ?= scripts/lefcheck/lefcheck.py
LC_DMG         ?= scripts/lefcheck/lef_damage.py
BLOCK_TOP      ?= rg_block
BLOCK_RING     ?= rg_latcht_1:4
# Every cell of the kit (every cells/<c>/<c>.sym; the same list as LAYOUT_CELLS in mk/cells.mk, read after
# this file) joins the block: the ring cell in the ring, every other one once. A cell that does not build is
# still listed, and the block fails on it (issues 11, 12).
BLOCK_KIT_CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.sym))))
BLOCK_CELLS    ?= $(filter-out $(word 1,$(subst :, ,$(BLOCK_RING))),$(BLOCK_KIT_CELLS))
BLOCK_STDCELLS ?= sg13g2_dfrbp_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_buf_1
BLOCK_DAMAGE_CELL ?= $(word 1,$(subst :, ,$(BLOCK_RING)))
# row plan: CoreSite rows below and above (an even number below), CML rows, core width in CoreSites (0: from the
# listed cells' widths, the CML rows filled to CML_ROW_FILL)
BLOCK_ROWS     ?= STD_ROWS_BELOW=2 STD_ROWS_ABOVE=2 CML_ROWS=2 CORE_SITES=0 CML_ROW_FILL=0.6 CORE_MARGIN=10.08 PLACE_DENSITY=0.6 \
                  STRAP_PITCH=40.32 STRAP_OFFSET=10
BLOCK_RG       := $(sort $(word 1,$(subst :, ,$(BLOCK_RING))) $(BLOCK_CELLS))
BLOCK_SC_GDS   := $(ORFS_PLATFORM)/gds/sg13g2_stdcell.gds
BLOCK_SC_CDL   := $(ORFS_PLATFORM)/cdl/sg13g2_stdcell.cdl
BLOCK_CML_SITE  = $$(awk '/^SITE/{print $$2; exit}' $(LC_SITE))
BLOCK_SH       := block/run_block.sh

# $(call block_flow,dir,lefs...)
define block_flow
	BLOCK_TOP=$(BLOCK_TOP) BLOCK_RING=$(BLOCK_RING) BLOCK_CELLS="$(BLOCK_CELLS)" BLOCK_STDCELLS="$(BLOCK_STDCELLS)" \
	  PLATFORM=$(ORFS_PLATFORM) SITE_LEF=$(LC_SITE) CML_SITE=$(BLOCK_CML_SITE) KIT_PYTHON=$(KIT_PYTHON) DRC_MP=$(DRC_MP) \
	  RG_LEFS="$(2)" RG_GDS="$(foreach c,$(BLOCK_RG),$(BUILD)/cells/$(c)/$(c).gds)" \
	  RG_CDL="$(foreach c,$(BLOCK_RG),$(or $(CDL_$(c)),cells/$(c)/$(c).cdl))" $(BLOCK_ROWS) \
	  $(BLOCK_SH) $(1)
endef

BLOCK_DEPS := $(foreach c,$(BLOCK_RG),$(BUILD)/cells/$(c)/$(c).gds $(BUILD)/cells/$(c)/$(c).lef $(or $(CDL_$(c)),cells/$(c)/$(c).cdl)) \
              $(LC_SITE) $(BLOCK_SH) block/block.tcl block/make_block.py block/v2cdl.py block/merge.py $(CHK)/drc.py $(CHK)/lvs.py

.PHONY: block block-damage
block: $(BUILD)/block/block.ok
# lef-check of every rulegrid LEF is part of the verdict; the flow runs anyway, to show what else fails.
$(BUILD)/block/block.ok: $(BLOCK_DEPS) $(LC_PY)
	@rm -f $@; mkdir -p $(BUILD)/block; bad=; \
	for c in $(BLOCK_RG); do \
	  $(KIT_PYTHON) $(LC_PY) --gds $(BUILD)/cells/$$c/$$c.gds --cell $$c --lef $(BUILD)/cells/$$c/$$c.lef --site-lef $(LC_SITE) $(LC_KIT) \
	    > $(BUILD)/block/lefcheck-$$c.log || bad="$$bad $$c"; done; \
	rc=0; $(call block_flow,$(BUILD)/block,$(foreach c,$(BLOCK_RG),$(BUILD)/cells/$(c)/$(c).lef)) || rc=$$?; \
	if [ -n "$$bad" ]; then echo "block: lef-check FAILS for$$bad (see $(BUILD)/block/lefcheck-*.log)"; exit 1; fi; \
	if [ $$rc -ne 0 ]; then exit $$rc; fi
	@cp $(BUILD)/block/summary.txt $@

# The damaged copy: the first ring cell's LEF with one OBS shape deleted (scripts/lefcheck/lef_damage.py).
# The block check fails at its first step, lef-check of the block's LEFs; BLOCK_DAMAGE_FULL=1 also runs the
# whole flow on the damaged LEF and says whether DRC, LVS or the merge catch it on their own (about 5 min more).
BLOCK_DAMAGE_FULL ?= 0
block-damage: $(BUILD)/block-damage/block.ok
$(BUILD)/block-damage/block.ok: $(BLOCK_DEPS) $(LC_DMG) $(BUILD)/block/block.ok
	@rm -f $@; mkdir -p $(BUILD)/block-damage
	$(KIT_PYTHON) $(LC_DMG) --gds $(BUILD)/cells/$(BLOCK_DAMAGE_CELL)/$(BLOCK_DAMAGE_CELL).gds --cell $(BLOCK_DAMAGE_CELL) \
	  --lef $(BUILD)/cells/$(BLOCK_DAMAGE_CELL)/$(BLOCK_DAMAGE_CELL).lef --out $(BUILD)/block-damage/lef/$(BLOCK_DAMAGE_CELL).lef
	@caught=; \
	if $(KIT_PYTHON) $(LC_PY) --gds $(BUILD)/cells/$(BLOCK_DAMAGE_CELL)/$(BLOCK_DAMAGE_CELL).gds --cell $(BLOCK_DAMAGE_CELL) \
	    --lef $(BUILD)/block-damage/lef/$(BLOCK_DAMAGE_CELL).lef --site-lef $(LC_SITE) $(LC_KIT) > $(BUILD)/block-damage/lefcheck.log; \
	  then :; else caught="lef-check ($$(grep -m1 'FAIL cover' $(BUILD)/block-damage/lefcheck.log | sed 's/^ *//'))"; fi; \
	if [ -z "$$caught" ] || [ "$(BLOCK_DAMAGE_FULL)" = 1 ]; then \
	  if $(call block_flow,$(BUILD)/block-damage,$(foreach c,$(BLOCK_RG),$(if $(filter $(c),$(BLOCK_DAMAGE_CELL)),$(BUILD)/block-damage/lef/$(c).lef,$(BUILD)/cells/$(c)/$(c).lef))) \
	      > $(BUILD)/block-damage/flow.log 2>&1; then :; \
	  else caught="$$caught; flow: $$(grep FAIL $(BUILD)/block-damage/summary.txt | tr '\n' ' ')"; fi; fi; \
	if [ -n "$$caught" ]; then echo "block-damage: the hidden shape is CAUGHT by $$caught" | tee $@; \
	else echo "block-damage: NOT CAUGHT (lef-check and the block flow both passed)"; exit 1; fi

# Expected to pass after template v2 (fails on today's cells: DPL-0051 site widths, issue 8):
TEST_TARGETS += block block-damage

# The block DRC's own damaged copy (not in CI: one more kit DRC run, ~2-3 min on 2 cores): the merged block GDS with a
# 0.10 um Metal1 sliver inside the first ring cell (block/drc_damage.py) must give M1.a items.
.PHONY: block-drc-damage
block-drc-damage: $(BUILD)/block/block.ok block/drc_damage.py
	@mkdir -p $(BUILD)/block-drc-damage
	$(KIT_PYTHON) block/drc_damage.py --gds $(BUILD)/block/$(BLOCK_TOP).gds --top $(BLOCK_TOP) --cell $(BLOCK_DAMAGE_CELL) \
	  --out $(BUILD)/block-drc-damage/$(BLOCK_TOP).gds
	@rc=0; PDK=ihp-sg13g2 $(CHK)/drc.py --gds $(BUILD)/block-drc-damage/$(BLOCK_TOP).gds --top $(BLOCK_TOP) --run-dir $(BUILD)/block-drc-damage/drc \
	    --mp 1 > $(BUILD)/block-drc-damage/drc.out || rc=$$?; \
	if [ $$rc -eq 1 ] && grep -q "M1.a" $(BUILD)/block-drc-damage/drc/summary.txt; then echo "block-drc-damage: CAUGHT: $$(tail -1 $(BUILD)/block-drc-damage/drc.out)"; \
	else echo "block-drc-damage: NOT CAUGHT (drc.py exit $$rc, no M1.a item)"; exit 1; fi
