* offset_folder: input-referred offsets of folder A and folder B
* =============================================================================
* offset_folder.sp     Folder offsets with the other pairs saturated
* =============================================================================
.include spice/folder_a.spice
.include spice/folder_b.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include bench/sources.spice

* bias and trim at code 1000
Xbias vdda 0 ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref t3 t2 t1 t0 nbias_t trim_dac
Vt3 t3 0 {vddd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* Array outputs stand in as sources at the array's common mode. The pair
* under test is swept, pairs below it sit at the positive and pairs above at
* the negative array limit, as the array drives them near that crossing.
Vd   vd  0 0
Vcma cma 0 1.39
Vd0  d0  0 pwl(0 0 1 0)
Vd8  d8  0 pwl(0 0 1 0)
Vd16 d16 0 pwl(0 0 1 0)
Vd24 d24 0 pwl(0 0 1 0)
Vd32 d32 0 pwl(0 0 1 0)
Vd40 d40 0 pwl(0 0 1 0)
Vd48 d48 0 pwl(0 0 1 0)
Vd56 d56 0 pwl(0 0 1 0)
Vd64 d64 0 pwl(0 0 1 0)
E0p  p0p  cma d0  0 0.5
E0n  p0n  cma d0  0 -0.5
E8p  p8p  cma d8  0 0.5
E8n  p8n  cma d8  0 -0.5
E16p p16p cma d16 0 0.5
E16n p16n cma d16 0 -0.5
E24p p24p cma d24 0 0.5
E24n p24n cma d24 0 -0.5
E32p p32p cma d32 0 0.5
E32n p32n cma d32 0 -0.5
E40p p40p cma d40 0 0.5
E40n p40n cma d40 0 -0.5
E48p p48p cma d48 0 0.5
E48n p48n cma d48 0 -0.5
E56p p56p cma d56 0 0.5
E56n p56n cma d56 0 -0.5
E64p p64p cma d64 0 0.5
E64n p64n cma d64 0 -0.5

Xfa vdda 0 p0p p0n p8p p8n p16p p16n p24p p24n p32p p32n p40p p40n p48p p48n
+ p56p p56n p64p p64n nbias_a ap an folder_a

* Folder B's inputs, its balance pair at the positive limit as the replica
* quad holds it, and its trim devices on the DAC's line at code 1000.
Vdb4   db4   0 pwl(0 0 1 0)
Vdb12  db12  0 pwl(0 0 1 0)
Vdb20  db20  0 pwl(0 0 1 0)
Vdb28  db28  0 pwl(0 0 1 0)
Vdb36  db36  0 pwl(0 0 1 0)
Vdb44  db44  0 pwl(0 0 1 0)
Vdb52  db52  0 pwl(0 0 1 0)
Vdb60  db60  0 pwl(0 0 1 0)
Vdbal  dbal  0 0.4
E4p  p4p  cma db4  0 0.5
E4n  p4n  cma db4  0 -0.5
E12p p12p cma db12 0 0.5
E12n p12n cma db12 0 -0.5
E20p p20p cma db20 0 0.5
E20n p20n cma db20 0 -0.5
E28p p28p cma db28 0 0.5
E28n p28n cma db28 0 -0.5
E36p p36p cma db36 0 0.5
E36n p36n cma db36 0 -0.5
E44p p44p cma db44 0 0.5
E44n p44n cma db44 0 -0.5
E52p p52p cma db52 0 0.5
E52n p52n cma db52 0 -0.5
E60p p60p cma db60 0 0.5
E60n p60n cma db60 0 -0.5
Ebalp balp cma dbal 0 0.5
Ebaln baln cma dbal 0 -0.5

Xfb vdda 0 p4p p4n p12p p12n p20p p20n p28p p28n p36p p36n p44p p44n
+ p52p p52n p60p p60n balp baln nbias_a nbias_t bp bn folder_b

.control
* The pair under test is ramped up and down through its crossing, and the
* two crossings are averaged so the folder's lag cancels. A .dc sweep of
* this deck falls back to gmin stepping at every point at ss_cold.
let limit = 0.4
let span = 0.08
let ramp = 400e-9
let offsets = vector(9)
let slopes  = vector(9)
let index = 0
foreach target 0 8 16 24 32 40 48 56 64
  foreach pair 0 8 16 24 32 40 48 56 64
    if $pair < $target
      let level = limit
    else
      let level = -limit
    end
    alter @vd{$pair}[pwl] = [ 0 $&level 1 $&level ]
  end
  let low = -span
  let high = span
  let turn = ramp
  let stop = 2 * ramp
  alter @vd{$target}[pwl] = [ 0 $&low $&turn $&high $&stop $&low ]
  tran 0.5n $&stop 0 0.5n
  let out = v(ap) - v(an)
  meas tran first find v(d$target) when out=0 cross=1
  meas tran second find v(d$target) when out=0 cross=2
  meas tran at_first when out=0 cross=1
  let rate = 2 * span / ramp
  let slope = deriv(out) / (rate + 0 * out)
  meas tran slope_at find slope at=at_first
  let offsets[index] = (first + second) / 2 * 1e3
  let slopes[index] = abs(slope_at)
  let index = index + 1
  destroy
end
let offset_mv     = offsets[4]
let offset_rms_mv = sqrt(mean(offsets * offsets))
let offset_max_mv = vecmax(abs(offsets))
let gain          = mean(slopes)

* Folder B at P36, the crossing nearest the calibration's threshold 34
foreach pair 4 12 20 28 44 52 60
  if $pair < 36
    let level = limit
  else
    let level = -limit
  end
  alter @vdb{$pair}[pwl] = [ 0 $&level 1 $&level ]
end
let low = -span
let high = span
let turn = ramp
let stop = 2 * ramp
alter @vdb36[pwl] = [ 0 $&low $&turn $&high $&stop $&low ]
tran 0.5n $&stop 0 0.5n
let out_b = v(bp) - v(bn)
meas tran first_b find v(db36) when out_b=0 cross=1
meas tran second_b find v(db36) when out_b=0 cross=2
let offset_b_mv = (first_b + second_b) / 2 * 1e3
print offset_mv offset_rms_mv offset_max_mv gain offset_b_mv
.endc
.end
