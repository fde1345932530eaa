# Pin directions (issue 20, scripts/pindir/pindir.py, docs/pin-directions.md): every view of every cell under cells/
# (.sym through `rulegrid pins`, the committed LEF, .desc, Verilog model, hand CDL *.PININFO, lib/rulegrid_*.lib)
# states the same direction for each pin, and no view lacks a pin another has (the Verilog models leave out the
# supplies and VB). Text only, a few seconds.
#   make pindir-check   the committed kit passes; damaged copies made at run time are each caught naming their cell
#                       and pin; each case of PINDIR_CASES (its LEF standing in place of the committed one) is rejected
PY3          ?= python3
PINDIR_PY    := scripts/pindir/pindir.py
PINDIR_CASES ?= $(SHARED)/cases/c-dir1
.PHONY: pindir-check
pindir-check: $(RULEGRID) $(PINDIR_PY)
	@$(PY3) $(PINDIR_PY) check --rulegrid $(RULEGRID)
	@rm -rf $(BUILD)/pindir
	@$(PY3) $(PINDIR_PY) selftest --rulegrid $(RULEGRID) --work $(BUILD)/pindir/selftest
	@$(PY3) $(PINDIR_PY) case --rulegrid $(RULEGRID) --work $(BUILD)/pindir/cases $(addprefix --case ,$(PINDIR_CASES))
	@echo "pindir-check: the kit's views agree on every pin's direction; damaged copies and $(notdir $(PINDIR_CASES)) rejected"
TEST_TARGETS += pindir-check
