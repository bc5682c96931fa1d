* interpolation: crossings of the eight fine comparator preamplifiers
* =============================================================================
* interpolation.sp     Systematic 22.5 and 45 degree crossing errors
* =============================================================================
.include spice/spanfold_core.spice

.include bench/sources.spice

* input up over 4 us and back down
Vd   vd 0 pwl(0 -0.45 4u 0.45 8u -0.45)

* latches held in reset, signal path selected, trim at 1000
Vclk  clk 0 0
Vcal  cal_en 0 0
Vt3   trim3 0 {vddd}
Vt2   trim2 0 0
Vt1   trim1 0 0
Vt0   trim0 0 0

Xcore vdda vddd 0 vinp vinn reft refb ibf ibp ibt clk cal_en
+ trim3 trim2 trim1 trim0 f7 f6 f5 f4 f3 f2 f1 f0
+ c6 c5 c4 c3 c2 c1 c0 spanfold_core

.control
save v(vd) v(xcore.xf0.op) v(xcore.xf0.on) v(xcore.xf1.op) v(xcore.xf1.on)
+ v(xcore.xf2.op) v(xcore.xf2.on) v(xcore.xf3.op) v(xcore.xf3.on)
+ v(xcore.xf4.op) v(xcore.xf4.on) v(xcore.xf5.op) v(xcore.xf5.on)
+ v(xcore.xf6.op) v(xcore.xf6.on) v(xcore.xf7.op) v(xcore.xf7.on)
tran 2n 8u 0 2n
linearize
let d0 = v(xcore.xf0.op) - v(xcore.xf0.on)
let d1 = v(xcore.xf1.op) - v(xcore.xf1.on)
let d2 = v(xcore.xf2.op) - v(xcore.xf2.on)
let d3 = v(xcore.xf3.op) - v(xcore.xf3.on)
let d4 = v(xcore.xf4.op) - v(xcore.xf4.on)
let d5 = v(xcore.xf5.op) - v(xcore.xf5.on)
let d6 = v(xcore.xf6.op) - v(xcore.xf6.on)
let d7 = v(xcore.xf7.op) - v(xcore.xf7.on)
wrdata interpolation.dat v(vd) d0 d1 d2 d3 d4 d5 d6 d7
.endc
.end
