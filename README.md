# Spanfold

Spanfold is a 6-bit, 100 MS/s folding and interpolating ADC on SKY130 for a low-IF
receiver. A 17-quad preamplifier array compares the differential input with a
res_high_po ladder. Two folding amplifiers with a folding ratio of 8, fed from array
outputs 4 LSB apart, give quadrature folded signals A and B. Eight comparators
interpolate between them inside their own preamplifiers, where two differential pairs
sum at the drains, so there is no resistive interpolation network. Seven coarse
comparators on the array outputs give the three MSBs. A SystemVerilog block corrects
the coarse bits with the fine ones and encodes. At start-up it trims each fine
comparator's offset through a 6-bit current trim while the fold lines are shorted, then
sets folder B's amplitude against folder A through a 4-bit trim DAC. Full scale is 0.8 V peak-to-peak differential about
1.05 V, so one LSB is 12.5 mV.

## 1. Block diagram

```
 vinp,vinn  25 ohm   +-------------+   +-----------------+  P0..P64  +-------------+  A   +-----------+
 -----------/\/\/---| input_mux   |---| preamp x17      |----+----->| folder_a x9 |---+->| line_zero |--+
                     | (cal: T34,  |   | quad on Tk and  |    |      +-------------+   |  | (zero)    |  |  +----------------+ fine[7:0]
 reft,refb --+       |  T30)       |   | T(64-k)         |    |      +-------------+ B |  |           |  +->| 8 comparators  |---------+
             |       +-------------+   +-----------------+    +----->| folder_b 8+1|---+->|           |     | + 8 comp_trim  |         |
        +----------+        ^                  ^              |      +-------------+      +-----------+     +----------------+         v
        | ladder   |--------+------------------+              |             ^ trim              ^ zero        ^ ctrim     +----------------+
        | 64 x R   |  taps T0..T64                            +-> P8..P56 --|------> 7 coarse comparators --|---------->| spanfold_logic |
        +----------+                                                        |                     coarse[6:0]           | (d_cosim)      |
 ibias -[bias]- tail lines            [trim_dac] <---------------- trim[3:0] ------------------------------------------|                |
 clk -[clock_buffer]- latches         input_mux <----------------- cal_en -------------------------------------------|                |
                                      line_zero, comp_trim <------ zero, ctrim[47:0] ---------------------------------|                |
                                                                   code[5:0], cal_done <------------------------------+----------------+
```
Every digital signal that crosses the core's edge passes a transistor buffer.

## 2. Results

### 2.1 Sign-off run of the present circuit

The eight fine comparators (comp_equal and comp_weighted) and their trims (comp_trim)
are drawn, and every bench of the whole core or of the comparators simulates them from
their extracted netlists with capacitance. Every other block is simulated from its
schematic, with junction areas and the wire loads of the floorplan
(`doc/floorplan_table.rst`). The model's rows come from the real-number model
(`model/`), whose parameters the model bench extracts from the transistor netlist of
the same corner and mismatch sample. The figures below come from the `.ci/run` of
commit ce81f53 in a clean clone with an empty HOME on 8 cores (exit 0 after
6725 s, 112 minutes). The commits after it write the comparators' wiring as tables in
`layout/comparators.py` in place of a lane and spine planner, with the drawn cells
unchanged (KLayout XOR empty on every layer, comparators SIGNOFF PASS), move the two
transistor sine rows out of CI into `make sines` (design note 57), and change documents
and the pending list. Rows
marked "every" were run at tt, ss_cold and ff_hot, and those with samples at each of
those corners with fixed-seed mismatch samples. The value is the worst of them, with
where it was found. `doc/datasheet.rst` gives the same rows as a datasheet, with the
main curves.

| Row | Figure | Limit | Worst value (where) | Corners | Simulated | State |
|---|---|---|---|---|---|---|
| ramp_typical | ramp.code_errors | at most 0 codes | 0 codes (tt) | tt | extracted comparators | met |
| ramp_missing_codes | ramp.missing_codes | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| ramp_monotonic | ramp.monotonic_errors | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| ramp_sparkles | ramp.sparkles | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| carry | carry.code_errors | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| calibration_cycles | calibrate.cycles | at most 64 cycles | 57 cycles (tt) | every | extracted comparators | met |
| power | power.power_mw | at most 15 mW | 13.41 mW (tt) | tt | extracted comparators | met |
| dnl | linearity.dnl_lsb | at most 0.6 LSB | 0.3394 LSB (ff_hot sample 7) | every, 8 samples | extracted comparators | met |
| inl | linearity.inl_lsb | at most 0.8 LSB | 0.5251 LSB (ff_hot sample 1) | every, 8 samples | extracted comparators | met |
| supply_ripple | supply.ripple_mvpp | at most 3.1 mV | 0.1578 mV (ss_cold sample 1) | every, 8 samples | extracted comparators | met |
| sndr | model.sndr_db | at least 34 dB | 35.23 dB (ff_hot sample 1) | every, 8 samples | model (extracted comparators) | met |
| model_inl_agreement | model.inl_error_lsb | at most 0.3 LSB | 0.0907 LSB (ss_cold sample 1) | every, 8 samples | model (extracted comparators) | met |
| fft_ideal | fft.ideal_sndr_db | 37.68 to 38.08 dB | 37.7 dB (tt) | once | analysis code | met |
| logic_bench | logic.failures | at most 0 checks | 0 checks (tt) | once | model and RTL | met |
| logic_reset | reset.unknown_outputs | at most 0 outputs | 0 outputs (tt) | once | RTL | met |
| flow_violations | flow.route_violations | at most 0 violations | 0 violations (tt) | once | stock flow | met |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.1911 ns (tt) | once | stock flow | met |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.2824 ns (tt) | once | stock flow | met |
| flow_derate | flow.derate_pct | at least 5 % | 5 % (tt) | once | stock flow | met |
| ramp_150msps | ramp150.code_errors | at most 0 codes | 0 codes (tt) | every | extracted comparators | met (stretch) |
| sndr_25mhz | model.sndr_25mhz_db | at least 35 dB | 34.88 dB (ss_cold sample 6) | every, 8 samples | model (extracted comparators) | missed (stretch) |
| (logic alone, no row) | flow.power_uw | | 0.963 mW | tt library | stock flow | |
| (core and logic, no row) | | at most 15 mW | 14.37 mW | tt | | |

DNL and INL are those after the start-up calibration, which trims every fine
comparator's offset and then searches folder B's amplitude (`doc/calibration.rst`). The
linearity bench prints both figures for every sample. Over the 8 samples of each
corner, mean + 3 sigma of the peak DNL went from 2.12, 2.49 and 2.38 LSB before the
calibration (every comparator trim at 0, folder B at 1000) to 0.42, 0.36 and 0.41 LSB
after it (tt, ss_cold, ff_hot), and of the peak INL from 1.93, 2.07 and 2.33 to 0.59,
0.58 and 0.67 LSB. The untrimmed figures are large because the comparator input units
are W 0.7 L 0.7 and leave offset to the trim. No comparator trim ended at its top
code, and the trimmed residual is at most 0.100 LSB at the input (noiseless). The
folder B search reads comparator 2 with threshold 34 on the input, in steps of 2 % of
folder B's current. Without mismatch it ends inside its range at every corner (1010,
1001 and 0011 in the calibrate bench) with every comparator trim at zero steps, since
the lines are zeroed through gates of the series gates' size (design note 56). With
mismatch it ended at a rail in 9 of the 24 samples, 0 to 10 codes from the code that
nulls B/A (trim_error). Its wider reach lets the one reading's local error move B
further than the 1 % step did, and the figures after calibration are 0.03 to 0.07 LSB
above those of the run of 10771fa (design notes 47 and 56). The power row counts every current of the core at the supply that
delivers it, the ladder's current at vdda included; `doc/datasheet_power.rst` splits it
by block.

A ramp sample counts in ramp.code_errors when its code lies more than 1 LSB from the
ideal code of the sampled input. The ramp bench prints ramp.code_errors_exact beside
it, which counts every sample that is off at all and gates no row. carry.code_errors
allows no error. ramp.missing_codes counts the codes that no sample within the
full-scale span (±0.4 V) gives, because the overdriven samples at either end would
always supply codes 0 and 63.

The model's SNDR comes from a coherent 10 MHz sine at -0.5 dBFS, 4096 samples at
100 MS/s, after the model's own calibration. Device noise is absent in transient, so the
model adds each fine comparator's input-referred noise as a seeded random value sized
from a .noise run of its preamplifier, which is an estimate. model.inl_error_lsb is the
difference of peak INL after calibration between the model and the transistor thresholds
of the same netlist and sample. The stretch row sndr_25mhz misses by 0.12 dB in one
ss_cold sample after three attempts (design note 54). signoff prints a stretch row's miss
as a note, so it is listed in `signoff/pending` as the figure sndr_25mhz_stretch.

The logic's flow slacks are the worst of setup and hold after routing, in OpenSTA with a
5 % derate, at the slow and fast cell libraries, with the minimum input delay taken from
the fastest comparator decision at ff_hot. The power row covers the core on
transistors, and flow.power_uw is the logic alone at the typical library.
`doc/logic_signoff.rst` gives the settings, constraints and cases.

The project's own rows come from the same run.

| Row | Figure | Limit | Worst value (where) | Corners | Simulated | State |
|---|---|---|---|---|---|---|
| folder_end_crossing | folder_dc.end_crossing_error_lsb | at most 0.06 LSB | 0.0447 LSB (ff_hot) | every | schematic | met |
| angle_22_drift | interpolation.angle_22_error_lsb | at most 0.05 LSB | 0.1004 LSB (ff_hot) | every | extracted comparators | pending |
| crossing_worst | interpolation.crossing_worst_lsb | at most 0.1 LSB | 0.17 LSB (tt) | every | extracted comparators | pending |
| angle_45_drift | interpolation.angle_45_error_lsb | at most 0.05 LSB | 0.0538 LSB (ff_hot) | every | extracted comparators | pending |
| model_angles | model.angle_error_deg | at most 1 deg | 0.694 deg (ff_hot) | every | model (extracted comparators) | met |
| coarse_margin | linearity.coarse_margin_lsb | at least 0 LSB | 3.335 LSB (ss_cold sample 7) | every, 8 samples | extracted comparators | met |
| dnl_3sigma | linearity.dnl_lsb | at most 0.6 LSB | 0.4154 LSB (tt, 3sigma of 8 samples) | every, 8 samples (3sigma) | extracted comparators | met |
| inl_3sigma | linearity.inl_lsb | at most 0.8 LSB | 0.6693 LSB (ff_hot, 3sigma of 8 samples) | every, 8 samples (3sigma) | extracted comparators | met |
| inl_change | linearity.inl_change_lsb | at most 0 LSB | -0.65 LSB (tt, mean of 8 samples) | every, 8 samples (mean) | extracted comparators | met |
| trim_error | linearity.trim_error | at most 1 code | 10 code (ff_hot sample 4) | every, 8 samples | extracted comparators | pending |
| comp_residual | model.comp_residual_mv | at most 2 mV | 1.516 mV (ff_hot sample 4) | every, 8 samples | model (extracted comparators) | met |
| array_pole | stage_ac.pole_array_mhz | at least 700 MHz | 176.5 MHz (ss_cold) | every | extracted comparators | pending |
| folder_pole | stage_ac.pole_folder_mhz | at least 700 MHz | 314.2 MHz (ss_cold) | every | extracted comparators | pending |
| coarse_skew | stage_ac.skew_ns | at most 0.4 ns | 0.1569 ns (ss_cold) | every | extracted comparators | met |
| comparator_pole | stage_ac.pole_comp_mhz | at least 1000 MHz | 1146 MHz (ss_cold) | every | extracted comparators | met |
| comparator_delay | comparator.delay_ns | at most 2 ns | 1.675 ns (ss_cold) | every | extracted comparators | met |
| comparator_correct | comparator.correct | at least 1 flag | 1 flag (tt) | every | extracted comparators | met |
| comparator_hold | comparator.hold_ok | at least 1 flag | 1 flag (tt) | every | extracted comparators | met |
| mux_resistance | input_mux.ron_max_ohm | at most 250 ohm | 104.1 ohm (ss_cold) | every | schematic | met |
| trim_monotonic | trim_dac.trim_monotonic | at least 1 flag | 1 flag (tt) | every | schematic | met |
| trim_settle | trim_dac.trim_settle_ns | at most 25 ns | 3.89 ns (ff_hot) | every | schematic | met |
| ctrim_monotonic | comp_trim.monotonic | at least 1 flag | 1 flag (tt sample 1) | every, 8 samples | extracted comparators | met |
| ctrim_range | comp_trim.range_mv | at least 15 mV | 16.08 mV (ss_cold sample 6) | every, 8 samples | extracted comparators | met |
| ctrim_step | comp_trim.step_max_mv | at most 0.85 mV | 0.8184 mV (ff_hot sample 6) | every, 8 samples | extracted comparators | met |
| zero_residual | line_zero.residual_mv | at most 0.02 mV | 9.349e-09 mV (ff_hot) | every | extracted comparators | met |
| zero_settle | line_zero.settle_ns | at most 19 ns | 2.949 ns (ss_cold) | every | extracted comparators | met |
| array_offset | offset_array.offset_mv | at most 1.5 mV | 1.599 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | schematic | pending |
| folder_offset | offset_folder.offset_mv | at most 3 mV | 1.996 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | schematic | met |
| folder_b_offset | offset_folder.offset_b_mv | at most 3 mV | 2.366 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | schematic | met |
| comparator_offset_equal | offset_latch.trimmed_equal_mv | at most 0.6 mV | 0.4264 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | extracted comparators | met |
| comparator_offset_weighted | offset_latch.trimmed_weighted_mv | at most 0.6 mV | 0.5222 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | extracted comparators | met |
| input_residual | input_settling.residual_mv | at most 1.25 mV | 0.584 mV (ss_cold) | every | extracted comparators | met |
| ladder_kickback | input_settling.tap_mvpp | at most 2.5 mV | 1.406 mV (ss_cold) | every | extracted comparators | met |
| model_sndr_150msps | model.sndr_150msps_db | at least 34 dB | 35.28 dB (ff_hot sample 1) | every, 8 samples | model (extracted comparators) | met (stretch) |
| sine_sndr_10mhz (make sines) | sine10.sndr_db | at least 34 dB | 36.96 dB (tt) | tt | extracted comparators | met |
| sine_sndr_25mhz (make sines) | sine25.sndr_db | at least 35 dB | 36.97 dB (tt) | tt | extracted comparators | met |

The offset rows are budget rows of `doc/offset_budget.rst`, which refers each stage's
offset to the input. The comparator rows are judged after the start-up trim, and the
array row misses its budget while the dnl and inl rows that it serves are met. The
folder offsets are taken at the folder input and the comparator offsets at the
comparator input (the folded signal). input_residual is the largest error of the core
input (inp - inn) under a 10 MHz full-scale sine, once the fundamental's gain and phase
and the dc are removed, and ladder_kickback is the largest peak-to-peak swing of taps T4,
T16, T32, T48 and T60 meanwhile, both with the clock held low. model_angles is judged
without mismatch, and so are angle_22_drift, angle_45_drift and crossing_worst, after
the calibration. The transistor sines (sine10 at 10.35 MHz, sine25 at 24.80 MHz) are
512-sample coherent runs of the whole converter at tt at -0.5 dBFS, 43 and 44 minutes
each at one thread. Their SFDR is 50.0 and 50.7 dB, set by the third and fifth
harmonics (-54.5 and -53.6 dBc at 10.35 MHz, -53.3 and -53.0 dBc at 24.80 MHz). The
figures are those of the run above, the last CI run that held these two rows. CI now
leaves them out so that it ends within its two hours, and `make sines` runs both and
judges the same rows, kept in `sines/spanfold_sines.toml` (design note 57); its run on
commits 67683aa and 0847caf, the same circuit, gave the same 36.96 and 36.97 dB in
about 38 minutes, and on 0847caf signoff sim judged both rows met.

The drawn cells are signed off in their own configuration,
`signoff run signoff/comparators.toml`: zero DRC errors in Magic and KLayout, an LVS
match for comp_equal, comp_weighted and comp_trim, extracted capacitance, a delay row on
each extracted comparator and the trim's step and sign rows on the extracted comp_trim
(SIGNOFF PASS in the same run). Five planted faults, each a patch applied to a copy,
are caught: a trim DAC slip by trim_monotonic, comparator 1's pairs swapped by
model_angles, an inverted fold correction by logic_bench, a comparator trim's sign bit
wired the wrong way by ctrim_monotonic, and a comparator tail drawn on the wrong net by
the comparators' LVS.

The ideal 6-bit quantizer gives 37.70 dB, not 37.88 dB, because a sine of exactly full
scale dwells in the two end codes, where the quantization error is not uniform. The
analysis code is not tuned toward the textbook figure. The last line of the converter's
run is SIGNOFF OPEN, with every failure in `signoff/pending`, so the converter is not
signed off.

### 2.2 The faster fine path

The fine path was made about three times faster so that a 25 MHz input passes the
folds (design notes 49 to 54): the comparator input units went from W 1 L 1 to
W 0.7 L 0.7 now that the start-up trim removes their offset, the folding pairs from
W 30 to W 20, the folder loads from 1.8 to 0.7 kohm (at w 16 l 33.4 for matching), the
coarse comparators' delay-match capacitors from W 4.5 to W 1.2 (L 2), and each comp_trim
unit from L 10 to L 9 so that the trim still reaches 3.5 sigma of the larger untrimmed
offset. The folded slope fell from 28 to 32 mV/LSB to 10.4 to 11.3 mV/LSB and the fold
lines rose to 1.56 to 1.68 V. Every wire load now comes from the floorplan of the core
(`doc/floorplan.py`, `doc/floorplan_table.rst`, `doc/floorplan.png`). A reviewer who had
no part in the change hunted failing cases in its first step (`doc/design_review.rst`,
section 8). The table below sets the rows that the change moved most against the
sign-off run of commit 18ae201, the last of the circuit before it (`signoff run
signoff/spanfold.toml` in a worktree). The poles, coarse_skew, dnl_3sigma, inl_3sigma
and zero_settle come from benches of the whole core with extracted comparators, the
sndr rows from the model, sine_sndr_25mhz from the transistor sine with extracted
comparators, and power from the power bench on the same netlist.

| Row | Limit | 18ae201 | 10771fa |
|---|---|---|---|
| folder_pole (own) | at least 700 MHz | 114.0 MHz | 320.4 MHz |
| array_pole (own) | at least 700 MHz | 134.4 MHz | 176.5 MHz |
| comparator_pole (own) | at least 1000 MHz | 1077.7 MHz | 1146 MHz |
| coarse_skew (own) | at most 0.4 ns | 0.190 ns | 0.145 ns |
| sndr_25mhz (stretch) | at least 35 dB | 31.29 dB | 34.98 dB |
| sndr | at least 34 dB | 35.39 dB | 35.24 dB |
| sine_sndr_25mhz (own, tt) | at least 35 dB | 31.86 dB (signoff sim of sine25 on 1b9c396, the same circuit; no row then) | 35.76 dB |
| dnl_3sigma, inl_3sigma (own) | at most 0.6, 0.8 LSB | 0.309, 0.532 LSB | 0.365, 0.617 LSB |
| zero_settle (own) | at most 19 ns | 9.78 ns | 3.34 ns |
| power | at most 15 mW | 13.09 mW | 13.12 mW |

The price is a smaller folded slope, which leaves the folder B search less reach
against one comparator trim step (design note 55), and larger untrimmed offsets, which
the trims take up with the same margin to their limits.

### 2.3 A folder B search that ends inside its range

With the smaller folded slope the folder B search ended at its rail 0000 at every
corner without mismatch. Two changes of ce81f53 move it inside its range (design notes
55 and 56). While zero is high, an and bn are now driven from ap_f and bp_f through gates
of the series gates' size, in place of W 1 shorting gates to ap and bp, so that the
comparators' kickback no longer gives comparators 0 to 4 a false trim. The folder B step
went from 1 % to 2 % of folder B's current, with the trim DAC's switches sized to their
bits' currents. The table below sets the rows that moved against the CI run of 10771fa;
the calibrate codes and comparator trims are without mismatch, and the figures with
mismatch are the worst over the 24 samples. Every figure comes from benches of the whole
core or of its blocks with the comparators extracted and the other blocks from their
schematics, the 10771fa column from the CI run of that commit (the trims from the
calibrate bench run on it for design note 55) and the ce81f53 column from that of
section 2.1.

| Figure | Limit | 10771fa | ce81f53 (section 2.1) |
|---|---|---|---|
| calibrate bench, folder B code at tt, ss_cold, ff_hot | inside the range | 0000, 0000, 0000 | 1010, 1001, 0011 |
| comparator trims without mismatch at tt, in steps | | 3 2 3 2 3 0 0 1 | all 0 |
| folder B search at a rail, with mismatch | | 17 of 24 | 9 of 24 |
| dnl_3sigma, inl_3sigma (own) | at most 0.6, 0.8 LSB | 0.365, 0.617 LSB | 0.415, 0.669 LSB |
| angle_45_drift (own) | at most 0.05 LSB | 0.028 LSB | 0.054 LSB |
| angle_22_drift (own) | at most 0.05 LSB | 0.081 LSB | 0.100 LSB |
| zero_settle (own) | at most 19 ns | 3.34 ns | 2.95 ns |
| sine_sndr_25mhz (own, tt) | at least 35 dB | 35.76 dB | 36.97 dB |
| power | at most 15 mW | 13.12 mW | 13.41 mW |

Without mismatch the search now reads comparator 2 at threshold 34, whose error at
ff_hot includes that comparator's own sub-step offset, and follows it to -12 %, which
takes angle_45_drift past its limit at ff_hot. With mismatch the wider reach lets the
one reading's local error move B further. The reading of section 3 of the issue "Offsets trimmed at start-up and a calibration that acts", comparator 2
on a rising and a falling fold, would remove both, and is not built.

![Ramp at tt](doc/datasheet_ramp.png)

The plot shows the tt ramp of the run of section 2.1 (extracted comparators), drawn by
`doc/datasheet.py`. `make` and `make demo` draw the same kind of plot with
`bench/demo.py` from a fresh 64-cycle tt ramp after the calibration.

## 3. Use

`make` builds the logic's co-simulation library, the gm/ID tables and the drawn cells,
then runs the typical ramp demo: the start-up calibration and a 64-cycle full-scale ramp
at 100 MS/s through the whole converter, with the codes printed and a plot written to
`build/demo/ramp_tt.png` (about 7 minutes on one core).

`make check` is the test command. It runs the pytest suite (analysis code, logic
testbench in Icarus, co-simulation smoke test, post-processing) and then `signoff run`
on each configuration in `signoff/`.

`make gmid` writes the gm/ID tables that the sizes come from (`build/gmid/`).

`make layout` draws comp_equal and comp_weighted with `layout/comparators.py` and
comp_trim with `layout/comp_trim.py` into `build/layout/`, where the sign-off configurations find them. `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges, outside
CI, and writes `doc/range_crossings_table.rst`.

`make sines` runs the two transistor sines at tt (10.35 and 24.80 MHz, 512 coherent
samples at -0.5 dBFS through the whole converter, 43 to 44 minutes each on one core)
into `build/sines` with `signoff sim` of `sines/spanfold_sines.toml`, whose two rows
ask at least 34 and 35 dB, outside CI.

`make powerup` runs the core and logic at tt, ss_cold and ff_hot from every node at
0 V, with the supplies and references ramped from 0 V in 10 ns, and compares the
calibration trims with those of a start from the settled operating point
(`bench/powerup.py`, `powerup/spanfold_powerup.toml`), outside CI, in 24 minutes
on six cores on 1ff58f6. One start releases rst_n after the wait of the datasheet's operating
conditions, which comes from this run, and the other 100 ns after the supplies, a case
kept failing. Its misses are in `signoff/pending`.

`make flow` runs the stock OpenROAD flow on the logic into `build/flow` and prints its
figures, as the flow bench does (about 2 minutes on one core).

`make datasheet` redraws the curves of `doc/datasheet.rst` and its results table from a
finished sign-off run (`build/signoff/spanfold` by default) and the transistor points of
the frequency curve from `make sines` (`build/sines`), after running the interpolation
bench over temperature and the model bench at every corner.

## 4. Tools

The project needs, on the PATH: `signoff`, the sign-off command that judges every row
(only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is
on the pending list), ngspice 45 with `vlnggen`, Verilator, Icarus Verilog, Yosys with
`read_slang` built in, OpenROAD, Magic, Netgen, KLayout and Python 3.11 with the packages
in `requirements.txt` (gdstk draws the comparator layout). The SKY130 kit must be in
`$PDK_ROOT`, and OpenROAD-flow-scripts in `$FLOW_HOME`, whose stock flow places and
routes the logic on its sky130hd platform (`flow/`). `.ci/run` installs the Python
packages, checks the tools, the flow and the libraries and RC rules that the flow bench
reads, builds the co-simulation library, the gm/ID tables and the drawn cells from
source, runs `make check` and prints `signoff/pending`.

## 5. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `spice/` | One block a file, hand-written subcircuits, and `spanfold_core.spice` above them |
| `rtl/` | The logic and its co-simulation wrapper |
| `model/` | Real-number model of the core and its run top, SystemVerilog for Icarus |
| `flow/` | Stock-flow configuration, SDC, run script and routed timing of the logic |
| `bench/` | ngspice decks and command benches, one a row or block figure |
| `spanfold/` | Analysis code (codes, linearity, spectrum, ripple), front-end deck and sweeps, corner headers, gm/ID sweep |
| `layout/` | gdstk scripts of the drawn comparators and their trim |
| `crossings/` | Configuration and table script of the range-crossing runs (`make crossings`, outside CI) |
| `sines/` | Configuration of the transistor sine rows (`make sines`, outside CI) |
| `powerup/` | Configuration of the power-up rows (`make powerup`, outside CI) |
| `mk/` | Makefile parts: co-simulation library, layout, range crossings, transistor sines, power-up, flow, datasheet |
| `tests/` | pytest tests, the logic testbench, cases in `tests/cases/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design notes, review table, block sections and plots |

## 6. Open items

`signoff/pending` lists every row not yet met with its measured figure and reason, and
every part of the specification not built yet or built otherwise. Every part is built.
Four of the project's own rows (angle_22_drift, crossing_worst, array_pole,
folder_pole) miss after three attempts each, and trim_error misses after three, all
recorded in `doc/design_notes.rst`; the array offset budget row misses while the dnl and
inl rows that it serves are met. angle_45_drift misses at ff_hot since the folder B
search reaches further (design note 56), with one attempt. The stretch row sndr_25mhz
misses by 0.12 dB in one ss_cold sample (sndr_25mhz_stretch). The folder B search reads
a 45-degree comparator where the specification names a 22.5-degree crossing, because
comparator 1's error is the interpolation's shape error, which a B/A trim cannot null
without harming the other thresholds (calibration_crossing, design note 45). The two
transistor sine rows run in `make sines`, outside CI (sine_rows). `.ci/run` misses its
30-minute aim (ci_runtime). The misses at the range crossings, run outside CI, are in
`doc/range_crossings.rst`. `make powerup` misses at ff_hot, where folder B ends one
step from the settled start's code, and in the case of reset released 100 ns after the
supplies, kept failing (powerup_ff_hot and powerup_early).
