# =============================================================================
# spanfold_logic.sdc     Clock and port timing of the converter logic
# =============================================================================

current_design spanfold_logic

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
# 100 MHz with the 100 ps edges of the benches' clock source
create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.100 [get_ports clk]

# -----------------------------------------------------------------------------
# Comparator inputs
# -----------------------------------------------------------------------------
# The logic and the core's clock buffer (spice/clock_buffer.spice) share the
# clk pin, and the comparators decide on the buffered clock and drive fine
# and coarse through spice/digital_buffer.spice. The delays therefore count
# from clk ahead of the buffer, so the logic's own tree latency enters every
# check. Values are the comparator bench's delays from its clock source to the
# buffered output (bench/comparator.sp, signoff sim comparator, extracted
# comp_equal and comp_weighted), rounded outward.
#
#   corner    source_min_delay_ns  source_delay_ns
#   tt        1.265                1.524
#   ss_cold   1.954                2.147
#   ff_hot    0.966                1.295
#
# The bench's delay_ns and min_delay_ns (1.666 and 0.778 ns at worst) count
# from the buffered clock, and delay_ns ends at the latch output, ahead of the
# digital buffer, so neither is used here.
set comparator_inputs [get_ports {fine[*] coarse[*]}]
set_input_delay -clock clk -max 2.15 $comparator_inputs
set_input_delay -clock clk -min 0.96 $comparator_inputs

# digital buffer edge into 50 fF, slowest at ss_cold (buffer_rise_ps 133)
set_input_transition 0.133 $comparator_inputs

# -----------------------------------------------------------------------------
# Reset
# -----------------------------------------------------------------------------
# The whole-circuit decks release rst_n at 5.2 periods with rising edges at
# half periods (bench/fixture.spice), 7 ns after an edge.
set_input_delay -clock clk 7.0 [get_ports rst_n]
set_input_transition 0.100 [get_ports rst_n]

# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
# code and cal_done are read by the benches half a period after the rising
# edge (bench/codes_post.py). trim, cal_en, zero and ctrim feed the trim
# DACs, the input mux and the fold-line gates through digital buffers. A
# trial set on one edge is first decided on the next, so these outputs get
# the same half period and the blocks behind them the other half. Each
# output is loaded with a digital buffer's input (about 4 fF) and its wire.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
