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

$(BUILD)/cells/%.routed.gds: $(BUILD)/cells/%.footprints $(RULEGRID)
	$(RULEGRID) cell cells/$(notdir $*)/$(notdir $*).sym --footprints $< --out $(dir $@)

$(BUILD)/cells/%.gds: $(BUILD)/cells/%.routed.gds scripts/place_pcells.py
	@mkdir -p $(dir $@)tmp/place
	TMPDIR=$(abspath $(dir $@)tmp/place) $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd placement=$(BUILD)/cells/$*.placement \
	  -rd routed=$< -rd cell=$(notdir $*) -rd out=$@ -r scripts/place_pcells.py

$(BUILD)/cells/%.access $(BUILD)/cells/%.lef $(BUILD)/cells/%.placement: $(BUILD)/cells/%.routed.gds ;

# The symbolic source is a prerequisite of its cell's steps.
define cell_sources
$(BUILD)/cells/$(1)/$(1).pcells $(BUILD)/cells/$(1)/$(1).routed.gds: cells/$(1)/$(1).sym
endef
$(foreach c,$(LAYOUT_CELLS),$(eval $(call cell_sources,$(c))))

# Keep every intermediate of the cell flow (footprints, routed GDS): they are the tool's inputs and results.
.SECONDARY:

# Deterministic output: two runs of the generator on the same source give the same bytes.
.PHONY: cell-determinism
cell-determinism: $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).footprints) $(RULEGRID)
	@for c in $(LAYOUT_CELLS); do \
	  for run in 1 2; do mkdir -p $(BUILD)/determinism/$$c/$$run; \
	    $(RULEGRID) cell cells/$$c/$$c.sym --footprints $(BUILD)/cells/$$c/$$c.footprints --out $(BUILD)/determinism/$$c/$$run 2>/dev/null; done; \
	  diff -r $(BUILD)/determinism/$$c/1 $(BUILD)/determinism/$$c/2 >/dev/null \
	    || { echo "cell-determinism: $$c differs between two runs"; exit 1; }; \
	  printf 'x' >> $(BUILD)/determinism/$$c/2/$$c.routed.gds; \
	  ! diff -r $(BUILD)/determinism/$$c/1 $(BUILD)/determinism/$$c/2 >/dev/null \
	    || { echo "cell-determinism: a changed byte was not noticed"; exit 1; }; \
	done; echo "cell-determinism: $(LAYOUT_CELLS) byte-identical over two runs"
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
