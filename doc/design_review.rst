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
