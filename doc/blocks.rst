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
the 20 uA reference into the folder B bias diode and pulls a 1.6 uA reference
for the DAC from its ibt node. The DAC mirrors that reference into four binary
pmos units (0.1, 0.2, 0.4 and 0.8 uA) and steers each one either into the
folder B diode (itrim) or to vss. Code 1000 is the nominal setting, and the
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
with ibf (20 uA) and ibp (15 uA) from vdda. The trim bits come from DC
sources at 0 V or vddd, and a control loop steps all 16 codes. The folder B
current is read from a replica of the bias diode (nfet_01v8, W 8 um, L 1 um)
whose gate is on nbias_b and whose drain is forced to the same voltage. The
step and range figures are given in percent of the code-1000 current. The
mean step is the full range divided by 15. trim_dnl_max is the largest
value of abs(step / mean step - 1), and trim_monotonic is 1 only when every
step is positive.

3. Figures
----------

The table below gives the figures of the three benches at the sign-off
corners. All values are from the schematic.

================= ====== ========= ========= ========= ===================
Figure            Unit   tt        ss_cold   ff_hot    Bench
================= ====== ========= ========= ========= ===================
ron_max_ohm       ohm    189       415       141       input_mux.sp
ron_cal_max_ohm   ohm    764       1716      563       input_mux.sp
pole_array_mhz    MHz    258       223       303       stage_ac.sp
pole_folder_mhz   MHz    240       214       276       stage_ac.sp
pole_comp_mhz     MHz    2070      1788      2436      stage_ac.sp
gain_array               3.20      3.92      2.62      stage_ac.sp
gain_folder              0.711     0.837     0.505     stage_ac.sp
gain_comp                3.93      4.80      3.17      stage_ac.sp
trim_step_pct     %      0.695     0.610     0.799     trim_dac.sp
trim_min_pct      %      -4.03     -3.23     -4.80     trim_dac.sp
trim_max_pct      %      6.40      5.92      7.18      trim_dac.sp
trim_dnl_max      step   4.40      5.41      3.97      trim_dac.sp
trim_monotonic           0         0         0         trim_dac.sp
================= ====== ========= ========= ========= ===================

The signal gates are worst at 1.115 V at tt, 0.935 V at ss_cold and 1.25 V at
ff_hot. Over the sweep at tt they range from 94 ohm at 0.85 V to 189 ohm.

4. Limitations
--------------

The trim DAC does not meet its targets at any corner. The four unit currents
at tt are 0.32, 0.41, 0.54 and 0.80 uA instead of 0.1, 0.2, 0.4 and 0.8 uA.
The pmos units are binary in width down to W 0.5 um and run in weak inversion,
where the narrow devices have a threshold about 110 mV lower than the W 8 um
reference diode. The reference mirror (nfet, W 0.64 um against the W 8 um ibf
diode) gives 1.32 uA at tt instead of 1.6 uA. As a result the steps 0011 to
0100, 0111 to 1000 and 1011 to 1100 are negative at all three corners. At code
1000 the folder B diode carries 19.8 uA at tt and 19.0 uA at ss_cold, against
20 uA in folder A.

The signal gates are sized in the netlist for about 60 ohm at tt, which the
schematic does not reach over any part of the input range.
