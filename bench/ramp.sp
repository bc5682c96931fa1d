* ramp: full-scale ramp at 100 MS/s through core and logic
* =============================================================================
* ramp.sp     256-cycle full-scale ramp with overdriven ends
* =============================================================================
.param tclk=10n
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/ramp_body.spice

.control
save v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
tran 1n 3.38u 0 1n
linearize v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
wrdata codes.dat v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
.endc
.end
