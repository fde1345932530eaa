# Wire capacitance per um (issue 9): test wires drawn by bench/wirecap/wirecap_gds.py, extracted with klayout-pex
# (2.5D, CC mode, as `make pex`). `rulegrid size` reads bench/wirecap/results/wire_cap.csv for the follower loads.
#   make wirecap          build/wirecap/wire_cap.csv
#   make wirecap-update   copies it into bench/wirecap/results (committed)
# Checks in TEST_TARGETS: wirecap-check (committed = regenerated), wirecap-damage-check (the dense case without its
# neighbours gives another figure, and the comparison catches it).
WIRECAP_SRC   := bench/wirecap
WIRECAP_BUILD := $(BUILD)/wirecap
WIRECAP_LEN   := 40

# $(call wirecap_run,dir,extra -rd args)
define wirecap_run
	@rm -rf $(1) && mkdir -p $(1)/tmp
	TMPDIR=$$(cd $(1)/tmp && pwd) klayout -zz -r $(WIRECAP_SRC)/wirecap_gds.py -rd out=$(1)/wirecap.gds -rd length=$(WIRECAP_LEN) $(2)
	PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) TMPDIR=$$(cd $(1)/tmp && pwd) $(KPEX) extract --pdk ihp-sg13g2 --gds $(1)/wirecap.gds \
	  --cell wirecap --schematic $(WIRECAP_SRC)/wirecap.cdl --2.5D --mode CC --out-dir $(1)/pex --threads 2 > $(1)/kpex.log 2>&1 \
	  || { tail -20 $(1)/kpex.log; exit 1; }
	$(PY3) $(WIRECAP_SRC)/extract.py $$(ls $(1)/pex/*/wirecap_k25d_pex_netlist.spice) $(WIRECAP_LEN) $(1)/wire_cap.csv
endef

.PHONY: wirecap wirecap-update wirecap-check wirecap-damage-check
wirecap: $(WIRECAP_BUILD)/wire_cap.csv
$(WIRECAP_BUILD)/wire_cap.csv: $(WIRECAP_SRC)/wirecap_gds.py $(WIRECAP_SRC)/wirecap.cdl $(WIRECAP_SRC)/extract.py | venv
	$(call wirecap_run,$(WIRECAP_BUILD),)

wirecap-update: wirecap
	cp $(WIRECAP_BUILD)/wire_cap.csv $(WIRECAP_SRC)/results/

wirecap-check: wirecap
	@diff -u $(WIRECAP_SRC)/results/wire_cap.csv $(WIRECAP_BUILD)/wire_cap.csv \
	  || { echo "wirecap-check: committed wire_cap.csv differs from a fresh 'make wirecap'"; exit 1; }
	@echo "wirecap-check: committed wire capacitances equal the extracted ones"
TEST_TARGETS += wirecap-check

wirecap-damage-check: | venv
	$(call wirecap_run,$(WIRECAP_BUILD)-damaged,-rd no_neighbours=1)
	@if diff -q $(WIRECAP_SRC)/results/wire_cap.csv $(WIRECAP_BUILD)-damaged/wire_cap.csv > /dev/null; then \
	  echo "wirecap-damage-check: removing the neighbours was NOT caught"; exit 1; fi
	@grep '^B,' $(WIRECAP_SRC)/results/wire_cap.csv $(WIRECAP_BUILD)-damaged/wire_cap.csv
	@echo "wirecap-damage-check: dense case without neighbours caught"
TEST_TARGETS += wirecap-damage-check
