# The shared cases the issues name (../shared/cases/c-*, inputs with known answers): CI runs each of them on every
# run, and keeps running it after its issue is resolved.
#   case-c-lib1   issue 18: a Liberty file with rg_dff_1's slow CK->Q tables halved, and one with every unate
#                 timing_sense inverted, each standing in place of the committed file: rejected, naming the cell,
#                 the arc and the table or attribute (bench/char/libverify.py against CI's re-simulation)
#   case-c-tol1   issue 19: rg_latcht_1's typ D->Q cell_rise table scaled 10.6 % off CI's re-simulation on each
#                 side (rejected) and 6.4 / 7.6 % off (accepted): the 10 % gate sits at its stated limit
# (c-dir1, issue 20, is run by pindir-check.)
CASES := $(SHARED)/cases
.PHONY: case-c-lib1 case-c-tol1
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
TEST_TARGETS += case-c-lib1 case-c-tol1
