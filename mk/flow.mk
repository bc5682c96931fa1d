# =============================================================================
# flow.mk     Stock OpenROAD flow of the logic
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

FLOW_OUT := $(BUILD)/flow

.PHONY: flow

flow:
	$(PYTHON) flow/flow.py --out $(FLOW_OUT)
