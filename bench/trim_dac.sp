* trim_dac: folder B bias current over the 16 trim codes and its trim steps
* =============================================================================
* trim_dac.sp     Trim step, range, monotonicity and settling of folder B bias
* =============================================================================
.include spice/bias.spice
.include spice/trim_dac.spice
.include spice/digital_buffer.spice
.include spice/preamp.spice
.include spice/folder_b.spice

* code 1000 until t1, then 1100, 1000, 0111 and 1000 for tcode each
.param tcode = 500n
.param tedge = 100p
.param t1    = 100n
.param t2    = {t1 + tcode}
.param t3    = {t1 + 2 * tcode}
.param t4    = {t1 + 3 * tcode}

* supplies and the bias current
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
.include bench/bias_reference.spice

* ladder ends for the replica quad
Vreft reft 0 1.25
Vrefb refb 0 0.85

* Trim bits as the logic drives them, 100 ps edges through 1 kohm into the
* core's buffers. The operating points of the loop below take the dc values,
* and the transient takes the pwl steps.
Vtrim3 trim3_x 0 dc 0 pwl(0 {vddd} {t3} {vddd} {t3 + tedge} 0 {t4} 0 {t4 + tedge} {vddd})
Vtrim2 trim2_x 0 dc 0 pwl(0 0 {t1} 0 {t1 + tedge} {vddd} {t2} {vddd} {t2 + tedge} 0
+                         {t3} 0 {t3 + tedge} {vddd} {t4} {vddd} {t4 + tedge} 0)
Vtrim1 trim1_x 0 dc 0 pwl(0 0 {t3} 0 {t3 + tedge} {vddd} {t4} {vddd} {t4 + tedge} 0)
Vtrim0 trim0_x 0 dc 0 pwl(0 0 {t3} 0 {t3 + tedge} {vddd} {t4} {vddd} {t4 + tedge} 0)
Rtrim3 trim3_x trim3 1k
Rtrim2 trim2_x trim2 1k
Rtrim1 trim1_x trim1 1k
Rtrim0 trim0_x trim0 1k
Xbt3 vddd 0 trim3 trim3_i digital_buffer
Xbt2 vddd 0 trim2 trim2_i digital_buffer
Xbt1 vddd 0 trim1 trim1_i digital_buffer
Xbt0 vddd 0 trim0 trim0_i digital_buffer

* bias and DAC as wired in the core, DAC output through a meter
Xbias vdda 0 ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref trim3_i trim2_i trim1_i trim0_i dac_out trim_dac
Vdac  dac_out nbias_t 0

* Folder B on its trim line, every pair held at its positive limit by the replica
* quad of the core, as beyond the top of the range. Its vss pin returns
* through a meter, which carries the sum of its 18 tail currents.
Xpbal vdda 0 reft refb refb reft nbias_pre balp baln preamp
Xfb vdda fb_vss balp baln balp baln balp baln balp baln balp baln balp baln
+ balp baln balp baln balp baln nbias_a nbias_t bp bn folder_b
Vtail fb_vss 0 0


* A step is 1 % of the folder B current, finer than the default relative
* tolerance, so the transient runs at 1e-5 to resolve its settling. Gear
* integration avoids the point-to-point ringing of the trapezoidal rule in
* the metered current.
.options reltol=1e-5 abstol=1e-13 method=gear

.control
let folder = vector(16)
let dac    = vector(16)
let tail   = vector(16)

* Results stay in the const plot, and each operating point is read through
* its plot name and then destroyed, so the vectors survive the loop.
op
set run = $curplot
setplot const
let high = {$run}.vddd
destroy all

* all 16 codes
let code = 0
while code < 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  let level3 = bit3 * high
  let level2 = bit2 * high
  let level1 = bit1 * high
  let level0 = bit0 * high
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  set run = $curplot
  setplot const
  let folder[code] = {$run}.i(vtail)
  let dac[code]    = {$run}.i(vdac)
  let tail[code]   = {$run}.i(vtail)
  destroy all
  let code = code + 1
end

* step, range and linearity against code 1000
let nominal = folder[8]
let steps   = folder[1,15] - folder[0,14]
let mean    = (folder[15] - folder[0]) / 15
let trim_step_pct  = 100 * mean / nominal
let trim_min_pct   = 100 * (folder[0] / nominal - 1)
let trim_max_pct   = 100 * (folder[15] / nominal - 1)
let trim_dnl_max   = vecmax(abs(steps / mean - 1))
let trim_monotonic = vecmin(steps gt 0)

let base_ua = folder[0] * 1e6
let unit_ua = dac[1] * 1e6
let full_ua = dac[15] * 1e6
echo "folder B tails $&base_ua uA at code 0000, DAC unit $&unit_ua uA, full scale $&full_ua uA"

print trim_step_pct trim_min_pct trim_max_pct trim_dnl_max trim_monotonic

* settled tail current of every code, for the post-processing
let trim_code = vector(16)
setscale trim_code
wrdata trim_codes.dat tail

* code steps, to t4 + tcode
set wr_singlescale
set wr_vecnames
tran 1n 2.1u 0 1n
wrdata trim_steps.dat i(vtail) v(trim3_i) v(trim2_i) v(trim1_i) v(trim0_i) v(vddd)
.endc

.end
