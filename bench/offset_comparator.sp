* offset_comparator: preamplifier offsets of the comparator cells
* =============================================================================
* offset_comparator.sp     Preamplifier offset of comp_equal and comp_weighted
* =============================================================================
.include spice/comp_equal.spice
.include spice/comp_weighted.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include bench/sources.spice

* bias and trim at code 1000, latches held in reset
Xbias vdda 0 ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref t3 t2 t1 t0 nbias_t trim_dac
Vt3 t3 0 {vddd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vd  vd 0 0
Vclk clk 0 0

* both pairs of each cell on one folded-signal source at the folder common mode
Vcmf cmf 0 1.61
Vx   x   0 0
Exp  xp  cmf x 0 0.5
Exn  xn  cmf x 0 -0.5
* trim cascodes off
Xeq vdda vddd 0 xp xn xp xn clk nbias_cmp eq eqb 0 0 0 comp_equal
Xwt vdda vddd 0 xp xn xp xn clk nbias_cmp wt wtb 0 0 0 comp_weighted

.control
dc vx -20m 20m 0.1m
let out_equal = v(xeq.op) - v(xeq.on)
let out_weighted = v(xwt.op) - v(xwt.on)
meas dc equal_v find v(x) when out_equal=0
meas dc weighted_v find v(x) when out_weighted=0
let equal_mv = equal_v * 1e3
let weighted_mv = weighted_v * 1e3
print equal_mv weighted_mv
.endc
.end
