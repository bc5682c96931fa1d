* ramp150: full-scale ramp at 150 MS/s through core and logic
* =============================================================================
* ramp150.sp     The ramp at the 150 MS/s stretch rate
* =============================================================================
.param tclk=6.6667n
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/ramp_body.spice

.control
save v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
tran 1n 2.2533u 0 1n
linearize v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
wrdata codes.dat v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
.endc
.end
