# =============================================================================
# datasheet.mk     Curves of the datasheet
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

DATASHEET_RUN   ?= $(BUILD)/signoff/spanfold
DATASHEET_DRIFT := $(BUILD)/datasheet/drift
DATASHEET_MODEL := $(BUILD)/datasheet/model
DATASHEET_SWEEP := $(BUILD)/datasheet/model_sweep.csv
DATASHEET_TEMPS := -40,-10,27,55,85
DATASHEET_RUN_NAME ?= the last sign-off run in $(DATASHEET_RUN)
DATASHEET_MODEL_NAME ?= the model bench run in $(DATASHEET_MODEL)
DATASHEET_SINES ?= $(BUILD)/sines
DATASHEET_SINES_NAME ?= the make sines run in $(DATASHEET_SINES)

.PHONY: datasheet

# The linearity, ramp and calibration curves and the power table come from
# the last sign-off run in $(DATASHEET_RUN), so `make signoff` must have run
# first, and the transistor sine points from `make sines`. The frequency
# sweep reruns only the model in Icarus, from the parameters that the model
# bench extracted at each corner.
datasheet: cosim layout
	test -f $(DATASHEET_RUN)/report.json || { echo "no sign-off run in $(DATASHEET_RUN)"; false; }
	signoff sim signoff/spanfold.toml interpolation --corner tt \
	    --at temp=$(DATASHEET_TEMPS) -j 3 --out $(DATASHEET_DRIFT)
	signoff sim signoff/spanfold.toml model --corner tt,ss_cold,ff_hot --samples 0 \
	    -j 2 --out $(DATASHEET_MODEL)
	$(PYTHON) doc/model_sweep.py --model $(DATASHEET_MODEL) --out $(DATASHEET_SWEEP)
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) \
	    --run-name "$(DATASHEET_RUN_NAME)" \
	    --drift $(DATASHEET_DRIFT) --model $(DATASHEET_MODEL) \
	    --sweep $(DATASHEET_SWEEP) --model-name "$(DATASHEET_MODEL_NAME)" \
	    --sines $(DATASHEET_SINES) --sines-name "$(DATASHEET_SINES_NAME)"
