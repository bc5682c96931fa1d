* demo: short full-scale ramp through core and logic
* =============================================================================
* demo.sp     64-cycle ramp after calibration, for make demo
* =============================================================================
* One sample a code, so a fresh clone shows the whole converter at work in a
* few minutes. The ramp rows use bench/ramp.sp, with four samples a code.
.param tclk=10n
.param trst={5.2*tclk}
.param tramp={72*tclk}
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/fixture.spice

* -0.45 V through calibration, then -0.4 V to +0.4 V in 64 cycles
Vd vd 0 pwl(0 -0.45 {tramp-100p} -0.45 {tramp} -0.39375 {tramp+64*tclk} 0.40625)

.control
save v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
tran 1n 1.42u 0 1n
linearize v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
wrdata codes.dat v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
.endc
.end
