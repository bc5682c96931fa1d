# =============================================================================
# config.mk     Stock-flow settings for spanfold_logic on sky130hd
# =============================================================================

FLOW_DIR  := $(dir $(lastword $(MAKEFILE_LIST)))
REPO_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = spanfold_logic
export DESIGN_NICKNAME    = spanfold_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(REPO_ROOT)/rtl/spanfold_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(REPO_ROOT)/flow/spanfold_logic.sdc

# The platform's full-adder cells left the decode's ones count 0.04 ns short
# at the slow corner before any derate, so ABC maps the adders instead.
export ADDER_MAP_FILE :=

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# -----------------------------------------------------------------------------
# Corners and repair
# -----------------------------------------------------------------------------
# ss_n40C_1v60 is the slowest library below ss_cold's 1.7 V, and ff_n40C_1v95
# is faster than ff_100C_1v95, which covers ff_hot.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
export NUM_CORES = 1
