# =============================================================================
# Makefile     Build, demo and checks of the Spanfold converter
# =============================================================================

BUILD   ?= build
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid demo check test signoff clean

all: cosim gmid demo

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/datasheet.mk
include mk/sines.mk
include mk/powerup.mk
include mk/flow.mk

# -----------------------------------------------------------------------------
# gm/ID tables
# -----------------------------------------------------------------------------
gmid: $(BUILD)/gmid/summary.txt

$(BUILD)/gmid/summary.txt: spanfold/gmid.py spanfold/corners.py
	$(PYTHON) spanfold/gmid.py --out $(BUILD)/gmid > /dev/null

# -----------------------------------------------------------------------------
# Typical ramp demo, 64 cycles after calibration
# -----------------------------------------------------------------------------
demo: cosim gmid layout
	signoff sim signoff/spanfold.toml demo --corner tt
	cat $(BUILD)/signoff/spanfold.sim.demo/spec/demo/tt/post.log
	mkdir -p $(BUILD)/demo
	cp $(BUILD)/signoff/spanfold.sim.demo/spec/demo/tt/ramp_tt.png $(BUILD)/demo/ramp_tt.png

# -----------------------------------------------------------------------------
# Core floorplan and the wire loads taken from it
# -----------------------------------------------------------------------------
.PHONY: floorplan

floorplan: layout
	$(PYTHON) doc/floorplan.py --gds $(BUILD)/layout --out doc --netlists spice

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
check: test signoff

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	@for config in $(SIGNED); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD)
