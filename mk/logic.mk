# Schematic-level sanity bench of the combinational CML cells (issue 11, phase A): the hand CDL in ngspice at
# typ, slow and fast, fanout 1 and 4 (bench/logic/sanity.py: function against the Verilog model, swing, HBT Vce,
# settled HBT current against ICMAX x Nx at fast, nMOS Vgs).
#   make logic-sanity CELL=x          one cell; build/logic/x/summary.txt
#   make logic-sanity-damage CELL=x   the same bench on a damaged CDL (first input and its pair swapped on every
#                                     device): it must fail, else the bench cannot fail
# Cells: those whose .desc says kind: comb.
LOGIC_CELLS  ?= $(sort $(foreach d,$(shell grep -l '^kind: *comb' cells/*/*.desc 2>/dev/null),$(notdir $(basename $(d)))))
LOGIC_JOBS   ?= 2
LOGIC_SRC    := bench/logic
LOGIC_SIZING := $(BUILD)/sizing
LOGIC_ARGS    = --sizes $(LOGIC_SIZING) --spiceinit $(KIT)/libs.tech/ngspice/.spiceinit --jobs $(LOGIC_JOBS)

define logic_rules
.PHONY: logic-sanity-$(1) logic-sanity-damage-$(1)
logic-sanity-$(1): $(BUILD)/logic/$(1)/sanity.ok
$(BUILD)/logic/$(1)/sanity.ok: cells/$(1)/$(1).cdl cells/$(1)/$(1).v cells/$(1)/$(1).desc $(LOGIC_SRC)/sanity.py $(LOGIC_SIZING)/sizing.md
	@rm -f $$@; mkdir -p $$(@D)
	$$(PY3) $(LOGIC_SRC)/sanity.py --cell $(1) --out $(BUILD)/logic/$(1) $(LOGIC_ARGS)
	@cp $(BUILD)/logic/$(1)/summary.txt $$@
logic-sanity-damage-$(1): cells/$(1)/$(1).cdl cells/$(1)/$(1).desc $(LOGIC_SRC)/sanity.py $(LOGIC_SIZING)/sizing.md
	@d=$(BUILD)/logic/$(1)/damage; mkdir -p $$$$d; \
	  a=$$$$($$(PY3) -c "import yaml; p=yaml.safe_load(open('cells/$(1)/$(1).desc'))['pins']; \
	    i=[k for k, v in p.items() if v['dir'] == 'input'][0]; print(i, p[i]['pair'])"); set -- $$$$a; \
	  sed -E "/^[^*.]/{s/ $$$$1 / @@ /g; s/ $$$$2 / $$$$1 /g; s/ @@ / $$$$2 /g}" cells/$(1)/$(1).cdl > $$$$d/$(1).cdl; \
	  if cmp -s cells/$(1)/$(1).cdl $$$$d/$(1).cdl; then echo "logic-sanity-damage $(1): the damage changed nothing"; exit 1; fi; \
	  if $$(PY3) $(LOGIC_SRC)/sanity.py --cell $(1) --cdl $$$$d/$(1).cdl --out $$$$d --corners typ --fanouts 1 $(LOGIC_ARGS) > $$$$d/log.txt; then \
	    cat $$$$d/log.txt; echo "logic-sanity-damage $(1): $$$$1 and $$$$2 swapped in the CDL, NOT caught"; exit 1; fi; \
	  grep -m3 'FAIL bit' $$$$d/log.txt; echo "logic-sanity-damage $(1): $$$$1 and $$$$2 swapped in the CDL, caught"
endef
$(foreach c,$(LOGIC_CELLS),$(eval $(call logic_rules,$(c))))

.PHONY: logic-sanity logic-sanity-damage
logic-sanity: logic-sanity-$(CELL)
logic-sanity-damage: logic-sanity-damage-$(CELL)
