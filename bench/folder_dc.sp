* folder_dc: folded signals of the front end against a slow input ramp
* =============================================================================
* folder_dc.sp     Folder transfer, amplitude and zero crossings
* =============================================================================
.include spice/ladder.spice
.include spice/preamp.spice
.include spice/folder_a.spice
.include spice/folder_b.spice
.include spice/bias.spice
.include spice/trim_dac.spice

.include bench/sources.spice

* differential input, up over 4 us and back down
Vd vd 0 pwl(0 -0.45 4u 0.45 8u -0.45)

* bias and trim at code 1000
Xbias vdda 0 ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref t3 t2 t1 t0 nbias_t trim_dac
Vt3 t3 0 {vddd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* ladder and array
Xladder reft refb 0 t4 t8 t12 t16 t20 t24 t28 t30 t32 t34 t36 t40 t44 t48 t52
+ t56 t60 ladder
Xp0  vdda 0 vinp vinn refb reft nbias_pre p0p p0n preamp
Xp4  vdda 0 vinp vinn t4  t60 nbias_pre p4p p4n preamp
Xp8  vdda 0 vinp vinn t8  t56 nbias_pre p8p p8n preamp
Xp12 vdda 0 vinp vinn t12 t52 nbias_pre p12p p12n preamp
Xp16 vdda 0 vinp vinn t16 t48 nbias_pre p16p p16n preamp
Xp20 vdda 0 vinp vinn t20 t44 nbias_pre p20p p20n preamp
Xp24 vdda 0 vinp vinn t24 t40 nbias_pre p24p p24n preamp
Xp28 vdda 0 vinp vinn t28 t36 nbias_pre p28p p28n preamp
Xp32 vdda 0 vinp vinn t32 t32 nbias_pre p32p p32n preamp
Xp36 vdda 0 vinp vinn t36 t28 nbias_pre p36p p36n preamp
Xp40 vdda 0 vinp vinn t40 t24 nbias_pre p40p p40n preamp
Xp44 vdda 0 vinp vinn t44 t20 nbias_pre p44p p44n preamp
Xp48 vdda 0 vinp vinn t48 t16 nbias_pre p48p p48n preamp
Xp52 vdda 0 vinp vinn t52 t12 nbias_pre p52p p52n preamp
Xp56 vdda 0 vinp vinn t56 t8  nbias_pre p56p p56n preamp
Xp60 vdda 0 vinp vinn t60 t4  nbias_pre p60p p60n preamp
Xp64 vdda 0 vinp vinn reft refb nbias_pre p64p p64n preamp
Xpbal vdda 0 reft refb refb reft nbias_pre balp baln preamp

* folders
Xfa vdda 0 p0p p0n p8p p8n p16p p16n p24p p24n p32p p32n p40p p40n p48p p48n
+ p56p p56n p64p p64n nbias_a ap an folder_a
Xfb vdda 0 p4p p4n p12p p12n p20p p20n p28p p28n p36p p36n p44p p44n p52p p52n
+ p60p p60n balp baln nbias_a nbias_t bp bn folder_b

.control
* A .dc sweep falls back to source stepping at every point at ss_cold and
* ff_hot. The ramp up and down, averaged, gives the same crossings in seconds.
save v(vd) v(ap) v(an) v(bp) v(bn) v(p32p) v(p32n)
tran 2n 8u 0 2n
linearize v(vd) v(ap) v(an) v(bp) v(bn) v(p32p) v(p32n)
let a = v(ap) - v(an)
let b = v(bp) - v(bn)
let p32 = v(p32p) - v(p32n)
let acm = (v(ap) + v(an))/2
wrdata folder_dc.dat v(vd) a b p32 acm
.endc
.end
