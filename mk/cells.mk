# Cell generation: symbolic source -> PCell probe -> rulegrid (place, route, GDS/LEF) -> PCell placer.
#   make cells              every cell that has a symbolic source
#   make cell CELL=x        one cell: build/cells/x/x.gds (+ .lef, .access, .placement)
LAYOUT_CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.sym))))
KLAYOUT      := klayout
KLAYOUT_ENV   = KLAYOUT_PATH=$(KIT)/libs.tech/klayout

.PHONY: cells cell
cells: $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).gds)
cell: $(BUILD)/cells/$(CELL)/$(CELL).gds

# Each klayout process gets its own TMPDIR: PCell code races on /tmp otherwise (kit-notes).
$(BUILD)/cells/%.pcells: $(RULEGRID)
	@mkdir -p $(dir $@)
	$(RULEGRID) pcells cells/$(notdir $*)/$(notdir $*).sym $@

$(BUILD)/cells/%.footprints: $(BUILD)/cells/%.pcells scripts/probe_pcells.py
	@mkdir -p $(dir $@)tmp/probe
	TMPDIR=$(abspath $(dir $@)tmp/probe) $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd requests=$< -rd out=$@ -r scripts/probe_pcells.py

# Current budget: a cell whose budget mk/budget.mk makes (BUDGET_CELLS, build/cells/<c>/<c>.budget from simulation)
# is routed for it (rulegrid cell --budget): wide wires, via and contact arrays, an error naming the net and
# terminal where the budget cannot be met. mk/budget.mk is read before this file.
cell_budget = $(if $(filter $(1),$(BUDGET_CELLS)),$(BUILD)/cells/$(1)/$(1).budget)

$(BUILD)/cells/%.routed.gds: $(BUILD)/cells/%.footprints $(RULEGRID)
	$(RULEGRID) cell cells/$(notdir $*)/$(notdir $*).sym --footprints $< --out $(dir $@) \
	  $(addprefix --budget ,$(call cell_budget,$(notdir $*)))

$(BUILD)/cells/%.gds: $(BUILD)/cells/%.routed.gds scripts/place_pcells.py
	@mkdir -p $(dir $@)tmp/place
	TMPDIR=$(abspath $(dir $@)tmp/place) $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd placement=$(BUILD)/cells/$*.placement \
	  -rd routed=$< -rd cell=$(notdir $*) -rd out=$@ -r scripts/place_pcells.py

$(BUILD)/cells/%.access $(BUILD)/cells/%.lef $(BUILD)/cells/%.placement $(BUILD)/cells/%.current: $(BUILD)/cells/%.routed.gds ;

# The symbolic source is a prerequisite of its cell's steps.
define cell_sources
$(BUILD)/cells/$(1)/$(1).pcells $(BUILD)/cells/$(1)/$(1).routed.gds: cells/$(1)/$(1).sym
# the budget's terminal lines take their names from the symbolic source's stubs
$(BUILD)/cells/$(1)/$(1).budget: cells/$(1)/$(1).sym
$(BUILD)/cells/$(1)/$(1).routed.gds: $(call cell_budget,$(1))
endef
$(foreach c,$(LAYOUT_CELLS),$(eval $(call cell_sources,$(c))))

# Keep every intermediate of the cell flow (footprints, routed GDS): they are the tool's inputs and results.
.SECONDARY:

# Deterministic output: two runs of the generator on the same source give the same bytes.
.PHONY: cell-determinism
cell-determinism: $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).footprints $(call cell_budget,$(c))) $(RULEGRID)
	@$(foreach c,$(LAYOUT_CELLS),\
	  for run in 1 2; do mkdir -p $(BUILD)/determinism/$(c)/$$run; \
	    $(RULEGRID) cell cells/$(c)/$(c).sym --footprints $(BUILD)/cells/$(c)/$(c).footprints --out $(BUILD)/determinism/$(c)/$$run \
	      $(addprefix --budget ,$(call cell_budget,$(c))) 2>/dev/null || { echo "cell-determinism: rulegrid cell $(c) failed"; exit 1; }; done; \
	  diff -r $(BUILD)/determinism/$(c)/1 $(BUILD)/determinism/$(c)/2 >/dev/null \
	    || { echo "cell-determinism: $(c) differs between two runs"; exit 1; }; \
	  printf 'x' >> $(BUILD)/determinism/$(c)/2/$(c).routed.gds; \
	  ! diff -r $(BUILD)/determinism/$(c)/1 $(BUILD)/determinism/$(c)/2 >/dev/null \
	    || { echo "cell-determinism: a changed byte was not noticed"; exit 1; };) \
	echo "cell-determinism: $(LAYOUT_CELLS) byte-identical over two runs"
TEST_TARGETS += cell-determinism

# Small views are committed beside their source: the cell's LEF, and the site LEF of the row template.
# make views-update copies fresh ones in; views-check (CI) fails when a committed view is stale.
.PHONY: views-update views-check
views-update: cells $(RULEGRID)
	$(RULEGRID) template --lef > lib/rulegrid_site.lef
	@for c in $(LAYOUT_CELLS); do cp $(BUILD)/cells/$$c/$$c.lef cells/$$c/$$c.lef; done
views-check: cells $(RULEGRID)
	@$(RULEGRID) template --lef | diff -q - lib/rulegrid_site.lef >/dev/null || { echo "views-check: lib/rulegrid_site.lef is stale (make views-update)"; exit 1; }
	@for c in $(LAYOUT_CELLS); do diff -q $(BUILD)/cells/$$c/$$c.lef cells/$$c/$$c.lef >/dev/null \
	  || { echo "views-check: cells/$$c/$$c.lef differs from the generated one (make views-update)"; exit 1; }; done
	@for c in $(LAYOUT_CELLS); do sed -E 's/^(  SIZE )[0-9.]+/\1999.999/' cells/$$c/$$c.lef > $(BUILD)/damaged.lef; \
	  if diff -q $(BUILD)/cells/$$c/$$c.lef $(BUILD)/damaged.lef >/dev/null; then echo "views-check: a damaged LEF of $$c was not noticed"; exit 1; fi; done
	@echo "views-check: committed LEF views equal the generated ones (a damaged copy is noticed)"
TEST_TARGETS += views-check

# The generator's current checks catch their damaged copies (cheap: five rulegrid runs on rg_term50_1, ~1 s).
# Each damaged budget is derived from the simulated one, never typed: P x 3 (wider than the widest route),
# VDD and the resistors' VDD terminals x 4 (more than their rail ties carry), an unknown net appended, a terminal line RP.A = 10 x P
# (more than the resistor head's cuts carry) and a terminal line for a terminal RP does not have.
BUDGET_DAMAGE_CELL := rg_term50_1
BUDGET_DAMAGE_DIR  := $(BUILD)/budget-damage
.PHONY: budget-route-check
budget-route-check: $(BUILD)/cells/$(BUDGET_DAMAGE_CELL)/$(BUDGET_DAMAGE_CELL).routed.gds $(call cell_budget,$(BUDGET_DAMAGE_CELL))
	@c=$(BUDGET_DAMAGE_CELL); b=$(BUILD)/cells/$$c/$$c.budget; d=$(BUDGET_DAMAGE_DIR); mkdir -p $$d/out; \
	test -f "$$b" || { echo "budget-route-check: no budget $$b (mk/budget.mk)"; exit 1; }; \
	awk '$$1=="P"{$$2=3*$$2} {print}' $$b > $$d/wide.budget; \
	awk '$$1=="VDD" || $$1=="RP.B" || $$1=="RN.B"{$$2=4*$$2} {print}' $$b > $$d/tie.budget; \
	{ cat $$b; echo "NOSUCHNET 1.0"; } > $$d/unknown.budget; \
	awk '$$1=="P"{p=$$2} $$1=="RP.A"{seen=1; next} {print} END{print "RP.A", 10*p}' $$b > $$d/terminal.budget; \
	{ cat $$b; echo "RP.Z 1.0"; } > $$d/noterminal.budget; \
	for k in wide:"net P: budget .* needs a wire wider than" tie:"net VDD: terminal R[PN].B tied to the rail carries at most" unknown:"unknown.budget:[0-9]*: net 'NOSUCHNET' is not a net" \
	  terminal:"net P: terminal RP.A carries at most .* budget 65" noterminal:"'RP.Z': device RP (rppd) has no terminal 'Z'"; do \
	  name=$${k%%:*}; want=$${k#*:}; \
	  if $(RULEGRID) cell cells/$$c/$$c.sym --footprints $(BUILD)/cells/$$c/$$c.footprints --out $$d/out --budget $$d/$$name.budget > $$d/$$name.log 2>&1; then \
	    echo "budget-route-check: damaged budget '$$name' was NOT caught"; exit 1; fi; \
	  grep -q "$$want" $$d/$$name.log || { cat $$d/$$name.log; echo "budget-route-check: '$$name' failed, but not with: $$want"; exit 1; }; \
	  echo "budget-route-check: damaged budget '$$name' caught: $$(grep -o "$$want.*" $$d/$$name.log | head -1)"; \
	done; \
	grep -q '^P ' $(BUILD)/cells/$$c/$$c.current || { echo "budget-route-check: $$c was not routed for its budget"; exit 1; }; \
	echo "budget-route-check: $$c routed for its simulated budget ($$(grep '^P ' $(BUILD)/cells/$$c/$$c.current)); 5 damaged budgets caught"
TEST_TARGETS += budget-route-check
