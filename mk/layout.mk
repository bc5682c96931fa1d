# =============================================================================
# layout.mk     Drawn comparator cells
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

LAYOUT_DIR := $(BUILD)/layout
LAYOUT_GDS := $(LAYOUT_DIR)/comp_equal.gds $(LAYOUT_DIR)/comp_weighted.gds

.PHONY: layout

layout: $(LAYOUT_GDS)

# one run writes both cells
$(LAYOUT_GDS) &: layout/comparators.py
	$(PYTHON) layout/comparators.py --out $(LAYOUT_DIR)
