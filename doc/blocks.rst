..
   =============================================================================
   blocks.rst     Input mux, bias, trims, array, folders, line gates
   =============================================================================

Front-end blocks
================

1. Design
---------

The differential input enters the core through input_mux, which passes vinp
and vinn to inp and inn while cal_en is low. With cal_en high it connects
inp and inn to the ladder taps T34 and T30 instead (threshold 34), for
the folder B search.

The ladder divides the reference span between refb and reft into 64 equal
segments. Each of the 17 array quads (preamp) compares Vd = inp - inn with
the difference of a tap pair T(k) - T(64-k), for k = 0, 4 ... 64, so that
its output P(k) crosses zero at Vd = (k - 32) x 12.5 mV with the 0.85 V and
1.25 V references of the benches. Folder A sums P0, P8 ... P64 with
alternating sign into A, and folder B sums P4, P12 ... P60 and a balance
pair into B. The fine comparators weigh A and B, and the coarse comparators
take P(8i) directly (doc/comparator.rst).

The bias cell mirrors one bench current, ibias, into four tail lines and the
trim DAC reference. The trim DAC adds a 4-bit current to the line of folder
B's trim devices, which scales folder B against folder A in steps of about
2 %.

Each fine comparator has a comp_trim, a sign bit and a 5-bit current sink
that trims its offset at start-up (doc/calibration.rst). line_zero sits
between the folder outputs and the fold lines to the comparators. While its
zero input is high it cuts an and bn from their folder outputs and drives
them from ap_f and bp_f, so every fine comparator sees zero difference on
both pairs.

2. Bias
-------

The benches supply ibias from ``bench/bias_reference.spice``, which stands
for a chip's constant-gm generator. It gives 20 uA at 27 C on a typical
res_high_po, proportional to absolute temperature and inversely to the value
of a res_high_po on the same die, so gm*R of every stage holds over
temperature and resistor corner. There is no constant-gm core on chip.

ibias enters the nmos diode XI1 (W 10 L 2). XI2 mirrors it into the pmos
diode XPG2 (W 10 L 2), whose gate pg feeds one pmos source for each line.
The array, folder and comparator lines each have a filter of a res_high_po
(w 1 l 60) into an nfet gate capacitor (W 10 L 10). The lines are given in
the table below, with the mirror ratio of each to ibias. itref is taken by
XMR from the comparator diode and pulled out of the trim DAC's reference
diode.

========= ============== ===== ============== ===================================
Line      Source         Ratio Diode          Load in the core
========= ============== ===== ============== ===================================
nbias_pre XPP W 10 L 2   1     XMP W 12.5 L 1 Array tails
nbias_a   XPA W 15 L 2   1.5   XMA W 10 L 8   Folder A tails, folder B main tails
nbias_t   XPT W 21.6 L 2 2.16  XMT W 36 L 4   Folder B trim devices
nbias_cmp XPC W 5 L 2    0.5   XMC W 4 L 1    Comparator, coarse and dummy tails
itref     XMR W 8.64 L 1 1.08                 trim_dac reference diode
========= ============== ===== ============== ===================================

The nbias_t diode carries a base current of 8 DAC units from XPT plus the
DAC output, so code 1000 sets folder B's tails equal to folder A's. The line
has no filter and keeps its gm up with the base current, so a trim step
settles in a few nanoseconds.

3. Input multiplexer
--------------------

The signal and calibration gates are transmission gates of low-Vt devices,
because near 0.95 V at 1.7 V and -40 C neither device of a regular-Vt gate
has much overdrive. The select inverter runs on vddd. The devices are given
in the table below, with widths and lengths in um.

============ ================= ============ ==================================
Device       Type              W / L        Role
============ ================= ============ ==================================
XIP          pfet_01v8         2 / 0.15     Select inverter, cal_enb
XIN          nfet_01v8         1 / 0.15     Select inverter
XSPn, XSNn   nfet_01v8_lvt     80 / 0.15    Signal gates, 8 fingers
XSPp, XSNp   pfet_01v8_lvt     160 / 0.35   Signal gates, 16 fingers
XCPn, XCNn   nfet_01v8_lvt     5 / 0.15     Calibration gates to T34 and T30
XCPp, XCNp   pfet_01v8_lvt     10 / 0.35    Calibration gates
============ ================= ============ ==================================

The calibration gates are small because the ladder's tap resistance
dominates their path.

4. Ladder and array
-------------------

The ladder is 64 res_high_po segments of w 100 l 1 between refb and reft,
with taps T4, T8 ... T60 and T30, T32 and T34. The low segment value keeps
the taps stiff against the gate capacitance of the W 40 array devices.

Each quad holds two input pairs on one load pair, one against the top tap
and one against the bottom tap, so that outp - outn is proportional to
Vd - (T(k) - T(64-k)) and the input common mode cancels. Its devices are
given in the table below. A replica quad (Xpbal) held at its positive limit
drives the gates of folder B's balance pair.

================ ============= ======== ==================================
Device           Type          W / L    Role
================ ============= ======== ==================================
XRL1, XRL2       res_high_po   2.5 / 40 Loads
XM1 to XM4       nfet_01v8_lvt 40 / 1   Input pairs, 8 fingers, low Vt
XMT1, XMT2       nfet_01v8     50 / 1   Tails, four nbias_pre diode widths
cw_outp, cw_outn capacitor     10 fF    Wire
================ ============= ======== ==================================

Low Vt keeps the tails saturated with both gates at 0.85 V. In the core, inp
and inn carry 60 fF of wire past the 17 quads, and every array output
another 10 fF. Each array output also drives one folding pair and either a
coarse comparator or a comp_dummy.

5. Folders
----------

Folder A has nine pairs on P0, P8 ... P64 with alternating sign, so
saturated pairs cancel two by two and A crosses zero at k = 0, 8 ... 64.
Folder B has eight alternating pairs on P4, P12 ... P60, which leave no net
current when saturated, and a balance pair held at its negative limit by the
replica quad, which adds the missing half-scale current. Both folders then
carry the same load current and output common mode. The devices are given in
the table below.

================ ============= ======= ====================================
Device           Type          W / L   Role
================ ============= ======= ====================================
XRL1, XRL2       res_high_po   16 / 33.4 Loads, 0.7 kohm
XMka, XMkb       nfet_01v8_lvt 20 / 1  Folding pair on P(k), 4 fingers
XRk              res_high_po   1 / 1   Degeneration between the two sources
XTka, XTkb (A)   nfet_01v8     10 / 8  Split tails of folder A, on nbias_a
XTka, XTkb (B)   nfet_01v8     8.4 / 8 Main tails of folder B, on nbias_a
XQka, XQkb (B)   nfet_01v8     2 / 4   Trim devices of folder B, on nbias_t
cw_outp, cw_outn capacitor     floorplan Wire along the folder strip
================ ============= ======= ====================================

Each side of a pair has its own long tail, so a saturated pair's current
matches its neighbours'. In the core, each of ap, an, bp and bn runs to 40
comparator unit gates (W 0.7 L 0.7) and the wire that the floorplan gives
(doc/floorplan_table.rst). The 0.7 kohm loads drop 0.19 V at tt, so the
fold lines sit at 1.56 to 1.68 V over the corners, and the folded slope is
10.4 to 11.3 mV/LSB (folder_dc). The loads were 1.8 kohm and the pairs
W 30 until the fine path was made fast enough for a 25 MHz input (design
note 49).

6. Trim DAC
-----------

Four pfet_01v8 diodes of W 4 L 4 form the reference on ibt, from which the
bias cell's XMR pulls 21.6 uA of itref. The binary sources are 1, 2, 4 and 8
units of W 8 L 4 (trim0 to trim3), so the weights are counts of one unit,
and a unit carries 10.8 uA, 2 % of folder B's current. Each source is
steered by a pair of pfet_01v8 switches (L 0.15) into iout when its bit is
set and into vss when it is clear. The switch widths follow the bit's
current (W 1, 1, 2 and 4), because W 1 switches left the MSB's eight units
in triode (design note 56). Bit inverters (W 1 and W 0.5, L 0.15) on vddd
drive the switches. iout joins the nbias_t diode. The reference follows
ibias, so the step stays near 2 % over the corners.

7. Comparator trim DAC
----------------------

comp_trim sinks m unit currents (m = 0 to 31, bits t4 to t0) from its trim
node. The comparator cell carries the two sign cascodes, XTP from op to trim
gated by sp and XTN from on to trim gated by sn (doc/comparator.rst). Sign
bit t5 high drives sp high and sn low, so the sink lowers op and the
comparator's crossing moves to a more positive input. t5 low drives sn high.
The inputs t5 to t0 come from the core's digital buffers on vddd.

A unit is two nfet_01v8 of W 2 L 10 in series, with both gates on the
comparator tail line nbias_cmp. The cell's 1/Gm stays near 1.55 mV/uA over
corners, while the unit current follows the comparator tail bias and moves
1.54 times from ss_cold to ff_hot. A W 1 unit moves 1.8 times, and with five
magnitude bits that spread leaves too little room between the largest step
at ff_hot and the smallest range at ss_cold. Bit k has 2^k units on one drain
node, which a pair of switches steers either to trim (the bit set) or to
vdda (the bit clear), so no unit ever turns off. The devices are given in the
table below, with widths and lengths in um.

============== ========= =========== ==========================================
Device         Type      W / L       Role
============== ========= =========== ==========================================
XUk_ja, XUk_jb nfet_01v8 2 / 10      Unit j of bit k, two in series on nbias
XSka           nfet_01v8 0.42 / 0.15 Steers bit k's units to trim, gate tk
XSkb           nfet_01v8 0.42 / 0.15 Dumps bit k's units into vdda, gate bark
XIPk, XINk     pfet/nfet 1 / 0.15,   Bit inverters on vddd
                         0.5 / 0.15
XSNP, XSNN     pfet/nfet 1 / 0.15,   sn from t5
                         0.5 / 0.15
XSPP, XSPN     pfet/nfet 1 / 0.15,   sp from sn
                         0.5 / 0.15
XD0a to XD1b   nfet_01v8 2 / 10      Dummy units at both ends, on vss and nbias
============== ========= =========== ==========================================

The comp_trim bench (bench/comp_trim.py) holds comp_equal and
comp_weighted with both pairs of each cell on one differential source at
1.26 V, as in offset_comparator, each with a comp_trim of its own on the
bias cell's nbias_cmp. For each of the 64 codes it finds, by secant steps on
operating points, the input at which op - on crosses zero. Each sign is
judged on its own from m = 0 to m = 31: a step is the move of the crossing
for one code, and the range is the move from m = 0 to m = 31. The figures
are the worst of both cells and both signs, and monotonic is 1 when every
step moves the crossing in the direction of its sign. dac_ua is the current
that one DAC draws from its ground at full code.

The cell is drawn (doc/comparator.rst, section 7.8), and the bench
simulates it from its extracted netlist. The table below gives the figures
of ``signoff sim signoff/spanfold.toml comp_trim --corner
tt,ss_cold,ff_hot --samples 8 -j 2`` on commit e1a1c48, with comp_trim,
comp_equal and comp_weighted extracted and 8 mismatch samples at each
corner. Each entry is the worst sample. The schematic comp_trim gave 0.602,
0.488 and 0.721 mV of largest step and 17.55, 14.04 and 21.15 mV of range
on commit e8222dd.

=================== ====== ======== ======== ======== ===============
Figure              Unit   tt       ss_cold  ff_hot   Limit
=================== ====== ======== ======== ======== ===============
step_max_mv         mV     0.611    0.496    0.729    at most 0.85
step_min_mv         mV     0.539    0.423    0.657
range_mv            mV     17.65    14.13    21.24    at least 12
monotonic                  1        1        1        at least 1
dac_ua              uA     11.92    9.57     14.94
=================== ====== ======== ======== ======== ===============

A sample took 13 to 23 s. Eight DACs draw at most 0.12 mA at ff_hot, all
of it from vdda whatever the code. The steps of a sign alternate by about
2 % between odd and even codes, and the step across the carry from m = 15
to 16 is about 6 % smaller than the mean, without mismatch as well. The
untrimmed crossings of the 24 samples lie between -5.4 and +3.1 mV, well
inside the range.

A code change from m = 0 is slow. With no current the trim node floats up
to about 1.33 V at tt, and the first unit must pull it down by 0.35 V
before it draws from op. In a transient of comp_equal with its DAC driven
through digital buffers, op - on settled to 10 % of one step 13.0, 13.9 and
10.0 ns after the bit edge at tt, ss_cold and ff_hot from m = 0 to 1, and
in about 5 ns from m = 1 to 17. That transient was run by hand and is not a
bench.

8. Fold-line gates
------------------

line_zero holds four series transmission gates, one in each fold line, two
zero gates and two dummies, all of the series gates' size. The gates in an
and bn open while zero is high, and the zero gates from ap_f to an and from
bp_f to bn close, so both lines of a pair are driven from the same folder
output through the same resistance. The lines carry only comparator gates,
so each pair's difference is then zero whatever the folders carry, and the
comparators' kickback moves both lines alike. The gates in ap and bp are
always on and match those in an and bn. The dummies, always off, run from
ap to an_f and from bp to bn_f, so both lines and both folder outputs of a
pair carry the same junctions. W 1 shorting gates from ap to an left an at
a higher impedance than ap while zeroed and gave comparators 0 to 4 a false
trim of 2 to 3 steps (design notes 55 and 56).

The lines sit near 1.56 to 1.67 V, where the nfet of a gate has little
overdrive at ss_cold, so the pfet carries the signal. A low-Vt pfet of
L 0.35 keeps its resistance within 10 % over corners, where that of a
regular-Vt pfet doubles from ff_hot to ss_cold. The series gate's
resistance charges the forty comparator unit gates behind it and its own
capacitance loads the folder output, so the folder pole has a maximum in
width. With 0.9 kohm loads and W 30 folding pairs, stage_ac at ss_cold gave
249 MHz at W 16, 241 MHz at W 8 and 243 MHz at W 24, and the gates stay at
W 16. The devices are
given in the table below, with widths and lengths in um.

========================== ============= =========== ===========================
Device                     Type          W / L       Role
========================== ============= =========== ===========================
XAPp, XANp, XBPp, XBNp     pfet_01v8_lvt 16 / 0.35   Series gates, 2 fingers
XAPn, XANn, XBPn, XBNn     nfet_01v8     0.5 / 0.15  Series gates
XZAp, XZBp                 pfet_01v8_lvt 16 / 0.35   Zero gates, 2 fingers
XZAn, XZBn                 nfet_01v8     0.5 / 0.15  Zero gates
XDAp, XDBp                 pfet_01v8_lvt 16 / 0.35   Dummies, gate at vdda
XDAn, XDBn                 nfet_01v8     0.5 / 0.15  Dummies, gate at vss
XIP, XIN                   pfet/nfet     2 / 0.15,   Select inverter, zerob
                                         1 / 0.15
========================== ============= =========== ===========================

The coarse preamplifier's gate capacitors grew from W 3 to W 4.5 (L 2) to
match the added delay (doc/comparator.rst). The table below gives stage_ac
with both changes, from ``signoff sim signoff/spanfold.toml stage_ac
--corner tt,ss_cold,ff_hot -j 2`` on commit e8222dd, with the comparators
extracted.

=========================== ====== ======== ======== ======== ===============
Figure                      Unit   tt       ss_cold  ff_hot   Limit
=========================== ====== ======== ======== ======== ===============
stage_ac.pole_folder_mhz    MHz    123.8    114.0    128.0    at least 700
stage_ac.pole_comp_mhz      MHz    1244     1078     1452     at least 1000
stage_ac.pole_array_mhz     MHz    153.5    134.4    178.1    at least 700
stage_ac.delay_fine_ns      ns     2.642    2.998    2.380
stage_ac.delay_coarse_ns    ns     2.531    2.885    2.191
stage_ac.skew_ns            ns     0.111    0.112    0.190    at most 0.4
=========================== ====== ======== ======== ======== ===============

The gates lower folder_pole from 139.6 to 114.0 MHz at ss_cold. With
comp_trim extracted as well, the same command on commit e1a1c48 gave the
same figures to the digits shown, comparator_pole 1243.7, 1077.7 and
1451.5 MHz, because the trim wiring sits behind the sign cascodes. At the
range crossings (``signoff sim crossings/spanfold_crossings.toml stage_ac
-j 2``, same commit) skew_ns lies between 0.003 and 0.287 ns, and
comparator_pole falls to 1014 MHz at ff, 85 C, 1.7 V with resistors high.

The line_zero bench (bench/line_zero.sp, reduced by bench/line_zero.py)
holds the whole core with the clock held low, cal_en low, trim code 1000 and
every comparator trim at 0. Vd sits at -12.5 mV, where B lies 1 LSB from its
peak and A at 38 % of its own. The residual is the larger difference of the
two pairs at the operating point with zero high. A transient then drops
zero at the core input at 20 ns with a 100 ps edge, and the settling time
runs from that edge until both differences stay within 0.1 mV of their
value over the last 5 ns of a 50 ns record. The operating point leaves the
comparators' SR latches metastable, and at ss_cold they resolve near 9 ns
and disturb the lines by about 30 uV, which is why the residual comes from
the operating point and the edge waits until 20 ns.

The table below gives the figures of ``signoff sim signoff/spanfold.toml
line_zero --corner tt,ss_cold,ff_hot -j 2`` on commit e8222dd.

=================== ====== ======== ======== ======== ===============
Figure              Unit   tt       ss_cold  ff_hot   Limit
=================== ====== ======== ======== ======== ===============
residual_mv         mV     1.1e-5   1.4e-5   1.2e-5   at most 0.02
settle_ns           ns     9.32     9.79     9.18     at most 19
step_a_mv           mV     -31.1    -27.8    -30.8
step_b_mv           mV     -76.3    -64.6    -77.0
=================== ====== ======== ======== ======== ===============

The lines settle with the folder output's own time constant, about 1.4 ns,
so B, with the larger step, is the slower pair.

9. Measurement
--------------

Every figure in sections 10 and 11 comes from the sign-off run of
``.ci/run`` on commit 133a52a, ``signoff run signoff/spanfold.toml``, except
those of input_settling, whose run section 11 names. The benches below
simulate the schematic netlists in spice/. stage_ac and input_settling hold
the whole core, whose comp_equal and comp_weighted that configuration
extracts from their layout with capacitance.

* input_mux drives one input_mux with cal_en low and one with cal_en high.
  A .dc sweep steps the common level from 0.85 V to 1.25 V in 2.5 mV steps,
  with 1 mV across the gate under test and the idle inputs on the same
  level, so the leakage of the off gates stays out of the current. The
  figures are the largest on-resistance over the sweep.
* stage_ac builds the whole core with the clock held low, cal_en low and
  trim code 1000. Vd sits at +1.25 mV (0.1 LSB above threshold 32) behind
  25 ohm on each side, and an .ac run from 1 MHz to 20 GHz drives it. Each
  stage is the ratio of its differential output to its differential input,
  P32 to Vd at the core pins for the array and A to P32 for the folder. Gain
  is the ratio at 1 MHz and pole the -3 dB frequency. skew_ns is the group
  delay at 10 MHz from the input to fine comparator 0's preamplifier output,
  less that to coarse comparator 4's.
* folder_dc holds the ladder, array, folders, bias and trim DAC at code
  1000. It ramps Vd from -0.45 V to +0.45 V over 4 us and back, and
  bench/folder_dc.py reduces the record. The amplitudes are the peaks of A
  and B within 0.35 V of zero, slope_min_mv is the smallest slope of A or B
  at a crossing, and the crossing errors compare the mean of the up and down
  crossings with k = 0, 8 ... 64 for A and k = 4, 12 ... 60 for B. The end
  crossing error is that of A at k = 0 and 64.
* trim_dac connects bias and trim_dac as in the core, with each trim bit
  driven through 1 kohm into a digital_buffer. A folder_b with every pair at
  its positive limit loads the lines, and its vss pin returns through a
  meter. Operating points of all 16 codes give the step, range and linearity
  in percent of the code-1000 current. The mean step is the full range
  divided by 15, and trim_dnl_max is the largest abs(step / mean step - 1).
  A transient then steps the code from 1000 to 1100, 1000, 0111 and 1000,
  500 ns apart with 100 ps edges, and bench/trim_dac.py times each step from
  the first bit edge at the DAC until the tail current stays within 10 % of
  the step.
* offset_folder holds folder A and folder B, fed by ideal array outputs at
  the array's common mode of 1.39 V, with the bias cell and the trim DAC at
  code 1000, whose line feeds folder B's trim devices. The pair under test
  ramps from -80 mV to +80 mV and back over 800 ns, while the pairs below it
  sit at the positive and those above at the negative array limit (0.4 V).
  The offset is the mean of the up and down crossings at the folder input.
  Folder A is measured at each of its nine crossings (offset_mv at P32) and
  folder B at P36, the crossing nearest the calibration's threshold 34, with
  its balance pair at the positive limit as the replica quad holds it
  (offset_b_mv).
* input_settling drives a 10 MHz full-scale sine (0.4 V differential peak)
  through the 25 ohm sources with the clock held low. It gives the residual
  of inp - inn beyond the fitted gain, phase and dc, and the peak-to-peak
  disturbance of taps T4, T16, T32, T48 and T60.

10. Figures
-----------

The table below gives the figures at the sign-off corners, with the limit
where a row judges the figure.

================================ ====== ======== ======== ======== ============
Figure                           Unit   tt       ss_cold  ff_hot   Limit
================================ ====== ======== ======== ======== ============
input_mux.ron_max_ohm            ohm    47.4     104.1    35.3     at most 250
input_mux.ron_cal_max_ohm        ohm    764      1716     563
stage_ac.pole_array_mhz          MHz    152.9    133.9    177.3    at least 700
stage_ac.pole_folder_mhz         MHz    151.7    139.6    154.0    at least 700
stage_ac.gain_array                     3.37     3.17     3.42
stage_ac.gain_folder                    0.754    0.725    0.737
stage_ac.delay_fine_ns           ns     2.378    2.717    2.135
stage_ac.delay_coarse_ns         ns     2.128    2.444    1.832
stage_ac.skew_ns                 ns     0.249    0.273    0.302    at most 0.4
folder_dc.amplitude_a_mv         mV     82.9     69.6     83.8
folder_dc.amplitude_b_mv         mV     83.0     69.3     84.1
folder_dc.slope_min_mv           mV/LSB 31.66    28.45    31.30
folder_dc.array_gain                    3.372    3.162    3.414
folder_dc.crossing_error_lsb     LSB    0.0125   0.0077   0.0294
folder_dc.end_crossing_error_lsb LSB    0.0109   0.0064   0.0271   at most 0.06
folder_dc.folder_cm_v            V      1.333    1.344    1.339
trim_dac.trim_step_pct           %      0.518    0.500    0.528
trim_dac.trim_min_pct            %      -4.15    -3.99    -4.25
trim_dac.trim_max_pct            %      3.62     3.52     3.68
trim_dac.trim_dnl_max            step   0.012    0.013    0.016
trim_dac.trim_monotonic                 1        1        1        at least 1
trim_dac.trim_settle_ns          ns     2.55     2.84     2.58     at most 25
input_settling.residual_mv       mV     0.488    0.587    0.089    at most 1.25
input_settling.tap_mvpp          mV     1.181    1.406    0.948    at most 2.5
================================ ====== ======== ======== ======== ============

The folder offsets come from ``signoff sim signoff/spanfold.toml
offset_folder --corner tt,ss_cold,ff_hot -j 2`` on commit 95174b6, all
schematic, with 24 mismatch samples at each corner. The table below gives
their sigma over the samples, which the rows judge.

================================ ====== ======== ======== ======== ============
Figure                           Unit   tt       ss_cold  ff_hot   Limit
================================ ====== ======== ======== ======== ============
offset_folder.offset_mv          mV     1.690    1.618    1.795    at most 3.0
offset_folder.offset_b_mv        mV     2.167    2.100    2.280    at most 3.0
================================ ====== ======== ======== ======== ============

Folder B's mean over the samples is 0.15 mV at every corner. Its sigma is
about 27 % above folder A's. Folder B met its row on the first run, so its
trim devices were not resized.

The signal path is worst at 1.115 V, 0.9375 V and 1.25 V of common level at
tt, ss_cold and ff_hot. The slowest trim step is 0111 to 1000 at every
corner. The trim_dac bench reads a DAC unit of 2.69, 1.85 and 3.69 uA and
folder B's tails at 500, 343 and 682 uA at code 0000, which follow ibias
over the corners.

11. Limitations
---------------

The array and folder poles miss their 700 MHz rows at every corner. The
array pole is 133.9 MHz at ss_cold and the folder pole 139.6 MHz. Each array
output drives a W 30 folding pair and a coarse comparator or dummy from its
resistive loads, and each folder output drives 40 comparator unit gates. The
coarse path is delayed to match, and skew_ns holds at every corner.

input_settling gave no value in the closing run, because the bench left the
core's bias input on a removed net and no operating point was found. Its
figures in the table come from
``signoff sim signoff/spanfold.toml input_settling --corner tt,ss_cold,ff_hot``
on commit db79c0c, which connects the bench's ibias.

The calibration gates measure 563 to 1716 ohm, in series with the ladder's
tap resistance. Their settling during the calibration search is not measured
on its own.

In the linearity bench of the same run, the calibration search ended at a
rail of the trim range and restored code 1000 in 22 of its 24 samples.