# PRBS7 eye and maximum data rate of a buffer's extracted netlist (bench/eye/eye.py; issue 12). Not in CI (minutes
# per corner); the figures go to docs/buffers.md with this command.
#   make eye CELL=x          typ and slow: maximum rate (opening >= 90 % of the stated differential swing)
#   make eye-png CELL=x RATE=25 CORNER=typ   the eye at one rate as build/eye/x_<corner>_<rate>G.png
CORNER ?= typ
RATE   ?= 25
.PHONY: eye eye-png
eye: $(BUILD)/char/$(CELL)/char.json
	$(PY3) bench/eye/eye.py --cell $(CELL) --corner typ --out $(BUILD)/eye/$(CELL)
	$(PY3) bench/eye/eye.py --cell $(CELL) --corner slow --out $(BUILD)/eye/$(CELL)
eye-png: $(BUILD)/char/$(CELL)/char.json | venv
	$(PY3) bench/eye/eye.py --cell $(CELL) --corner $(CORNER) --rates $(RATE) --out $(BUILD)/eye/$(CELL)-png \
	  --png $(BUILD)/eye/$(CELL)_$(CORNER)_$(RATE)G.png
