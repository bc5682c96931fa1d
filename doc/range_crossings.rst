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
folding pairs keep the least drain-source voltage.

2. Runs
-------

The crossings are the corners of crossings/spanfold_crossings.toml. This
configuration lists the same cells and benches as signoff/spanfold.toml but
holds its own corners, because it must not include
signoff/spanfold.limits.toml. It is kept outside signoff/, so CI never runs
it. tests/test_crossings.py keeps its cells and benches equal to those of
signoff/spanfold.toml.

``make crossings`` runs the benches of the table below at every crossing, in
one call of signoff sim::

    signoff sim -j 2 crossings/spanfold_crossings.toml \
        folder_dc stage_ac interpolation input_mux trim_dac comparator \
        offset_array linearity calibrate \
        --corner ss_cold_1v7_low,ff_hot_1v7_low,ff_hot_1v7_high,ff_cold_1v8_high,ff_hot_1v8_high,ss_cold_1v8_low,ss_hot_1v8_low \
        --samples 0 --out build/crossings/sim

=============  ==========================================  ===================================================
Bench          Block                                       Figures
=============  ==========================================  ===================================================
folder_dc      preamplifier array and folders              folded amplitude, zero crossings, array gain
stage_ac       array, folder A, comparator preamplifier    gain and pole of each stage
interpolation  fine comparators                            threshold errors by interpolation angle
input_mux      input multiplexer                           on-resistance of the signal and calibration gates
trim_dac       trim DAC and folder B bias                  trim step, monotonicity, settling
comparator     comp_equal, comp_weighted and buffers       decisions, hold, delay, preamplifier gain and pole
offset_array   one array quad                              offset, gain, output common mode
linearity      front end                                   DNL, INL and coarse margins from the thresholds
calibrate      core and logic                              cycles from reset to cal_done, final trim code
=============  ==========================================  ===================================================

Every run simulates the schematic netlists of spice/ without mismatch.
``--samples 0`` leaves the linearity bench at nominal. signoff sim keeps two
ngspice processes running, each on one thread, and the 63 runs took
16 min 22 s in all. A calibrate run takes 88 to 146 s, comparator 60 to
79 s, linearity 39 to 57 s and interpolation 23 to 28 s. Each of the other
runs takes less than 30 s.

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

The table below gives every figure that the benches printed at each
crossing. All come from the schematic, in the run of ``make crossings`` given
in section 2. Limit is that of the sign-off row in signoff/spanfold.toml, or
in the limits file that it includes, that names the figure, and a value
outside it is marked miss. The rows dnl, inl and coarse_margin are signed off
over 8 mismatch samples, so here they are compared at nominal only.
offset_array.offset_mv is zero within the solver's tolerance, because no
mismatch is simulated, and run_time_s changes from run to run.

.. include:: range_crossings_table.rst

4. Results by block
-------------------

Every one of the 63 runs finished and printed its figures. Every expected
zero crossing and threshold was found, every comparator decision was right
and held, and calibration was done. The table below gives the verdict for
each block. All figures in this section come from the schematic, in the run of
``make crossings``, unless the reference run of section 4.2 is named.

=====================  =============  ===========================  ==============================================
Block                  Bench          Works at every crossing      Sign-off rows missed
=====================  =============  ===========================  ==============================================
Array and folders      folder_dc      yes                          none
Front-end stages       stage_ac       yes                          array_pole and folder_pole at all seven,
                                                                   comparator_pole at two
Fine interpolation     interpolation  yes                          none
Input mux              input_mux      yes                          none
Trim DAC               trim_dac       yes                          none
Comparators            comparator     yes                          none
Array quad             offset_array   yes                          no row
Front-end linearity    linearity      yes, at nominal              none
Whole circuit          calibrate      yes                          none
=====================  =============  ===========================  ==============================================

4.1 Misses
~~~~~~~~~~

array_pole (stage_ac.pole_array_mhz, at least 700 MHz) is missed at every
crossing, with 130.9 to 174.4 MHz. The lowest value is at ff_hot_1v7_high.
folder_pole (stage_ac.pole_folder_mhz, at least 700 MHz) is missed at every
crossing, with 131.2 MHz at ff_hot_1v8_high to 224.2 MHz at ss_cold_1v8_low.
Both rows are missed at the sign-off corners too and stand in
signoff/pending. The crossings with ff devices at 85 C and res and cap high
give lower poles than any sign-off corner, 130.9 MHz for the array and
131.2 MHz for folder A, against 133.4 MHz and 166.6 MHz at ss_cold in the
reference run.

comparator_pole (stage_ac.pole_comp_mhz, at least 1000 MHz) is missed at
ff_hot_1v7_high with 966.5 MHz and at ff_hot_1v8_high with 974.2 MHz. Both
crossings have ff devices at 85 C with res and cap high. The row holds at the
other five crossings (1066 to 1438 MHz) and at the three sign-off corners,
where its lowest value is 1021 MHz at ss_cold in the reference run. This row
is not in signoff/pending, so it is a miss that only the crossings show.

4.2 Reference at the sign-off corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For comparison, stage_ac, folder_dc, linearity and calibrate were run on the
same netlists at the sign-off corners, from the schematic, by the command
below.

::

    signoff sim -j 2 signoff/spanfold.toml \
        stage_ac folder_dc linearity calibrate \
        --corner tt,ss_cold,ff_hot --samples 0 --out build/crossings/reference

The table below gives the figures of that run that this document uses.

================================  ======  =======  ======
Figure                            tt      ss_cold  ff_hot
================================  ======  =======  ======
stage_ac.pole_array_mhz           152.2   133.4    176.6
stage_ac.pole_folder_mhz          178.5   166.6    173.5
stage_ac.pole_comp_mhz            1184    1021     1380
folder_dc.end_crossing_error_lsb  0.0102  0.0061   0.0254
linearity.trim_code               8       12       8
linearity.trim_rail               1       0        1
calibrate.cycles                  48      48       48
calibrate.trim_code               3       8        8
================================  ======  =======  ======

4.3 Blocks that work
~~~~~~~~~~~~~~~~~~~~

Array and folders. All nine zero crossings of A and all eight of B are found
in both sweep directions at every crossing. The end crossing error is at
most 0.0359 LSB (ss_hot_1v8_low) against 0.06 LSB. The folded amplitude lies
between 75.4 and 93.1 mV, and the lowest folder output common mode is
1.149 V, at ff_hot_1v7_low. At ss_cold_1v7_low the operating point of
folder_dc, and 79 operating points of the offset_array sweep, converged only
after ngspice's dynamic gmin stepping failed and true gmin stepping took
over. folder_dc needs the same at ss_cold in the reference run. No operating
point fell back to a transient.

Fine interpolation. Both angle errors stay within 0.05 LSB at every
crossing. The 22.5-degree error reaches 0.0494 LSB at ff_cold_1v8_high,
0.0006 LSB inside its limit, and 0.0454 LSB at ff_hot_1v7_low. The worst
error of a single threshold is 0.161 LSB, at ff_hot_1v7_low, and gates no
row.

Input mux. The signal path has at most 104.1 ohm, at ss_cold_1v7_low,
against 250 ohm. The calibration gates, which gate no row, reach 1716 ohm at
the same crossing.

Trim DAC. The current rises with every code at every crossing. The step is
0.490 to 0.543 %, the range spans -4.37 % to +3.77 %, and the slowest step
settles in 3.36 ns, at ff_hot_1v7_high, against 25 ns.

Comparators. Every decision is right and held at every crossing, and the
delay is at most 0.587 ns, at ss_cold_1v7_low, against 2 ns. The
preamplifier pole of the comparator bench, taken with 2.5 kohm sources,
falls to 754.8 MHz at ff_hot_1v7_high. It gates no row.

Array quad. The gain of one quad lies between 3.25 and 3.60. Its output
common mode lies between 1.209 V at ff_hot_1v7_low and 1.450 V at
ff_cold_1v8_high.

Front-end linearity. At nominal, the DNL is at most 0.097 LSB and the INL at
most 0.191 LSB, and every coarse margin is 4 LSB. The bench's own trim search
ends at a rail and is restored to 1000 at five crossings (trim_rail = 1), as
it is at tt and ff_hot in the reference run. The DNL and INL at those five
crossings are therefore those of code 1000.

Whole circuit. cal_done rises 48 cycles after reset at every crossing,
against at most 64. The search of the logic ends at 1001, 1000, 0100, 1000,
0100, 1010 and 1000, in the order of the crossing table. In the reference
run it ends at 0011 at tt and 1000 at ss_cold and ff_hot, so this spread of
codes is not peculiar to the crossings. Note that the linearity bench does
not apply the code that the logic reaches, so the DNL with these codes is not
measured here.

5. Limits of this record
------------------------

The figures come from the schematic alone, without mismatch. No drawn or
extracted netlist exists yet.

The other benches of signoff/spanfold.toml (ramp, ramp150, carry, power,
supply, offset_folder, offset_comparator, cin_probe, settle_probe and fft)
were not run at the crossings. No ramp is converted there, so the codes of
the whole converter are judged only through linearity and calibrate.

No bench prints the drain-source voltage of the folding pairs, so the
headroom of ff_hot_1v7_high is judged only through the folder figures: the
crossings found, the folded amplitude, the end crossing error and the output
common mode.
