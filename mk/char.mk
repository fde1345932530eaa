# The characterizer (issue 10): every cell with a description (cells/x/x.desc) goes through bench/char.
#   make char CELL=x          full characterization at typ, slow, fast (developer's command) -> build/char/x/char.json
#   make char-update CELL=x   commits it: cells/x/char.json, then lib/*.lib, cells/x/datasheet.md, UNMET.md, the README
#                             figure table (make figures)
#   make char-ci CELL=x       the CI subset: bits + swing + Vce at typ and slow; at typ, slow and fast the operating
#                             point, every arc over the NLDM grid (benches.CI_LOADS) and the setup/hold brackets, against the three
#                             Liberty files (bench/char/libverify.py); and the damaged copies (halved load resistor,
#                             inverted Verilog, swapped pins in the .desc, each kind of damaged Liberty entry; cells
#                             whose function changes when their first two data inputs are exchanged (a mux, a
#                             selector): the extracted netlist with them swapped), each must be caught
#   make lib-resim-check      every cell's CI re-simulation against the whole of lib/rulegrid_{typ,slow,fast}.lib
#   make lib / lib-check      lib/rulegrid_{typ,slow,fast}.lib from cells/*/char.json / committed == regenerated
#   make sta-check            OpenSTA reads each Liberty without warnings and times a netlist of every cell, with no
#                             max_slew / max_capacitance violation (a netlist that overloads a pin, one driven past the
#                             transition limit: caught); lib-check also holds every limit inside the tables
#   make datasheet CELL=x     cells/x/datasheet.md (+ build/char/x/layout.png, waveforms.png); datasheet-check
#   make unmet / unmet-check  UNMET.md from the results / committed == regenerated;  make release refuses on a row
# Runs write <step>.log; checks print FAIL lines (exit 3 = a figure failed its check).
CHAR_SRC    := bench/char
CHAR_PY      = $(PY3) $(CHAR_SRC)/char.py
CHAR_JOBS   ?= 2
CHAR_CELLS  := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.desc))))
# cells with committed results: the CI subset and the Liberty views
CHARED_CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/char.json))))
CHAR_SPICEINIT := $(KIT)/libs.tech/ngspice/.spiceinit
CHAR_SIZING := $(BUILD)/sizing
CHAR_DEPS   := $(wildcard $(CHAR_SRC)/*.py bench/common/*.py)

# $(call char_rules,cell)
define char_rules
$(1)_CB   := $(BUILD)/char/$(1)
$(1)_CARGS = --desc cells/$(1)/$(1).desc --cdl cells/$(1)/$(1).cdl --pex $(BUILD)/cells/$(1)/$(1).pex.spice \
  --model $$(or $$(wildcard cells/$(1)/$(1).v),/dev/null) --lef cells/$(1)/$(1).lef --sizes $(CHAR_SIZING)/sizes.csv \
  --budget $(CHAR_SIZING)/budget.csv --spiceinit $(CHAR_SPICEINIT) --jobs $(CHAR_JOBS)

.PHONY: char-$(1) char-update-$(1) char-ci-$(1) datasheet-$(1)
# extraction only of a layout that the kit LVS matches
$$($(1)_CB)/char.json: $(BUILD)/cells/$(1)/$(1).pex.spice $(BUILD)/cells/$(1)/lvs.ok $(CHAR_SIZING)/sizing.md \
  cells/$(1)/$(1).desc $(CHAR_DEPS) $(BUILD)/template.txt
	@mkdir -p $$(@D)
	@set +e; $$(CHAR_PY) full $$($(1)_CARGS) --out $$($(1)_CB) 2>&1 | tee $$($(1)_CB)/full.log; rc=$$$${PIPESTATUS[0]}; \
	  [ $$$$rc = 0 ] || [ $$$$rc = 3 ] || { rm -f $$@; exit 1; }
char-$(1): $$($(1)_CB)/char.json
char-update-$(1): $$($(1)_CB)/char.json
	cp $$< cells/$(1)/char.json
	$$(MAKE) --no-print-directory lib unmet datasheet-$(1) figures

char-ci-$(1): $(BUILD)/cells/$(1)/$(1).pex.spice $(BUILD)/cells/$(1)/lvs.ok $(CHAR_SIZING)/sizing.md $(BUILD)/template.txt
	@rm -rf $$($(1)_CB)/damage; mkdir -p $$($(1)_CB)/damage
	@set +e; d=$$($(1)_CB)/damage; fail=0; \
	if $$(PY3) $(CHAR_SRC)/common.py logic cells/$(1)/$(1).desc; then logic=1; else logic=0; fi; \
	$$(CHAR_PY) ci $$($(1)_CARGS) --out $$($(1)_CB) --lib lib > $$($(1)_CB)/ci.log 2>&1; rc=$$$$?; cat $$($(1)_CB)/ci.log; \
	if [ $$$$rc != 0 ]; then echo "char-ci-$(1): FAILED (exit $$$$rc)"; exit 1; fi; \
	if [ $$$$logic = 1 ]; then \
	  $$(PY3) $(CHAR_SRC)/damage.py desc-swap cells/$(1)/$(1).desc $$$$d/$(1).desc; \
	  $$(CHAR_PY) ci $$($(1)_CARGS) --jobs 1 --out $$$$d --corners typ --damage halve-rl --bits-only --slots 9 \
	    --op-from $$($(1)_CB)/ci.json \
	    > $$$$d/halve-rl.log 2>&1 & p1=$$$$!; \
	  $$(CHAR_PY) ci $$(subst cells/$(1)/$(1).desc,$$$$d/$(1).desc,$$($(1)_CARGS)) --jobs 1 --out $$$$d/swapped \
	    --corners typ --bits-only --slots 9 > $$$$d/swapped.log 2>&1 & p2=$$$$!; \
	  out=$$$$($$(PY3) $(CHAR_SRC)/common.py output cells/$(1)/$(1).desc); \
	  $$(PY3) $(CHAR_SRC)/damage.py verilog-invert cells/$(1)/$(1).v $$$$d/$(1).v $$$$out; \
	  $$(CHAR_PY) bitscheck $$($(1)_CARGS) --model $$$$d/$(1).v --ci $$($(1)_CB)/ci.json --out $$$$d > $$$$d/inverted.log 2>&1; \
	  if [ $$$$? = 3 ] && grep -q "^FAIL bits" $$$$d/inverted.log; then grep "^FAIL bits" $$$$d/inverted.log; \
	    echo "char-ci-$(1): inverted Verilog model caught (bits)"; \
	  else cat $$$$d/inverted.log; echo "char-ci-$(1): inverted Verilog model NOT caught"; fail=1; fi; \
	  wait $$$$p1; rc=$$$$?; \
	  if [ $$$$rc = 3 ] && grep -q "^FAIL swing typ" $$$$d/halve-rl.log; then grep "^FAIL swing" $$$$d/halve-rl.log | head -2; \
	    echo "char-ci-$(1): halved load resistor caught (swing)"; \
	  else cat $$$$d/halve-rl.log; echo "char-ci-$(1): halved load resistor NOT caught by the swing check"; fail=1; fi; \
	  if $$(PY3) $(CHAR_SRC)/damage.py asymmetric cells/$(1)/$(1).desc cells/$(1)/$(1).v $$$$d/asym; then \
	    $$(CHAR_PY) ci $$($(1)_CARGS) --jobs 1 --out $$$$d --corners typ --damage swap-inputs --bits-only --slots 9 \
	      --op-from $$($(1)_CB)/ci.json \
	      > $$$$d/swap-inputs.log 2>&1; rc=$$$$?; \
	    if [ $$$$rc = 3 ] && grep -q "^FAIL bits typ" $$$$d/swap-inputs.log; then grep "^FAIL bits" $$$$d/swap-inputs.log | head -1; \
	      echo "char-ci-$(1): extracted netlist with its two data inputs swapped caught (bits)"; \
	    else cat $$$$d/swap-inputs.log; echo "char-ci-$(1): extracted netlist with its two data inputs swapped NOT caught"; fail=1; fi; \
	  fi; \
	  wait $$$$p2; rc=$$$$?; \
	  if [ $$$$rc = 3 ] || [ $$$$rc = 2 ]; then grep "^FAIL\|^char:" $$$$d/swapped.log | head -3; \
	    echo "char-ci-$(1): .desc with two pins swapped caught"; \
	  else cat $$$$d/swapped.log; echo "char-ci-$(1): .desc with two pins swapped NOT caught"; fail=1; fi; \
	else \
	  $$(CHAR_PY) ci $$($(1)_CARGS) --out $$$$d --corners typ --damage halve-rl > $$$$d/halve-rl.log 2>&1; rc=$$$$?; \
	  if [ $$$$rc = 3 ] && grep -q "^FAIL \(dc\|bias\) typ" $$$$d/halve-rl.log; then grep "^FAIL" $$$$d/halve-rl.log | head -2; \
	    echo "char-ci-$(1): halved resistor caught (DC test)"; \
	  else cat $$$$d/halve-rl.log; echo "char-ci-$(1): halved resistor NOT caught by the DC test"; fail=1; fi; \
	fi; \
	$$(PY3) $(CHAR_SRC)/libverify.py selftest --ci $$($(1)_CB)/ci.json --budget $(CHAR_SIZING)/budget.csv \
	  --out $$$$d/libverify > $$$$d/liberty.log 2>&1; rc=$$$$?; sed 's/^/  /' $$$$d/liberty.log; \
	if [ $$$$rc = 0 ]; then echo "char-ci-$(1): each kind of damaged Liberty entry caught (libverify selftest)"; \
	else echo "char-ci-$(1): a damaged Liberty entry NOT caught (libverify selftest)"; fail=1; fi; \
	[ $$$$fail = 0 ] || exit 1; echo "char-ci-$(1): passed"

$$($(1)_CB)/layout.png: $(BUILD)/cells/$(1)/$(1).gds $(CHAR_SRC)/layout_png.py
	@mkdir -p $$($(1)_CB)/tmp
	TMPDIR=$$(abspath $$($(1)_CB)/tmp) $(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$$< -rd out=$$@ -r $(CHAR_SRC)/layout_png.py

datasheet-$(1): $$($(1)_CB)/layout.png | venv
	$$(PY3) $(CHAR_SRC)/datasheet.py --cell $(1) --md cells/$(1)/datasheet.md
	@if $$(PY3) $(CHAR_SRC)/common.py logic cells/$(1)/$(1).desc && [ -f $$($(1)_CB)/typ/bits/out.dat ]; then \
	  $$(VENV_PYTHON) $(CHAR_SRC)/plot.py $$($(1)_CB)/waveforms.png \
	    $$(foreach c,typ slow fast,$$(wildcard $$($(1)_CB)/$$(c)/bits)); fi
endef
$(foreach c,$(sort $(CHAR_CELLS) $(CELL)),$(eval $(call char_rules,$(c))))

.PHONY: char char-update char-ci datasheet datasheet-check lib lib-check sta-check unmet unmet-check unmet-show release
char: char-$(CELL)
char-update: char-update-$(CELL)
char-ci: char-ci-$(CELL)
datasheet: datasheet-$(CELL)

lib:
	$(PY3) $(CHAR_SRC)/liberty.py write --out lib $(addprefix cells/,$(CHARED_CELLS))
lib-check:
	@$(PY3) $(CHAR_SRC)/liberty.py write --out $(BUILD)/lib $(addprefix cells/,$(CHARED_CELLS)) >/dev/null
	@for c in typ slow fast; do diff -q lib/rulegrid_$$c.lib $(BUILD)/lib/rulegrid_$$c.lib >/dev/null \
	  || { echo "lib-check: lib/rulegrid_$$c.lib differs from the one regenerated from cells/*/char.json (make lib)"; exit 1; }; done
	@$(PY3) $(CHAR_SRC)/liberty.py damage --lib lib/rulegrid_typ.lib --out $(BUILD)/lib-damaged/rulegrid_typ.lib >/dev/null
	@if diff -q $(BUILD)/lib-damaged/rulegrid_typ.lib $(BUILD)/lib/rulegrid_typ.lib >/dev/null; then \
	  echo "lib-check: a Liberty file with a halved delay was not told apart"; exit 1; fi
	@echo "lib-check: lib/rulegrid_{typ,slow,fast}.lib equal the regenerated ones (a halved delay is told apart)"
	@$(PY3) $(CHAR_SRC)/liberty.py limits lib/rulegrid_typ.lib lib/rulegrid_slow.lib lib/rulegrid_fast.lib
	@$(PY3) $(CHAR_SRC)/liberty.py areacheck $(addprefix cells/,$(CHARED_CELLS))
sta-check:
	@$(PY3) $(CHAR_SRC)/sta_check.py --selftest tests/cases/sta/sta_typ.log 31.33 10.74
	@if $(PY3) $(CHAR_SRC)/sta_check.py --selftest tests/cases/sta/sta_typ.log 31.33 31.33 >/dev/null; then \
	  echo "sta-check: the selftest accepted a min equal to the max (31.33): it asserts nothing"; exit 1; fi
	$(PY3) $(CHAR_SRC)/sta_check.py --lib lib --out $(BUILD)/sta
	@rm -rf $(BUILD)/sta-damaged; mkdir -p $(BUILD)/sta-damaged; cp lib/rulegrid_*.lib $(BUILD)/sta-damaged/
	@sed -i '0,/timing_sense : [a-z_]*;/s//timing_sense : damaged_sense;/' $(BUILD)/sta-damaged/rulegrid_typ.lib
	@if $(PY3) $(CHAR_SRC)/sta_check.py --lib $(BUILD)/sta-damaged --out $(BUILD)/sta-damaged/out > $(BUILD)/sta-damaged/log 2>&1; then \
	  cat $(BUILD)/sta-damaged/log; echo "sta-check: a Liberty file with a bad attribute passed"; exit 1; fi
	@echo "sta-check: a Liberty file with a bad attribute is caught (OpenSTA warns)"
	@for d in overload slew; do \
	  if $(PY3) $(CHAR_SRC)/sta_check.py --lib lib --out $(BUILD)/sta-damaged/$$d --damage $$d --corners typ > $(BUILD)/sta-damaged/$$d.log 2>&1; then \
	    cat $(BUILD)/sta-damaged/$$d.log; echo "sta-check: the damaged netlist ($$d) passed"; exit 1; fi; \
	  v="VIOLATED max $$( [ $$d = overload ] && echo capacitance || echo slew)"; \
	  grep -q "$$v" $(BUILD)/sta-damaged/$$d.log \
	    || { cat $(BUILD)/sta-damaged/$$d.log; echo "sta-check: the damaged netlist ($$d) failed, not on its violation"; exit 1; }; \
	  echo "sta-check: damaged netlist ($$d) caught: $$(grep -m1 "$$v" $(BUILD)/sta-damaged/$$d.log | sed 's/^ *//')"; done
datasheet-check:
	@mkdir -p $(BUILD)/datasheets
	@for c in $(CHARED_CELLS); do $(PY3) $(CHAR_SRC)/datasheet.py --cell $$c --md $(BUILD)/datasheets/$$c.md >/dev/null; \
	  diff -q cells/$$c/datasheet.md $(BUILD)/datasheets/$$c.md >/dev/null \
	  || { echo "datasheet-check: cells/$$c/datasheet.md differs from the regenerated one (make datasheet CELL=$$c)"; exit 1; }; done
	@c=$(firstword $(CHARED_CELLS)); sed '0,/[0-9]\.[0-9]* mA/s//99.999 mA/' cells/$$c/datasheet.md > $(BUILD)/datasheets/damaged.md; \
	  if diff -q $(BUILD)/datasheets/damaged.md $(BUILD)/datasheets/$$c.md >/dev/null; then \
	  echo "datasheet-check: a datasheet with a changed figure was not told apart"; exit 1; fi
	@echo "datasheet-check: $(CHARED_CELLS): committed datasheets equal the regenerated ones (a changed figure is told apart)"
unmet:
	$(PY3) $(CHAR_SRC)/unmet.py write UNMET.md
unmet-check:
	@$(PY3) $(CHAR_SRC)/unmet.py check UNMET.md
	@$(PY3) $(CHAR_SRC)/unmet.py selftest UNMET.md
unmet-show:
	@cat UNMET.md
release: unmet-check
	@$(PY3) $(CHAR_SRC)/unmet.py rows UNMET.md || { echo "release: refused while UNMET.md holds a row"; exit 1; }
	@mkdir -p $(BUILD)/release && tar -czf $(BUILD)/release/rulegrid.tar.gz lib cells/*/*.lef cells/*/*.v cells/common/*.vh cells/*/datasheet.md
	@echo "release: $(BUILD)/release/rulegrid.tar.gz"

# CI: the list of unmet figures is printed before anything else runs (on stderr, at parse time of 'make test').
ifneq ($(filter test,$(MAKECMDGOALS)),)
$(shell echo "==== UNMET.md (the figures not met yet) ====" >&2; cat UNMET.md >&2 2>/dev/null || echo "UNMET.md missing (make unmet)" >&2; echo "====" >&2)
endif
TEST_TARGETS += unmet-check lib-check sta-check datasheet-check $(foreach c,$(CHARED_CELLS),char-ci-$(c))

# Every cell's CI re-simulation (build/char/x/ci.json, written by char-ci-x) against the whole Liberty files: every
# cell of the files re-simulated, every entry within the tolerance (bench/char/libverify.py)
LIBV      = $(PY3) $(CHAR_SRC)/libverify.py
LIBV_ARGS = --ci $(foreach c,$(CHARED_CELLS),$(BUILD)/char/$(c)/ci.json) --budget $(CHAR_SIZING)/budget.csv
.PHONY: lib-resim-check
lib-resim-check: $(foreach c,$(CHARED_CELLS),char-ci-$(c))
	$(LIBV) check $(LIBV_ARGS)
TEST_TARGETS += lib-resim-check

# The figure table of the README (issues 11, 12): every characterized logic cell and buffer beside the kit's
# nearest cell (bench/char/figures.py), from cells/*/char.json, the kit's typ / slow Liberty and the device-area
# share of the built GDS.   make figures (writes README.md) / figures-check (CI: committed == regenerated)
FIG_KITLIB := $(KIT)/libs.ref/sg13g2_stdcell/lib
FIG_CELLS   = $(foreach c,$(CHARED_CELLS),$(if $(shell grep -E '^kind: *(latch|dff|comb|mux|buffer)\b' cells/$(c)/$(c).desc),$(c)))
FIG_ARGS    = --kit-lib-typ $(FIG_KITLIB)/sg13g2_stdcell_typ_1p20V_25C.lib \
  --kit-lib-slow $(FIG_KITLIB)/sg13g2_stdcell_slow_1p08V_125C.lib --shares $(BUILD)/figures/shares.txt --readme README.md
.PHONY: figures figures-check kit-compare
# always re-measured (the cell list changes with the committed results; about 1 s a cell)
.PHONY: $(BUILD)/figures/shares.txt
$(BUILD)/figures/shares.txt: $(foreach c,$(FIG_CELLS),$(BUILD)/cells/$(c)/$(c).gds) scripts/area_share.py
	@mkdir -p $(@D)
	@for c in $(FIG_CELLS); do $(KIT_PYTHON) scripts/area_share.py --gds $(BUILD)/cells/$$c/$$c.gds --cell $$c \
	  || exit 1; done > $@.tmp && mv $@.tmp $@
figures: $(BUILD)/figures/shares.txt
	$(PY3) $(CHAR_SRC)/figures.py $(FIG_ARGS) $(FIG_CELLS)
kit-compare: figures
figures-check: $(BUILD)/figures/shares.txt
	@$(PY3) $(CHAR_SRC)/figures.py $(FIG_ARGS) --check $(FIG_CELLS)
	@if $(PY3) $(CHAR_SRC)/figures.py $(FIG_ARGS) --check --selftest $(FIG_CELLS) >/dev/null; then \
	  echo "figures-check: a README with a changed figure was NOT told apart"; exit 1; fi
	@echo "figures-check: a README with a changed figure is told apart"
TEST_TARGETS += figures-check

# The divider alone (a flip-flop or latch's toggle step, with the op step it needs), typ and slow, FO1 and FO4:
# build/char/x_toggle/char.json; a developer's command for a cell whose full run does not fit (rg_dff_2: 306
# extracted devices). Its figures go to UNMET.md by hand; cells/x/char.json comes only from `make char`.
.PHONY: char-toggle
char-toggle: $(BUILD)/cells/$(CELL)/$(CELL).pex.spice $(BUILD)/cells/$(CELL)/lvs.ok $(CHAR_SIZING)/sizing.md
	@mkdir -p $(BUILD)/char/$(CELL)_toggle
	@set +e; $(CHAR_PY) full $($(CELL)_CARGS) --out $(BUILD)/char/$(CELL)_toggle --steps op toggle --corners typ slow \
	  2>&1 | tee $(BUILD)/char/$(CELL)_toggle/full.log; rc=$${PIPESTATUS[0]}; [ $$rc = 0 ] || [ $$rc = 3 ]

# Every gate with a stated limit sits at it (issue 19, bench/char/gates.py, tests/cases/gates/gates.json): the limit
# in use equals the stated one, values just past it on each side it guards fail and just inside pass. Damaged
# copies: budget.csv with one limit widened must be rejected.
GATES_ARGS = --cases tests/cases/gates/gates.json --ci $(foreach c,$(CHARED_CELLS),$(BUILD)/char/$(c)/ci.json)
GATES_DAMAGE := liberty_resim_tolerance:0.45 unmet_cover_tolerance:0.06 vce_limit:1.7 eye_min_fraction:0.5 icmax_ma_per_emitter:5
.PHONY: gates-check
gates-check: $(foreach c,$(CHARED_CELLS),char-ci-$(c))
	@$(PY3) $(CHAR_SRC)/gates.py $(GATES_ARGS) --budget $(CHAR_SIZING)/budget.csv
	@mkdir -p $(BUILD)/gates; for kv in $(GATES_DAMAGE); do k=$${kv%%:*}; v=$${kv#*:}; \
	  sed "s/^$$k,.*/$$k,$$v/" $(CHAR_SIZING)/budget.csv > $(BUILD)/gates/budget_$$k.csv; \
	  if $(PY3) $(CHAR_SRC)/gates.py $(GATES_ARGS) --budget $(BUILD)/gates/budget_$$k.csv > $(BUILD)/gates/$$k.log 2>&1; then \
	    cat $(BUILD)/gates/$$k.log; echo "gates-check: $$k widened to $$v was NOT caught"; exit 1; fi; \
	  echo "gates-check: $$k widened to $$v caught: $$(grep -m1 'NOT at its stated limit' $(BUILD)/gates/$$k.log)"; done
TEST_TARGETS += gates-check

# Every judged or reported extreme on unequal inputs, in both orders (issue 28, bench/char/extremes.py,
# tests/cases/extremes/cases.json): the worst HBT Vce of the macro runs (prbs/macro_spice.py worst_vce, also
# xrun.py's), an HBT's largest Vce over a transient, over the runs and over the devices of a cell (benches.vce_max,
# merge_vce, worst_device), setup/hold from a scan and its re-simulated bracket (benches.settled_from,
# libverify.bracket), the sweep's highest passing rate (benches.pass_bounds), the swing (benches.sample_swings) and
# the Liberty check's largest deviation (libverify.largest_deviation), one value just past its budget.csv limit;
# each production caller must call them. Damaged copies (selftest): each function with min and max exchanged (the
# swing: its high and low means), each caller without its call; every one must be caught.
EXTREMES_ARGS = --cases tests/cases/extremes/cases.json --budget $(CHAR_SIZING)/budget.csv
.PHONY: extremes-check
extremes-check: $(CHAR_SIZING)/sizing.md
	@$(PY3) $(CHAR_SRC)/extremes.py check $(EXTREMES_ARGS)
	@$(PY3) $(CHAR_SRC)/extremes.py selftest $(EXTREMES_ARGS)
TEST_TARGETS += extremes-check
