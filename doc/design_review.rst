..
   =============================================================================
   design_review.rst     Faults found in the plan, fixes and coverage
   =============================================================================

Design review
=============

The plan was reviewed before design work by reading and arithmetic alone. Each
fault below was shown with a failing case. The last column names the test or
run that covers the fix, and what that run has shown on the schematic so far.

1. Faults of the plan
---------------------

The table below lists every fault, in the order found.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - Folding pairs fed by the input and a tap see 6.25 mV per LSB and
       cannot switch between folds 50 mV apart, so the folded peak is a few
       millivolts and a ramp with ideal comparators shows 38 of 64 codes.
     - serious
     - A 17-quad preamplifier array on the tap pairs drives the folding pairs,
       with a gain of 3.2 at tt (2.6 at ff_hot, 3.9 at ss_cold).
     - folder_dc bench: folded peak 87, 118 and 52 mV and worst end crossing
       0.046, 0.035 and 0.156 LSB at tt, ss_cold and ff_hot. The ff_hot end
       crossing misses the 0.06 LSB the fix promised and is listed. The ramp
       rows.
   * - 2
     - A coarse comparator with Vd on one pair and the tap difference on the
       other moves its outer threshold by 9 LSB for a 0.5 mV offset.
     - serious
     - Coarse comparators take both pairs from the array output P(8i).
     - linearity bench prints each coarse threshold's margin to the ±4 LSB
       correction: at least 2.57 LSB over 8 samples at each corner in the
       sign-off run, kept as the row coarse_margin. The ramp rows.
   * - 3
     - cal_done rises while the next two codes still come from samples taken
       on the calibration taps.
     - serious
     - A 4-cycle exit (2 to settle, 2 to flush) before cal_done; 48 cycles in
       all.
     - Logic testbench (Icarus) checks that no code after cal_done comes from
       a sample before the mux settled. The calibrate bench gives 48 cycles at
       tt on transistors.
   * - 4
     - The trim search mostly measures comparator 1's offset, and most
       searches end at a rail, rotating the 45 degree thresholds.
     - serious
     - Trim range -4 % to +3.5 % in 0.5 % steps, a rail result restored to
       1000, a majority of 7 votes a bit.
     - linearity bench prints DNL and INL before and after calibration, the
       trim code and the rail flag. The logic testbench drives both rails.
       The trim_dac bench gives 0.50 % steps, monotonic, at all corners. On
       transistors the full trim range moves comparator 1 by only 0.027 LSB
       at tt while its offset is about 16 mV at its output in one sample, so
       every search of the linearity bench's mismatch samples ended at a rail
       and was restored to 1000, as the fix intends. Without mismatch the
       calibrate bench ends at 1001 at tt and 1000 at ss_cold and ff_hot.
   * - 5
     - Headroom checked at the wrong corner: res_high_po is largest hot, so ff
       devices at 85 C with resistors high and 1.7 V leave the folding pairs
       0.15 V of Vds.
     - serious
     - Every block sized at ss_cold and at that crossing.
     - Listed as open (range_crossings). At ss_cold the array tails were found
       at the edge of triode and widened.
   * - 6
     - Folding pairs sized for offset put 0.35 pF on each folder output and a
       215 MHz pole at ss_cold.
     - serious
     - Offset budget in the array; array and folders above 700 MHz at
       ss_cold.
     - stage_ac bench: array 223 MHz and folder 214 MHz at ss_cold, comparator
       preamplifier 1.8 GHz. Both front-end poles miss 700 MHz and are listed.
   * - 7
     - A 1 ns coarse-to-fine skew gives 5 LSB at 25 MHz, beyond the ±4 LSB
       correction.
     - minor
     - Coarse comparators on the array outputs, so the skew is the folder's
       delay.
     - ramp150 bench. The folder pole of 214 to 276 MHz puts the skew near
       0.6 ns, above the 0.4 ns target; not yet measured in a transient.
   * - 8
     - The first DNL budget fails 12 % of 24 draws.
     - minor
     - Comparator preamplifier target 0.06 LSB, systematic 0.05 LSB.
     - linearity bench with 8 samples at 3 corners. The comparator cells
       measure 5.6 mV preamplifier and 2.4 mV latch offset sigma (0.18 and
       0.075 LSB at tt), and the sign-off run gives peak DNL 0.84 to 2.05 LSB
       over 8 samples at 3 corners, so the row is listed.
   * - 9
     - Supply ripple checked on 15 paths only.
     - minor
     - All 63 fine and 7 coarse thresholds.
     - supply bench: 0.08 to 0.23 mV peak-to-peak worst over the 70 paths
       in the sign-off run (8 samples at 3 corners), against 3.1 mV.
   * - 10
     - CI time and power not added up.
     - minor
     - Budgets restated, a tt ramp timed first.
     - CI wall time with each landing; the power row.
   * - 11
     - Input mux devices have about 40 mV of overdrive near 0.95 V at 1.7 V
       and -40 C.
     - minor
     - The mux sized at that case with low-Vt devices.
     - input_mux bench: 207 ohm worst at ss_cold (near 0.94 V), 95 ohm at tt.
   * - 12
     - A fine pattern from more than 4 LSB below the range could decode near
       code 10.
     - serious
     - Beyond full scale the fine bits read position 5 or 6 of an odd fold
       (below) or 1 or 2 of an even fold (above), and the correction clamps.
     - The ramp bench overdrives each end and prints the codes there. The
       logic testbench checks both overrange patterns.

2. Cases from the second review
-------------------------------

The case below was found by reading the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 13
     - Hard-switched folding pairs with a weight set at tt let the 22.5 degree
       thresholds move about 0.3 LSB between 27 and -40 C, because the pair's
       tanh scale and the array gain both change with temperature.
     - serious
     - Folding pairs are degenerated (1.75 kohm between split-tail sources),
       linear to about 2 LSB and switched near 4 LSB, so part of the
       switching range follows res_high_po.
     - interpolation bench (row angle_22_drift) and the weight sweep: with
       the weight set at tt (small_units 1.92), the 22.5 degree crossings of
       the comparator preamplifiers move 0.174 LSB at ss_cold and 0.104 LSB
       at ff_hot (worst comparator mean, sign-off run), against 0.3 LSB estimated for hard
       pairs. The folded outputs alone move 0.064 LSB at ss_cold, so the
       comparator pairs, which compress the larger folded signal, add the
       rest. The array gain also moves from 2.6 to 3.9 over corners. The case
       stays listed.

3. Cases from the review of the first transistor landing
--------------------------------------------------------

The first converter on transistors was reviewed from a whole sign-off run in
a clean clone (8 samples at each corner), its netlists and its data files.
The table below lists each fault found there, the fix now in the netlists
and the run that covers it. Figures come from the sign-off run of ``.ci/run``
on commit 133a52a (comparators extracted) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 14
     - A threshold's sigma was 0.53, 0.46 and 0.78 LSB at tt, ss_cold and
       ff_hot (peak DNL 0.84 to 2.05 LSB, INL 0.89 to 3.25 LSB): the
       comparators' own offsets, the folder's load mismatch and the array
       quads were each two to three times their share.
     - serious
     - Front end redesigned against an offset budget taken from block
       mismatch runs: W 40 L 1 array gates, folder loads of 0.1 % match,
       strong-inversion folder tails, regular-Vt unit comparators, a
       larger latch (design notes 13 and 14).
     - Block rows array_offset, folder_offset, preamp_offset_* and
       latch_offset_* (24 samples a corner) and ``doc/offset_budget.rst``;
       the dnl and inl rows (8 samples at every corner): DNL 0.560 and INL 0.552 LSB at the worst sample (ss_cold sample 7), met. Five of the six block rows miss their budget (array 1.60 mV, preamplifiers 2.89 and 2.56 mV, latches 1.83 and 1.92 mV) and are listed.
   * - 15
     - The gains moved 2.3 times over corners (array 2.6 to 3.9, folded
       slope 20 to 45 mV/LSB), so every offset behind the array doubled at
       ff_hot.
     - serious
     - The bench's bias current holds gm*R (20 uA times T/300 K over the
       die's res_high_po), and every tail mirrors it (design note 15).
     - stage_ac and folder_dc at every corner: array gain 3.37, 3.17 and 3.42 at tt, ss_cold and ff_hot, folded
       slope 31.7, 28.5 and 31.3 mV/LSB.
   * - 16
     - The trim's full range moved comparator 1 by 0.027 LSB, so every search
       ended at a rail.
     - serious
     - Measured and kept: the search follows comparator 1's own error of
       about 0.2 LSB sigma, against a folder B/A mismatch made small by the
       shared bias line. Reach compared at 2, 4 and 8 % over 24 samples
       (design note 26).
     - linearity bench (before and after figures, trim code, rail flag):
       22 of 24 samples end at a rail and restore 1000, and DNL and INL after calibration equal those before within 0.001 LSB. calibrate bench without mismatch: 1000, 1001 and 1000 at tt, ss_cold and ff_hot after 48 cycles.
   * - 17
     - A trim step settled in 170 ns while the search waited 30 ns.
     - serious
     - Folder B's trim on its own unfiltered line with a base current
       (design note 17).
     - trim_dac bench, row trim_settle (at most 25 ns): 2.55 to 2.84 ns.
   * - 18
     - End thresholds pulled inward at ff_hot by up to 0.59 LSB.
     - minor
     - Array gain held over corners; the rest comes from folder B's missing
       outer pair and is listed (design note 23).
     - interpolation bench, row crossing_worst (at most 0.1 LSB):
       0.092, 0.021 and 0.174 LSB at tt, ss_cold and ff_hot, listed.
   * - 19
     - The ramp's code_errors hid errors of one code, missing_codes counted
       overdriven samples, and the input_mux and comparator_ac benches never
       ran.
     - minor
     - code_errors_exact printed beside code_errors, missing codes counted
       within the full-scale span, rows for the mux resistance and the
       comparator's decisions, comparator_ac folded into the comparator
       bench.
     - ramp bench: code_errors_exact 1, 0 and 4 at tt, ss_cold and ff_hot, no missing code; rows mux_resistance, comparator_correct,
       comparator_hold.
   * - 20
     - The logic samples on the bench's clock, about 0.5 ns ahead of the
       comparators' buffered clock, with nothing holding the margin.
     - minor
     - Left for the logic's flow, which constrains the input delays.
     - Not yet covered; the flow rows are listed.

4. Review of the front-end redesign
-----------------------------------

Before it was built, the redesign was given with the specification to a
reviewer who had no part in it, who simulated concrete cases on the
schematics, at the sign-off corners and at the crossings of the
specification's ranges. The table below lists the faults it showed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 21
     - The redesign generated its bias current in an on-chip constant-gm
       core, which the specification gives to the bench, and nothing showed
       its start-up. With no start-up current the core stayed off for
       200 us.
     - serious
     - The core is removed. The bench supplies the bias current, with a
       characteristic that holds gm*R (``bench/bias_reference.spice``), and
       the bias cell only mirrors it. No self-biased block remains.
     - Every bench runs from that current; stage_ac: array gain
       3.37, 3.17 and 3.42 at tt, ss_cold and ff_hot.
   * - 22
     - The supply ripple figure of tens of microvolts was judged not
       measured against the 3.1 mV row, as if printed in the wrong unit.
     - serious
     - The supply bench lists the figure as printed in mV.
     - supply_ripple: 0.095 mV at the worst sample (ss_cold sample 7).
   * - 23
     - The calibration follows comparator 1's error (about 15 mV sigma at
       its preamplifier output against 0.35 mV a trim step) and not folder
       B's amplitude; without mismatch it rotates folder B by 2.5 % at tt.
     - serious
     - Stated plainly and measured: DNL and INL after calibration equal
       those before within 0.01 LSB for reach 2, 4 and 8 %, so the reach of
       -4 to +3.5 % is kept (design note 26). Chopping comparator 1 would
       leave the array's share, which is larger than the trim's reach.
     - linearity bench: 22 of 24 samples end at a rail and restore 1000, and DNL and INL after calibration equal those before within 0.001 LSB.
   * - 24
     - With 23 fF of drawn wiring on each preamplifier output, the
       comparator pole would fall to 453 MHz at ss_cold.
     - minor
     - Loads halved to 4.1 kohm at 19 uA a unit, and the cells drawn with
       14 fF on op and on (design note 21).
     - stage_ac on the extracted cells, row comparator_pole: 1284, 1111 and 1510 MHz at tt, ss_cold and ff_hot.
   * - 25
     - The comparator bench biased its units at twice the core's current and
       1.35 V, so at ss_cold the latch never decided.
     - minor
     - The bench's diode and common mode follow the core.
     - comparator bench: correct and hold_ok at every corner, delay
       1.14, 1.67 and 0.97 ns.
   * - 26
     - The coarse path decided 1.0 to 1.3 ns ahead of the fine path, 5 to 6
       LSB at the slew of a 25 MHz full-scale sine, beyond the fold
       correction; on transistors the 25 MHz SNDR was 33.8 dB.
     - minor
     - Gate capacitors on the coarse preamplifier outputs match the delay
       (design note 22).
     - stage_ac, row coarse_skew (at most 0.4 ns): 0.25, 0.27 and 0.30 ns.
   * - 27
     - The 22.5-degree drift had 0.004 LSB of margin, because the folded
       shape widens with temperature.
     - minor
     - Three attempts recorded (design note 24); the row is listed.
     - interpolation bench, row angle_22_drift: 0.045, 0.010 and 0.071 LSB at tt, ss_cold and ff_hot, listed.
   * - 28
     - The input capacitance swing times the source and mux resistance is
       0.113 ns at ss_cold, over the plan's 0.1 ns.
     - minor
     - The effect is measured and held instead of the product: the residual
       of a 10 MHz full-scale sine beyond gain and delay is held as a row.
     - input_settling bench, row input_residual (at most 1.25 mV): 0.59 mV at ss_cold, from the run after the bench fix named in the README.
   * - 29
     - Netlist comments still described the first cut.
     - minor
     - Comments rewritten to the final sizes and currents.
     - The comments were compared with the netlists and the closing run when
       the block documents were rewritten, and the contradictions found there
       were corrected.

The reviewer found sound: headroom of every stage with the input swept over
±0.6 V at the sign-off corners and four range crossings (tightest margin
0.094 V, comparator tails at ff, 85 C, 1.7 V, resistors low), the overrange
clamp at ±0.8 V, the ramp, carry and calibrate rows at every corner, power at
tt (10.9 mW), the trim DAC's steps and settling, kickback with the clock
running, and the 10 MHz skew.

5. Review of the second landing
-------------------------------

The landed converter, with every binding row met, was reviewed from a whole
sign-off run in a clean clone, its data files and netlists, and coherent
sines on transistors. The table below lists the faults found, which set the
work of the start-up offset trim.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 30
     - The folder B search ends at a rail and restores 1000 in 22 of 24
       samples, because comparator 1's own offset and the local array error
       at threshold 33 (0.20 LSB sigma together) outweigh a B/A error at
       0.9 LSB per unit ratio.
     - serious
     - Comparator 1 trimmed before the search, a rail keeps its code, and a
       row compares the code with the one that B/A calls for
       (``doc/calibration.rst``).
     - linearity bench, row trim_code_error.
   * - 31
     - The power row counted the ladder's own 0.33 mW, while its 0.83 mA
       would come from the 1.8 V supply (1.50 mW).
     - serious
     - The power bench counts the ladder current at vdda and prints the
       ladder's own dissipation beside it. The logic's power from the flow
       is reported beside the row.
     - power bench at tt on the schematic (``signoff sim
       signoff/spanfold.toml power --corner tt``): 12.84 mW, of which
       1.50 mW is the reference at the supply.
   * - 32
     - DNL mean + 3 sigma over 8 samples is 0.54, 0.67 and 0.56 LSB at tt,
       ss_cold and ff_hot, so the dnl row holds with little yield.
     - serious
     - Comparator offsets trimmed at start-up (``doc/calibration.rst``).
     - rows dnl_yield and inl_yield on the linearity bench's samples.
   * - 33
     - Array and folder poles of 134 and 140 MHz at ss_cold give 33.0 dB at
       24.8 MHz on transistors at tt.
     - serious
     - Smaller comparator units and a faster folder output, in the stage
       after the trim.
     - stretch row sndr_25mhz; open.
   * - 34
     - The logic's minimum input delay came from the slowest decision, while
       a saturated coarse comparator decides in 0.52 ns at ff_hot.
     - minor
     - The minimum input delay from the fastest decision, which the
       comparator bench now measures (source_fast_delay_ns).
     - comparator bench: 0.527 ns at ff_hot, so the minimum input delay is
       0.52 ns; flow bench: hold slack 0.193 ns at slow and 0.283 ns at
       fast (``signoff sim signoff/spanfold.toml flow --corner tt``).
   * - 35
     - Folder B's eighteen W 1 L 2 trim devices are in no offset bench.
     - minor
     - Folder B at P36 in the offset_folder bench, with its trim devices on
       the DAC line at code 1000.
     - offset_folder bench, row folder_b_offset: 2.17, 2.10 and 2.28 mV
       sigma of 24 samples at tt, ss_cold and ff_hot on the schematic,
       against 3.0 mV.

6. Review of the start-up offset trim
-------------------------------------

The plan of the offset trim (``doc/calibration.rst``, first form) was given
with the specification to a reviewer who had no part in it. It simulated
concrete cases from the stage_ac decks with the extracted comparators, ran
the ramp's analysis on a synthetic record and worked the rest by arithmetic.
The table below lists the faults it showed and the fix now in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 36
     - A 4-bit magnitude cannot hold the step between 0.80 and 0.85 mV over
       corners. 1/Gm stays near 1.55 mV/uA, while a unit mirrored from the
       comparator tails moves 1.56 times (W 2 L 8) from ss_cold to ff_hot,
       so either the ff_hot step exceeds 0.85 mV or the ss_cold range falls
       to 5.5 to 8.2 mV.
     - serious
     - A fifth magnitude bit (31 units), the step under 0.85 mV at ff_hot
       and the range over 12 mV at ss_cold.
     - comp_trim bench with 8 samples at every corner, rows ctrim_step and
       ctrim_range.
   * - 37
     - Series gates of 300 ohm in the fold lines raise coarse_skew from
       0.27 to 0.55 ns at ss_cold, and folder_pole falls to about 115 MHz.
       Their resistance times the comparator gates and their own capacitance
       times the folder load cannot both be small.
     - serious
     - Gates sized at the least added delay, coarse gate capacitors enlarged
       to match it.
     - stage_ac, rows coarse_skew, folder_pole and comparator_pole.
   * - 38
     - With cal_done at edge 65, the ramp starting at edge 60 leaves no valid
       sample below -0.4 V and the ramp analysis fails, so four binding rows
       fail.
     - serious
     - Stimulus from edge 72 in every whole-circuit deck.
     - ramp, ramp150, carry, calibrate and power decks.
   * - 39
     - The folder B search reads the local error at threshold 33 (about 53
       codes' worth) and comparator noise (3 to 4 codes after a majority of
       5), so trim_code_error fails in most samples.
     - serious
     - No fix within the specification's search on one threshold. The reach
       stays narrow to bound the harm, and the row records the miss.
     - linearity bench, row trim_code_error; listed while missed.
   * - 40
     - The mean error of comparators 1, 3, 5 and 7 does not change with B/A,
       so a best code taken from it is undefined.
     - minor
     - B/A read as (e1 + e3 - e5 - e7) / 4, clipped to 0 to 15.
     - unit test of the best-code extraction.
   * - 41
     - A noiseless search leaves every residual under one step, so a residual
       row on transistors checks only the step; noise of 0.5 to 0.7 mV per
       decision leaves a residual of about 0.6 mV rms.
     - minor
     - The transistor residual is printed as noiseless; comp_residual is
       judged on the model, which runs the logic with noise.
     - model bench, row comp_residual.
   * - 42
     - 3 fF on op and on lowers comparator_pole to 955 MHz at ff, 85 C,
       1.7 V with resistors high.
     - minor
     - The sign devices are drawn inside the comparator cell, so op and on
       carry only their drains (at most 1.5 fF).
     - stage_ac on the extracted cells, and make crossings.
   * - 43
     - A settling row of 8 ns with no band misses the 9.7 ns that a 90 mV
       step needs to reach one folder B step at ss_cold.
     - minor
     - Settling to 0.1 mV within 19 ns, the time to the first counted vote.
     - line_zero bench, row zero_settle.
   * - 44
     - A clocked search for the trim codes adds at least 61 s to each
       linearity and model run.
     - minor
     - The codes come from operating points with zero high and the latch
       offsets already found.
     - CI wall time of the landing.
   * - 45
     - The logic's reset test and bench check code, trim, cal_en and
       cal_done only, so an unknown ctrim or zero would pass.
     - minor
     - Both check every output, with its reset value.
     - reset and logic benches.

The sign-off run of commit 18ae201 measured the covering rows as follows
(extracted comparators and comp_trim). 36: ctrim_step at most 0.73 mV and
ctrim_range at least 14.1 mV over 8 samples at each corner. 37: coarse_skew
at most 0.19 ns, folder_pole 114 MHz at ss_cold (listed). 38: ramp, carry,
calibrate and power rows met with the stimulus from edge 72. 39: trim_error
1 to 11 codes, missed in 22 of 24 samples (listed, design note 47). 41:
comp_residual at most 1.48 mV on the model. 42: comparator_pole at least
1078 MHz at the sign-off corners; the range crossings were not rerun. 43:
zero_settle at most 9.8 ns. 44: the two trim searches took 15 to 40 s a
sample against 143 to 219 s for the latch search. 45: logic_bench and
logic_reset with no failure.

The reviewer found sound: the cycle count through the fine register, exact
zero difference at all eight comparators (including the -A wiring of 5, 6
and 7), the headroom of the sign cascodes at every corner and at the ff,
85 C, 1.7 V crossing, one DAC size for both cells, trimming at zero
difference rather than at a threshold (0.18 and 0.15 mV sigma left over 30
tt samples), the folder B trim's settling, the DAC current and the 3 sigma
statistic for the yield rows.

7. Review of the folder B search on comparator 2
------------------------------------------------

The change of the folder B search from comparator 1 at threshold 33 to
comparator 2 at threshold 34 (commit 98c964f, 0.5 % step) was given to a
reviewer who had no part in it. It ran the pytest suite, applied every
planted fault with ``git apply --check``, ran the logic tests on a copy with
the search moved back to comparator 1, ran the calibrate bench at tt and
the interpolation bench at tt and ff_hot, and ran a Monte Carlo of the
search on the numpy model (400 samples). The rest it read. The table below
lists its findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 46
     - Without mismatch the search still ends at 0000 at ff_hot and three to
       five codes low at tt (co-simulation 0011). Comparator 2's trimmed
       residual and latch offset (0 to 0.03 LSB) outweigh the whole 0.5 %
       range at one threshold.
     - serious
     - Step 1 % and reach -8 to +7 % (design note 46).
     - interpolation bench without mismatch: 0111, 1000 and 0100 at tt,
       ss_cold and ff_hot; calibrate bench in the sign-off run: 0110, 0100
       and 0010, no rail.
   * - 47
     - crossing_worst misses at tt after calibration (0.103 LSB).
     - serious
     - None found. The end thresholds lack an outer folding pair (design
       note 23).
     - interpolation bench; listed in ``signoff/pending``.
   * - 48
     - With mismatch one reading does not find B/A. On the model the search
       rails in 60 to 75 % of samples and comes within one code of the best
       in 6 to 8 %, while holding 1000 comes within one code in 25 %.
       Comparator 2's own pair ratio also reads as B/A.
     - serious
     - No reading of more thresholds fits the seven spare cycles. trim_error
       records the miss, and the linearity rows measure the harm (design
       note 47).
     - linearity bench, rows trim_error, dnl_3sigma, inl_3sigma and
       inl_change; trim_error_averaged emulates twelve 45-degree
       thresholds.
   * - 49
     - The specification puts a 22.5-degree crossing's threshold on the
       input and searches on that comparator, and threshold 34 is a
       45-degree crossing.
     - serious
     - The departure and its reason are listed in ``signoff/pending``
       (calibration_crossing). Comparator 1 on the same hardware was run
       and recorded (design note 45).
     - interpolation bench in a scratch copy with comparator 1: 0.079 and
       0.057 LSB at comparators 3 and 2 at tt, rail at ff_hot.
   * - 50
     - The logic cited design note 45 before it existed.
     - minor
     - Notes 45 to 47 written.
     - reading.
   * - 51
     - Documents and comments still named comparator 1, T33 and T31, code
       42, a cal_level_v of 12.5 mV and threshold 33, and the testbench
       printed its label literally.
     - minor
     - Reworded in one pass. The model bench's note says that the noise
       figure comes from comp_weighted and is applied to comp_equal too.
     - reading, pytest suite.

The reviewer found sound: the polarity of comparator 2's decision in fold 4,
the calibration input 2 LSB above coarse threshold 4 inside the correction,
the settling of T34 and T30, and the five planted faults, which still apply.

8. Review of the faster fine path
---------------------------------

The first step of design note 49 (comparator input units W 0.7 L 0.7,
folder loads 0.9 kohm, coarse delay capacitors W 1.6 L 2, loads from the
floorplan; branch fast at commit 7bdaab2) was given to a reviewer who had
no part in it. It changes sizes, not the architecture. The reviewer ran
offset_latch at ss_cold (24 samples) and at ff_cold_1v8_high (12 samples),
comp_trim at ss_cold (8 samples) and at the seven range crossings, the
model bench at ss_cold (3 samples) and ff_hot, stage_ac at the crossings,
an operating-point deck of its own at ten corners, a copy of the comparator
bench with the common mode as a parameter, a kickback deck of its own with
eight schematic comparators on the real fold-line gates, and line_zero at
ss_cold. It did not run the supply, offset_folder, ramp, linearity,
interpolation or power benches, DRC or LVS, nor anything at the crossings
with mismatch. The second step (folding pairs W 20, loads 0.7 kohm,
capacitors W 1.2 L 2) came after the review and was not reviewed. The
table below lists the findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 52
     - The trim reach is under 3.5 sigma of the untrimmed offset at the
       cold corners: 4.25 and 4.27 mV sigma at ss_cold (24 samples) against
       a reach of 14.55 to 15.06 mV, and 4.14 to 4.34 mV at ff_cold_1v8_high
       against 14.30 mV. ctrim_range still asked for 12 mV, 3.5 times the
       old 3.4 mV.
     - serious
     - Each comp_trim unit is now two W 2 L 9 devices (L 10 before), about
       11 % more current a step, and ctrim_range asks for 15 mV.
     - comp_trim bench, 8 samples at every corner, rows ctrim_range and
       ctrim_step; comparators configuration for the redrawn cell.
   * - 53
     - sndr_25mhz with mismatch is within 0.4 dB of its 35 dB limit at
       ss_cold (35.37 to 35.66 dB in 3 samples); without mismatch it is
       36.2 dB.
     - moderate
     - The 8 samples of the row were run. ss_cold sample 6 gave 34.75 dB,
       and the second step of design note 49 raised the folder pole.
     - model bench, 8 samples at every corner in the sign-off run.
   * - 54
     - With half the folded slope the comparator noise (0.54 to 0.74 mV) and
       the trimmed residual (0.3 to 0.4 mV sigma, up to one step because the
       search truncates) are about twice as large in LSB, while
       comp_residual, comparator_offset and ctrim_step stay in mV.
     - moderate
     - The rows keep their limits. Their effect on the thresholds is judged
       in LSB by the dnl, inl, dnl_3sigma and inl_3sigma rows and by the
       offset budget at the input. The model's noise costs about 0.2 dB at
       25 MHz (design note 49).
     - linearity bench and offset budget in the sign-off run.
   * - 55
     - The block benches hold the comparators at one fold-line level at
       every corner, while the lines sit at 1.42 V at the 1.7 V, 85 C
       crossings; the comparator bench keeps 2.5 kohm sources and a fold
       peak near 120 mV, and offset_latch 100 fF of clock wire.
     - minor
     - None. The reviewer's copy of the comparator bench at 1.42 V against
       1.56 V at ff_hot_1v7_low gave 1.252 against 1.255 ns, gain 2.03
       against 2.01, correct and hold 1. The level is now 1.61 V, the
       line level at tt after the second step.
     - reviewer's parametrised comparator bench.
   * - 56
     - The fine-path poles at the crossings are lower than at the sign-off
       corners: folder pole 229 MHz at ff_hot_1v7_high (233 at
       ff_hot_1v8_high), array pole 137 MHz, comparator pole 1076 MHz
       against its 1000 MHz row.
     - minor
     - Recorded. The second step raised both poles.
     - make crossings (stage_ac and the model bench).
   * - 57
     - Smaller folder loads have more mismatch per drop, and the comparator
       trim cannot remove it, since it shorts the lines behind the folders
       (reasoning, about 1.8 mV at the folder input against 3 mV).
     - serious, as measured
     - With W 20 pairs and loads at w 8 l 16.7, offset_folder gave 3.00 and
       3.14 mV at ff_hot. The loads are now w 16 l 33.4, the same
       resistance at four times the area (design note 53).
     - offset_folder, 24 samples at every corner, rows folder_offset and
       folder_b_offset: 2.00 and 2.34 mV at ff_hot after the change.

The reviewer found sound: the headroom of the comparator input pairs (Vds
less Vdsat at least 0.468 V), their tails (at least 0.246 V) and the coarse
pairs at all ten corners; the fold-line gates from 1.42 to 1.62 V; the
coarse-to-fine skew at the seven crossings (0.143 to 0.232 ns, where it was
0.443 ns before); the kickback on a fold line (0.067 mV peak, 2 nV left at
the next decision, against 0.057 mV and 66 nV with the old cells and
loads); line_zero at ss_cold.

9. Found after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 58
     - rst_n released 100 ns after a 10 ns supply ramp: nbias_cmp at 0.07 of
       0.72 V, comparator trims at magnitude 31, codes wrong.
     - serious
     - The datasheet gives the least wait before reset release.
     - make powerup.
