# Sizing area (issue 3): fT and sheet-resistance benches, `rulegrid size`, headroom budget, stack benches.
#   make ft          ngspice sweeps -> build/ft/results (CSVs, PNGs, peak_ft.csv ...); corners run in parallel (make -j)
#   make ft-update   copies the extracted tables into bench/ft/results (committed)
#   make size        rulegrid size -> build/sizing (sizing.md, headroom.md, sizes.csv) + stack benches
#   make size-update copies the generated docs into docs/ (headroom.md with the stack benches' table)
# Checks in TEST_TARGETS: ft-check size-check stacks-check and the damaged-input checks (*-damage-check).

FT_SRC      := bench/ft
FT_BUILD    := $(BUILD)/ft
FT_RAW      := $(FT_BUILD)/raw
FT_RESULTS  := $(FT_BUILD)/results
FT_TABLES   := peak_ft.csv levels.csv tail_dc.csv sheet_res.csv hbt_scaling.csv mos_pair.csv gate_cap.csv
SIZE_BUILD  := $(BUILD)/sizing
STACK_SRC   := bench/stacks
NGSPICE     ?= ngspice
SPICEINIT   := $(KIT)/libs.tech/ngspice/.spiceinit
PY3         ?= python3

# run name -> template, corner library, temperature, sweep start/stop/step, Nx
FT_RUNS := nmos_typ nmos_slow hbt1_typ hbt1_slow hbt4_typ hbt4_slow tail_typ tail_slow res_typ pair_typ pair_slow pair_fast \
  gcap_typ gcap_slow gcap_fast nmos_fast hbt1_fast tail_fast
ft_tpl_nmos := nmos_ft
ft_tpl_hbt1 := hbt_ft
ft_tpl_hbt4 := hbt_ft
ft_tpl_tail := tail_dc
ft_tpl_res  := res_sheet
ft_tpl_pair := pair_sw
ft_tpl_gcap := gate_cap
ft_lib_gcap_typ := mos_tt
ft_lib_gcap_slow := mos_ss
ft_lib_gcap_fast := mos_ff
ft_sweep_gcap := 0 0 0
ft_nx_gcap := 1
ft_lib_nmos_typ := mos_tt
ft_lib_nmos_slow := mos_ss
ft_lib_nmos_fast := mos_ff
ft_lib_tail_typ := mos_tt
ft_lib_tail_slow := mos_ss
ft_lib_tail_fast := mos_ff
ft_lib_hbt1_typ := hbt_typ
ft_lib_hbt1_slow := hbt_wcs
ft_lib_hbt1_fast := hbt_bcs
ft_lib_hbt4_typ := hbt_typ
ft_lib_hbt4_slow := hbt_wcs
ft_lib_res_typ := res_typ
ft_lib_pair_typ := mos_tt
ft_lib_pair_slow := mos_ss
ft_lib_pair_fast := mos_ff
ft_temp_typ := 27
ft_temp_slow := 85
ft_temp_fast := 27
ft_sweep_nmos := 0.300 1.650 0.005
ft_sweep_hbt1 := 0.700 1.100 0.002
ft_sweep_hbt4 := 0.700 1.100 0.002
ft_sweep_pair := 0.010 0.300 0.010
ft_nx_hbt1 := 1
ft_nx_hbt4 := 4

# $(call ft_deck,template,corner-lib,temp,start,stop,step,nx,outfile) -> sed script
ft_sed = sed -e 's/@CORNER@/$(2)/' -e 's/@TEMP@/$(3)/' -e 's/@VSTART@/$(4)/' -e 's/@VSTOP@/$(5)/' \
	-e 's/@VSTEP@/$(6)/' -e 's/@NX@/$(7)/' -e 's|@OUT@|$(8)|' $(FT_SRC)/$(1).cir.in

# One ngspice process per run, each in its own folder with the kit's .spiceinit beside the deck.
define FT_RUN_RULE
$(FT_RAW)/$(1).dat: $(FT_SRC)/$(ft_tpl_$(word 1,$(subst _, ,$(1)))).cir.in mk/sizing.mk
	@mkdir -p $(FT_RAW)/$(1)
	@cp $(SPICEINIT) $(FT_RAW)/$(1)/.spiceinit
	@$(call ft_sed,$(ft_tpl_$(word 1,$(subst _, ,$(1)))),$(ft_lib_$(1)),$(ft_temp_$(word 2,$(subst _, ,$(1)))),$(word 1,$(ft_sweep_$(word 1,$(subst _, ,$(1))))),$(word 2,$(ft_sweep_$(word 1,$(subst _, ,$(1))))),$(word 3,$(ft_sweep_$(word 1,$(subst _, ,$(1))))),$(ft_nx_$(word 1,$(subst _, ,$(1)))),out.dat) > $(FT_RAW)/$(1)/deck.cir
	@rm -f $(FT_RAW)/$(1)/out.dat
	cd $(FT_RAW)/$(1) && PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) OMP_NUM_THREADS=1 $(NGSPICE) -b deck.cir > ngspice.log 2>&1 \
	  || { tail -20 $(FT_RAW)/$(1)/ngspice.log; exit 1; }
	@grep -qiE '^(error|fatal)' $(FT_RAW)/$(1)/ngspice.log && { grep -iE '^(error|fatal)' $(FT_RAW)/$(1)/ngspice.log; exit 1; } || true
	@test -s $(FT_RAW)/$(1)/out.dat || { echo "ft: $(1): ngspice wrote no data"; exit 1; }
	cp $(FT_RAW)/$(1)/out.dat $$@
endef
$(foreach r,$(FT_RUNS),$(eval $(call FT_RUN_RULE,$(r))))

.PHONY: ft ft-update ft-check ft-damage-check size size-update size-check stacks stacks-check stacks-damage-check \
  stacks-bias-damage-check
ft: $(FT_RESULTS)/peak_ft.csv $(FT_RESULTS)/ft_sg13_lv_nmos.png
$(FT_RESULTS)/peak_ft.csv: $(addprefix $(FT_RAW)/,$(addsuffix .dat,$(FT_RUNS))) $(FT_SRC)/extract.py
	$(PY3) $(FT_SRC)/extract.py $(FT_RAW) $(FT_RESULTS)
$(FT_RESULTS)/ft_sg13_lv_nmos.png: $(FT_RESULTS)/peak_ft.csv $(FT_SRC)/plot.py | venv
	$(VENV_PYTHON) $(FT_SRC)/plot.py $(FT_RESULTS)

ft-update: ft
	cp $(addprefix $(FT_RESULTS)/,$(FT_TABLES)) $(FT_SRC)/results/
	cp $(FT_RESULTS)/ft_sg13_lv_nmos.png $(FT_RESULTS)/ft_npn13G2.png $(FT_SRC)/results/

# The committed tables equal the regenerated ones.
ft-check: ft
	@for t in $(FT_TABLES); do diff -u $(FT_SRC)/results/$$t $(FT_RESULTS)/$$t \
	  || { echo "ft-check: $(FT_SRC)/results/$$t differs from a fresh 'make ft' (run make ft-update)"; exit 1; }; done
	@echo "ft-check: committed fT tables equal the regenerated ones"
TEST_TARGETS += ft-check

# Damaged input: an nMOS sweep stopped at 1.0 V (before the peak) must make the bench fail.
ft-damage-check:
	@mkdir -p $(FT_BUILD)/damaged && cp $(SPICEINIT) $(FT_BUILD)/damaged/.spiceinit
	@$(call ft_sed,nmos_ft,mos_tt,27,0.300,1.000,0.005,1,out.dat) > $(FT_BUILD)/damaged/deck.cir
	@rm -f $(FT_BUILD)/damaged/out.dat
	@cd $(FT_BUILD)/damaged && PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) OMP_NUM_THREADS=1 $(NGSPICE) -b deck.cir > ngspice.log 2>&1
	@if $(PY3) $(FT_SRC)/extract.py --check-sweep $(FT_BUILD)/damaged/out.dat; then \
	  echo "ft-damage-check: a truncated sweep was NOT caught"; exit 1; \
	else echo "ft-damage-check: truncated sweep caught (peak at the last point)"; fi
TEST_TARGETS += ft-damage-check

# ---- sizing: reads the committed bench/ft/results tables ----
SIZE_INPUTS := $(addprefix $(FT_SRC)/results/,peak_ft.csv levels.csv tail_dc.csv sheet_res.csv mos_pair.csv gate_cap.csv) \
  bench/bias/results/bias_summary.csv
size: $(SIZE_BUILD)/sizing.md
$(SIZE_BUILD)/sizing.md: $(RULEGRID) $(SIZE_INPUTS) bench/bias/results/bias_tail.csv bench/wirecap/results/wire_cap.csv
	$(RULEGRID) size --inputs $(FT_SRC)/results --bias bench/bias/results --wirecap bench/wirecap/results --out $(SIZE_BUILD)
# the other outputs of the same run
$(SIZE_BUILD)/sizes.csv $(SIZE_BUILD)/budget.csv $(SIZE_BUILD)/headroom.md: $(SIZE_BUILD)/sizing.md ;

# docs/headroom.md = the hand budget (rulegrid size) + the simulated per-corner table of the stack benches.
$(SIZE_BUILD)/headroom-full.md: $(SIZE_BUILD)/stacks/summary.txt
	cat $(SIZE_BUILD)/headroom.md $(SIZE_BUILD)/stacks/headroom_sim.md > $@

size-update: size $(SIZE_BUILD)/headroom-full.md
	cp $(SIZE_BUILD)/sizing.md docs/sizing.md
	cp $(SIZE_BUILD)/headroom-full.md docs/headroom.md

size-check: $(SIZE_BUILD)/sizing.md $(SIZE_BUILD)/headroom-full.md
	@diff -u docs/sizing.md $(SIZE_BUILD)/sizing.md \
	  || { echo "size-check: docs/sizing.md differs from a fresh 'make size' (run make size-update)"; exit 1; }
	@diff -u docs/headroom.md $(SIZE_BUILD)/headroom-full.md \
	  || { echo "size-check: docs/headroom.md differs from a fresh 'make size stacks' (run make size-update)"; exit 1; }
	@echo "size-check: docs/sizing.md and docs/headroom.md equal the regenerated ones"
TEST_TARGETS += size-check

# ---- stack benches: operating point against the budget, swing = I_tail x R_L ----
STACK_CORNERS := typ slow fast
stacks: $(SIZE_BUILD)/stacks/summary.txt
$(SIZE_BUILD)/stacks/summary.txt: $(SIZE_BUILD)/sizing.md $(wildcard $(STACK_SRC)/*.py) bench/common/cellkit.py cells/rg_bias_1/rg_bias_1.cdl
	$(PY3) $(STACK_SRC)/stacks.py --sizes $(SIZE_BUILD)/sizes.csv --budget $(SIZE_BUILD)/budget.csv \
	  --spiceinit $(SPICEINIT) --out $(SIZE_BUILD)/stacks --jobs $(JOBS)
# summary.txt is written only when every bench passes (stacks.py exits 1 otherwise).
stacks-check: stacks
	@cat $(SIZE_BUILD)/stacks/summary.txt
	@echo "stacks-check: all stack benches pass"
TEST_TARGETS += stacks-check

# Damaged input: the latch bench with a halved load resistor must fail the swing check.
stacks-damage-check: $(SIZE_BUILD)/sizing.md
	@if $(PY3) $(STACK_SRC)/stacks.py --sizes $(SIZE_BUILD)/sizes.csv --budget $(SIZE_BUILD)/budget.csv \
	  --spiceinit $(SPICEINIT) --out $(SIZE_BUILD)/stacks-damaged --jobs $(JOBS) \
	  --only latcht1 --corners typ --damage halve-rl > $(SIZE_BUILD)/stacks-damaged.log 2>&1; then \
	  cat $(SIZE_BUILD)/stacks-damaged.log; echo "stacks-damage-check: a halved R_L was NOT caught"; exit 1; \
	elif grep -q "FAIL swing" $(SIZE_BUILD)/stacks-damaged.log; then grep "FAIL swing" $(SIZE_BUILD)/stacks-damaged.log; \
	  echo "stacks-damage-check: halved R_L caught by the swing check"; \
	else cat $(SIZE_BUILD)/stacks-damaged.log; echo "stacks-damage-check: failed, but not on the swing"; exit 1; fi
TEST_TARGETS += stacks-damage-check

# Damaged bias: rg_bias_1 with its reference resistor RA doubled must fail the tail-current check.
stacks-bias-damage-check: $(SIZE_BUILD)/sizing.md
	@if $(PY3) $(STACK_SRC)/stacks.py --sizes $(SIZE_BUILD)/sizes.csv --budget $(SIZE_BUILD)/budget.csv \
	  --spiceinit $(SPICEINIT) --out $(SIZE_BUILD)/stacks-damaged-bias --jobs $(JOBS) \
	  --only latcht1 --corners typ --damage double-ra > $(SIZE_BUILD)/stacks-damaged-bias.log 2>&1; then \
	  cat $(SIZE_BUILD)/stacks-damaged-bias.log; echo "stacks-bias-damage-check: a doubled bias resistor was NOT caught"; exit 1; \
	elif grep -q "FAIL MT: tail current" $(SIZE_BUILD)/stacks-damaged-bias.log; then \
	  grep "FAIL MT" $(SIZE_BUILD)/stacks-damaged-bias.log; \
	  echo "stacks-bias-damage-check: doubled bias resistor caught by the tail-current check"; \
	else cat $(SIZE_BUILD)/stacks-damaged-bias.log; echo "stacks-bias-damage-check: failed, but not on the tail current"; exit 1; fi
TEST_TARGETS += stacks-bias-damage-check

# ---- HBT access capacity (technology table hbt_access_capacity, measured by tests/unit/test_hbt_access.cpp) ----
# The unit test places probe cells on tests/cases/access/footprints.txt: the kit's npn13G2 Nx=1..4 as
# scripts/probe_pcells.py writes them. access-footprints-check probes the kit again and requires the copy to equal it.
ACCESS_CASES := tests/cases/access
.PHONY: access-footprints access-footprints-check
access-footprints: $(BUILD)/access/footprints.txt
$(BUILD)/access/footprints.txt: $(ACCESS_CASES)/access.pcells scripts/probe_pcells.py
	@mkdir -p $(@D)/tmp
	TMPDIR=$(abspath $(@D)/tmp) PDK=$(PDK) KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz -rd requests=$< -rd out=$@ -r scripts/probe_pcells.py
access-footprints-check: $(BUILD)/access/footprints.txt
	@grep -v '^#' $(ACCESS_CASES)/footprints.txt | diff -u - $< \
	  || { echo "access-footprints-check: $(ACCESS_CASES)/footprints.txt differs from the kit's PCells (copy $< over it, rerun the unit test)"; exit 1; }
	@echo "access-footprints-check: the probe footprints of test_hbt_access equal the kit's npn13G2 Nx=1..4"
TEST_TARGETS += access-footprints-check
