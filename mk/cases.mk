# The shared cases the issues name (../shared/cases/c-*, inputs with known answers): CI runs each of them on every
# run, and keeps running it after its issue is resolved.
#   case-c-lib1   issue 18: a Liberty file with rg_dff_1's slow CK->Q tables halved, and one with every unate
#                 timing_sense inverted, each standing in place of the committed file: rejected, naming the cell,
#                 the arc and the table or attribute (bench/char/libverify.py against CI's re-simulation)
#   case-c-tol1   issue 19: rg_latcht_1's typ D->Q cell_rise table scaled 10.6 % off CI's re-simulation on each
#                 side (rejected) and 6.4 / 7.6 % off (accepted): the 10 % gate sits at its stated limit
#   case-c-lim1   issue 27: one rg_sel2_1 driven with 200 ps and loaded with 300 fF, past its tables (60 ps, 80 fF):
#                 OpenSTA (the case's own beyond.tcl, run from the root) must report max_slew on every input pin and
#                 max_capacitance on Z and ZN, at the limits lib/rulegrid_typ.lib states; the same script on that file
#                 without its limits must be caught (bench/char/sta_check.py --case)
#   case-c-hdr1   issue 29: the slow and the fast file with the typical corner's header conditions: rejected, naming
#                 the file, each attribute and both values (libverify.py against the conditions CI's runs ran at)
#   case-c-vce1   issue 28: three copies of the CI run of the extracted q = 4 macro (prbs-macro-xci: deck, out.dat,
#                 ngspice.log) with one HBT's Vce set just past the 1.6 V rating, once on the first VCE line, once on
#                 the last, and once just inside; judged again by bench/prbsx/xrun.py --reuse with the CI run's own
#                 arguments (PRBSX_CI_ARGS, mk/prbsx.mk): the two hot ones FAIL naming that HBT, the third passes on
#                 Vce with it as the worst. (Every other judged extreme: extremes-check, mk/char.mk.)
# (c-dir1, issue 20, is run by pindir-check.)
# The Liberty cases run on twins (bench/char/case_twins.py, build/cases): today's file of the corner with exactly the
# change the case's README names; the check there proves each shared file and its twin differ only in the limit
# lines of issue 27 (liberty.LIMIT_ATTRS) and the one line named in case_twins.STALE, and its selftest that a twin
# made with the change done differently is told apart. Same expected verdicts and names as on the shared files.
CASES := $(SHARED)/cases
TWINS := $(BUILD)/cases
.PHONY: case-c-lib1 case-c-tol1 case-c-lim1 case-c-hdr1 case-twins case-c-vce1
case-twins: $(TWINS)/twins.ok
# (mk/char.mk, which names CHAR_SRC, is read after this file: prerequisites name bench/char)
$(TWINS)/twins.ok: lib/rulegrid_typ.lib lib/rulegrid_slow.lib lib/rulegrid_fast.lib bench/char/case_twins.py bench/char/liberty.py \
    $(wildcard $(CASES)/c-lib1/*/*.lib $(CASES)/c-tol1/*.lib $(CASES)/c-hdr1/*/*.lib)
	@mkdir -p $(TWINS); rm -f $@
	@$(PY3) $(CHAR_SRC)/case_twins.py --cases $(CASES) --lib lib --out $(TWINS) --selftest > $(TWINS)/twins.log \
	  || { cat $(TWINS)/twins.log; echo "case-twins: a twin is not the shared file's change (see above)"; exit 1; }
	@cut -c1-200 $(TWINS)/twins.log; cp $(TWINS)/twins.log $@
case-c-lib1: lib-resim-check $(TWINS)/twins.ok
	@d=$(TWINS)/c-lib1; \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/slow-delay-halved/rulegrid_slow.lib --expect reject \
	  --names "rg_dff_1 slow" "CK->Q" "cell_" && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/sense-swapped/rulegrid_typ.lib --expect reject \
	  --names "rg_latcht_1 typ" "D->Q" "timing_sense"
case-c-tol1: lib-resim-check $(TWINS)/twins.ok
	@d=$(TWINS)/c-tol1; w="D->Q cell_rise at 15 ps, 15 fF"; \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_plus12.lib --expect reject --names "rg_latcht_1 typ" "$$w" && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_minus9.5.lib --expect reject --names "rg_latcht_1 typ" "$$w" && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_plus7.lib --expect accept && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_minus7.lib --expect accept
case-c-lim1: lib/rulegrid_typ.lib bench/char/sta_check.py bench/char/liberty.py
	@$(PY3) $(CHAR_SRC)/sta_check.py --case $(CASES)/c-lim1/beyond.tcl --out $(TWINS)/c-lim1
# the README's truth: slow 85 C / VDD 2.745 V, fast 27 C / VDD 3.355 V; the damaged files say 27 C / 3.05 V
case-c-hdr1: lib-resim-check $(TWINS)/twins.ok
	@d=$(TWINS)/c-hdr1; f=rulegrid_slow.lib; \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/slow-as-typ/$$f --expect reject \
	  --names $$f "nom_temperature 27 in the file" "ran at 85 C" \
	  --names $$f "operating_conditions temperature 27 in the file" "ran at 85 C" \
	  --names $$f "nom_voltage 3.05 in the file" "ran at VDD 2.745 V" \
	  --names $$f "operating_conditions voltage 3.05 in the file" "ran at VDD 2.745 V" \
	  --names $$f "voltage_map VDD 3.05 in the file" "ran at VDD 2.745 V" \
	  --names $$f "comment: temperature 27" "ran with 85" \
	  --names $$f "comment: VDD 3.05" "ran with 2.745" && \
	f=rulegrid_fast.lib; \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/fast-as-typ/$$f --expect reject \
	  --names $$f "nom_voltage 3.05 in the file" "ran at VDD 3.355 V" \
	  --names $$f "operating_conditions voltage 3.05 in the file" "ran at VDD 3.355 V" \
	  --names $$f "voltage_map VDD 3.05 in the file" "ran at VDD 3.355 V" \
	  --names $$f "comment: VDD 3.05" "ran with 3.355"
TEST_TARGETS += case-twins case-c-lib1 case-c-tol1 case-c-lim1 case-c-hdr1
# folder:HBT:worst Vce (V):verdict of the Vce check, as ../shared/cases/c-vce1/README.md states them
C_VCE1 := hot-first:xm.xu_x0__n49:1.610:FAIL hot-last:xm.xu_b1__n15:1.610:FAIL inside-last:xm.xu_b1__n15:1.590:PASS
case-c-vce1: prbsx-ci-cellwire prbs-macro-sim $(BUILD)/sizing/sizing.md
	@set -uo pipefail; bad=0; for spec in $(C_VCE1); do IFS=: read -r f hbt v want <<< "$$spec"; \
	  d=$(BUILD)/cases/c-vce1/$$f; rm -rf $$d; mkdir -p $(BUILD)/cases/c-vce1; cp -r $(CASES)/c-vce1/$$f $$d; \
	  chmod -R u+w $$d; rc=0; python3 bench/prbsx/xrun.py $(PRBSX_CI_ARGS) --reuse --out $$d > $$d.log 2>&1 || rc=$$?; \
	  r=$$d/result.txt; [ -f $$r ] || { cat $$d.log; echo "case-c-vce1 $$f: no verdict"; bad=1; continue; }; \
	  head=$$(head -1 $$r); why=""; \
	  grep -q "HBTs measured" $$r && why="$$why; not every HBT's Vce read ($$(grep -m1 'HBTs measured' $$r))"; \
	  case "$$head" in *"worst HBT Vce $$v V ($$hbt, "*) ;; *) why="$$why; the worst HBT is not $$hbt at $$v V";; esac; \
	  if [ $$want = FAIL ]; then \
	    [ $$rc != 0 ] && [ "$${head#PRBS-MACRO-XRUN FAIL }" != "$$head" ] || why="$$why; the run was not failed"; \
	    grep -qF "Vce: $$hbt reaches $$v V, not below" $$r || why="$$why; no Vce failure naming $$hbt at $$v V"; \
	  else grep -q "^Vce: .* reaches" $$r && why="$$why; failed on Vce: $$(grep -m1 '^Vce: .* reaches' $$r)"; fi; \
	  vce=$$(grep -o "worst HBT Vce [^)]*)" <<< "$$head" || true); \
	  if [ -z "$$why" ]; then echo "case-c-vce1 $$f: $$want on Vce as expected: $$vce; run $${head:16:4} (exit $$rc)$$(grep -m1 '^Vce: .* reaches' $$r | sed 's/^/: /')"; \
	  else cat $$r; echo "case-c-vce1 $$f: WRONG (expected $$want naming $$hbt at $$v V)$$why"; bad=1; fi; \
	done; [ $$bad = 0 ] && echo "case-c-vce1: each HBT just past the rating fails, first or last, and the one just inside passes"
TEST_TARGETS += case-c-vce1
