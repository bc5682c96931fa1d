..
   =============================================================================
   blocks.rst     Input mux, front-end stage and trim DAC figures
   =============================================================================

Input multiplexer, front-end stages and trim DAC
================================================

1. Design
---------

The differential input enters the core through input_mux. Each side has a
transmission gate of nfet_01v8_lvt and pfet_01v8_lvt devices, which passes
vinp and vinn while cal_en is low. With cal_en high, a second, smaller pair of
gates connects inp and inn to the ladder taps T33 and T31 instead. The select
inverter runs on vddd.

The signal then passes three amplifying stages. The 17 preamplifier quads of
the array compare the input with their tap pairs (output P(k)). Folder A sums
the nine outputs P0, P8 ... P64 with alternating sign, and folder B does the
same with P4 ... P60 and a balance pair. The preamplifier of each fine
comparator weighs A and B, and its output drives the StrongARM latch.
Comparator 0 takes A on both pairs.

trim_dac sets the tail current of folder B. The bias block mirrors 96 % of
the 20 uA reference into the folder B bias diode. The bench sinks a 1.6 uA
reference (ibt) from the DAC's diode of 16 equal pmos units, and the DAC
mirrors it into 1, 2, 4 and 8 repeated units (0.1 to 0.8 uA), steering each
bit either into the folder B diode (itrim) or to vss. Code 1000 is the nominal setting, and the
intended range is -4 % to +3.5 % of the code-1000 current in steps of 0.5 %.

2. Measurement
--------------

Every figure below comes from the schematic netlists in spice/,
without mismatch. The benches were run by hand in ngspice with the corner
headers of spanfold.corners. Each prints its figures as name = number lines.

bench/input_mux.sp drives one input_mux with cal_en low and a second one with
cal_en high, both from sources at 0 V or vddd. A .dc sweep steps the common
level from 0.85 V to 1.25 V in 2.5 mV steps. At every level the gate under
test has 1 mV across it (level + 0.5 mV at its input, level - 0.5 mV at its
output), and the on-resistance is 1 mV divided by the current. The idle
inputs are held at the same level, so the leakage of the off gates does not
enter the measurement. The figures are the largest values over the sweep.
The log also gives the level of each worst case.

bench/stage_ac.sp builds the whole core with the sources of the fixture. The
clock is held low, cal_en is low and the trim code is 1000. The input is
biased at Vd = +1.25 mV (0.1 LSB above threshold 32) through 25 ohm on each
side, and an .ac analysis from 1 MHz to 20 GHz drives Vd. Each stage is
characterised by the ratio of its differential output to its differential
input, as listed in the table below. The gain is the ratio at 1 MHz, and the
pole is the frequency where the ratio has fallen by 3 dB. The bench logs the
common mode and differential levels of P32, A and the comparator 0
preamplifier, so that the operating point can be checked by hand.

=============== ==================================== ==============================
Stage           Output                               Input
=============== ==================================== ==============================
array           p32p - p32n                          vinp - vinn at the core pins
folder          ap - an                              p32p - p32n
comp            xf0.op - xf0.on                      ap - an
=============== ==================================== ==============================

bench/trim_dac.sp connects bias and trim_dac as they are wired in the core,
with ibf (20 uA) and ibp (15 uA) from vdda and ibt (1.6 uA) to ground. Each
trim bit comes from a source at 0 V or vddd through 1 kohm, as from the
logic's bridge, and passes a digital_buffer as in the core. A control loop
first steps all 16 codes in operating points. The folder B current is read
from a replica of the bias diode (nfet_01v8, W 8 um, L 1 um) whose gate is on
nbias_b and whose drain is forced to the same voltage. The step and range
figures are given in percent of the code-1000 current. The mean step is the
full range divided by 15. trim_dnl_max is the largest value of
abs(step / mean step - 1), and trim_monotonic is 1 only when every step is
positive.

A transient then steps the code from 1000 to 1100, back to 1000, to 0111 and
back to 1000, 500 ns apart, with 100 ps edges. A folder_b cell loads nbias_b,
with every pair held at its positive limit by a replica array quad as beyond
the top of the range, and its vss pin returns through a meter that carries
the sum of its 18 tail currents. bench/trim_dac.py takes each step from the
first trim bit that crosses half of vddd at the DAC inputs. The settling time
of a step ends when the tail current stays within 10 % of the step of the
operating-point current of the new code, and trim_settle_ns is the longest of
the four. A step that has not settled 375 ns after its edge stops the
post-processing with an error.

3. Figures
----------

The table below gives the figures of the three benches at the sign-off
corners. All values are from the schematic.

================= ====== ========= ========= ========= ===================
Figure            Unit   tt        ss_cold   ff_hot    Bench
================= ====== ========= ========= ========= ===================
ron_max_ohm       ohm    94.6      207       70.6      input_mux.sp
ron_cal_max_ohm   ohm    764       1716      563       input_mux.sp
pole_array_mhz    MHz    257       228       298       stage_ac.sp
pole_folder_mhz   MHz    243       216       279       stage_ac.sp
pole_comp_mhz     MHz    2070      1788      2436      stage_ac.sp
gain_array               3.20      3.92      2.62      stage_ac.sp
gain_folder              0.810     0.952     0.606     stage_ac.sp
gain_comp                3.93      4.80      3.17      stage_ac.sp
trim_step_pct     %      0.503     0.515     0.494     trim_dac.sp
trim_min_pct      %      -4.02     -4.12     -3.95     trim_dac.sp
trim_max_pct      %      3.52      3.61      3.46      trim_dac.sp
trim_dnl_max      step   0.006     0.006     0.003     trim_dac.sp
trim_monotonic           1         1         1         trim_dac.sp
trim_settle_ns    ns     90.6      97.9      82.7      trim_dac.sp
================= ====== ========= ========= ========= ===================

The figures were made by running each bench by hand at each corner on the
netlists of this landing. trim_settle_ns comes from
``signoff sim signoff/spanfold.toml trim_dac --corner CORNER``.

4. Limitations
--------------

The array and folder poles lie near 220 to 300 MHz, well under the 700 MHz
that the front end is meant to hold at ss_cold. Both stages drive large gate
loads (W 16 folding pairs and eight comparator pairs on each folder output)
through resistive loads of 7 and 3 kohm. The coarse comparators take P(8i)
directly, so the folder's delay of about 0.6 ns is also the coarse-to-fine
skew, above its 0.4 ns target. Neither is measured in a transient yet.

A trim step settles in 83 to 98 ns, the slowest being 1000 to 1100. The
tail current follows nbias_b, whose 60-square res_high_po filter drives its
own gate capacitor and the 18 folder B tail gates, with a time constant near
40 ns. With the folder's gates taken off nbias_b, the same step settles in
43 ns at tt. The calibration search votes 30 ns after each trim step at
100 MS/s, when the tail current has covered only 49 to 55 % of the step.
The row trim_settle (at most 25 ns) is listed as pending.

The calibration gates see 0.56 to 1.7 kohm, in series with the ladder's tap
resistance. Whether the input settles inside the three cycles that each trim
bit allows has not been measured on its own; the calibrate bench gives only
the cycle count and the trim code.
