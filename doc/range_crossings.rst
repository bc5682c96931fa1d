..
   =============================================================================
   range_crossings.rst     Block benches at the range crossings
   =============================================================================

Range crossings
===============

1. Corners
----------

The converter is signed off at tt, ss_cold and ff_hot. At ss_cold the slow
devices, the 1.7 V supply, -40 C and high passives come together, and ff_hot
takes the other end of all four. The specification allows a supply of 1.7 V
to 1.9 V at any temperature from -40 C to 85 C with either device corner, so
headroom and gain can be worse where these ends are mixed. Each block's
shortest bench is therefore run once more, by hand and outside CI, at the
seven crossings listed in the table below.

================  =======  =====  ===========  ===========  ==================================================
Crossing          Devices  vdd    Temperature  res and cap  Case
================  =======  =====  ===========  ===========  ==================================================
ss_cold_1v7_low   ss       1.7 V  -40 C        low          slow and cold at the low supply
ff_hot_1v7_low    ff       1.7 V  85 C         low          fast and hot at the low supply
ff_hot_1v7_high   ff       1.7 V  85 C         high         fast and hot at the low supply, largest resistors
ff_cold_1v8_high  ff       1.8 V  -40 C        high         high passives against fast devices, cold
ff_hot_1v8_high   ff       1.8 V  85 C         high         high passives against fast devices, hot
ss_cold_1v8_low   ss       1.8 V  -40 C        low          low passives against slow devices, cold
ss_hot_1v8_low    ss       1.8 V  85 C         low          low passives against slow devices, hot
================  =======  =====  ===========  ===========  ==================================================

vddd equals vdd at every crossing, as at the sign-off corners. The slow and
cold crossing takes res and cap low, because with them high it would be the
sign-off corner ss_cold itself. ff_hot_1v7_high is the headroom case of
item 5 of doc/design_review.rst, where res_high_po is at its largest and the
folding pairs keep the least drain-source voltage. Note that no sign-off
corner puts 85 C together with high passives.

2. Runs
-------

The crossings are the corners of crossings/spanfold_crossings.toml. This
configuration lists the same cells and benches as signoff/spanfold.toml but
holds its own corners, because it must not include
signoff/spanfold.limits.toml. It is kept outside signoff/, so CI never runs
it. tests/test_crossings.py keeps its cells and benches equal to those of
signoff/spanfold.toml.

``make crossings`` first draws comp_equal and comp_weighted into
build/layout (``make layout``), then runs the benches of the table below at
every crossing in one call of signoff sim::

    signoff sim -j 2 crossings/spanfold_crossings.toml \
        folder_dc stage_ac interpolation input_mux trim_dac comparator \
        offset_array linearity calibrate model \
        --corner ss_cold_1v7_low,ff_hot_1v7_low,ff_hot_1v7_high,ff_cold_1v8_high,ff_hot_1v8_high,ss_cold_1v8_low,ss_hot_1v8_low \
        --samples 0 --out build/crossings/sim

The comparators comp_equal and comp_weighted are extracted from their
layout with capacitance only, and signoff sim takes the other eleven cells
from their schematic netlists in spice/. No mismatch is simulated, and
``--samples 0`` leaves the linearity bench at nominal.

The table file (Range crossings table) now holds the rerun of ``make
crossings`` in a clean clone at commit 17c73f2, with the faster fine path
of design notes 49 to 52 and the model bench added: 70 runs, of which 68
finished. The linearity runs at ss_cold_1v8_low and ss_hot_1v8_low were
stopped by a kill of their ngspice processes while the machine was cleared
for other runs, not by the bench, and were not repeated. The folder loads
were widened after this commit (design note 53), which moves the nominal
figures by their 3 % lower resistance and few femtofarads. In the rerun
coarse_skew holds at every crossing (0.090 to 0.187 ns), the model gives
sndr_25mhz of 36.46 to 36.73 dB without mismatch, and the rows that miss
are folder_end_crossing at ss_hot_1v8_low (0.0626 LSB against 0.06),
angle_22_drift and crossing_worst at six crossings, inl_change at
ss_cold_1v7_low and ff_cold_1v8_high (+0.038 and +0.007 LSB, one nominal
netlist each), and array_pole and folder_pole at all seven (lowest 174 and
295 MHz at ff_hot_1v7_high). The text below describes the earlier run.

The earlier run (the crossings run) is ``make crossings`` in a clean
clone at commit 4e7fd91. All 63 runs finished. signoff sim kept two ngspice
processes running, each on one thread, and took 64 min 27 s from the first
netlist to the last log, by the file times of build/crossings/sim. The
machine was shared with other simulation work at the time, and the 63 runs
add up to 128.7 min, so both jobs were busy throughout. The run times in the
table below are taken from the same file times, from the command of each run
to its last log, and are stretched by that load by an amount that was not
measured. The interpolation and linearity benches print their own
run_time_s, which agrees within 0.5 s.

=============  ========================================  ==================================================  ============
Bench          Block                                     Figures                                             Run time
=============  ========================================  ==================================================  ============
folder_dc      preamplifier array and folders            folded amplitude, zero crossings, array gain        11 to 16 s
stage_ac       array, folder A, comparator preamplifier  gain and pole of each stage, coarse-to-fine skew    8 to 16 s
interpolation  fine comparators                          threshold errors by interpolation angle             52 to 66 s
input_mux      input multiplexer                         on-resistance of the signal and calibration gates   0.3 to 2 s
trim_dac       trim DAC and folder B bias                trim step, monotonicity, settling                   4 to 12 s
comparator     comp_equal, comp_weighted and buffers     decisions, hold, delay, preamplifier gain and pole  393 to 528 s
offset_array   one array quad                            offset, gain, output common mode                    6 to 21 s
linearity      front end                                 DNL, INL and coarse margins from the thresholds     116 to 198 s
calibrate      core and logic                            cycles from reset to cal_done, final trim code      252 to 608 s
model          front end and the real-number model       SNDR at 10 and 25 MHz, and at 10 MHz at 150 MS/s    not yet run
=============  ========================================  ==================================================  ============

The model bench was added to ``make crossings`` after the crossings run, so
the table of section 3 holds no model figure yet. It extracts the model's
parameters from the transistors at each crossing and runs the model at
100 MS/s and 150 MS/s. It also prints those parameters, so gather.py lists
only its three SNDR figures (``--figures``
model=sndr_db,sndr_25mhz_db,sndr_150msps_db).

crossings/gather.py then reads the log of signoff sim
(build/crossings/sim.log) and the logs of every run, and writes the table of
section 3 to doc/range_crossings_table.rst. A run that signoff sim reports as
failed is entered as failed, together with its message. Missing bench output
(a run with no line in the log of signoff sim, no log of its own, or a figure
that is in no log) stops the script with an error, and no table is written.
``make crossings`` fails when any run failed, after the table is written.
``make crossings-table`` writes the table again from the last run.

3. Figures
----------

The table below gives every figure that the benches printed at each crossing
in the crossings run, from the schematic with comp_equal and comp_weighted
extracted. Limit is that of the sign-off row in signoff/spanfold.toml, or in
the limits file that it includes, that names the figure, and a value outside
it is marked miss. The rows dnl, inl, coarse_margin and array_offset are
signed off over mismatch samples, so here they are compared at nominal only.
offset_array.offset_mv is zero within the solver's tolerance, because no
mismatch is simulated, and run_time_s changes from run to run.

.. include:: range_crossings_table.rst

4. Results by block
-------------------

Every one of the 63 runs finished and printed its figures. Every expected
zero crossing and threshold was found, every comparator decision was right
and held, and calibration was done. Every operating point converged with
ngspice's dynamic gmin stepping. The table below gives the verdict for each
block in the crossings run, from the schematic with the comparators
extracted.

=====================  =============  ===========================  ==============================================
Block                  Bench          Works at every crossing      Sign-off rows missed
=====================  =============  ===========================  ==============================================
Array and folders      folder_dc      yes                          none
Front-end stages       stage_ac       yes                          array_pole and folder_pole at all seven,
                                                                   coarse_skew at two
Fine interpolation     interpolation  yes                          angle_22_drift and crossing_worst at four
Input mux              input_mux      yes                          none
Trim DAC               trim_dac       yes                          none
Comparators            comparator     yes                          none
Array quad             offset_array   yes                          none at nominal
Front-end linearity    linearity      yes, at nominal              none
Whole circuit          calibrate      yes                          none
=====================  =============  ===========================  ==============================================

Figures at the sign-off corners come from the sign-off run of ``.ci/run``
on commit 133a52a (the sign-off run), whose logs are in
build/signoff/spanfold/spec/BENCH/CORNER. That run simulates the same
netlists as the crossings run, from the schematic with comp_equal and
comp_weighted extracted with capacitance, because 4e7fd91 differs from
133a52a only in mk/crossings.mk.

The misses were not mended. They are listed under range_crossings in
signoff/pending, where angle_22_drift, crossing_worst, array_pole and
folder_pole also stand for the sign-off corners.

4.1 Front-end stages
~~~~~~~~~~~~~~~~~~~~

The table below gives the stage_ac figures that bear on the misses, at the
crossings in the crossings run and at the sign-off corners in the sign-off
run, both from the schematic with the comparators extracted.

================  =======  =============  ===============  ===============  ==============
Case              skew_ns  delay_fine_ns  delay_coarse_ns  pole_folder_mhz  pole_array_mhz
================  =======  =============  ===============  ===============  ==============
Limit             max 0.4                                  min 700          min 700
ss_cold_1v7_low   0.225    2.104          1.879            186.9            173.9
ff_hot_1v7_low    0.334    2.227          1.893            151.9            172.0
ff_hot_1v7_high   0.443    2.925          2.482            109.9            131.5
ff_cold_1v8_high  0.221    2.571          2.351            140.8            138.9
ff_hot_1v8_high   0.424    2.871          2.448            110.7            133.3
ss_cold_1v8_low   0.217    2.084          1.866            187.8            175.4
ss_hot_1v8_low    0.314    2.225          1.911            159.8            169.2
tt                0.249    2.378          2.128            151.7            152.9
ss_cold           0.273    2.717          2.444            139.6            133.9
ff_hot            0.302    2.135          1.832            154.0            177.3
================  =======  =============  ===============  ===============  ==============

coarse_skew (stage_ac.skew_ns, at most 0.4 ns) misses at ff_hot_1v7_high with
0.443 ns and at ff_hot_1v8_high with 0.424 ns. It holds at the other five
crossings (0.217 to 0.334 ns) and at the three sign-off corners, where its
largest value is 0.302 ns at ff_hot. This row is not pending for the
sign-off corners, so it is a miss that only the crossings show.

The skew is the group delay at 10 MHz from the input to fine comparator 0's
preamplifier output, less that to coarse comparator 4's. The fine path runs
through folder A. The coarse path skips the folder and is delayed instead by
W 3 L 2 gate capacitors on the res_high_po loads of its preamplifier
(spice/comp_coarse.spice). The figures show that this match follows the
passives but not the fall of the folder pole with temperature:

* From ff_hot_1v7_low to ff_hot_1v7_high (res and cap low to high) the fine
  delay grows by 0.698 ns and the coarse delay by 0.589 ns, so the skew grows
  by only 0.109 ns. With high passives at -40 C (ff_cold_1v8_high) the skew
  is 0.221 ns.
* From ff_cold_1v8_high to ff_hot_1v8_high (-40 C to 85 C with high
  passives) the folder pole falls from 140.8 to 110.7 MHz and the fine delay
  grows by 0.300 ns, while the coarse delay grows by 0.097 ns. The skew
  grows by 0.203 ns.

The skew is therefore largest where ff devices, 85 C and high passives come
together. Folder A's pole is lowest there (109.9 and 110.7 MHz), against
139.6 MHz at ss_cold, the lowest sign-off corner. The lower supply adds
about 0.02 ns (0.443 ns at 1.7 V against 0.424 ns at 1.8 V). Why the folder
pole falls with temperature is not measured here.

array_pole (stage_ac.pole_array_mhz, at least 700 MHz) misses at every
crossing, with 131.5 MHz at ff_hot_1v7_high to 175.4 MHz at
ss_cold_1v8_low. folder_pole (stage_ac.pole_folder_mhz, at least 700 MHz)
misses at every crossing, with 109.9 MHz at ff_hot_1v7_high to 187.8 MHz at
ss_cold_1v8_low. Both rows miss at every sign-off corner too, where the
lowest values are 133.9 and 139.6 MHz at ss_cold. The crossings with ff
devices at 85 C and high passives give the lowest poles of either run.

comparator_pole (stage_ac.pole_comp_mhz, at least 1000 MHz) holds at every
crossing. Its lowest values are 1051 MHz at ff_hot_1v7_high and 1056 MHz at
ff_hot_1v8_high, against 1111 MHz at ss_cold in the sign-off run.

4.2 Fine interpolation
~~~~~~~~~~~~~~~~~~~~~~

The table below gives the interpolation errors at the crossings in the
crossings run and at the sign-off corners in the sign-off run, both from the
schematic with the comparators extracted. All values are in LSB.

================  ==================  ==================  ==================
Case              angle_22_error_lsb  crossing_worst_lsb  angle_45_error_lsb
================  ==================  ==================  ==================
Limit             max 0.05            max 0.1             max 0.05
ss_cold_1v7_low   0.0228              0.0616              0.0008
ff_hot_1v7_low    0.0713              0.1891              0.0141
ff_hot_1v7_high   0.0540              0.1185              0.0090
ff_cold_1v8_high  0.0251              0.0369              0.0095
ff_hot_1v8_high   0.0537              0.1137              0.0092
ss_cold_1v8_low   0.0218              0.0584              0.0002
ss_hot_1v8_low    0.0708              0.1940              0.0115
tt                0.0451              0.0924              0.0050
ss_cold           0.0103              0.0207              0.0023
ff_hot            0.0713              0.1740              0.0133
================  ==================  ==================  ==================

angle_22_drift (at most 0.05 LSB) and crossing_worst (at most 0.1 LSB) miss
at the four crossings at 85 C, with either device corner, and hold at the
three at -40 C. The worst values are 0.0713 LSB for angle_22_drift at
ff_hot_1v7_low, equal to ff_hot, and 0.1940 LSB for crossing_worst at
ss_hot_1v8_low, above the 0.1740 LSB of ff_hot. Both rows already miss at
ff_hot in the sign-off run, and design notes 23 and 24 give their cause
there. The crossings add that slow devices at 85 C miss as well. High
passives lower both errors at ff and 85 C (0.0540 and 0.1185 LSB at
ff_hot_1v7_high against 0.0713 and 0.1891 LSB at ff_hot_1v7_low).
angle_45_drift holds everywhere, with at most 0.0141 LSB.

4.3 Blocks that work
~~~~~~~~~~~~~~~~~~~~

The figures below come from the crossings run, and those of the sign-off
corners from the sign-off run, all from the schematic with the comparators
extracted.

Array and folders. All nine zero crossings of A and all eight of B are found
in both sweep directions at every crossing. The end crossing error is at
most 0.0371 LSB, at ss_hot_1v8_low, against 0.06 LSB (0.0271 LSB at
ff_hot). The folded amplitude lies between 64.5 and 96.1 mV (69.3 to 84.1 mV
at the sign-off corners). The lowest folder output common mode is 1.146 V,
at ff_hot_1v7_high, where the sign-off corners give at least 1.333 V.

Input mux. The signal path has at most 104.1 ohm, at ss_cold_1v7_low,
against 250 ohm, and ss_cold gives the same value. The calibration gates,
which gate no row, reach 1716 ohm at the same crossing.

Trim DAC. The current rises with every code at every crossing. The step is
0.493 to 0.548 %, the range spans -4.41 % to +3.81 %, and the slowest step
settles in 3.38 ns, at ff_hot_1v7_high, against 25 ns (2.84 ns at
ss_cold).

Comparators. Every decision is right and held at every crossing. The delay
is at most 1.882 ns, at ss_cold_1v7_low, against 2 ns (1.666 ns at
ss_cold). The preamplifier pole of the comparator bench, taken with 2.5 kohm
sources, falls to 728.8 MHz at ff_hot_1v7_high (731.15 MHz at ss_cold). It
gates no row.

Array quad. The gain of one quad lies between 2.99 and 3.65. Its output
common mode lies between 1.207 V at ff_hot_1v7_high and 1.486 V at
ss_cold_1v8_low.

Front-end linearity. At nominal, the DNL is at most 0.095 LSB and the INL at
most 0.202 LSB, both at ss_hot_1v8_low, and every coarse margin is 4 LSB
within 0.0001 LSB. The bench's own trim search ends at a rail and is
restored to 1000 at five crossings (trim_rail = 1). It ends inside its range
at ff_cold_1v8_high (1001) and ss_cold_1v8_low (0001), where the DNL after
calibration is 0.003 and 0.011 LSB higher than before.

Whole circuit. cal_done rises 48 cycles after reset at every crossing,
against at most 64, and the search of the logic ends at 1000 at all seven.
In the sign-off run it takes 48 cycles and ends at 1000, 1001 and 1000 at
tt, ss_cold and ff_hot. Note that the linearity bench does not apply the
code that the logic reaches, so the DNL with these codes is not measured
here.

5. Limits of this record
------------------------

The figures come from the schematic with comp_equal and comp_weighted
extracted with capacitance only, without wire resistance and without
mismatch.

The other benches of signoff/spanfold.toml (ramp, ramp150, carry, power,
supply, input_settling, offset_folder, offset_comparator, offset_latch, fft
and logic) were not run at the crossings. No ramp is converted there, so the
codes of the whole converter are judged only through linearity and
calibrate, and the effect of the coarse_skew miss on the codes is not
measured.

No bench prints the drain-source voltage of the folding pairs, so the
headroom of ff_hot_1v7_high is judged only through the folder figures: the
crossings found, the folded amplitude, the end crossing error and the output
common mode.
