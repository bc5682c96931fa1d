* carry: major carry between codes 31 and 32 at the fixed latency
* =============================================================================
* carry.sp     Input toggled across the major carry every cycle
* =============================================================================
.param tclk=10n
.param trst={5.2*tclk}
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/fixture.spice

* input: mid-code 31 (-6.25 mV) through calibration, then alternating with
* mid-code 32 (+6.25 mV) on every cycle from edge 72, switching midway
* between edges
Vd vd 0 pulse(-6.25m 6.25m {72*tclk} 100p 100p {tclk-100p} {2*tclk})

.control
save v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
tran 1n 1.22u 0 1n
linearize v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
wrdata codes.dat v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
.endc
.end
