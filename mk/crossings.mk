# =============================================================================
# crossings.mk     Block benches at the specification's range crossings
# =============================================================================

BUILD  ?= build
PYTHON ?= python3

CROSSINGS_CONFIG  := crossings/spanfold_crossings.toml
CROSSINGS_OUT     := $(BUILD)/crossings
CROSSINGS_RUNS    := $(CROSSINGS_OUT)/sim
CROSSINGS_LOG     := $(CROSSINGS_OUT)/sim.log
CROSSINGS_TABLE   := doc/range_crossings_table.rst
CROSSINGS_CORNERS := ss_cold_1v7_low,ff_hot_1v7_low,ff_hot_1v7_high,ff_cold_1v8_high,ff_hot_1v8_high,ss_cold_1v8_low,ss_hot_1v8_low
CROSSINGS_BENCHES := folder_dc stage_ac interpolation input_mux trim_dac comparator offset_array linearity calibrate model

# The model bench prints its extracted parameters as well, and only its
# SNDR figures go in the table.
CROSSINGS_FIGURES := model=sndr_db,sndr_25mhz_db,sndr_150msps_db

CROSSINGS_GATHER  := $(PYTHON) crossings/gather.py --config $(CROSSINGS_CONFIG) \
                     --log $(CROSSINGS_LOG) --runs $(CROSSINGS_RUNS) \
                     --benches $(CROSSINGS_BENCHES) --figures $(CROSSINGS_FIGURES) \
                     --out $(CROSSINGS_TABLE)

.PHONY: crossings crossings-table

# =============================================================================
# Runs
# =============================================================================

# The table is written even when a run fails, so that the failure is on
# record. The target then fails with the exit code of signoff sim.
crossings: cosim layout
	mkdir -p $(CROSSINGS_OUT)
	@status=0; \
	signoff sim -j 2 $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) \
	    --corner $(CROSSINGS_CORNERS) --samples 0 --out $(CROSSINGS_RUNS) \
	    > $(CROSSINGS_LOG) 2>&1 || status=$$?; \
	cat $(CROSSINGS_LOG); \
	$(CROSSINGS_GATHER) || exit 1; \
	exit $$status

# =============================================================================
# Table from the last run
# =============================================================================

crossings-table:
	$(CROSSINGS_GATHER)
