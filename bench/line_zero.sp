* line_zero: fold lines shorted and released by the zero input
* =============================================================================
* line_zero.sp     Zero-high residual and line settling after zero falls
* =============================================================================
.include spice/spanfold_core.spice
.include bench/sources.spice

* =============================================================================
* Input and static controls
* =============================================================================

* 1 LSB below threshold 32, where B lies 1 LSB from its peak and A is at 38 %
* of its own
Vd  vd 0 -12.5m

* clock held low, signal path selected, trim code 1000, comparator trims at
* rest
Vclk   clk    0 0
Vcal   cal_en 0 0
Vtrim3 trim3  0 {vddd}
Vtrim2 trim2  0 0
Vtrim1 trim1  0 0
Vtrim0 trim0  0 0
Vctrim0_5 ctrim0_5 0 0
Vctrim0_4 ctrim0_4 0 0
Vctrim0_3 ctrim0_3 0 0
Vctrim0_2 ctrim0_2 0 0
Vctrim0_1 ctrim0_1 0 0
Vctrim0_0 ctrim0_0 0 0
Vctrim1_5 ctrim1_5 0 0
Vctrim1_4 ctrim1_4 0 0
Vctrim1_3 ctrim1_3 0 0
Vctrim1_2 ctrim1_2 0 0
Vctrim1_1 ctrim1_1 0 0
Vctrim1_0 ctrim1_0 0 0
Vctrim2_5 ctrim2_5 0 0
Vctrim2_4 ctrim2_4 0 0
Vctrim2_3 ctrim2_3 0 0
Vctrim2_2 ctrim2_2 0 0
Vctrim2_1 ctrim2_1 0 0
Vctrim2_0 ctrim2_0 0 0
Vctrim3_5 ctrim3_5 0 0
Vctrim3_4 ctrim3_4 0 0
Vctrim3_3 ctrim3_3 0 0
Vctrim3_2 ctrim3_2 0 0
Vctrim3_1 ctrim3_1 0 0
Vctrim3_0 ctrim3_0 0 0
Vctrim4_5 ctrim4_5 0 0
Vctrim4_4 ctrim4_4 0 0
Vctrim4_3 ctrim4_3 0 0
Vctrim4_2 ctrim4_2 0 0
Vctrim4_1 ctrim4_1 0 0
Vctrim4_0 ctrim4_0 0 0
Vctrim5_5 ctrim5_5 0 0
Vctrim5_4 ctrim5_4 0 0
Vctrim5_3 ctrim5_3 0 0
Vctrim5_2 ctrim5_2 0 0
Vctrim5_1 ctrim5_1 0 0
Vctrim5_0 ctrim5_0 0 0
Vctrim6_5 ctrim6_5 0 0
Vctrim6_4 ctrim6_4 0 0
Vctrim6_3 ctrim6_3 0 0
Vctrim6_2 ctrim6_2 0 0
Vctrim6_1 ctrim6_1 0 0
Vctrim6_0 ctrim6_0 0 0
Vctrim7_5 ctrim7_5 0 0
Vctrim7_4 ctrim7_4 0 0
Vctrim7_3 ctrim7_3 0 0
Vctrim7_2 ctrim7_2 0 0
Vctrim7_1 ctrim7_1 0 0
Vctrim7_0 ctrim7_0 0 0

* Zero is high through the operating point and falls at 20 ns with a 100 ps
* edge. The SR latches leave the operating point metastable and resolve by
* about 11 ns at ss_cold, kicking the lines by some 30 uV, so the edge waits
* for them.
Vzero zero 0 pwl(0 {vddd} 20n {vddd} 20.1n 0)

Xcore vdda vddd 0 vinp vinn reft refb ibias clk cal_en
+ trim3 trim2 trim1 trim0 zero
+ ctrim0_5 ctrim0_4 ctrim0_3 ctrim0_2 ctrim0_1 ctrim0_0
+ ctrim1_5 ctrim1_4 ctrim1_3 ctrim1_2 ctrim1_1 ctrim1_0
+ ctrim2_5 ctrim2_4 ctrim2_3 ctrim2_2 ctrim2_1 ctrim2_0
+ ctrim3_5 ctrim3_4 ctrim3_3 ctrim3_2 ctrim3_1 ctrim3_0
+ ctrim4_5 ctrim4_4 ctrim4_3 ctrim4_2 ctrim4_1 ctrim4_0
+ ctrim5_5 ctrim5_4 ctrim5_3 ctrim5_2 ctrim5_1 ctrim5_0
+ ctrim6_5 ctrim6_4 ctrim6_3 ctrim6_2 ctrim6_1 ctrim6_0
+ ctrim7_5 ctrim7_4 ctrim7_3 ctrim7_2 ctrim7_1 ctrim7_0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 spanfold_core

* =============================================================================
* Analysis
* =============================================================================

.control
set wr_singlescale
set wr_vecnames

* The residual is a dc figure, taken from the operating point with zero high
* at a tight tolerance, since the transient's own error near 1.3 V is tens of
* microvolts.
option reltol=1e-6
op
let a_mv = (v(xcore.ap) - v(xcore.an)) * 1e3
let b_mv = (v(xcore.bp) - v(xcore.bn)) * 1e3
let point = vector(1)
setscale point
wrdata line_zero_op.dat a_mv b_mv

* Steps of 50 ps against a line time constant near 1.5 ns. bench/line_zero.py
* reduces the record.
option reltol=1e-4
save v(zero) v(xcore.ap) v(xcore.an) v(xcore.bp) v(xcore.bn) v(xcore.ap_f) v(xcore.an_f) v(xcore.bp_f) v(xcore.bn_f)
tran 50p 50n 0 50p
let a_mv = (v(xcore.ap) - v(xcore.an)) * 1e3
let b_mv = (v(xcore.bp) - v(xcore.bn)) * 1e3
let a_folder_mv = (v(xcore.ap_f) - v(xcore.an_f)) * 1e3
let b_folder_mv = (v(xcore.bp_f) - v(xcore.bn_f)) * 1e3
wrdata line_zero.dat v(zero) a_mv b_mv a_folder_mv b_folder_mv
.endc

.end
