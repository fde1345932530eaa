# Current (electromigration) check of the final GDS against per-net budgets (issue 8, scripts/em/, docs/em.md).
#   make em CELL=x            build/cells/x/x.gds against build/cells/x/x.budget (bench/budget/budget.py)
#   make em-damage CELL=x     its damaged copies (one cut short in the tightest array; the most loaded
#                             wire narrowed below its need): each must make em fail
#   make em-case              the hand-made test layout tests/cases/em/ passes, its two damaged copies fail
# The limits are the ones `rulegrid template` prints (technology table); the budget of a cell can be
# overridden with EM_BUDGET_<cell>=file.
EM_DIR := scripts/em
EM_PY  := $(EM_DIR)/em.py
EM_DMG := $(EM_DIR)/em_damage.py
EM_DAMAGE_KINDS := cut wire

# $(call em_cell,cell)
define em_cell
EM_DEV_$(1) := --placement $(BUILD)/cells/$(1)/$(1).placement --sym cells/$(1)/$(1).sym
$(1)_BUDGET := $$(or $$(EM_BUDGET_$(1)),$(BUILD)/cells/$(1)/$(1).budget)
.PHONY: em-$(1) em-damage-$(1)
em-$(1): $(BUILD)/cells/$(1)/em.ok
em-damage-$(1): $(foreach k,$(EM_DAMAGE_KINDS),$(BUILD)/cells/$(1)/em-damage/$(k).ok)
$(BUILD)/cells/$(1)/em.ok: $(BUILD)/cells/$(1)/$(1).gds $(BUILD)/cells/$(1)/$(1).access $$($(1)_BUDGET) $(TEMPLATE_FILE) $(EM_PY) \
    $(BUILD)/cells/$(1)/$(1).placement
	@rm -f $$@
	$(KIT_PYTHON) $(EM_PY) --gds $$< --cell $(1) --access $(BUILD)/cells/$(1)/$(1).access --budget $$($(1)_BUDGET) \
	  --template $(TEMPLATE_FILE) $$(EM_DEV_$(1)) --report $(BUILD)/cells/$(1)/em.log > /dev/null || { cat $(BUILD)/cells/$(1)/em.log; exit 1; }
	@tail -1 $(BUILD)/cells/$(1)/em.log; cp $(BUILD)/cells/$(1)/em.log $$@
# a damage counts only against a clean baseline
$(BUILD)/cells/$(1)/em-damage/%.ok: $(BUILD)/cells/$(1)/em.ok $(EM_DMG)
	@rm -f $$@; mkdir -p $$(dir $$@)
	@rc=0; $(KIT_PYTHON) $(EM_DMG) --kind $$* --gds $(BUILD)/cells/$(1)/$(1).gds --cell $(1) --access $(BUILD)/cells/$(1)/$(1).access \
	  --budget $$($(1)_BUDGET) --template $(TEMPLATE_FILE) $$(EM_DEV_$(1)) --out $$(@:.ok=.gds) > $$(@:.ok=.dmg) || rc=$$$$?; \
	  cat $$(@:.ok=.dmg); if [ $$$$rc -eq 3 ]; then cp $$(@:.ok=.dmg) $$@; exit 0; elif [ $$$$rc -ne 0 ]; then exit $$$$rc; fi
	@[ -f $$@ ] || $(EM_DIR)/expect_fail.sh $$(@:.ok=.log) $(KIT_PYTHON) $(EM_PY) --gds $$(@:.ok=.gds) --cell $(1) \
	  --access $(BUILD)/cells/$(1)/$(1).access --budget $$($(1)_BUDGET) --template $(TEMPLATE_FILE) $$(EM_DEV_$(1))
	@[ -f $$@ ] || cp $$(@:.ok=.log) $$@
endef
$(foreach c,$(sort $(CHECK_CELLS) $(CELL)),$(eval $(call em_cell,$(c))))

.PHONY: em em-damage em-case
em: em-$(CELL)
em-damage: em-damage-$(CELL)

EM_CASE := $(BUILD)/cases/em
em-case: $(EM_CASE)/case.ok
$(EM_CASE)/case.ok: tests/cases/em/em_case.py tests/cases/em/em_case.access tests/cases/em/em_case.budget $(TEMPLATE_FILE) $(EM_PY) $(EM_DMG) $(EM_DIR)/expect_fail.sh
	@rm -f $@; mkdir -p $(EM_CASE)
	$(KIT_PYTHON) tests/cases/em/em_case.py $(EM_CASE)/em_case.gds
	$(KIT_PYTHON) $(EM_PY) --gds $(EM_CASE)/em_case.gds --cell em_case --access tests/cases/em/em_case.access \
	  --budget tests/cases/em/em_case.budget --template $(TEMPLATE_FILE) --report $(EM_CASE)/clean.log
	@for k in $(EM_DAMAGE_KINDS); do \
	  $(KIT_PYTHON) $(EM_DMG) --kind $$k --gds $(EM_CASE)/em_case.gds --cell em_case --access tests/cases/em/em_case.access \
	    --budget tests/cases/em/em_case.budget --template $(TEMPLATE_FILE) --out $(EM_CASE)/damaged_$$k.gds; \
	  $(EM_DIR)/expect_fail.sh $(EM_CASE)/damaged_$$k.log $(KIT_PYTHON) $(EM_PY) --gds $(EM_CASE)/damaged_$$k.gds --cell em_case \
	    --access tests/cases/em/em_case.access --budget tests/cases/em/em_case.budget --template $(TEMPLATE_FILE); done
	@echo "em-case: the test layout passes, its damaged copies ($(EM_DAMAGE_KINDS)) are caught" | tee $@

TEST_TARGETS += em-case
# Cells whose em check runs in CI: every layout cell routed for its simulated budget (mk/budget.mk's BUDGET_CELLS).
# On main at 09:10 rg_latcht_1 and rg_term50_1 pass (and their damaged copies are caught).
EM_CI_CELLS ?= $(filter $(BUDGET_CELLS),$(CHECK_CELLS))
TEST_TARGETS += $(foreach c,$(EM_CI_CELLS),em-$(c) em-damage-$(c))
