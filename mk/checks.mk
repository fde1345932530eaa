# Checks of built cells with the kit's own DRC and LVS (issue 2, checking half).
#   make drc CELL=x          kit DRC (all decks, extra rules included, --no_density) on build/cells/x/x.gds
#   make lvs CELL=x          kit LVS against cells/x/x.cdl, decided on the log; the reference is the hand CDL
#                            instantiated by position in the published port order (the .sym's, scripts/checks/cdlref.py)
#   make array CELL=x        3 x 3 abutment array (rows flipped), make drc-array CELL=x runs DRC on it
#   make template CELL=x     template check (boundary, rails, VB track) against build/cells/x/x.access
#   make damage-tests CELL=x damaged copies, each must be caught
#   make check-x             all of the above for cell x (developers; one kit DRC run per layout)
#   make drc-sheet           CI: every cell, its array, stdcell rows, abutment pairs and the DRC-damaged
#                            copies on a few sheets (each <= 4000 npn13G2 emitters, kit rule npn13G2.bR), one kit
#                            DRC run per sheet (make -j2: two at once), markers attributed by position
#   make sheet-split-damage  CI: the split's own check must fail damaged splits (no DRC run)
#   make ci-check-x          CI: LVS, template and the LVS/template damage tests of cell x (DRC is on the sheet)
#   make lvs-cdl-damage      CI: damaged hand CDLs (device sizes just past / just inside the LVS tolerance, two
#                            ports exchanged in the .SUBCKT line, two exchanged in the Verilog model), each judged
#                            (LVS, cdlref.py order)
# The cell build rule (build/cells/x/x.gds and .access) lives in mk/cells.mk.
# Per-cell overrides: CDL_<cell>, DAMAGE_ARGS_<cell>_<kind>, TEMPLATE_ARGS_<cell>.

CELL        ?= rg_latcht_1
CHECK_CELLS ?= $(LAYOUT_CELLS)
# Damaged copies are made for the cells whose description names their damage targets (a 'damage:' key of the
# .desc, read by damage.py), and for the cells with their own cells/<cell>/damage.mk (it adds the cell to
# DAMAGE_CELLS and sets DAMAGE_ARGS_<cell>_<kind>: damage.py --cut/--swap, which replace the .desc's targets).
DAMAGE_CELLS ?= $(sort $(patsubst cells/%/,%,$(dir $(shell grep -l '^damage:' cells/*/*.desc 2>/dev/null))))
include $(wildcard cells/*/damage.mk)
KIT_PYTHON  ?= /opt/eda/bin/python
DRC_MP      ?= 2
ARRAY_COLS  ?= 3
ARRAY_ROWS  ?= 3
LVS_MODE    ?= flat
DAMAGE_KINDS := spacing contact inputs clockdata xcouple vbtrack
# Damage kinds caught by DRC go on the DRC sheet (set here: ci-check-<cell> below leaves them out when it is defined).
SHEET_DAMAGE_KINDS := spacing
CHK         := scripts/checks
# Damaged hand CDLs (issue 30; the LVS tolerance and the steps from it live in scripts/checks/cdlref.py).
# CDL_SIZE_CELLS: a MOS's W, another MOS's L, a resistor's l, an npn13G2's le just past the kit LVS's tolerance (LVS
# must fail on that device) and every size of every device just inside it (LVS must pass): cells with all three kinds.
# CDL_PORT_SWAPS (cell:P:Q): P and Q exchanged in the hand CDL's .SUBCKT line only (the LVS must fail: its reference
# instantiates the hand CDL in the published order; cdlref.py order must refuse it too). CDL_ORDER_SWAPS: the same,
# judged by cdlref.py order alone (rg_term50_1 is symmetric in P and N: exchanged, the same circuit, any LVS passes).
# CDL_VERILOG_SWAPS: the same in the Verilog model's module header (cdlref.py order must refuse it). No LVS run
# for the last two.
CDL_SIZE_KINDS    := size-mos-w size-mos-l size-res size-npn size-inside
CDL_SIZE_CELLS    ?= rg_latcht_1
CDL_PORT_SWAPS    ?= rg_sel2_1:A:B rg_latcht_1:Q:QN rg_bufdat_1:VDD:VSS
CDL_ORDER_SWAPS   ?= rg_term50_1:P:N
CDL_VERILOG_SWAPS ?= rg_sel2_1:A:B
cdl_swap_item = $(BUILD)/cells/$(word 1,$(subst :, ,$(2)))/cdldamage/$(1)-$(word 2,$(subst :, ,$(2)))-$(word 3,$(subst :, ,$(2))).ok
CDL_DAMAGE_OKS := $(foreach c,$(CDL_SIZE_CELLS),$(foreach k,$(CDL_SIZE_KINDS),$(BUILD)/cells/$(c)/cdldamage/$(k).ok)) \
  $(foreach s,$(CDL_PORT_SWAPS),$(call cdl_swap_item,ports,$(s))) $(foreach s,$(CDL_ORDER_SWAPS),$(call cdl_swap_item,order,$(s))) \
  $(foreach s,$(CDL_VERILOG_SWAPS),$(call cdl_swap_item,vports,$(s)))
CHK_PY      := $(CHK)/cellio.py
export KIT_PYTHON DRC_MP

# The template constants come from the generator's technology table, never a second copy.
TEMPLATE_FILE := $(BUILD)/template.txt
$(TEMPLATE_FILE): $(RULEGRID)
	$(RULEGRID) template > $@.tmp && mv $@.tmp $@

# $(call cell_checks,cell)
define cell_checks
$(1)_B   := $(BUILD)/cells/$(1)
$(1)_GDS := $(BUILD)/cells/$(1)/$(1).gds
$(1)_ACC := $(BUILD)/cells/$(1)/$(1).access
$(1)_CDL := $$(or $$(CDL_$(1)),cells/$(1)/$(1).cdl)
$(1)_REF := $(BUILD)/cells/$(1)/$(1).lvsref.cdl

.PHONY: ci-check-$(1) drc-$(1) lvs-$(1) array-$(1) drc-array-$(1) template-$(1) damage-tests-$(1) check-$(1)
drc-$(1): $$($(1)_B)/drc.ok
lvs-$(1): $$($(1)_B)/lvs.ok
array-$(1): $$($(1)_B)/array/$(1)_array.gds
drc-array-$(1): $$($(1)_B)/array/drc.ok
template-$(1): $$($(1)_B)/template.ok
damage-tests-$(1): $(foreach k,$(DAMAGE_KINDS),$$($(1)_B)/damage/$(k).ok)
	@echo "damage tests $(1): all $(words $(DAMAGE_KINDS)) damages caught"
	@cat $(foreach k,$(DAMAGE_KINDS),$$($(1)_B)/damage/$(k).ok)
ci-check-$(1): lvs-$(1) template-$(1) $(if $(filter $(1),$(DAMAGE_CELLS)),$(foreach k,$(filter-out $(SHEET_DAMAGE_KINDS),$(DAMAGE_KINDS)),$$($(1)_B)/damage/$(k).ok))
	@echo "ci-check-$(1): LVS, template$(if $(filter $(1),$(DAMAGE_CELLS)), and damage tests $(filter-out $(SHEET_DAMAGE_KINDS),$(DAMAGE_KINDS))) passed (DRC: drc-sheet)"
check-$(1): drc-$(1) lvs-$(1) drc-array-$(1) template-$(1) $(if $(filter $(1),$(DAMAGE_CELLS)),damage-tests-$(1))
	@echo "check-$(1): DRC, array DRC, LVS, template$(if $(filter $(1),$(DAMAGE_CELLS)), and damage tests) passed"

$$($(1)_B)/drc.ok: $$($(1)_GDS) $(CHK)/drc.py
	@rm -f $$@; mkdir -p $$($(1)_B)/tmp/drc
	TMPDIR=$$(abspath $$($(1)_B)/tmp/drc) $(CHK)/drc.py --gds $$< --top $(1) --run-dir $$($(1)_B)/drc --mp $(DRC_MP)
	@cp $$($(1)_B)/drc/summary.txt $$@

# The LVS reference: the hand CDL renamed <cell>__hand, instantiated by position in the order the .sym publishes
# (the kit LVS matches top pins by name: a .SUBCKT line in another order passes it otherwise, issue 30).
# After the LVS, cdlref.py order: the .SUBCKT line and the Verilog model's ports in the published order (text; it also
# sees an exchange of two ports the circuit is symmetric in, which gives the same circuit and passes any LVS).
$$($(1)_REF): $$($(1)_CDL) cells/$(1)/$(1).sym $(RULEGRID) $(CHK)/cdlref.py
	@mkdir -p $$(dir $$@)
	$(KIT_PYTHON) $(CHK)/cdlref.py ref --cell $(1) --cdl $$($(1)_CDL) --sym cells/$(1)/$(1).sym --rulegrid $(RULEGRID) --out $$@

$$($(1)_B)/lvs.ok: $$($(1)_GDS) $$($(1)_REF) $$(wildcard cells/$(1)/$(1).v) $(CHK)/lvs.py
	@rm -f $$@; mkdir -p $$($(1)_B)/tmp/lvs
	TMPDIR=$$(abspath $$($(1)_B)/tmp/lvs) $(CHK)/lvs.py --gds $$< --cdl $$($(1)_REF) --top $(1) --run-dir $$($(1)_B)/lvs --mode $(LVS_MODE)
	$(KIT_PYTHON) $(CHK)/cdlref.py order --cell $(1) --cdl $$($(1)_CDL) --sym cells/$(1)/$(1).sym --rulegrid $(RULEGRID) \
	  $$(addprefix --verilog ,$$(wildcard cells/$(1)/$(1).v))
	@touch $$@

# Damaged hand CDLs (lvs-cdl-damage below): each judged against a clean baseline (the cell's own LVS).
$$($(1)_B)/cdldamage/%.ok: $$($(1)_GDS) $$($(1)_CDL) cells/$(1)/$(1).sym $$(wildcard cells/$(1)/$(1).v) $(RULEGRID) \
    $(CHK)/cdlref.py $(CHK)/cdl_damage_test.sh $(CHK)/lvs.py $$($(1)_B)/lvs.ok
	@rm -f $$@; mkdir -p $$($(1)_B)/cdldamage
	RULEGRID=$(RULEGRID) $(CHK)/cdl_damage_test.sh $$* $(1) $$($(1)_GDS) $$($(1)_CDL) cells/$(1)/$(1).sym \
	  $$($(1)_B)/cdldamage/$$* | tee $$($(1)_B)/cdldamage/$$*.log
	@tail -1 $$($(1)_B)/cdldamage/$$*.log > $$@

$$($(1)_B)/array/$(1)_array.gds: $$($(1)_GDS) $(CHK)/array.py
	$(KIT_PYTHON) $(CHK)/array.py --gds $$< --cell $(1) --out $$@ --cols $(ARRAY_COLS) --rows $(ARRAY_ROWS)

$$($(1)_B)/array/drc.ok: $$($(1)_B)/array/$(1)_array.gds $(CHK)/drc.py
	@rm -f $$@; mkdir -p $$($(1)_B)/tmp/drc-array
	TMPDIR=$$(abspath $$($(1)_B)/tmp/drc-array) $(CHK)/drc.py --gds $$< --top $(1)_array --run-dir $$($(1)_B)/array/drc --mp $(DRC_MP)
	@cp $$($(1)_B)/array/drc/summary.txt $$@

$$($(1)_B)/template.ok: $$($(1)_GDS) $$($(1)_ACC) $(CHK)/check_template.py $(CHK_PY) $(TEMPLATE_FILE)
	@rm -f $$@
	$(KIT_PYTHON) $(CHK)/check_template.py --gds $$< --cell $(1) --access $$($(1)_ACC) --template $(TEMPLATE_FILE) $$(TEMPLATE_ARGS_$(1)) > $$($(1)_B)/template.log || { cat $$($(1)_B)/template.log; exit 1; }
	@tail -1 $$($(1)_B)/template.log; cp $$($(1)_B)/template.log $$@

$$($(1)_B)/damage/%.ok: $(TEMPLATE_FILE) $$($(1)_GDS) $$($(1)_ACC) $$($(1)_CDL) $$(wildcard cells/$(1)/$(1).desc) $(CHK)/damage.py $(CHK)/damage_test.sh $(CHK)/drc.py $(CHK)/lvs.py $(CHK)/check_template.py $(CHK_PY)
	@rm -f $$@; mkdir -p $$($(1)_B)/damage
	TEMPLATE_ARGS="--template $(TEMPLATE_FILE) $$(TEMPLATE_ARGS_$(1))" $(CHK)/damage_test.sh $$* $(1) $$($(1)_GDS) $$($(1)_CDL) $$($(1)_ACC) $$($(1)_B)/damage/$$* $$(DAMAGE_ARGS_$(1)_$$*) | tee $$($(1)_B)/damage/$$*.log
	@tail -1 $$($(1)_B)/damage/$$*.log > $$@
# A damage counts as caught only against a clean baseline: each damage test waits for the clean check.
$$($(1)_B)/damage/spacing.ok: $$($(1)_B)/drc.ok
$(foreach k,contact inputs clockdata xcouple,$$($(1)_B)/damage/$(k).ok): $$($(1)_B)/lvs.ok
$$($(1)_B)/damage/vbtrack.ok: $$($(1)_B)/template.ok $$($(1)_B)/lvs.ok
endef

$(foreach c,$(sort $(CHECK_CELLS) $(CELL)),$(eval $(call cell_checks,$(c))))

.PHONY: drc lvs array drc-array template damage-tests
drc: drc-$(CELL)
lvs: lvs-$(CELL)
array: array-$(CELL)
drc-array: drc-array-$(CELL)
template: template-$(CELL)
damage-tests: damage-tests-$(CELL)

# ---- DRC sheet (CI): one kit DRC run for every layout above, results attributed by position.
# Other areas add items with SHEET_EXTRA_ARGS (--block NAME=GDS, --damaged NAME=GDS=RULES) and a prerequisite rule
# for $(SHEET)/sheets.txt and sheet-split-damage (mk/prbs.mk: the routed PRBS macro and its damaged copy).
# Damage kinds caught by DRC go on the sheet (with the rules that must fire); the others stay per cell.
SHEET_RULES_spacing := M1.b,M2.b
STDCELL_GDS := $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
SHEET       := $(BUILD)/sheet
SHEET_DMG   := $(foreach c,$(DAMAGE_CELLS),$(foreach k,$(SHEET_DAMAGE_KINDS),$(SHEET)/damaged/$(c)_$(k).gds))

# $(call sheet_damage,cell,kind)
define sheet_damage
$(SHEET)/damaged/$(1)_$(2).gds: $(BUILD)/cells/$(1)/$(1).gds $(BUILD)/cells/$(1)/$(1).access $(CHK)/damage.py $(CHK_PY)
	@mkdir -p $$(dir $$@)
	$(KIT_PYTHON) $(CHK)/damage.py --kind $(2) --gds $(BUILD)/cells/$(1)/$(1).gds --cell $(1) --access $(BUILD)/cells/$(1)/$(1).access --out $$@ $$(DAMAGE_ARGS_$(1)_$(2)) > $$@.log
endef
$(foreach c,$(DAMAGE_CELLS),$(foreach k,$(SHEET_DAMAGE_KINDS),$(eval $(call sheet_damage,$(c),$(k)))))

# The kit's rule npn13G2.bR allows 4000 npn13G2 emitters per chip (one DRC run): build splits the items over as many
# sheets (build/sheet/sheet_<k>.gds/.items, listed in sheets.txt) as keep each at or under the limit the technology
# table states (rulegrid template: npn13g2_emitters_per_chip_max), each sheet its own kit DRC run (make -j2: in
# parallel).  The damaged item emitters_over_limit (an npn13G2 tiled past the limit) gets a sheet of its own and must
# be caught with npn13G2.bR.
SHEET_OVER := $(SHEET)/damaged/emitters_over_limit.gds
SHEET_MIN  ?= 2     # at least this many sheets under the limit (CI: make -j2 runs two at once)
$(SHEET_OVER): $(foreach c,$(CHECK_CELLS),$(BUILD)/cells/$(c)/$(c).gds) $(TEMPLATE_FILE) $(CHK)/drc_sheet.py
	@mkdir -p $(dir $@)
	$(KIT_PYTHON) $(CHK)/drc_sheet.py overlimit --gds $(filter %.gds,$^) --template $(TEMPLATE_FILE) --out $@

SHEET_ITEM_ARGS = --stdcell-gds $(STDCELL_GDS) $(foreach c,$(CHECK_CELLS),--cell $(c)=$(BUILD)/cells/$(c)/$(c).gds) \
  $(foreach c,$(DAMAGE_CELLS),$(foreach k,$(SHEET_DAMAGE_KINDS),--damaged $(c)_$(k)=$(SHEET)/damaged/$(c)_$(k).gds=$(SHEET_RULES_$(k)))) \
  --damaged emitters_over_limit=$(SHEET_OVER)=npn13G2.bR $(SHEET_EXTRA_ARGS)
SHEET_INPUTS = $(foreach c,$(CHECK_CELLS),$(BUILD)/cells/$(c)/$(c).gds) $(SHEET_DMG) $(SHEET_OVER) $(TEMPLATE_FILE) $(CHK)/drc_sheet.py
# verify: the emitters of each sheet counted again from its GDS, every item on exactly one sheet.
$(SHEET)/sheets.txt: $(SHEET_INPUTS)
	@mkdir -p $(SHEET)
	$(KIT_PYTHON) $(CHK)/drc_sheet.py build --out-dir $(SHEET) --template $(TEMPLATE_FILE) --sheets $(SHEET_MIN) $(SHEET_ITEM_ARGS)
	$(KIT_PYTHON) $(CHK)/drc_sheet.py verify --dir $(SHEET) --template $(TEMPLATE_FILE) $(SHEET_ITEM_ARGS)

# The split's damage test (no DRC run): verify must fail a split with every item on one sheet (over the limit),
# one with an item left out, and one with an item on two sheets.
.PHONY: sheet-split-damage
sheet-split-damage: $(SHEET_INPUTS)
	@for d in merge drop twice; do \
	  $(KIT_PYTHON) $(CHK)/drc_sheet.py build --out-dir $(SHEET)/split_$$d --template $(TEMPLATE_FILE) --sheets $(SHEET_MIN) \
	    --damage-split $$d $(SHEET_ITEM_ARGS) > $(SHEET)/split_$$d.log || exit 1; \
	  if $(KIT_PYTHON) $(CHK)/drc_sheet.py verify --dir $(SHEET)/split_$$d --template $(TEMPLATE_FILE) $(SHEET_ITEM_ARGS) >> $(SHEET)/split_$$d.log; then \
	    cat $(SHEET)/split_$$d.log; echo "sheet-split-damage: the damaged split '$$d' was NOT caught"; exit 1; fi; \
	  echo "sheet-split-damage: damaged split '$$d' caught: $$(grep -E 'FAIL|missing|more than one' $(SHEET)/split_$$d.log | head -1)"; \
	done
TEST_TARGETS += sheet-split-damage

# One kit DRC run per sheet, then the judge and its selftest on that sheet's databases.
$(SHEET)/sheet_%.ok: $(SHEET)/sheets.txt $(CHK)/drc.py $(CHK)/drc_sheet.py
	@rm -f $@; mkdir -p $(SHEET)/tmp_$*
	rc=0; TMPDIR=$(abspath $(SHEET)/tmp_$*) $(CHK)/drc.py --gds $(SHEET)/sheet_$*.gds --top rg_drc_sheet_$* --run-dir $(SHEET)/drc_$* --mp $(DRC_MP) || rc=$$?; \
	  test $$rc -le 1   # 1 = markers (the damaged copies must have some); 2 = the run itself failed
	$(KIT_PYTHON) $(CHK)/drc_sheet.py judge --items $(SHEET)/sheet_$*.items --run-dir $(SHEET)/drc_$* --layout $(SHEET)/sheet_$*.gds
	$(KIT_PYTHON) $(CHK)/drc_sheet.py selftest --items $(SHEET)/sheet_$*.items --run-dir $(SHEET)/drc_$* --layout $(SHEET)/sheet_$*.gds
	@cp $(SHEET)/drc_$*/sheet_report.txt $@

.PHONY: drc-sheet sheet-runs
drc-sheet: $(SHEET)/sheet.ok
# The number of sheets is known once sheets.txt is built: a second make runs their DRC (sharing the -j slots).
$(SHEET)/sheet.ok: $(SHEET)/sheets.txt
	@rm -f $@
	+$(MAKE) --no-print-directory sheet-runs SHEET_IDS="$$(awk '!/^#/ {print $$1}' $<)"
	@for s in $$(awk '!/^#/ {print $$1}' $<); do head -1 $(SHEET)/$$s.ok || exit 1; done > $@.tmp && mv $@.tmp $@ && cat $@
sheet-runs: $(foreach s,$(SHEET_IDS),$(SHEET)/$(s).ok)

TEST_TARGETS += drc-sheet $(foreach c,$(CHECK_CELLS),ci-check-$(c))

.PHONY: lvs-cdl-damage
lvs-cdl-damage: $(CDL_DAMAGE_OKS)
	@echo "lvs-cdl-damage: all $(words $^) damaged hand CDLs judged as they must be:"; cat $^
TEST_TARGETS += lvs-cdl-damage
