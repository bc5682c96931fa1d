* trim_dac: folder B bias current over the 16 trim codes
* =============================================================================
* trim_dac.sp     Trim step, range and monotonicity of folder B bias
* =============================================================================
.include spice/bias.spice
.include spice/trim_dac.spice

* supplies and bench currents
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iibf vdda ibf 20u
Iibp vdda ibp 15u
Iibt ibt 0 1.6u

* trim bits, set by the loop below
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

* bias and DAC as wired in the core, DAC output through a meter
Xbias vdda 0 ibf ibp itrim nbias_pre nbias_a nbias_b nbias_cmp bias
Xtrim vdda vddd 0 ibt trim3 trim2 trim1 trim0 dac_out trim_dac
Vdac  dac_out itrim 0

* Replica of the folder B bias diode on nbias_b. Its drain follows its gate,
* so it carries exactly the diode current without a probe inside the bias cell.
XMrep rep_drain nbias_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Erep  rep_force 0 nbias_b 0 1
Vrep  rep_force rep_drain 0

.control
let folder = vector(16)
let dac    = vector(16)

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
  let folder[code] = {$run}.i(vrep)
  let dac[code]    = {$run}.i(vdac)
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
echo "folder B diode $&base_ua uA at code 0000, DAC unit $&unit_ua uA, full scale $&full_ua uA"

print trim_step_pct trim_min_pct trim_max_pct trim_dnl_max trim_monotonic
.endc

.end
