# Device-area share of a built cell (issue 11): union of the PCell instances' boxes (rings included) over the
# cell area.   make area-share CELL=x   (one line; scripts/area_share.py)
.PHONY: area-share
area-share: $(BUILD)/cells/$(CELL)/$(CELL).gds
	@$(KIT_PYTHON) scripts/area_share.py --gds $< --cell $(CELL)
