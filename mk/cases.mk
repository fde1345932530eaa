# The shared cases the issues name (../shared/cases/c-*, inputs with known answers): CI runs each of them on every
# run, and keeps running it after its issue is resolved.
#   case-c-lib1   issue 18: a Liberty file with rg_dff_1's slow CK->Q tables halved, and one with every unate
#                 timing_sense inverted, each standing in place of the committed file: rejected, naming the cell,
#                 the arc and the table or attribute (bench/char/libverify.py against CI's re-simulation)
#   case-c-tol1   issue 19: rg_latcht_1's typ D->Q cell_rise table scaled 10.6 % off CI's re-simulation on each
#                 side (rejected) and 6.4 / 7.6 % off (accepted): the 10 % gate sits at its stated limit
#   case-c-vce1   issue 28: three copies of the CI run of the extracted q = 4 macro (prbs-macro-xci: deck, out.dat,
#                 ngspice.log) with one HBT's Vce set just past the 1.6 V rating, once on the first VCE line, once on
#                 the last, and once just inside; judged again by bench/prbsx/xrun.py --reuse with the CI run's own
#                 arguments (PRBSX_CI_ARGS, mk/prbsx.mk): the two hot ones FAIL naming that HBT, the third passes on
#                 Vce with it as the worst. (Every other judged extreme: extremes-check, mk/char.mk.)
# (c-dir1, issue 20, is run by pindir-check.)
CASES := $(SHARED)/cases
.PHONY: case-c-lib1 case-c-tol1 case-c-vce1
case-c-lib1: lib-resim-check
	@d=$(CASES)/c-lib1; \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/slow-delay-halved/rulegrid_slow.lib --expect reject \
	  --names "rg_dff_1 slow" "CK->Q" "cell_" && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/sense-swapped/rulegrid_typ.lib --expect reject \
	  --names "rg_latcht_1 typ" "D->Q" "timing_sense"
case-c-tol1: lib-resim-check
	@d=$(CASES)/c-tol1; w="D->Q cell_rise at 15 ps, 15 fF"; \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_plus12.lib --expect reject --names "rg_latcht_1 typ" "$$w" && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_minus9.5.lib --expect reject --names "rg_latcht_1 typ" "$$w" && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_plus7.lib --expect accept && \
	$(LIBV) case $(LIBV_ARGS) --replace $$d/rulegrid_typ_minus7.lib --expect accept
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
TEST_TARGETS += case-c-lib1 case-c-tol1 case-c-vce1
