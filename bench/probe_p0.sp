* offset_array: input-referred offset of one array quad
* =============================================================================
* offset_array.sp     Offset and gain of an array quad at k = 32
* =============================================================================
.include spice/preamp.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include bench/sources.spice

* bias and trim at code 1000
Xbias vdda 0 istart itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref t3 t2 t1 t0 nbias_t trim_dac
Vt3 t3 0 {vddd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* quad on the middle tap pair, both taps at the input common mode
Vtapp tapp 0 0.85
Vtapn tapn 0 1.25
Xq vdda 0 vinp vinn tapp tapn nbias_pre outp outn preamp
Vd vd 0 -0.4

.control
dc vd -0.44 -0.36 0.25m
let out = v(outp) - v(outn)
meas dc offset_mv find v(vd) when out=0
let offset_mv = offset_mv * 1e3
let slope = deriv(out) / deriv(v(vd))
meas dc gain find slope when out=0
let out_cm = (v(outp) + v(outn)) / 2
meas dc cm_v find out_cm when out=0
print offset_mv gain cm_v
.endc
.end
