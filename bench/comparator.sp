* comparator.sp
* =============================================================================
* comparator.sp     Comparator gain, pole, weight, delay, polarity and hold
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
Vclk  clk_src vss pulse(0 {vddd} 1n 100p 100p 4.9n 10n)
Xclk  vddd vss clk_src clk clock_buffer
cw_clk clk vss 100f

* =============================================================================
* Devices under test
* =============================================================================

* Every cell has its trim cascodes off and its trim node grounded, as a
* comparator whose trim is at rest.

* Pair a gets +1.4 mV or -1.4 mV, pair b sits at zero. The input changes
* halfway through each reset phase in the order + + - - + - + -.
Vcm  cm  vss 1.61
Vdif dif cm  pwl(0 0.7m 18.5n 0.7m 18.6n -0.7m 38.5n -0.7m 38.6n 0.7m
+                48.5n 0.7m 48.6n -0.7m 58.5n -0.7m 58.6n 0.7m 68.5n 0.7m 68.6n -0.7m)
Einv dif_n cm dif cm -1

R1 dif   equal_ap 2.5k
R2 dif_n equal_an 2.5k
R3 cm    equal_bp 2.5k
R4 cm    equal_bn 2.5k
Xequal vdda vddd vss equal_ap equal_an equal_bp equal_bn clk nbias out_equal outb_equal vss vss vss comp_equal
Xbuf_equal vddd vss out_equal buf_equal digital_buffer
cw_equal buf_equal vss 50f

R5 dif   weighted_ap 2.5k
R6 dif_n weighted_an 2.5k
R7 cm    weighted_bp 2.5k
R8 cm    weighted_bn 2.5k
Xweighted vdda vddd vss weighted_ap weighted_an weighted_bp weighted_bn clk nbias out_weighted outb_weighted vss vss vss comp_weighted
Xbuf_weighted vddd vss out_weighted buf_weighted digital_buffer
cw_weighted buf_weighted vss 50f

* =============================================================================
* Fastest decisions
* =============================================================================

* The logic's hold check needs the earliest edge that reaches it. A fine
* comparator decides fastest at a fold peak (about 120 mV on both pairs) and
* a coarse comparator on a saturated array output (about 0.8 V). Both
* inputs toggle in every reset phase, so every cycle is a new decision.
Vpeak peak cm pwl(0 60m 8.5n 60m 8.6n -60m 18.5n -60m 18.6n 60m 28.5n 60m
+                 28.6n -60m 38.5n -60m 38.6n 60m 48.5n 60m 48.6n -60m
+                 58.5n -60m 58.6n 60m 68.5n 60m 68.6n -60m)
Epeak peak_n cm peak cm -1
R21 peak   peak_ap 2.5k
R22 peak_n peak_an 2.5k
R23 peak   peak_bp 2.5k
R24 peak_n peak_bn 2.5k
Xpeak vdda vddd vss peak_ap peak_an peak_bp peak_bn clk nbias out_peak outb_peak vss vss vss comp_equal
Xbuf_peak vddd vss out_peak buf_peak digital_buffer
cw_peak buf_peak vss 50f

Vacm acm vss 1.38
Esat sat acm peak cm 6.67
Esat_n sat_n acm peak cm -6.67
Xsat vdda vddd vss sat sat_n clk nbias out_sat outb_sat comp_coarse
Xbuf_sat vddd vss out_sat buf_sat digital_buffer
cw_sat buf_sat vss 50f

* =============================================================================
* Small-signal copies
* =============================================================================

* Clock pins low, as while the preamplifier settles before a rising edge.
* 2.5 kohm sources at 1.61 V, 1 V differential ac.
Vdrive_p drive_p cm dc 0 ac 0.5
Vdrive_n drive_n cm dc 0 ac -0.5

* equal cell, one input on both pairs
R9  drive_p both_ap   2.5k
R10 drive_n both_an   2.5k
R11 drive_p both_bp   2.5k
R12 drive_n both_bn   2.5k
Vdda_both vdda vdda_both 0
Xboth vdda_both vddd vss both_ap both_an both_bp both_bn vss nbias out_both outb_both vss vss vss comp_equal

* weighted cell, large pair driven
R13 drive_p large_ap  2.5k
R14 drive_n large_an  2.5k
R15 cm      large_bp  2.5k
R16 cm      large_bn  2.5k
Vdda_large vdda vdda_large 0
Xlarge vdda_large vddd vss large_ap large_an large_bp large_bn vss nbias out_large outb_large vss vss vss comp_weighted

* weighted cell, small pair driven
R17 cm      small_ap  2.5k
R18 cm      small_an  2.5k
R19 drive_p small_bp  2.5k
R20 drive_n small_bn  2.5k
Xsmall vdda vddd vss small_ap small_an small_bp small_bn vss nbias out_small outb_small vss vss vss comp_weighted

* clock pin, inputs idle
Vclock clock_pin vss dc 0 ac 1
Xclock vdda vddd vss cm cm cm cm clock_pin nbias out_clock outb_clock vss vss vss comp_equal

* =============================================================================
* Clock load
* =============================================================================

* eleven more comparators on the clock line, held at +10 mV, so that with
* the four decision cells it carries the core's fifteen
Vload load cm 10m
Xload1  vdda vddd vss load cm load cm clk nbias load1  loadb1  vss vss vss comp_equal
Xload2  vdda vddd vss load cm load cm clk nbias load2  loadb2  vss vss vss comp_equal
Xload3  vdda vddd vss load cm load cm clk nbias load3  loadb3  vss vss vss comp_equal
Xload4  vdda vddd vss load cm load cm clk nbias load4  loadb4  vss vss vss comp_equal
Xload5  vdda vddd vss load cm load cm clk nbias load5  loadb5  vss vss vss comp_equal
Xload6  vdda vddd vss load cm load cm clk nbias load6  loadb6  vss vss vss comp_equal
Xload7  vdda vddd vss load cm load cm clk nbias load7  loadb7  vss vss vss comp_equal
Xload8  vdda vddd vss load cm load cm clk nbias load8  loadb8  vss vss vss comp_weighted
Xload9  vdda vddd vss load cm load cm clk nbias load9  loadb9  vss vss vss comp_weighted
Xload10 vdda vddd vss load cm load cm clk nbias load10 loadb10 vss vss vss comp_weighted
Xload11 vdda vddd vss load cm load cm clk nbias load11 loadb11 vss vss vss comp_weighted

* =============================================================================
* Analysis
* =============================================================================

.control
* operating point and .ac of the small-signal copies, reduced by
* bench/comparator.py
op
* An extracted cell has no device names to probe, so the tails are read
* from each copy's own vdda: with clk low the loads carry all of it.
let tail_ua           = i(vdda_both) / 2 * 1e6
let tails_weighted_ua = i(vdda_large) * 1e6
let out_cm            = (v(xboth.op) + v(xboth.on)) / 2
print tail_ua tails_weighted_ua out_cm

set wr_singlescale
set wr_vecnames
ac dec 40 1meg 100g
let h_both  = v(xboth.op) - v(xboth.on)
let h_large = v(xlarge.op) - v(xlarge.on)
let h_small = v(xsmall.op) - v(xsmall.on)
wrdata comparator_ac.dat h_both h_large h_small v(drive_p) v(both_ap) i(vclock)

* decisions
tran 10p 81n
let vdd_d = v(vddd)[0]
let half  = vdd_d / 2
let low   = 0.1 * vdd_d
let high  = 0.9 * vdd_d

* A crossing is the first sample past a level after a start time, refined
* by linear interpolation. meas is avoided so that only figures are printed.
let index = vector(length(time))

* clock edges at the comparator pins
let sample = v(clk)
let later = time gt 20.5n
let i = vecmin(index + 1e9 * (1 - later * (sample gt low)))
let t_low = time[i - 1] + (time[i] - time[i - 1]) * (low - sample[i - 1]) / (sample[i] - sample[i - 1])
let i = vecmin(index + 1e9 * (1 - later * (sample gt high)))
let t_high = time[i - 1] + (time[i] - time[i - 1]) * (high - sample[i - 1]) / (sample[i] - sample[i - 1])
let clk_rise_ps = (t_high - t_low) * 1e12
let later = time gt 25.5n
let i = vecmin(index + 1e9 * (1 - later * (sample lt high)))
let t_high = time[i - 1] + (time[i] - time[i - 1]) * (high - sample[i - 1]) / (sample[i] - sample[i - 1])
let i = vecmin(index + 1e9 * (1 - later * (sample lt low)))
let t_low = time[i - 1] + (time[i] - time[i - 1]) * (low - sample[i - 1]) / (sample[i] - sample[i - 1])
let clk_fall_ps = (t_low - t_high) * 1e12

* digital buffer edges into 50 fF, cycle 2 falls and cycle 4 rises
let sample = v(buf_equal)
let later = time gt 20.5n
let i = vecmin(index + 1e9 * (1 - later * (sample lt high)))
let t_high = time[i - 1] + (time[i] - time[i - 1]) * (high - sample[i - 1]) / (sample[i] - sample[i - 1])
let i = vecmin(index + 1e9 * (1 - later * (sample lt low)))
let t_low = time[i - 1] + (time[i] - time[i - 1]) * (low - sample[i - 1]) / (sample[i] - sample[i - 1])
let buffer_fall_ps = (t_low - t_high) * 1e12
let later = time gt 40.5n
let i = vecmin(index + 1e9 * (1 - later * (sample gt low)))
let t_low = time[i - 1] + (time[i] - time[i - 1]) * (low - sample[i - 1]) / (sample[i] - sample[i - 1])
let i = vecmin(index + 1e9 * (1 - later * (sample gt high)))
let t_high = time[i - 1] + (time[i] - time[i - 1]) * (high - sample[i - 1]) / (sample[i] - sample[i - 1])
let buffer_rise_ps = (t_high - t_low) * 1e12

* decisions + + - - + - + - on cycles 0 to 7
let expect = 0 * vector(8)
let expect[0] = 1
let expect[1] = 1
let expect[4] = 1
let expect[6] = 1

let delay_ns            = 0
let min_delay_ns        = 100
let source_delay_ns     = 0
let source_min_delay_ns = 100
let correct             = 1
let hold_ok             = 1
let clock  = v(clk)
let source = v(clk_src)
foreach dut equal weighted
  let level = v(out_$dut)
  let buffered = v(buf_$dut)
  let k = 1
  while k < 8
    let later = time gt (k * 10n + 0.5n)
    let i = vecmin(index + 1e9 * (1 - later * (clock gt half)))
    let t_clk = time[i - 1] + (time[i] - time[i - 1]) * (half - clock[i - 1]) / (clock[i] - clock[i - 1])
    let i = vecmin(index + 1e9 * (1 - later * (source gt half)))
    let t_src = time[i - 1] + (time[i] - time[i - 1]) * (half - source[i - 1]) / (source[i] - source[i - 1])

    * decision 3 ns after the edge
    let window = (time ge (t_clk + 3n)) * (time le (t_clk + 4n))
    let v_min = vecmin(level + 10 * (1 - window))
    let v_max = vecmax(level - 10 * (1 - window))
    if expect[k] = 1
      if v_min < half
        let correct = 0
      end
    else
      if v_max > half
        let correct = 0
      end
    end

    * held at the rail through reset and 100 ps past the next edge
    let window = (time ge (t_clk + 3n)) * (time le (t_clk + 10.1n))
    let v_min = vecmin(level + 10 * (1 - window))
    let v_max = vecmax(level - 10 * (1 - window))
    if expect[k] = 1
      if v_min < high
        let hold_ok = 0
      end
    else
      if v_max > low
        let hold_ok = 0
      end
    end

    * Delay at the comparator and shortest delay at the logic input, both
    * from the buffered clock. The logic is clocked ahead of the clock
    * buffer, so its input delays are also taken from the clock source.
    if expect[k] ne expect[k - 1]
      let later = time gt t_clk
      let i = vecmin(index + 1e9 * (1 - later * ((level gt half) eq expect[k])))
      let t_out = time[i - 1] + (time[i] - time[i - 1]) * (half - level[i - 1]) / (level[i] - level[i - 1])
      let delay = (t_out - t_clk) * 1e9
      if delay > delay_ns
        let delay_ns = delay
      end
      let i = vecmin(index + 1e9 * (1 - later * ((buffered gt half) eq expect[k])))
      let t_out = time[i - 1] + (time[i] - time[i - 1]) * (half - buffered[i - 1]) / (buffered[i] - buffered[i - 1])
      let delay = (t_out - t_clk) * 1e9
      if delay < min_delay_ns
        let min_delay_ns = delay
      end
      let delay = (t_out - t_src) * 1e9
      if delay > source_delay_ns
        let source_delay_ns = delay
      end
      if delay < source_min_delay_ns
        let source_min_delay_ns = delay
      end
    end
    let k = k + 1
  end
end

* shortest clock-source-to-logic-input delay of the overdriven cells
let source_fast_delay_ns = 100
foreach dut peak sat
  let buffered = v(buf_$dut)
  let k = 2
  while k < 7
    let later = time gt (k * 10n + 0.5n)
    let i = vecmin(index + 1e9 * (1 - later * (source gt half)))
    let t_src = time[i - 1] + (time[i] - time[i - 1]) * (half - source[i - 1]) / (source[i] - source[i - 1])
    let final = buffered[vecmin(index + 1e9 * (1 - (time ge (t_src + 5n))))]
    let later = time gt t_src
    let i = vecmin(index + 1e9 * (1 - later * ((buffered gt half) eq (final gt half))))
    let t_out = time[i - 1] + (time[i] - time[i - 1]) * (half - buffered[i - 1]) / (buffered[i] - buffered[i - 1])
    let delay = (t_out - t_src) * 1e9
    if delay < source_fast_delay_ns
      let source_fast_delay_ns = delay
    end
    let k = k + 1
  end
end
print delay_ns min_delay_ns source_delay_ns source_min_delay_ns correct hold_ok source_fast_delay_ns clk_rise_ps clk_fall_ps buffer_rise_ps buffer_fall_ps
.endc

.end
