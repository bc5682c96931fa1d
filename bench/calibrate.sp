* calibrate: reset release to cal_done through core and logic
* =============================================================================
* calibrate.sp     Calibration length and trim result
* =============================================================================
.param tclk=10n
.param trst={5.2*tclk}
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/fixture.spice

Vd vd 0 0

.control
save v(vd) v(clk) v(code_a) v(done_a) v(trim_a) v(zero_a)
+ v(ctrim0_a) v(ctrim1_a) v(ctrim2_a) v(ctrim3_a)
+ v(ctrim4_a) v(ctrim5_a) v(ctrim6_a) v(ctrim7_a)
tran 1n 800n 0 1n
linearize v(vd) v(clk) v(code_a) v(done_a) v(trim_a) v(zero_a)
+ v(ctrim0_a) v(ctrim1_a) v(ctrim2_a) v(ctrim3_a)
+ v(ctrim4_a) v(ctrim5_a) v(ctrim6_a) v(ctrim7_a)
wrdata codes.dat v(vd) v(clk) v(code_a) v(done_a) v(trim_a)
wrdata trims.dat v(zero_a) v(ctrim0_a) v(ctrim1_a) v(ctrim2_a) v(ctrim3_a)
+ v(ctrim4_a) v(ctrim5_a) v(ctrim6_a) v(ctrim7_a)
.endc
.end
