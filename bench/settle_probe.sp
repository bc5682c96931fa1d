* settle_probe: input network and ladder taps under a 10 MHz full-scale sine
.include spice/spanfold_core.spice
.include bench/sources.spice
Vd  vd 0 sin(0 0.4 10meg 0 0 0)
Vclk   clk    0 0
Vcal   cal_en 0 0
Vtrim3 trim3  0 {vddd}
Vtrim2 trim2  0 0
Vtrim1 trim1  0 0
Vtrim0 trim0  0 0
Xcore vdda vddd 0 vinp vinn reft refb istart clk cal_en
+ trim3 trim2 trim1 trim0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 spanfold_core
.control
save v(vd) v(xcore.inp) v(xcore.inn) v(xcore.t4) v(xcore.t16) v(xcore.t32) v(xcore.t48) v(xcore.t60)
tran 20p 300n 100n 20p
linearize
let din = v(xcore.inp) - v(xcore.inn)
wrdata settle.dat v(vd) din v(xcore.t4) v(xcore.t16) v(xcore.t32) v(xcore.t48) v(xcore.t60)
.endc
.end
