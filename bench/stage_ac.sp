* stage_ac: poles of the array, folder and comparator preamplifier
* =============================================================================
* stage_ac.sp     Pole and gain of each front-end stage
* =============================================================================
.include spice/spanfold_core.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include spice/input_mux.spice
.include spice/ladder.spice
.include spice/preamp.spice
.include spice/folder_a.spice
.include spice/folder_b.spice
.include spice/comp_equal.spice
.include spice/comp_weighted.spice
.include spice/comp_coarse.spice
.include spice/comp_dummy.spice
.include spice/clock_buffer.spice
.include spice/digital_buffer.spice

.include bench/sources.spice

* =============================================================================
* Input and static controls
* =============================================================================

* 0.1 LSB above threshold 32
Vd  vd 0 dc 1.25m ac 1

* clock held low, signal path selected, trim code 1000
Vclk   clk    0 0
Vcal   cal_en 0 0
Vtrim3 trim3  0 {vddd}
Vtrim2 trim2  0 0
Vtrim1 trim1  0 0
Vtrim0 trim0  0 0

Xcore vdda vddd 0 vinp vinn reft refb istart clk cal_en
+ trim3 trim2 trim1 trim0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 spanfold_core

* =============================================================================
* Analysis
* =============================================================================

.control
* A failed operating point can fall back to a transient one without an
* error, so the levels go to the log for a look by hand.
op
let cm_p32 = (v(xcore.p32p) + v(xcore.p32n)) / 2
let cm_a   = (v(xcore.ap) + v(xcore.an)) / 2
let cm_op  = (v(xcore.xf0.op) + v(xcore.xf0.on)) / 2
let d_p32  = (v(xcore.p32p) - v(xcore.p32n)) * 1e3
let d_a    = (v(xcore.ap) - v(xcore.an)) * 1e3
echo "operating point: p32 $&cm_p32 V, A $&cm_a V, comparator 0 $&cm_op V common mode"
echo "operating point: p32 $&d_p32 mV, A $&d_a mV differential"

ac dec 40 1meg 20g
let in_diff     = v(vinp) - v(vinn)
let p32_diff    = v(xcore.p32p) - v(xcore.p32n)
let a_diff      = v(xcore.ap) - v(xcore.an)
let comp_diff   = v(xcore.xf0.op) - v(xcore.xf0.on)
let ratio_array  = mag(p32_diff / in_diff)
let ratio_folder = mag(a_diff / p32_diff)
let ratio_comp   = mag(comp_diff / a_diff)

* -3 dB point of each ratio, interpolated on the log frequency grid
let index = vector(length(frequency))
foreach stage array folder comp
  let ratio = ratio_{$stage}
  let gain_{$stage} = ratio[0]
  let level  = ratio[0] / sqrt(2)
  let i      = vecmin(index + 1e9 * (1 - (ratio lt level)))
  let f_low  = real(frequency[i - 1])
  let f_high = real(frequency[i])
  let pole_{$stage}_mhz = f_low * (f_high / f_low) ^ ((ratio[i - 1] - level) / (ratio[i - 1] - ratio[i])) / 1e6
end

print pole_array_mhz pole_folder_mhz pole_comp_mhz gain_array gain_folder gain_comp
.endc

.end
