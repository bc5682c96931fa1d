# =============================================================================
# layout.mk     Drawn comparator cells and their picture
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

LAYOUT_DIR     := $(BUILD)/layout
COMPARATOR_GDS := $(LAYOUT_DIR)/comp_equal.gds $(LAYOUT_DIR)/comp_weighted.gds
TRIM_GDS       := $(LAYOUT_DIR)/comp_trim.gds
LAYOUT_GDS     := $(COMPARATOR_GDS) $(TRIM_GDS)
LAYOUT_PNG     := doc/comparators_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# one run writes both comparator cells
$(COMPARATOR_GDS) &: layout/comparators.py layout/devices.py
	$(PYTHON) layout/comparators.py --out $(LAYOUT_DIR)

$(TRIM_GDS): layout/comp_trim.py layout/devices.py
	$(PYTHON) layout/comp_trim.py --out $(LAYOUT_DIR)

layout-png: $(LAYOUT_PNG)

$(LAYOUT_PNG): layout/plot.py $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py $(LAYOUT_GDS) --out $@
