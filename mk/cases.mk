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
# (c-dir1, issue 20, is run by pindir-check.)
# The Liberty cases run on twins (bench/char/case_twins.py, build/cases): today's file of the corner with exactly the
# change the case's README names; the check there proves each shared file and its twin differ only in the limit
# lines of issue 27 (liberty.LIMIT_ATTRS) and the one line named in case_twins.STALE, and its selftest that a twin
# made with the change done differently is told apart. Same expected verdicts and names as on the shared files.
CASES := $(SHARED)/cases
TWINS := $(BUILD)/cases
.PHONY: case-c-lib1 case-c-tol1 case-c-lim1 case-c-hdr1 case-twins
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
