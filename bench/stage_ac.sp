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
.include spice/comp_trim.spice
.include spice/line_zero.spice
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

* fold lines connected, comparator trims at rest
Vzero zero 0 0
Vctrim0_5 ctrim0_5 0 0
Vctrim0_4 ctrim0_4 0 0
Vctrim0_3 ctrim0_3 0 0
Vctrim0_2 ctrim0_2 0 0
Vctrim0_1 ctrim0_1 0 0
Vctrim0_0 ctrim0_0 0 0
Vctrim1_5 ctrim1_5 0 0
Vctrim1_4 ctrim1_4 0 0
Vctrim1_3 ctrim1_3 0 0
Vctrim1_2 ctrim1_2 0 0
Vctrim1_1 ctrim1_1 0 0
Vctrim1_0 ctrim1_0 0 0
Vctrim2_5 ctrim2_5 0 0
Vctrim2_4 ctrim2_4 0 0
Vctrim2_3 ctrim2_3 0 0
Vctrim2_2 ctrim2_2 0 0
Vctrim2_1 ctrim2_1 0 0
Vctrim2_0 ctrim2_0 0 0
Vctrim3_5 ctrim3_5 0 0
Vctrim3_4 ctrim3_4 0 0
Vctrim3_3 ctrim3_3 0 0
Vctrim3_2 ctrim3_2 0 0
Vctrim3_1 ctrim3_1 0 0
Vctrim3_0 ctrim3_0 0 0
Vctrim4_5 ctrim4_5 0 0
Vctrim4_4 ctrim4_4 0 0
Vctrim4_3 ctrim4_3 0 0
Vctrim4_2 ctrim4_2 0 0
Vctrim4_1 ctrim4_1 0 0
Vctrim4_0 ctrim4_0 0 0
Vctrim5_5 ctrim5_5 0 0
Vctrim5_4 ctrim5_4 0 0
Vctrim5_3 ctrim5_3 0 0
Vctrim5_2 ctrim5_2 0 0
Vctrim5_1 ctrim5_1 0 0
Vctrim5_0 ctrim5_0 0 0
Vctrim6_5 ctrim6_5 0 0
Vctrim6_4 ctrim6_4 0 0
Vctrim6_3 ctrim6_3 0 0
Vctrim6_2 ctrim6_2 0 0
Vctrim6_1 ctrim6_1 0 0
Vctrim6_0 ctrim6_0 0 0
Vctrim7_5 ctrim7_5 0 0
Vctrim7_4 ctrim7_4 0 0
Vctrim7_3 ctrim7_3 0 0
Vctrim7_2 ctrim7_2 0 0
Vctrim7_1 ctrim7_1 0 0
Vctrim7_0 ctrim7_0 0 0

Xcore vdda vddd 0 vinp vinn reft refb ibias clk cal_en
+ trim3 trim2 trim1 trim0 zero
+ ctrim0_5 ctrim0_4 ctrim0_3 ctrim0_2 ctrim0_1 ctrim0_0
+ ctrim1_5 ctrim1_4 ctrim1_3 ctrim1_2 ctrim1_1 ctrim1_0
+ ctrim2_5 ctrim2_4 ctrim2_3 ctrim2_2 ctrim2_1 ctrim2_0
+ ctrim3_5 ctrim3_4 ctrim3_3 ctrim3_2 ctrim3_1 ctrim3_0
+ ctrim4_5 ctrim4_4 ctrim4_3 ctrim4_2 ctrim4_1 ctrim4_0
+ ctrim5_5 ctrim5_4 ctrim5_3 ctrim5_2 ctrim5_1 ctrim5_0
+ ctrim6_5 ctrim6_4 ctrim6_3 ctrim6_2 ctrim6_1 ctrim6_0
+ ctrim7_5 ctrim7_4 ctrim7_3 ctrim7_2 ctrim7_1 ctrim7_0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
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

* Coarse-to-fine skew: group delay at 10 MHz from the input to fine
* comparator 0's preamplifier output (array, folder A, preamplifier) and to
* coarse comparator 4's (array, coarse preamplifier), both at their crossing.
let fine_out   = (v(xcore.xf0.op) - v(xcore.xf0.on)) / in_diff
let coarse_out = (v(xcore.xc4.op) - v(xcore.xc4.on)) / in_diff
let j = vecmin(index + 1e9 * (1 - (real(frequency) ge 10meg)))
let w0 = 2 * pi * real(frequency[j])
let delay_fine_ns   = (cph(fine_out)[0] - cph(fine_out)[j]) / w0 * 1e9
let delay_coarse_ns = (cph(coarse_out)[0] - cph(coarse_out)[j]) / w0 * 1e9
let skew_ns = delay_fine_ns - delay_coarse_ns
print pole_array_mhz pole_folder_mhz pole_comp_mhz gain_array gain_folder gain_comp
print delay_fine_ns delay_coarse_ns skew_ns
.endc

.end
