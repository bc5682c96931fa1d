# =============================================================================
# datasheet.mk     Curves of the datasheet
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

DATASHEET_RUN   ?= $(BUILD)/signoff/spanfold
DATASHEET_DRIFT := $(BUILD)/datasheet/drift
DATASHEET_MODEL := $(BUILD)/datasheet/model
DATASHEET_TEMPS := -40,-10,27,55,85
DATASHEET_RUN_NAME ?= the last sign-off run in $(DATASHEET_RUN)

.PHONY: datasheet

# The linearity, ramp and calibration curves come from the last sign-off
# run in $(DATASHEET_RUN), so `make signoff` must have run first.
datasheet: cosim layout
	test -f $(DATASHEET_RUN)/report.json || { echo "no sign-off run in $(DATASHEET_RUN)"; false; }
	signoff sim signoff/spanfold.toml interpolation --corner tt \
	    --at temp=$(DATASHEET_TEMPS) -j 3 --out $(DATASHEET_DRIFT)
	signoff sim signoff/spanfold.toml model --corner tt --samples 0 --out $(DATASHEET_MODEL)
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) \
	    --run-name "$(DATASHEET_RUN_NAME)" \
	    --drift $(DATASHEET_DRIFT) --model $(DATASHEET_MODEL)
