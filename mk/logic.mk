# =============================================================================
# logic.mk     Digital block co-simulation library and testbench
# =============================================================================

BUILD ?= build

LOGIC_RTL  := rtl/spanfold_logic.sv
COSIM_RTL  := rtl/spanfold_cosim.sv $(LOGIC_RTL)
LOGIC_TB   := tests/logic/tb_spanfold_logic.sv

COSIM_DIR  := $(BUILD)/cosim
COSIM_WORK := $(COSIM_DIR)/work
COSIM_LIB  := $(COSIM_DIR)/spanfold_cosim.so
LOGIC_DIR  := $(BUILD)/logic
LOGIC_VVP  := $(LOGIC_DIR)/tb_spanfold_logic.vvp

.PHONY: cosim logic-test

# =============================================================================
# d_cosim library
# =============================================================================

cosim: $(COSIM_LIB)

# vlnggen names its output after the first *.v argument. With SystemVerilog
# sources only it writes ".so" and "_obj_dir", so it runs in a folder of its
# own and the library is copied out. vlnggen exits 0 even when Verilator
# fails, so success is judged by the library file alone. The output ports
# must come in the order of COSIM_OUTPUTS, or the decks' node lists would
# no longer match dout.
COSIM_OUTPUTS := VL_DATA(,dout_high,29,0) VL_DATA(,dout_low,30,0)

$(COSIM_LIB): $(COSIM_RTL) mk/logic.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice vlnggen -- --top-module spanfold_cosim \
	    $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 || true
	test -f $(COSIM_WORK)/.so || { cat $(COSIM_WORK)/vlnggen.log; false; }
	test "$$(grep VL_DATA $(COSIM_WORK)/_obj_dir/outputs.h | tr '\n' ' ')" = "$(COSIM_OUTPUTS) " \
	    || { echo "cosim output ports out of order:"; cat $(COSIM_WORK)/_obj_dir/outputs.h; false; }
	cp $(COSIM_WORK)/.so $@

# =============================================================================
# Icarus testbench
# =============================================================================

logic-test: $(LOGIC_VVP)
	vvp -n $(LOGIC_VVP)

$(LOGIC_VVP): $(LOGIC_RTL) $(LOGIC_TB)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $@ $(LOGIC_RTL) $(LOGIC_TB)
