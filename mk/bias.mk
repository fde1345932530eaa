# rg_bias_1 bench (issue 9, bench/bias/bias.py): the hand CDL at typ/slow/fast x VDD 0.9/1.0/1.1; tail current per
# finger against the tail's drain voltage, start-up, ringing, VB output impedance.
#   make bias          -> build/bias (bias_tail.csv, bias_summary.csv, report.md)
#   make bias-update   copies them into bench/bias/results (committed; `rulegrid size` reads bias_summary.csv)
# Checks in TEST_TARGETS: bias-check (spread within +-10 %, start-up, no ringing, committed = regenerated) and
# bias-damage-check (the reference resistor doubled changes the committed results and is caught).
BIAS_SRC   := bench/bias
BIAS_BUILD := $(BUILD)/bias
BIAS_CDL   := cells/rg_bias_1/rg_bias_1.cdl
BIAS_FILES := bias_tail.csv bias_summary.csv report.md
BIAS_ARGS   = --bias-cdl $(BIAS_CDL) --budget $(BUILD)/sizing/budget.csv \
  --spiceinit $(KIT)/libs.tech/ngspice/.spiceinit --jobs $(or $(BIAS_JOBS),2)

.PHONY: bias bias-update bias-check bias-damage-check
bias: $(BIAS_BUILD)/report.md
$(BIAS_BUILD)/report.md: $(BIAS_CDL) $(BIAS_SRC)/bias.py bench/common/cellkit.py $(BUILD)/sizing/sizing.md
	$(PY3) $(BIAS_SRC)/bias.py $(BIAS_ARGS) --out $(BIAS_BUILD) --check > $(BIAS_BUILD).log 2>&1 \
	  || { cat $(BIAS_BUILD).log; exit 1; }

bias-update: bias
	cp $(addprefix $(BIAS_BUILD)/,$(BIAS_FILES)) $(BIAS_SRC)/results/

bias-check: bias
	@for f in $(BIAS_FILES); do diff -u $(BIAS_SRC)/results/$$f $(BIAS_BUILD)/$$f \
	  || { echo "bias-check: $(BIAS_SRC)/results/$$f differs from a fresh 'make bias' (run make bias-update)"; exit 1; }; done
	@grep -E '^Spread' $(BIAS_BUILD)/report.md
	@echo "bias-check: rg_bias_1 starts, does not ring, holds the tails within the tolerance; results committed"
TEST_TARGETS += bias-check

bias-damage-check: $(BUILD)/sizing/sizing.md
	@rm -rf $(BIAS_BUILD)-damaged
	@$(PY3) $(BIAS_SRC)/bias.py $(BIAS_ARGS) --out $(BIAS_BUILD)-damaged --damage double-ra > $(BIAS_BUILD)-damaged.log 2>&1 \
	  || { cat $(BIAS_BUILD)-damaged.log; echo "bias-damage-check: the damaged run failed to run"; exit 1; }
	@if diff -q $(BIAS_SRC)/results/bias_summary.csv $(BIAS_BUILD)-damaged/bias_summary.csv >/dev/null; then \
	  echo "bias-damage-check: a doubled reference resistor was NOT caught"; exit 1; fi
	@grep -E '^i_finger_mid' $(BIAS_SRC)/results/bias_summary.csv $(BIAS_BUILD)-damaged/bias_summary.csv
	@echo "bias-damage-check: doubled reference resistor caught (committed results differ)"
TEST_TARGETS += bias-damage-check
