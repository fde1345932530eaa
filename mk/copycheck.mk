# Kit-copy check (issue 8): no rulegrid cell equal to a cell of sg13g2_stdcell or sg13g2_io
# (KLayout XOR of Activ, GatPoly, Metal1 in 8 orientations; scripts/copycheck/copycheck.py).
#   make copy-check          every cell with a symbolic source against both kit libraries
#   make copy-check-damage   a kit cell's geometry saved under a rulegrid name in a scratch library is caught
COPY_PY   := scripts/copycheck/copycheck.py
COPY_KIT  := --kit-gds $(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds --kit-gds $(KIT)/libs.ref/sg13g2_io/gds/sg13g2_io.gds
COPY_DAMAGE_KIT_CELL ?= sg13g2_dfrbp_1
.PHONY: copy-check copy-check-damage
copy-check: $(BUILD)/copycheck/copycheck.ok
$(BUILD)/copycheck/copycheck.ok: $(foreach c,$(CHECK_CELLS),$(BUILD)/cells/$(c)/$(c).gds) $(COPY_PY)
	@rm -f $@; mkdir -p $(dir $@)
	$(KIT_PYTHON) $(COPY_PY) $(foreach c,$(CHECK_CELLS),--cell $(c)=$(BUILD)/cells/$(c)/$(c).gds) $(COPY_KIT) --report $@.log
	@cp $@.log $@
copy-check-damage: $(BUILD)/copycheck/damage.ok
$(BUILD)/copycheck/damage.ok: $(BUILD)/copycheck/copycheck.ok $(COPY_PY)
	@rm -f $@
	$(KIT_PYTHON) $(COPY_PY) --make-scratch $(BUILD)/copycheck/scratch.gds $(COPY_KIT) --kit-cell $(COPY_DAMAGE_KIT_CELL) --as $(firstword $(CHECK_CELLS))
	@scripts/em/expect_fail.sh $(BUILD)/copycheck/damage.log $(KIT_PYTHON) $(COPY_PY) \
	  --cell $(firstword $(CHECK_CELLS))=$(BUILD)/copycheck/scratch.gds $(COPY_KIT) | tee $@
TEST_TARGETS += copy-check copy-check-damage
