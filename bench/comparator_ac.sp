* comparator_ac.sp
* =============================================================================
* comparator_ac.sp     Preamplifier gain, pole, weight and tail current
* =============================================================================

* =============================================================================
* Supplies and bias
* =============================================================================

Vss   vss  0 0
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Vclk  clk  0 0

* bias diode of the comparator tails
Ibias vdda nbias 10u
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* =============================================================================
* Devices under test
* =============================================================================

* 2.5 kohm sources at 1.35 V, 1 V differential ac
Vcm      cm      vss 1.35
Vdrive_p drive_p cm  dc 0 ac 0.5
Vdrive_n drive_n cm  dc 0 ac -0.5

* equal cell, one input on both pairs
R1  drive_p both_ap   2.5k
R2  drive_n both_an   2.5k
R3  drive_p both_bp   2.5k
R4  drive_n both_bn   2.5k
Xboth  vdda vddd vss both_ap both_an both_bp both_bn clk nbias out_both outb_both comp_equal

* weighted cell, large pair driven
R5  drive_p large_ap  2.5k
R6  drive_n large_an  2.5k
R7  cm      large_bp  2.5k
R8  cm      large_bn  2.5k
Xlarge vdda vddd vss large_ap large_an large_bp large_bn clk nbias out_large outb_large comp_weighted

* weighted cell, small pair driven
R9  cm      small_ap  2.5k
R10 cm      small_an  2.5k
R11 drive_p small_bp  2.5k
R12 drive_n small_bn  2.5k
Xsmall vdda vddd vss small_ap small_an small_bp small_bn clk nbias out_small outb_small comp_weighted

* clock pin, inputs idle
Vclock clock_pin vss dc 0 ac 1
Xclock vdda vddd vss cm cm cm cm clock_pin nbias out_clock outb_clock comp_equal

* =============================================================================
* Analysis
* =============================================================================

.control
op
let tail_ua       = @m.xboth.xta.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_large_ua = @m.xlarge.xta.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_small_ua = @m.xlarge.xtb.msky130_fd_pr__nfet_01v8[id] * 1e6
let out_cm        = (v(xboth.op) + v(xboth.on)) / 2
print tail_ua tail_large_ua tail_small_ua out_cm

* The preamplifier is measured with clk low, its state while it settles
* before the rising edge.
ac dec 40 1meg 100g
let h_both     = v(xboth.op) - v(xboth.on)
let h_large    = v(xlarge.op) - v(xlarge.on)
let h_small    = v(xsmall.op) - v(xsmall.on)
let gain       = mag(h_both[0])
let gain_large = mag(h_large[0])
let gain_small = mag(h_small[0])
let weight     = gain_small / gain_large

* -3 dB point, interpolated on the log frequency grid
let level  = gain / sqrt(2)
let m_both = mag(h_both)
let index  = vector(length(m_both))
let i      = vecmin(index + 1e9 * (1 - (m_both lt level)))
let f_low  = real(frequency[i - 1])
let f_high = real(frequency[i])
let pole_mhz = f_low * (f_high / f_low) ^ ((m_both[i - 1] - level) / (m_both[i - 1] - m_both[i])) / 1e6

* input and clock pin capacitance at 100 MHz
let f_index    = 80
let omega      = 2 * pi * frequency[f_index]
let y_in       = (v(drive_p) - v(both_ap)) / 2.5k / v(both_ap)
let cin_ff     = real(imag(y_in[f_index]) / omega * 1e15)
let clk_cin_ff = real(-imag(i(vclock)[f_index]) / omega * 1e15)
print gain weight gain_large gain_small pole_mhz cin_ff clk_cin_ff
.endc

.end
