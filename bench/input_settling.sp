* input_settling: input network and ladder taps under a 10 MHz full-scale sine
* =============================================================================
* input_settling.sp     Input settling and ladder kickback, clock held low
* =============================================================================
.include spice/spanfold_core.spice
.include bench/sources.spice

* =============================================================================
* Input and static controls
* =============================================================================

* full scale at 10 MHz through the 25 ohm sources
Vd  vd 0 sin(0 0.4 10meg 0 0 0)

* clock held low, signal path selected, trim code 1000
Vclk   clk    0 0
Vcal   cal_en 0 0
Vtrim3 trim3  0 {vddd}
Vtrim2 trim2  0 0
Vtrim1 trim1  0 0
Vtrim0 trim0  0 0

Xcore vdda vddd 0 vinp vinn reft refb ibias clk cal_en
+ trim3 trim2 trim1 trim0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 spanfold_core

* =============================================================================
* Analysis
* =============================================================================

.control
* The first period is dropped, so the bias lines have settled from the
* operating point. Steps of up to 50 ps gave the residual of 10 ps steps
* with reltol 1e-4 within 1 uV at tt. bench/input_settling.py reduces the
* record.
set wr_singlescale
set wr_vecnames
save v(vd) v(xcore.inp) v(xcore.inn) v(xcore.t4) v(xcore.t16) v(xcore.t32) v(xcore.t48) v(xcore.t60)
tran 20p 300n 100n 50p
linearize
let din = v(xcore.inp) - v(xcore.inn)
wrdata input_settling.dat v(vd) din v(xcore.t4) v(xcore.t16) v(xcore.t32) v(xcore.t48) v(xcore.t60)
.endc
.end
