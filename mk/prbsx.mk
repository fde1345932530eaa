# The EXTRACTED run of the q = 4 PRBS macro and the OpenROAD side-by-side (issue 13 items 4 and 5;
# bench/prbsx/, docs/prbs-macro-run.md). The commands on the flat extraction are developer commands, not in
# TEST_TARGETS: the extraction alone takes 20-30 minutes (klayout-pex on the flat macro). The short check in CI
# (TEST_TARGETS) is prbs-macro-xci (below: the cells' own extractions + the macro wiring's; ~3 min on 2 cores).
#   make prbsx-pex             build/prbsx/q4/rg_prbs7_q4_macro.xpex.spice: the merged macro (make macro Q=4) with
#                              every net named (bench/prbsx/label_nets.py), flattened, klayout-pex 2.5D CC
#   make prbs-macro-xsweep     ngspice on it: typ at PRBSX_TYP_GHZ, slow at PRBSX_SLOW_GHZ (two runs at a time), and
#                              the damaged copy (u_x0's A input on s4 in the extracted netlist) at the first typ clock,
#                              which must FAIL; results in bench/prbsx/results/sweep.txt and sweep.json (commit them)
#   make prbs-macro-xfft       typ at PRBSX_FFT_GHZ, 2 x 127 lane bits: prbs/macro_fft.py on lane 0, PNG
#                              build/prbsx/q4/fft.png, verdict line in bench/prbsx/results/fft.txt
#   make prbs-macro-openroad   the same netlist placed and routed by OpenROAD as make block does (bench/prbsx/openroad.sh):
#                              bounded by PRBSX_OR_TIMEOUT s and PRBSX_DRT_END_ITER iterations; merge, kit DRC and LVS;
#                              bench/prbsx/results/openroad.txt
PRBSX_DIR        := $(BUILD)/prbsx/q4
PRBSX_RESULTS    := bench/prbsx/results
PRBSX_PEX        := $(PRBSX_DIR)/rg_prbs7_q4_macro.xpex.spice
PRBSX_TYP_GHZ    ?= 15 20 25
PRBSX_SLOW_GHZ   ?= 12.5
PRBSX_FFT_GHZ    ?= 12.5
PRBSX_OR_TIMEOUT ?= 2700
PRBSX_DRT_END_ITER ?= 3
PRBSX_JOBS       ?= 2
PRBSX_OMIT       = $(PRBS_RESERVED)

.PHONY: prbsx-pex prbs-macro-xsweep prbs-macro-xfft prbs-macro-openroad
prbsx-pex: $(PRBSX_PEX)
$(PRBSX_PEX): $(PRBS_DIR)/q4/rg_prbs7_q4_macro.merged.gds bench/prbsx/label_nets.py | venv
	@mkdir -p $(PRBSX_DIR)
	python3 bench/prbsx/label_nets.py --gds $(PRBS_DIR)/q4/rg_prbs7_q4_macro.merged.gds --def $(PRBS_DIR)/q4/rg_prbs7_q4_macro.def \
	  --macro-cdl $(PRBS_DIR)/q4/rg_prbs7_q4_macro.cdl --cells-dir $(BUILD)/cells --cdl-dir $(PRBS_CELLS) \
	  $(if $(PRBSX_OMIT),--omit $(PRBSX_OMIT)) --flatten --out $(PRBSX_DIR)/labelled_flat.gds
	@set -euo pipefail; d=$(PRBSX_DIR)/kpex; rm -rf $$d; mkdir -p $$d/tmp; t0=$$(date +%s); \
	if ! PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) TMPDIR=$(abspath $(PRBSX_DIR))/kpex/tmp $(KPEX) extract --pdk ihp-sg13g2 \
	    --gds $(PRBSX_DIR)/labelled_flat.gds --cell rg_prbs7_q4_macro --schematic $(PRBS_DIR)/q4/rg_prbs7_q4_macro.lvs.ref.cdl \
	    --2.5D --mode CC --out-dir $$d --threads 2 > $$d.log 2>&1; then tail -20 $$d.log; echo "prbsx-pex: kpex failed"; exit 1; fi; \
	net=$$(ls $$d/*/rg_prbs7_q4_macro_k25d_pex_netlist.spice); cp $$net $@; \
	echo "prbsx-pex: $@: $$(grep -c '^C' $@) capacitors, $$(grep -ci 'npn13g2' $@) HBTs, $$(( $$(date +%s) - t0 )) s"

# $(call prbsx_run,corner,ghz,extra-args,tag)
prbsx_run = python3 bench/prbsx/xrun.py --pex $(PRBSX_PEX) --q 4 --corner $(1) --clock-ghz $(2) --clocks 34 --optran \
  --cells $(PRBS_CELLS) --prbs $(PRBS_DIR) $(if $(PRBSX_OMIT),--schematic $(PRBSX_OMIT)) $(3) --out $(PRBSX_DIR)/$(4)_$(1)_$(2) > $(PRBSX_DIR)/$(4)_$(1)_$(2).log 2>&1

prbs-macro-xsweep: $(PRBSX_PEX) $(BUILD)/sizing/sizing.md
	@set -uo pipefail; mkdir -p $(PRBSX_RESULTS); d=$(PRBSX_DIR); first=$(firstword $(PRBSX_TYP_GHZ)); \
	jobs=(); for g in $(PRBSX_TYP_GHZ); do jobs+=("typ $$g run"); done; for g in $(PRBSX_SLOW_GHZ); do jobs+=("slow $$g run"); done; \
	jobs+=("typ $$first dmg"); \
	one() { if [ $$3 = dmg ]; then $(call prbsx_run,$$1,$$2,--damage-tap,dmg); else $(call prbsx_run,$$1,$$2,,run); fi; }; \
	for j in "$${jobs[@]}"; do one $$j & [ $$(jobs -r | wc -l) -lt $(PRBSX_JOBS) ] || wait -n || true; done; wait; \
	: > $(PRBSX_RESULTS)/sweep.txt; echo "[" > $(PRBSX_RESULTS)/sweep.json; sep=""; \
	for j in "$${jobs[@]}"; do set -- $$j; r=$$d/$$3_$$1_$$2; \
	  if [ -f $$r/result.txt ]; then head -1 $$r/result.txt >> $(PRBSX_RESULTS)/sweep.txt; \
	    printf '%s' "$$sep" >> $(PRBSX_RESULTS)/sweep.json; cat $$r/result.json >> $(PRBSX_RESULTS)/sweep.json; sep=","; \
	  else echo "PRBS-MACRO-XRUN NO-RESULT $$1 $$2 $$3: $$(tail -1 $$r.log)" >> $(PRBSX_RESULTS)/sweep.txt; fi; \
	done; echo "]" >> $(PRBSX_RESULTS)/sweep.json; cat $(PRBSX_RESULTS)/sweep.txt; \
	grep -q "FAIL .*DAMAGED" $(PRBSX_RESULTS)/sweep.txt || { echo "prbs-macro-xsweep: the damaged copy was not caught"; exit 1; }; \
	echo "prbs-macro-xsweep: the damaged copy (wrong tap in the extracted netlist) caught"

prbs-macro-xfft: $(PRBSX_PEX) $(BUILD)/sizing/sizing.md | venv
	@set -uo pipefail; mkdir -p $(PRBSX_RESULTS); r=$(PRBSX_DIR)/fft_typ_$(PRBSX_FFT_GHZ); \
	python3 bench/prbsx/xrun.py --pex $(PRBSX_PEX) --q 4 --corner typ --clock-ghz $(PRBSX_FFT_GHZ) --clocks 146 --optran \
	  --cells $(PRBS_CELLS) --prbs $(PRBS_DIR) $(if $(PRBSX_OMIT),--schematic $(PRBSX_OMIT)) --out $$r > $$r.log 2>&1 || true; head -1 $$r.log; \
	$(VENV_PYTHON) prbs/macro_fft.py --run $$r --clock-ghz $(PRBSX_FFT_GHZ) --lanes 2 --lane 0 --png $(PRBSX_DIR)/fft.png \
	  | tee $(PRBSX_RESULTS)/fft.txt

prbs-macro-openroad: $(PRBS_DIR)/q4/rg_prbs7_q4_macro.merged.gds $(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)
	@mkdir -p $(PRBSX_RESULTS) $(PRBSX_DIR)/or
	MACRO_CDL=$(PRBS_DIR)/q4/rg_prbs7_q4_macro.cdl CDL_DIR=$(PRBS_CELLS) OMIT="$(PRBSX_OMIT)" PLATFORM=$(ORFS_PLATFORM) \
	  SITE_LEF=lib/rulegrid_site.lef CML_SITE=rgCmlSite KIT_PYTHON=$(KIT_PYTHON) \
	  RG_LEFS="$(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)" \
	  RG_GDS="$(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).gds)" \
	  RG_CDL="$(foreach c,$(PRBS_LAYOUT_CELLS),$(PRBS_CELLS)/$(c)/$(c).cdl)" \
	  OR_TIMEOUT=$(PRBSX_OR_TIMEOUT) DRT_END_ITER=$(PRBSX_DRT_END_ITER) CML_ROWS=6 CML_ROW_FILL=0.6 PLACE_DENSITY=0.6 \
	  CORE_MARGIN=10.08 STRAP_PITCH=40.32 STRAP_OFFSET=10 OR_TOP=rg_prbs7_q4_macro DRC_MP=2 \
	  bench/prbsx/openroad.sh $(PRBSX_DIR)/or
	@{ echo "# make prbs-macro-openroad ($$(date -u +%F), OpenROAD $$(openroad -version 2>/dev/null | head -1))"; \
	  cat $(PRBSX_DIR)/or/summary.txt; } > $(PRBSX_RESULTS)/openroad.txt

# ---------------------------------------------------------------------------------------------------------------
# The SHORT extracted check of the q = 4 macro (issue 13: "the first 32 bits at typ within the CI budget"),
# docs/prbs-macro-run.md "Short extracted check". Not one kpex run on the whole flat macro (make prbsx-pex, ~30 min)
# but the same netlist from parts:
#   - each cell instance as its cell's own extraction (make pex CELL=x, kpex 2.5D CC: build/cells/x/x.pex.spice; CI
#     builds these for every characterized cell, char-ci-x),
#   - the macro's wiring alone (the routed top without the cells: Metal4/Metal5 routes, pin via stacks, TopMetal1
#     straps and their stacks, rail/VB fill), every piece named after its net by connectivity of the merged layout
#     (bench/prbsx/wiring_gds.py), extracted by kpex 2.5D CC (no HBT in it),
# joined into one flat netlist (bench/prbsx/cellwire.py) and simulated by bench/prbsx/xrun.py as the flat one:
# typ, PRBSX_CI_GHZ clock, PRBSX_CI_CLOCKS clocks, PRBSX_CI_BITS lane bits per lane (both lanes, one run) after
# PRBSX_CI_WARMUP clocks against the reference LFSR, with --merge-parallel (kpex's nMOS fingers as one device with m
# per group of identical parallel fingers, parallel capacitors summed: exact, 2344 -> 316 nMOS, ngspice ~6x faster);
# the damaged copy (u_x0's A input on s4/sn4) runs beside it and must FAIL. Per-run figures (verdict, eye, supply
# current, power, per lane, FOM (9) of the paper on a PASS, worst HBT Vce) in $(PRBSX_CI_DIR)/xci.txt. --optran (xrun.py's
# default, named): the operating point comes from ngspice's transient op alone, defined once with the schematic run
# (prbs/macro_spice.py OP_LINES); with the one-AND start-up detector ngspice's default op sequence ends in NaN.
PRBSX_CI_DIR     := $(PRBSX_DIR)/xci
PRBSX_CI_GHZ     ?= 12.5
PRBSX_CI_WARMUP  ?= 16
PRBSX_CI_BITS    ?= 32
PRBSX_CI_CLOCKS  ?= 34
PRBSX_CI_METHOD  := cells' own kpex CC + the macro wiring's kpex CC
PRBSX_CI_PEX     = $(foreach c,$(PRBS_LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).pex.spice)

$(PRBSX_CI_DIR)/wiring.gds: $(PRBS_DIR)/q4/rg_prbs7_q4_macro.merged.gds bench/prbsx/wiring_gds.py bench/prbsx/label_nets.py
	@mkdir -p $(PRBSX_CI_DIR)
	python3 bench/prbsx/wiring_gds.py --routed $(PRBS_DIR)/q4/rg_prbs7_q4_macro.routed.gds \
	  --merged $(PRBS_DIR)/q4/rg_prbs7_q4_macro.merged.gds --def $(PRBS_DIR)/q4/rg_prbs7_q4_macro.def \
	  --macro-cdl $(PRBS_DIR)/q4/rg_prbs7_q4_macro.cdl --cells-dir $(BUILD)/cells --cdl-dir $(PRBS_CELLS) \
	  $(if $(PRBSX_OMIT),--omit $(PRBSX_OMIT)) --out $@ --report $(PRBSX_CI_DIR)/wiring.txt
$(PRBSX_CI_DIR)/wiring.pex.spice: $(PRBSX_CI_DIR)/wiring.gds | venv
	@set -euo pipefail; d=$(PRBSX_CI_DIR)/kpex; rm -rf $$d; mkdir -p $$d/tmp; t0=$$(date +%s); \
	if ! PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) TMPDIR=$(abspath $(PRBSX_CI_DIR))/kpex/tmp $(KPEX) extract --pdk ihp-sg13g2 \
	    --gds $< --cell rg_prbs7_q4_macro --2.5D --mode CC --out-dir $$d --threads 2 > $$d.log 2>&1; then \
	  tail -20 $$d.log; echo "prbs-macro-xci: kpex failed on the wiring"; exit 1; fi; \
	cp $$(ls $$d/*/rg_prbs7_q4_macro_k25d_pex_netlist.spice) $@; \
	echo "prbs-macro-xci: wiring extracted: $$(grep -c '^C' $@) capacitors, $$(( $$(date +%s) - t0 )) s"
$(PRBSX_CI_DIR)/cellwire.spice: $(PRBSX_CI_DIR)/wiring.pex.spice $(PRBSX_CI_PEX) bench/prbsx/cellwire.py
	python3 bench/prbsx/cellwire.py --macro-cdl $(PRBS_DIR)/q4/rg_prbs7_q4_macro.cdl --cdl-dir $(PRBS_CELLS) \
	  --pex-dir $(BUILD)/cells --wiring $< --out $@

# the CI netlist by a name that mk/cases.mk (read before this file, so PRBSX_CI_DIR is not set there yet) can depend on
.PHONY: prbsx-ci-cellwire
prbsx-ci-cellwire: $(PRBSX_CI_DIR)/cellwire.spice
# The CI run's arguments (also the judge's of the shared case c-vce1, mk/cases.mk, which re-judges saved runs)
PRBSX_CI_ARGS = --pex $(PRBSX_CI_DIR)/cellwire.spice --q 4 --corner typ --clock-ghz $(PRBSX_CI_GHZ) \
  --clocks $(PRBSX_CI_CLOCKS) --warmup $(PRBSX_CI_WARMUP) --bits $(PRBSX_CI_BITS) --method "$(PRBSX_CI_METHOD)" --merge-parallel --optran \
  --cells $(PRBS_CELLS) --prbs $(PRBS_DIR)
# $(call prbsx_ci_run,extra-args,tag)
prbsx_ci_run = python3 bench/prbsx/xrun.py $(PRBSX_CI_ARGS) $(1) --out $(PRBSX_CI_DIR)/$(2) > $(PRBSX_CI_DIR)/$(2).log 2>&1

.PHONY: prbs-macro-xci
prbs-macro-xci: $(PRBSX_CI_DIR)/cellwire.spice prbs-macro-sim $(BUILD)/sizing/sizing.md
	@set -uo pipefail; d=$(PRBSX_CI_DIR); t0=$$(date +%s); \
	$(call prbsx_ci_run,,run) & p1=$$!; $(call prbsx_ci_run,--damage-tap,dmg) & p2=$$!; \
	r1=0; wait $$p1 || r1=$$?; r2=0; wait $$p2 || r2=$$?; \
	for r in run dmg; do grep -h '^PRBS-MACRO-XRUN' $$d/$$r.log || echo "prbs-macro-xci: $$r: no verdict: $$(tail -1 $$d/$$r.log)"; done \
	  | tee $$d/xci.txt; \
	echo "prbs-macro-xci: both runs $$(( $$(date +%s) - t0 )) s wall" | tee -a $$d/xci.txt; \
	[ $$r1 = 0 ] || { cat $$d/run.log; echo "prbs-macro-xci: FAIL: the extracted macro (cells + wiring) is off the sequence"; exit 1; }; \
	grep -q '^PRBS-MACRO-XRUN FAIL .*DAMAGED' $$d/dmg.log || { cat $$d/dmg.log; \
	  echo "prbs-macro-xci: the damaged copy (u_x0 A on s4) was not caught"; exit 1; }; \
	echo "prbs-macro-xci: PASS; the damaged copy (wrong feedback tap) caught"
TEST_TARGETS += prbs-macro-xci
