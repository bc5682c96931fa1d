* comp_weighted_delay.sp
* =============================================================================
* comp_weighted_delay.sp     Clock to out of the drawn comp_weighted at 0.1 LSB
* =============================================================================

* =============================================================================
* Supplies, bias and clock
* =============================================================================

Vss   vss  0 0
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}

* bias diode of the comparator tails
Ibias vdda nbias 10u
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 100 MHz, first rising edge at 1 ns
Vclk clk vss pulse(0 {vddd} 1n 100p 100p 4.9n 10n)

* =============================================================================
* Device under test
* =============================================================================

* 0.1 LSB is 1.1 mV at the comparator input. Pair a gets +1.1 mV or -1.1 mV, pair
* b sits at zero, and the sign turns halfway through each reset phase, so
* out toggles on every edge from the first.
Vcm  cm  vss 1.61
Vdif dif cm  pwl(0 0.55m 8.5n 0.55m 8.6n -0.55m 18.5n -0.55m 18.6n 0.55m 28.5n 0.55m 28.6n -0.55m
+                38.5n -0.55m 38.6n 0.55m)
Einv dif_n cm dif cm -1

R1 dif   ap 2.5k
R2 dif_n an 2.5k
R3 cm    bp 2.5k
R4 cm    bn 2.5k
* trim cascodes off, as in a comparator whose trim is at rest
Xdut vdda vddd vss ap an bp bn clk nbias out outb vss vss vss comp_weighted

* digital_buffer input and its wire
Cout  out  vss 5f
Coutb outb vss 5f

* =============================================================================
* Analysis
* =============================================================================

.control
tran 5p 51n
let half  = v(vddd)[0] / 2
let index = vector(length(time))
let last  = length(time) - 1
let clock = v(clk)
let level = v(out)

* A crossing is the first sample past half the supply after a start time,
* refined by linear interpolation. A decision of the wrong sign leaves out
* where it was, and counts as a delay of one period.
let delay_ns = 0
let correct  = 1
let k = 1
while k < 5
  let later = time gt (k * 10n + 0.5n)
  let i = vecmin(index + 1e9 * (1 - later * (clock gt half)))
  let t_clk = time[i - 1] + (time[i] - time[i - 1]) * (half - clock[i - 1]) / (clock[i] - clock[i - 1])
  let expect = 1 - (k - 2 * floor(k / 2))
  let window = (time gt t_clk) * (time lt (t_clk + 5n))
  let i = vecmin(index + 1e9 * (1 - window * ((level gt half) eq expect)))
  if i > last
    let delay = 10
    let correct = 0
  else
    let t_out = time[i - 1] + (time[i] - time[i - 1]) * (half - level[i - 1]) / (level[i] - level[i - 1])
    let delay = (t_out - t_clk) * 1e9
  end
  if delay > delay_ns
    let delay_ns = delay
  end
  let k = k + 1
end
print delay_ns correct
.endc

.end
