# Parallel 2^7-1 PRBS generators from T^q over GF(2) (issue 4).
#   make prbs             netlists build/prbs/q<N>/rg_prbs7_q<N>.v for q = 2, 4, 8
#   make prbs-sim         Icarus proof of every netlist against prbs/ref_lfsr.v, and every damaged copy must fail it
#   make prbs-docs        regenerate docs/prbs.md (commit it)
#   make prbs-docs-check  committed docs/prbs.md == regenerated; output deterministic
#   make prbs-cli-check   bad input to `rulegrid prbs` exits non-zero with a clear error
#   make prbs-check       all of the above checks
PRBS_QS     := 2 4 8
PRBS_DIR    := $(BUILD)/prbs
PRBS_POLY   := x^7+x^6+1

.PHONY: prbs prbs-sim prbs-docs prbs-docs-check prbs-cli-check prbs-check
prbs: tool
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --out $(PRBS_DIR)

# For each q: the netlist must pass; then damaged copies must fail, each with the check named:
#   tap K  (every XOR)  -> FAIL mismatch; at least one of them also -> FAIL period
#   seed0               -> FAIL zero-state
#   rail 0              -> FAIL rails
# and a damaged reference (feedback r[7] only: a 7-bit rotation) -> FAIL reference.
prbs-sim: prbs
	@set -euo pipefail; dmg=$(PRBS_DIR)/damaged; mkdir -p $$dmg; \
	expect_fail() { if prbs/run_proof.sh "$$1" "$$2" "$$3" $${5:-}; then \
	    echo "prbs-sim: damaged copy $$1 PASSED the proof (not caught)"; exit 1; fi; \
	  grep -q "^FAIL $$4" "$$3" || { echo "prbs-sim: $$1 failed, but not with 'FAIL $$4':"; cat "$$3"; exit 1; }; }; \
	for q in $(PRBS_QS); do \
	  dir=$(PRBS_DIR)/q$$q; net=$$dir/rg_prbs7_q$$q.v; \
	  if ! prbs/run_proof.sh $$net $$dir $$dir/proof.log; then cat $$dir/proof.log; echo "prbs-sim: q=$$q FAILED"; exit 1; fi; \
	  grep '^PRBS-SIM PASS' $$dir/proof.log; \
	  nx=$$(grep -c '^  rg_xor2_1 ' $$net); period_caught=0; \
	  for k in $$(seq 0 $$((nx - 1))); do \
	    prbs/damage_netlist.sh $$net $$dmg/q$${q}_tap$$k.v tap $$k; \
	    expect_fail $$dmg/q$${q}_tap$$k.v $$dir $$dmg/q$${q}_tap$$k.log mismatch; \
	    if grep -q '^FAIL period' $$dmg/q$${q}_tap$$k.log; then period_caught=1; fi; \
	  done; \
	  [ $$period_caught = 1 ] || { echo "prbs-sim: q=$$q no tap damage tripped the period check"; exit 1; }; \
	  prbs/damage_netlist.sh $$net $$dmg/q$${q}_seed0.v seed0; \
	  expect_fail $$dmg/q$${q}_seed0.v $$dir $$dmg/q$${q}_seed0.log zero-state; \
	  prbs/damage_netlist.sh $$net $$dmg/q$${q}_rail0.v rail 0; \
	  expect_fail $$dmg/q$${q}_rail0.v $$dir $$dmg/q$${q}_rail0.log rails; \
	  echo "prbs-sim: q=$$q: $$nx damaged taps, zero seed and a broken rail all caught"; \
	done; \
	sed 's/r\[6\] ^ r\[7\]}/r[7]}/' prbs/ref_lfsr.v > $$dmg/ref_rotate.v; \
	! cmp -s prbs/ref_lfsr.v $$dmg/ref_rotate.v; \
	expect_fail $(PRBS_DIR)/q2/rg_prbs7_q2.v $(PRBS_DIR)/q2 $$dmg/ref_rotate.log reference $$dmg/ref_rotate.v; \
	echo "prbs-sim: damaged reference caught; all PRBS proofs passed"
TEST_TARGETS += prbs-sim

prbs-docs: tool
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --macro --cells $(PRBS_CELLS) --report docs/prbs.md

# The committed report must equal a fresh one; two runs must give identical netlists and reports.
# Self-test: a copy of the report with one count changed must be told apart.
prbs-docs-check: tool
	@set -euo pipefail; d=$(PRBS_DIR)/docs-check; mkdir -p $$d; \
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --macro --cells $(PRBS_CELLS) --report $$d/prbs.md >/dev/null; \
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --macro --cells $(PRBS_CELLS) --report $$d/prbs.again.md >/dev/null; \
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --out $$d/a >/dev/null; \
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --out $$d/b >/dev/null; \
	cmp $$d/prbs.md $$d/prbs.again.md; diff -r $$d/a $$d/b; \
	sed '0,/^| 2 | [0-9]* |/s/^| 2 | \([0-9]*\) |/| 2 | 9\1 |/' $$d/prbs.md > $$d/prbs.damaged.md; \
	if cmp -s $$d/prbs.md $$d/prbs.damaged.md; then \
	  echo "prbs-docs-check: self-test: damaged report not told apart"; exit 1; fi; \
	if ! diff -u docs/prbs.md $$d/prbs.md; then \
	  echo "prbs-docs-check: docs/prbs.md is stale: run 'make prbs-docs' and commit it"; exit 1; fi; \
	echo "prbs-docs-check: docs/prbs.md is up to date; output deterministic"
TEST_TARGETS += prbs-docs-check

# Bad input must exit non-zero with the reason; the good call must succeed (so the check can fail).
prbs-cli-check: tool
	@set -uo pipefail; d=$(PRBS_DIR)/cli-check; mkdir -p $$d; fail=0; \
	bad() { if $(RULEGRID) prbs "$${@:2}" --out $$d >$$d/out 2>$$d/err; then \
	    echo "prbs-cli-check: 'prbs $${*:2}' exited 0"; fail=1; \
	  elif ! grep -q "$$1" $$d/err; then echo "prbs-cli-check: 'prbs $${*:2}' error lacks '$$1':"; cat $$d/err; fail=1; \
	  else echo "prbs-cli-check: ok: $$(cat $$d/err)"; fi; }; \
	bad 'not a power of two' --q 3; \
	bad 'out of range' --q 128; \
	bad 'out of range' --q 1; \
	bad 'not a whole number' --q four; \
	bad 'unknown polynomial' --q 4 --poly 'x^7+x^5+1'; \
	bad 'cannot read term' --q 4 --poly 'x^7+y+1'; \
	bad 'needs a value' --q; \
	bad 'unknown argument' --q 4 --frobnicate; \
	bad 'route needs --macro --place' --q 4 --route; \
	bad 'drop-net needs --route' --q 4 --drop-net s0; \
	bad 'expected a number above 0' --q 4 --macro --place --route --em-scale ten; \
	$(RULEGRID) prbs --q 4 --out $$d >/dev/null || { echo "prbs-cli-check: good call 'prbs --q 4' failed"; fail=1; }; \
	exit $$fail
TEST_TARGETS += prbs-cli-check

prbs-check: prbs-sim prbs-docs-check prbs-cli-check

# ---------------------------------------------------------------------------------------------------------------
# The PRBS macro (issue 13, item 1): `rulegrid prbs --macro` builds, per q, the generator core, the start-up
# (all-zero detector -> flag DFF -> one XOR), one stage of rg_mux2_1 to q/2 lanes, the rg_bufclk_1 clock tree,
# rg_bufo50_1 lane outputs with rg_term50_1 loads, rg_bias_1 cells; as Verilog (cell models) and CDL (hand CDLs).
#   make prbs-macro        build/prbs/q<N>/rg_prbs7_q<N>_macro.{v,cdl,summary,lvs.cdl}
#   make prbs-macro-sim    Icarus: every netlist against prbs/ref_lfsr.v and from every power-up state; each damaged
#                          copy must fail with its check named; the CDL must match the Verilog (and a damaged CDL not)
# PRBS_CELLS: the folder holding <cell>/<cell>.cdl and <cell>.v of every cell the macro uses (default cells).
PRBS_CELLS  ?= cells
PRBS_MACRO_CELLS := rg_dff_1 rg_xor2_1 rg_and2_1 rg_mux2_1 rg_bufclk_1 rg_bufo50_1 rg_term50_1 rg_bias_1

.PHONY: prbs-macro prbs-macro-sim
prbs-macro: tool
	$(RULEGRID) prbs $(addprefix --q ,$(PRBS_QS)) --poly '$(PRBS_POLY)' --macro --cells $(PRBS_CELLS) --out $(PRBS_DIR)
	@set -euo pipefail; for q in $(PRBS_QS); do \
	  f=$(PRBS_DIR)/q$$q/rg_prbs7_q$${q}_macro; \
	  { for c in $(PRBS_MACRO_CELLS); do cat $(PRBS_CELLS)/$$c/$$c.cdl; echo; done; cat $$f.cdl; } > $$f.lvs.cdl.tmp; \
	  mv $$f.lvs.cdl.tmp $$f.lvs.cdl; done

# Damaged copies, each with the check it must trip:
#   tap K (every core XOR) -> mismatch      nostart (start-up bypassed) -> startup     detect 0 -> mismatch or startup
#   lanes 0 -> lane      clock 0 -> mismatch      inject -> mismatch      CDL with two nets swapped -> check_macro_cdl
prbs-macro-sim: prbs-macro
	@set -euo pipefail; dmg=$(PRBS_DIR)/macro-damaged; mkdir -p $$dmg; \
	expect_fail() { if prbs/run_macro_proof.sh "$$1" "$$2" "$$3" $(PRBS_CELLS); then \
	    echo "prbs-macro-sim: damaged copy $$1 PASSED the proof (not caught)"; exit 1; fi; \
	  grep -q "^FAIL $$4" "$$3" || { echo "prbs-macro-sim: $$1 failed, but not with 'FAIL $$4':"; cat "$$3"; exit 1; }; }; \
	for q in $(PRBS_QS); do \
	  dir=$(PRBS_DIR)/q$$q; net=$$dir/rg_prbs7_q$${q}_macro.v; \
	  if ! prbs/run_macro_proof.sh $$net $$dir $$dir/macro_proof.log $(PRBS_CELLS); then \
	    cat $$dir/macro_proof.log; echo "prbs-macro-sim: q=$$q FAILED"; exit 1; fi; \
	  grep '^PRBS-MACRO-SIM PASS' $$dir/macro_proof.log; \
	  python3 prbs/check_macro_cdl.py $$net $$dir/rg_prbs7_q$${q}_macro.cdl $(PRBS_CELLS); \
	  nx=$$(grep -c '^  rg_xor2_1 u_x[0-9]' $$net); \
	  for k in $$(seq 0 $$((nx - 1))); do \
	    prbs/damage_netlist.sh $$net $$dmg/q$${q}_tap$$k.v tap $$k; \
	    expect_fail $$dmg/q$${q}_tap$$k.v $$dir $$dmg/q$${q}_tap$$k.log mismatch; \
	  done; \
	  for spec in "nostart:startup" "detect 0:\(mismatch\|startup\)" "lanes 0:lane" "clock 0:mismatch" "inject:mismatch"; do \
	    kind=$${spec%%:*}; check=$${spec#*:}; tag=$${kind// /}; \
	    prbs/damage_netlist.sh $$net $$dmg/q$${q}_$$tag.v $$kind; \
	    expect_fail $$dmg/q$${q}_$$tag.v $$dir $$dmg/q$${q}_$$tag.log $$check; \
	  done; \
	  awk '/^Xu_d0 /{t=$$2; $$2=$$3; $$3=t} {print}' $$dir/rg_prbs7_q$${q}_macro.cdl > $$dmg/q$${q}_swap.cdl; \
	  if python3 prbs/check_macro_cdl.py $$net $$dmg/q$${q}_swap.cdl $(PRBS_CELLS) > $$dmg/q$${q}_swap.log; then \
	    echo "prbs-macro-sim: q=$$q a CDL with u_d0's D/DN swapped passed the CDL check"; exit 1; fi; \
	  echo "prbs-macro-sim: q=$$q: $$nx damaged taps, bypassed start-up, detector, lanes, clock, inject, CDL swap all caught"; \
	done; \
	echo "prbs-macro-sim: all macro proofs passed"
TEST_TARGETS += prbs-macro-sim

# ---------------------------------------------------------------------------------------------------------------
# The macro placed and routed by rulegrid (issue 13, items 2-3; method in src/prbs/floorplan.hpp and src/macro/macro_layout.hpp):
#   make macro Q=4     build/prbs/q4/rg_prbs7_q4_macro.{place,def,gds}: the floorplan (rows of template v2 cells, one
#                      cluster per leaf clock buffer); .routed.gds: the top with an SREF per cell, every signal net routed
#                      by the grid router on Metal4/Metal5, TopMetal1 power straps with their via stacks, rail/VB fill;
#                      .lef (the macro's LEF), .route (router time, wirelength, vias, pair and clock lengths);
#                      .merged.gds (the cells' GDS under the references) and .lvs.ref.cdl (the LVS reference).
# Cell widths come from $(PRBS_CELLS)/<cell>/<cell>.sym. A macro cell without one (no layout yet) gets an empty slot of
# PRBS_RESERVE_SITES_<cell> sites: named "reserved" in the .place report, its pins not routed, its instances left
# out of the LVS reference too (the reference says OMITTED): the checks then cover the rest of the macro only.
Q ?= 4
PRBS_RESERVE_SITES_rg_bias_1 ?= 178
PRBS_RESERVE_SITES_rg_bufo50_1 ?= 180
PRBS_RESERVE ?= $(foreach c,$(PRBS_MACRO_CELLS),$(if $(wildcard $(PRBS_CELLS)/$(c)/$(c).sym),,$(c)=$(PRBS_RESERVE_SITES_$(c))))
PRBS_RESERVED = $(foreach r,$(PRBS_RESERVE),$(firstword $(subst =, ,$(r))))
PRBS_LAYOUT_CELLS = $(filter-out $(PRBS_RESERVED),$(PRBS_MACRO_CELLS))
MACRO_DIR = $(PRBS_DIR)/q$(Q)
MACRO_BASE = $(MACRO_DIR)/rg_prbs7_q$(Q)_macro
MACRO_TOP = rg_prbs7_q$(Q)_macro
.PHONY: macro macro-drc macro-lvs macro-lvs-damage macro-drc-damage macro-em macro-em-damage macro-check
macro: $(MACRO_BASE).merged.gds
	@grep -E '^(outline|area|nets_routed|router_seconds|wirelength|vias|pair_worst|unplaced|em_verdict)' $(MACRO_BASE).route
$(MACRO_BASE).merged.gds: $(RULEGRID) $(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).gds $(BUILD)/cells/$(c)/$(c).budget \
    $(PRBS_CELLS)/$(c)/$(c).sym $(PRBS_CELLS)/$(c)/$(c).cdl) prbs/merge_macro.py prbs/macro_lvs_cdl.py
	@rc=0; $(RULEGRID) prbs --q $(Q) --poly '$(PRBS_POLY)' --macro --place --route --budgets $(BUILD)/cells --cells $(PRBS_CELLS) \
	  $(addprefix --reserve ,$(PRBS_RESERVE)) --out $(PRBS_DIR) || rc=$$?; \
	[ $$rc = 0 ] || [ $$rc = 3 ] || exit $$rc  # 3: built, the current check failed (make macro-em says so)
	$(KIT_PYTHON) prbs/merge_macro.py --top $(MACRO_BASE).routed.gds --cells-dir $(BUILD)/cells --out $(MACRO_BASE).merged.gds
	python3 prbs/macro_lvs_cdl.py --macro-cdl $(MACRO_BASE).cdl --cells-dir $(PRBS_CELLS) --out $(MACRO_BASE).lvs.ref.cdl \
	  $(if $(PRBS_RESERVED),--omit $(PRBS_RESERVED))

# One kit DRC run (all decks, no density) on the merged macro (developer command; CI: the macro is an item of the DRC sheet).
macro-drc: macro
	@mkdir -p $(MACRO_DIR)/tmp
	PDK=ihp-sg13g2 TMPDIR=$(abspath $(MACRO_DIR)/tmp) $(KIT_PYTHON) scripts/checks/drc.py --gds $(MACRO_BASE).merged.gds \
	  --top $(MACRO_TOP) --run-dir $(MACRO_DIR)/drc --mp 2

# The kit's LVS (deep) of the merged macro against the cells' hand CDLs + the macro CDL: must match.
macro-lvs: macro
	@mkdir -p $(MACRO_DIR)/tmp
	PDK=ihp-sg13g2 TMPDIR=$(abspath $(MACRO_DIR)/tmp) $(KIT_PYTHON) scripts/checks/lvs.py --gds $(MACRO_BASE).merged.gds \
	  --cdl $(MACRO_BASE).lvs.ref.cdl --top $(MACRO_TOP) --run-dir $(MACRO_DIR)/lvs --mode deep

# Damaged copies LVS must catch (exit 1 of lvs.py, "netlists don't match"):
#   tap:  the reference with one T^q feedback tap wrong (u_x0's A input pair on another DFF: prbs/macro_lvs_cdl.py --damage-tap)
#   cut:  the layout with one pin's Via3 removed (the route to one XOR input no longer reaches it: prbs/damage_macro_gds.py)
macro-lvs-damage: macro
	@set -uo pipefail; mkdir -p $(MACRO_DIR)/tmp $(MACRO_DIR)/damaged; d=$(MACRO_DIR)/damaged; \
	python3 prbs/macro_lvs_cdl.py --macro-cdl $(MACRO_BASE).cdl --cells-dir $(PRBS_CELLS) --out $$d/tap.cdl --damage-tap \
	  $(if $(PRBS_RESERVED),--omit $(PRBS_RESERVED)); \
	$(KIT_PYTHON) prbs/damage_macro_gds.py --gds $(MACRO_BASE).merged.gds --route $(MACRO_BASE).route --out $$d/cut.gds || exit 1; \
	for k in tap cut; do \
	  if [ $$k = tap ]; then g=$(MACRO_BASE).merged.gds; c=$$d/tap.cdl; else g=$$d/cut.gds; c=$(MACRO_BASE).lvs.ref.cdl; fi; \
	  rc=0; PDK=ihp-sg13g2 TMPDIR=$(abspath $(MACRO_DIR)/tmp) $(KIT_PYTHON) scripts/checks/lvs.py --gds $$g --cdl $$c \
	    --top $(MACRO_TOP) --run-dir $$d/lvs-$$k --mode deep > $$d/lvs-$$k.out || rc=$$?; cat $$d/lvs-$$k.out | head -2; \
	  [ $$rc = 1 ] || { echo "macro-lvs-damage: damaged copy '$$k' not caught (lvs.py exit $$rc)"; exit 1; }; \
	done; echo "macro-lvs-damage: the wrong feedback tap and the cut pin are both caught"

# Current check of the macro's wiring (src/macro/macro_layout.cpp, 7b): every em_* line of the .route must PASS.
macro-em: macro
	@grep -E '^em_' $(MACRO_BASE).route | grep -v ' PASS$$' || true
	@grep -q '^em_verdict PASS' $(MACRO_BASE).route || { echo "macro-em: FAIL ($(MACRO_BASE).route)"; exit 1; }
	@echo "macro-em: $$(grep -c '^em_net' $(MACRO_BASE).route) nets and the power grid PASS ($$(grep '^em_power' $(MACRO_BASE).route))"
# Its damaged copy (developer command, a second routing run): every budget x 10 must fail.
macro-em-damage: macro
	@rc=0; $(RULEGRID) prbs --q $(Q) --poly '$(PRBS_POLY)' --macro --place --route --budgets $(BUILD)/cells --em-scale 10 \
	  --cells $(PRBS_CELLS) $(addprefix --reserve ,$(PRBS_RESERVE)) --out $(PRBS_DIR) > $(MACRO_DIR)/em-damage.log || rc=$$?; \
	[ $$rc = 3 ] || { echo "macro-em-damage: budgets x 10 not caught (exit $$rc)"; exit 1; }; \
	echo "macro-em-damage: caught: $$(grep '^em_verdict' $(MACRO_BASE).em_x10.route)"

# DRC damage: the macro's own top (routing and power, no cells) with one Metal5 wire copied 0.10 um beside itself
# (prbs/damage_macro_gds.py --spacing): M5.b must fire. CI: an item of the DRC sheet (below); developer: its own run.
$(MACRO_BASE).damaged.gds: $(MACRO_BASE).merged.gds prbs/damage_macro_gds.py
	$(KIT_PYTHON) prbs/damage_macro_gds.py --spacing --gds $(MACRO_BASE).routed.gds --out $@
macro-drc-damage: $(MACRO_BASE).damaged.gds
	@mkdir -p $(MACRO_DIR)/tmp
	@rc=0; PDK=ihp-sg13g2 TMPDIR=$(abspath $(MACRO_DIR)/tmp) $(KIT_PYTHON) scripts/checks/drc.py \
	  --gds $(MACRO_BASE).damaged.gds --top $(MACRO_TOP) --run-dir $(MACRO_DIR)/drc-damaged \
	  --mp 2 || rc=$$?; \
	[ $$rc = 1 ] || { echo "macro-drc-damage: the damaged layout was not caught (drc.py exit $$rc)"; exit 1; }; \
	echo "macro-drc-damage: caught: $$(grep -v '^#' $(MACRO_DIR)/drc-damaged/summary.txt | head -3 | tr '\n' ' ')"

# ---------------------------------------------------------------------------------------------------------------
# Schematic transient of the q = 4 macro from the hand CDLs (prbs/macro_spice.py; no layout parasitics: an upper
# bound for the extracted run of item 4). Developer commands, not in TEST_TARGETS (about 80 s per run on one core):
#   make prbs-macro-spice          typ at PRBS_SPICE_GHZ: 32 bits per lane against the reference; a copy of the macro
#                                  CDL with one feedback tap moved must fail (both runs in parallel)
#   make prbs-macro-sweep          typ at PRBS_SWEEP_GHZ and slow at PRBS_SLOW_GHZ; summary in build/prbs/spice/sweep.txt
# Each run's first line (PRBS-MACRO-SPICE PASS/FAIL ...) states the macro's power, per lane and, on a PASS, the FOM of
# the paper's eq. (9) at the run's lane rate (2 x clock). The operating point: ngspice's transient op alone, as the
# extracted runs (prbs/macro_spice.py OP_LINES, shared with bench/prbsx/xrun.py).
PRBS_SPICE_GHZ ?= 12.5
PRBS_SWEEP_GHZ ?= 12.5 15 17.5 20 22.5 25
PRBS_SLOW_GHZ  ?= 10 12.5
PRBS_SPICE_DIR := $(PRBS_DIR)/spice
.PHONY: prbs-macro-spice prbs-macro-sweep
prbs-macro-spice: prbs-macro-sim $(BUILD)/sizing/sizing.md
	@set -uo pipefail; d=$(PRBS_SPICE_DIR); mkdir -p $$d; \
	awk '/^Xu_x0 /{a = ($$2 == "s5" || $$4 == "s5") ? "4" : "5"; $$2 = "s" a; $$3 = "sn" a} {print}' \
	  $(PRBS_DIR)/q4/rg_prbs7_q4_macro.cdl > $$d/q4_tap0.cdl; \
	! cmp -s $$d/q4_tap0.cdl $(PRBS_DIR)/q4/rg_prbs7_q4_macro.cdl; \
	python3 prbs/macro_spice.py --q 4 --clock-ghz $(PRBS_SPICE_GHZ) --clocks 34 --cells $(PRBS_CELLS) --out $$d/q4_typ > $$d/q4_typ.log 2>&1 & p1=$$!; \
	python3 prbs/macro_spice.py --q 4 --clock-ghz $(PRBS_SPICE_GHZ) --clocks 34 --cells $(PRBS_CELLS) --macro-cdl $$d/q4_tap0.cdl \
	  --out $$d/q4_tap0 > $$d/q4_tap0.log 2>&1 & p2=$$!; \
	r1=0; wait $$p1 || r1=$$?; r2=0; wait $$p2 || r2=$$?; cat $$d/q4_typ.log; \
	[ $$r1 = 0 ] || { echo "prbs-macro-spice: the macro FAILED"; exit 1; }; \
	if [ $$r2 = 0 ]; then echo "prbs-macro-spice: the damaged macro (u_x0 A on another DFF) PASSED: not caught"; cat $$d/q4_tap0.log; exit 1; fi; \
	grep -q '^PRBS-MACRO-SPICE FAIL' $$d/q4_tap0.log || { echo "prbs-macro-spice: the damaged run failed without a verdict"; cat $$d/q4_tap0.log; exit 1; }; \
	echo "prbs-macro-spice: pass; the damaged copy caught"

# In CI (issue 21): the page's schematic figures must stay remakeable by their command (about 90 s on 2 cores).
TEST_TARGETS += prbs-macro-spice

prbs-macro-sweep: prbs-macro-sim $(BUILD)/sizing/sizing.md
	@set -uo pipefail; d=$(PRBS_SPICE_DIR); mkdir -p $$d; : > $$d/sweep.txt; \
	run() { python3 prbs/macro_spice.py --q 4 --corner $$1 --clock-ghz $$2 --clocks 34 --cells $(PRBS_CELLS) --out $$d/sweep_$$1_$$2 \
	  > $$d/sweep_$$1_$$2.log 2>&1 || true; head -1 $$d/sweep_$$1_$$2.log >> $$d/sweep.txt; }; \
	for g in $(PRBS_SWEEP_GHZ); do run typ $$g & [ $$(jobs -r | wc -l) -lt 2 ] || wait -n || true; done; \
	for g in $(PRBS_SLOW_GHZ); do run slow $$g & [ $$(jobs -r | wc -l) -lt 2 ] || wait -n || true; done; wait; \
	sort -t' ' -k4,4 -k6,6n $$d/sweep.txt | tee $$d/sweep.sorted.txt
#   make prbs-macro-fft            typ at PRBS_FFT_GHZ, 2 x 127 lane bits after the warm-up: spectrum of lane 0
#                                  (prbs/macro_fft.py, build/venv): lines R/127 apart; PNG in docs/prbs-macro-fft.png
PRBS_FFT_GHZ ?= 12.5
.PHONY: prbs-macro-fft
prbs-macro-fft: prbs-macro-sim $(BUILD)/sizing/sizing.md venv
	@set -uo pipefail; d=$(PRBS_SPICE_DIR)/fft_typ_$(PRBS_FFT_GHZ); mkdir -p $(PRBS_SPICE_DIR); \
	python3 prbs/macro_spice.py --q 4 --clock-ghz $(PRBS_FFT_GHZ) --clocks 146 --cells $(PRBS_CELLS) --out $$d | head -1; \
	$(VENV_PYTHON) prbs/macro_fft.py --run $$d --clock-ghz $(PRBS_FFT_GHZ) --lanes 2 --lane 0 --png docs/prbs-macro-fft.png

# The same placed macro routed by plain OpenROAD (signal nets, Metal2-Metal5, no power grid yet): the other side of
# the issue's side-by-side. Developer command:  make macro-openroad Q=4
# (reserved cells (PRBS_RESERVE) have no LEF: their instances and pins are taken out of the DEF first.)
.PHONY: macro-openroad
macro-openroad: macro $(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)
	@set -euo pipefail; d=$(PRBS_DIR)/q$(Q)/openroad; mkdir -p $$d; \
	awk -v skip="$(PRBS_RESERVED)" 'BEGIN { n = split(skip, s, " "); for (i = 1; i <= n; i++) drop[s[i]] = 1 } \
	  /^COMPONENTS/ { inc = 1 } inc && ($$3 in drop) { gone[$$2] = 1; next } /^END COMPONENTS/ { inc = 0 } \
	  /^- / && !inc { for (g in gone) gsub(" \\( " g " [A-Z]+ \\)", "") } { print }' \
	  $(PRBS_DIR)/q$(Q)/rg_prbs7_q$(Q)_macro.def > $$d/in.def; \
	n=$$(awk '/^COMPONENTS/{c=1; next} /^END COMPONENTS/{c=0} c && /^- /{k++} END{print k}' $$d/in.def); \
	sed -i "s/^COMPONENTS [0-9]* ;/COMPONENTS $$n ;/" $$d/in.def; \
	TECH_LEF=$(ORFS_PLATFORM)/lef/sg13g2_tech.lef SITE_LEF=lib/rulegrid_site.lef \
	  RG_LEFS="$(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)" MACRO_DEF=$$d/in.def \
	  TRACKS_TCL=$(ORFS_PLATFORM)/make_tracks.tcl OUT=$$d openroad -exit -no_init prbs/route_openroad.tcl > $$d/log.txt 2>&1; \
	grep -E 'OPENROAD-ROUTE|Total wire length|Total number of vias|violations' $$d/log.txt | tail -6

# CI: the q = 4 macro on the DRC sheet (mk/checks.mk: one kit DRC run for every layout; the macro clean, its damaged
# copy with the rule that must fire), and its LVS (match; both damaged copies caught) and current check.
MACRO_CI_BASE := $(PRBS_DIR)/q4/rg_prbs7_q4_macro
MACRO_CI_DAMAGE_RULES := M5.b
$(SHEET)/sheets.txt sheet-split-damage: $(MACRO_CI_BASE).merged.gds $(MACRO_CI_BASE).damaged.gds
SHEET_EXTRA_ARGS += --block rg_prbs7_q4_macro=$(MACRO_CI_BASE).merged.gds \
  --damaged rg_prbs7_q4_macro_spacing=$(MACRO_CI_BASE).damaged.gds=$(MACRO_CI_DAMAGE_RULES)
TEST_TARGETS += macro-lvs macro-lvs-damage macro-em
