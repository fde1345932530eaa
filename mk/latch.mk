# Extracted simulation, Verilog model and datasheet of a CML latch (issue 5). See bench/latch/README.md.
#   make latch-char CELL=x      bit-pattern transient, typ + slow, fanout 1 and LATCH_FANOUT (parallel ngspice)
#   make latch-bits CELL=x      Verilog model (Icarus) against the extracted netlist, bit by bit
#   make latch-toggle CELL=x    divide-by-2 clock sweep: maximum toggle rate
#   make latch-octc CELL=x      eq. (7) time constant from the extracted netlist's operating points
#   make datasheet CELL=x       cells/x/datasheet.md (+ build/latch/x/layout.png, waveforms.png); commit it
#   make datasheet-check CELL=x committed datasheet == regenerated, within the stated tolerance
#   make latch-check-x          all of it + damaged copies (CI: LATCH_CELLS)
# Runs write <step>.log and <step>.rc (0 pass, 3 a check failed); the checks decide on the rc, so the
# datasheet can still be written (and shows the failures) when a check fails.
LATCH_CELLS  ?= rg_latcht_1
LATCH_FANOUT ?= 4
LATCH_JOBS   ?= 2
LB_SRC       := bench/latch
LATCH_PY      = $(PY3) $(LB_SRC)/latch.py
# mk/sizing.mk and mk/venv.mk are read after this file: their paths are needed here at parse time
LATCH_SIZING    := $(BUILD)/sizing
LATCH_SPICEINIT := $(KIT)/libs.tech/ngspice/.spiceinit

# $(call latch_rules,cell)
define latch_rules
$(1)_LB   := $(BUILD)/latch/$(1)
$(1)_PEX  := $(BUILD)/cells/$(1)/$(1).pex.spice
$(1)_LARGS = --cell $(1) --pex $$($(1)_PEX) --sizes $(LATCH_SIZING)/sizes.csv --budget $(LATCH_SIZING)/budget.csv \
  --spiceinit $(LATCH_SPICEINIT) --out $$($(1)_LB) --jobs $(LATCH_JOBS) --fanouts 1 $(LATCH_FANOUT)

.PHONY: latch-prep-$(1) latch-char-$(1) latch-bits-$(1) latch-toggle-$(1) latch-octc-$(1) datasheet-$(1) \
  datasheet-check-$(1) latch-damage-$(1) latch-check-$(1)
latch-prep-$(1): $$($(1)_LB)/netlist.json
latch-char-$(1): $$($(1)_LB)/char.rc
	@cat $$($(1)_LB)/char.log
latch-bits-$(1): $$($(1)_LB)/bits.rc
	@cat $$($(1)_LB)/bits.log
latch-toggle-$(1): $$($(1)_LB)/toggle.rc
	@cat $$($(1)_LB)/toggle.log
latch-octc-$(1): $$($(1)_LB)/octc.json

# extraction only of a layout that the kit LVS matches
$$($(1)_LB)/netlist.json: $$($(1)_PEX) $(BUILD)/cells/$(1)/lvs.ok $(LATCH_SIZING)/sizing.md $(LB_SRC)/latch.py
	@mkdir -p $$(@D)
	$$(LATCH_PY) prep $$($(1)_LARGS)

$$($(1)_LB)/char.rc: $$($(1)_LB)/netlist.json
	@set +e; $$(LATCH_PY) char $$($(1)_LARGS) > $$($(1)_LB)/char.log 2>&1; rc=$$$$?; echo $$$$rc > $$@; \
	  [ $$$$rc = 0 ] || [ $$$$rc = 3 ] || { cat $$($(1)_LB)/char.log; rm -f $$@; exit 1; }

$$($(1)_LB)/bits.rc: $$($(1)_LB)/char.rc cells/$(1)/$(1).v $(LB_SRC)/bits.py $(LB_SRC)/tb_latch.v
	@set +e; $$(PY3) $(LB_SRC)/bits.py --model cells/$(1)/$(1).v --out $$($(1)_LB) --result $$($(1)_LB)/bits.json \
	  --runs $(foreach c,typ slow,$(foreach k,1 $(LATCH_FANOUT),$(c)/char_fo$(k))) > $$($(1)_LB)/bits.log 2>&1; \
	  rc=$$$$?; echo $$$$rc > $$@; [ $$$$rc = 0 ] || [ $$$$rc = 3 ] || { cat $$($(1)_LB)/bits.log; rm -f $$@; exit 1; }

$$($(1)_LB)/toggle.rc: $$($(1)_LB)/netlist.json
	@set +e; $$(LATCH_PY) toggle $$($(1)_LARGS) > $$($(1)_LB)/toggle.log 2>&1; rc=$$$$?; echo $$$$rc > $$@; \
	  [ $$$$rc = 0 ] || [ $$$$rc = 3 ] || { cat $$($(1)_LB)/toggle.log; rm -f $$@; exit 1; }

$$($(1)_LB)/octc.json: $$($(1)_LB)/netlist.json
	$$(LATCH_PY) octc $$($(1)_LARGS) | tee $$($(1)_LB)/octc.log

$$($(1)_LB)/layout.png: $(BUILD)/cells/$(1)/$(1).gds $(LB_SRC)/layout_png.py
	@mkdir -p $$($(1)_LB)/tmp
	TMPDIR=$$(abspath $$($(1)_LB)/tmp) $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$$< -rd out=$$@ -r $(LB_SRC)/layout_png.py

$$($(1)_LB)/waveforms.png: $$($(1)_LB)/char.rc $(LB_SRC)/plot.py | venv
	$$(VENV_PYTHON) $(LB_SRC)/plot.py $$@ $$($(1)_LB)/typ/char_fo$(LATCH_FANOUT) $$($(1)_LB)/slow/char_fo$(LATCH_FANOUT)

$(1)_DS_IN = $$($(1)_LB)/char.rc $$($(1)_LB)/bits.rc $$($(1)_LB)/toggle.rc $$($(1)_LB)/octc.json cells/$(1)/$(1).cdl \
  $(LB_SRC)/datasheet.py
$(1)_DS_ARGS = --cell $(1) --cdl cells/$(1)/$(1).cdl --out $$($(1)_LB) --sizes $(LATCH_SIZING)/sizes.csv \
  --budget $(LATCH_SIZING)/budget.csv --fanouts 1 $(LATCH_FANOUT)

datasheet-$(1): $$($(1)_DS_IN) $$($(1)_LB)/layout.png $$($(1)_LB)/waveforms.png
	$$(PY3) $(LB_SRC)/datasheet.py write $$($(1)_DS_ARGS) --md cells/$(1)/datasheet.md

datasheet-check-$(1): $$($(1)_DS_IN)
	$$(PY3) $(LB_SRC)/datasheet.py write $$($(1)_DS_ARGS) --md $$($(1)_LB)/datasheet.fresh.md
	$$(PY3) $(LB_SRC)/datasheet.py selftest $$($(1)_LB)/datasheet.fresh.md
	$$(PY3) $(LB_SRC)/datasheet.py compare cells/$(1)/datasheet.md $$($(1)_LB)/datasheet.fresh.md

# Damaged copies, each must be caught by its check:
#   the extracted netlist with the load resistor on Q halved -> the swing check (typ, fanout 1)
#   the Verilog model with its outputs inverted              -> the bit comparison
latch-damage-$(1): $$($(1)_LB)/char.rc
	@set +e; d=$$($(1)_LB)/damage; mkdir -p $$$$d; \
	$$(LATCH_PY) char $$($(1)_LARGS) --damage halve-rl --corners typ --fanouts 1 > $$$$d/halve-rl.log 2>&1; rc=$$$$?; \
	if [ $$$$rc = 0 ]; then cat $$$$d/halve-rl.log; echo "latch-damage: halved load resistor NOT caught"; exit 1; fi; \
	grep -q "^FAIL swing typ FO1: Q single-ended" $$$$d/halve-rl.log || { cat $$$$d/halve-rl.log; \
	  echo "latch-damage: halved load resistor failed, but not on the swing of Q"; exit 1; }; \
	grep "^FAIL swing typ FO1: Q single-ended" $$$$d/halve-rl.log; echo "latch-damage: halved load resistor caught"; \
	sed -e 's/assign Q = state;/assign Q = ~state;/' -e 's/assign QN = ~state;/assign QN = state;/' \
	  cells/$(1)/$(1).v > $$$$d/inverted.v; \
	if cmp -s cells/$(1)/$(1).v $$$$d/inverted.v; then echo "latch-damage: could not invert the model's output"; exit 1; fi; \
	$$(PY3) $(LB_SRC)/bits.py --model $$$$d/inverted.v --out $$($(1)_LB) --work $$$$d/verilog \
	  --runs typ/char_fo1 slow/char_fo1 > $$$$d/inverted.log 2>&1; rc=$$$$?; \
	if [ $$$$rc != 3 ] || ! grep -q "^FAIL bits" $$$$d/inverted.log; then cat $$$$d/inverted.log; \
	  echo "latch-damage: inverted Verilog model NOT caught by the bit comparison"; exit 1; fi; \
	grep "^FAIL bits" $$$$d/inverted.log; echo "latch-damage: inverted Verilog model caught"

latch-check-$(1): $$($(1)_LB)/char.rc $$($(1)_LB)/bits.rc $$($(1)_LB)/toggle.rc $$($(1)_LB)/octc.json latch-damage-$(1) \
  datasheet-check-$(1)
	@fail=0; for s in char bits toggle; do \
	  if [ "$$$$(cat $$($(1)_LB)/$$$$s.rc)" != 0 ]; then grep "^FAIL" $$($(1)_LB)/$$$$s.log; fail=1; \
	  else echo "latch-check-$(1): $$$$s passed"; fi; done; \
	if [ $$$$fail = 1 ]; then echo "latch-check-$(1): FAILED (see above)"; exit 1; fi; \
	echo "latch-check-$(1): swing, BVceo, Verilog bits, toggle rate, damaged copies and datasheet passed"
endef
$(foreach c,$(sort $(LATCH_CELLS) $(CELL)),$(eval $(call latch_rules,$(c))))

.PHONY: latch-char latch-bits latch-toggle latch-octc datasheet datasheet-check latch-check
latch-char: latch-char-$(CELL)
latch-bits: latch-bits-$(CELL)
latch-toggle: latch-toggle-$(CELL)
latch-octc: latch-octc-$(CELL)
datasheet: datasheet-$(CELL)
datasheet-check: datasheet-check-$(CELL)
latch-check: latch-check-$(CELL)
TEST_TARGETS += $(foreach c,$(LATCH_CELLS),latch-check-$(c))
