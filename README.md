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

The eight fine comparators (comp_equal and comp_weighted) are drawn, and every bench of
the whole core or of the comparators simulates them from their extracted netlists with
capacitance. Every other block is simulated from its schematic, with junction areas and
estimated wire loads. The model's rows come from the real-number model (`model/`), whose
parameters the model bench extracts from the transistor netlist of the same corner and
mismatch sample. The figures below come from the sign-off run of `.ci/run` on commit
bf4cd3d, in a clean clone with an empty HOME (56 minutes on 8 cores). Rows marked "every" were
run at tt, ss_cold and ff_hot, and those with samples at each of those corners with
fixed-seed mismatch samples. The value is the worst of them, with where it was found.
`doc/datasheet.rst` gives the same rows as a datasheet, with the main curves.

| Row | Figure | Limit | Worst value (where) | Corners | Simulated | State |
|---|---|---|---|---|---|---|
| ramp_typical | ramp.code_errors | at most 0 codes | 0 codes | tt | extracted comparators | met |
| ramp_missing_codes | ramp.missing_codes | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| ramp_monotonic | ramp.monotonic_errors | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| ramp_sparkles | ramp.sparkles | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| carry | carry.code_errors | at most 0 codes | 0 codes (tt) | every | extracted comparators | met |
| calibration_cycles | calibrate.cycles | at most 64 cycles | 48 cycles (tt) | every | extracted comparators | met |
| power | power.power_mw | at most 15 mW | 11.68 mW | tt | extracted comparators | met |
| dnl | linearity.dnl_lsb | at most 0.6 LSB | 0.5599 LSB (ss_cold sample 7) | every, 8 samples | extracted comparators | met |
| inl | linearity.inl_lsb | at most 0.8 LSB | 0.5516 LSB (ss_cold sample 7) | every, 8 samples | extracted comparators | met |
| supply_ripple | supply.ripple_mvpp | at most 3.1 mV | 0.0949 mV (ss_cold sample 7) | every, 8 samples | extracted comparators | met |
| sndr | model.sndr_db | at least 34 dB | 35.02 dB (ff_hot sample 5) | every, 8 samples | model (extracted comparators) | met |
| model_inl_agreement | model.inl_error_lsb | at most 0.3 LSB | 0.0739 LSB (tt sample 7) | every, 8 samples | model (extracted comparators) | met |
| fft_ideal | fft.ideal_sndr_db | 37.68 to 38.08 dB | 37.7 dB | once | analysis code | met |
| logic_bench | logic.failures | at most 0 checks | 0 checks | once | ideal model and RTL | met |
| logic_reset | reset.unknown_outputs | at most 0 outputs | 0 outputs | once | RTL in Icarus | met |
| flow_violations | flow.route_violations | at most 0 violations | 0 violations | once | stock flow | met |
| flow_slack_slow | flow.slack_slow_ns | at least 0 ns | 0.7958 ns | once | stock flow | met |
| flow_slack_fast | flow.slack_fast_ns | at least 0 ns | 0.271 ns | once | stock flow | met |
| flow_derate | flow.derate_pct | at least 5 % | 5 % | once | stock flow | met |
| ramp_150msps | ramp150.code_errors | at most 0 codes | 0 codes (tt) | every | extracted comparators | met (stretch) |
| sndr_25mhz | model.sndr_25mhz_db | at least 35 dB | 31.89 dB (ss_cold sample 7) | every, 8 samples | model (extracted comparators) | missed (stretch) |
| (logic alone, no row) | flow.power_uw | | 0.476 mW | tt library | stock flow | |

DNL and INL are those after the start-up calibration. Before it they are the same
within 0.001 LSB, because the trim search follows comparator 1's own error, which is
larger than the trim's reach: the search ended at a rail and restored code 1000 in 22
of the 24 samples (design note 26). Without mismatch the calibrate bench ends after 48
cycles at code 1001 at ss_cold, and at tt and ff_hot at a rail, where it restores 1000
(calibration_rails in `signoff/pending`: the calibration does not yet act).

A ramp sample counts in ramp.code_errors when its code lies more than 1 LSB from the
ideal code of the sampled input. The ramp bench prints ramp.code_errors_exact beside
it, which counts every sample that is off at all and gates no row (1, 0 and 4 at tt,
ss_cold and ff_hot in the run above). carry.code_errors allows no error.
ramp.missing_codes counts the codes that no sample within the full-scale span
(±0.4 V) gives, because the overdriven samples at either end would always supply codes
0 and 63.

The model's SNDR comes from a coherent 10 MHz sine at -0.5 dBFS, 4096 samples at
100 MS/s, after the model's own calibration. Device noise is absent in transient, so the
model adds each fine comparator's input-referred noise as a seeded random value sized
from a .noise run of its preamplifier, which is an estimate. model.inl_error_lsb is the
difference of peak INL after calibration between the model and the transistor thresholds
of the same netlist and sample. The stretch row sndr_25mhz misses: the fine path's pole
near 140 to 155 MHz cuts the fast folds of a 25 MHz input (`doc/model_bench.rst`).

The logic's flow slacks are the worst of setup and hold after routing, in OpenSTA with a
5 % derate, at the slow and fast cell libraries. The power row covers the core on
transistors, and flow.power_uw is the logic alone at the typical library.
`doc/logic_signoff.rst` gives the settings, constraints and cases.

The project's own rows come from the same run.

| Row | Figure | Limit | Worst value (where) | Corners | Simulated | State |
|---|---|---|---|---|---|---|
| folder_end_crossing | folder_dc.end_crossing_error_lsb | at most 0.06 LSB | 0.0271 LSB (ff_hot) | every | schematic | met |
| angle_22_drift | interpolation.angle_22_error_lsb | at most 0.05 LSB | 0.0713 LSB (ff_hot) | every | extracted comparators | pending |
| crossing_worst | interpolation.crossing_worst_lsb | at most 0.1 LSB | 0.174 LSB (ff_hot) | every | extracted comparators | pending |
| angle_45_drift | interpolation.angle_45_error_lsb | at most 0.05 LSB | 0.0133 LSB (ff_hot) | every | extracted comparators | met |
| model_angles | model.angle_error_deg | at most 1 deg | 0.642 deg (ff_hot) | every | model (extracted comparators) | met |
| coarse_margin | linearity.coarse_margin_lsb | at least 0 LSB | 3.311 LSB (ss_cold sample 1) | every, 8 samples | extracted comparators | met |
| array_pole | stage_ac.pole_array_mhz | at least 700 MHz | 133.9 MHz (ss_cold) | every | extracted comparators | pending |
| folder_pole | stage_ac.pole_folder_mhz | at least 700 MHz | 139.6 MHz (ss_cold) | every | extracted comparators | pending |
| coarse_skew | stage_ac.skew_ns | at most 0.4 ns | 0.3023 ns (ff_hot) | every | extracted comparators | met |
| comparator_pole | stage_ac.pole_comp_mhz | at least 1000 MHz | 1111 MHz (ss_cold) | every | extracted comparators | met |
| comparator_delay | comparator.delay_ns | at most 2 ns | 1.666 ns (ss_cold) | every | extracted comparators | met |
| comparator_correct | comparator.correct | at least 1 flag | 1 flag (tt) | every | extracted comparators | met |
| comparator_hold | comparator.hold_ok | at least 1 flag | 1 flag (tt) | every | extracted comparators | met |
| mux_resistance | input_mux.ron_max_ohm | at most 250 ohm | 104.1 ohm (ss_cold) | every | schematic | met |
| trim_monotonic | trim_dac.trim_monotonic | at least 1 flag | 1 flag (tt) | every | schematic | met |
| trim_settle | trim_dac.trim_settle_ns | at most 25 ns | 2.84 ns (ss_cold) | every | schematic | met |
| array_offset | offset_array.offset_mv | at most 1.5 mV | 1.599 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | schematic | pending |
| folder_offset | offset_folder.offset_mv | at most 3 mV | 1.795 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | schematic | met |
| preamp_offset_equal | offset_comparator.equal_mv | at most 2 mV | 2.893 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | extracted comparators | pending |
| preamp_offset_weighted | offset_comparator.weighted_mv | at most 2 mV | 2.556 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | extracted comparators | pending |
| latch_offset_equal | offset_latch.latch_equal_mv | at most 1.5 mV | 1.826 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | extracted comparators | pending |
| latch_offset_weighted | offset_latch.latch_weighted_mv | at most 1.5 mV | 1.92 mV (ff_hot, sigma of 24 samples) | every, 24 samples (sigma) | extracted comparators | pending |
| input_residual | input_settling.residual_mv | at most 1.25 mV | 0.5869 mV (ss_cold) | every | extracted comparators | met |
| ladder_kickback | input_settling.tap_mvpp | at most 2.5 mV | 1.406 mV (ss_cold) | every | extracted comparators | met |

The offset rows are budget rows of `doc/offset_budget.rst`, which refers each stage's
offset to the input. Five of them miss their budget while the dnl and inl rows that
they serve are met. The folder offset is taken at folder A's input and the comparator
offsets at the comparator input (the folded signal). input_residual is the largest
error of the core input (inp - inn) under a 10 MHz full-scale sine, once the
fundamental's gain and phase and the dc are removed, and ladder_kickback is the largest
peak-to-peak swing of taps T4, T16, T32, T48 and T60 meanwhile, both with the clock held
low. model_angles is judged without mismatch.

The drawn comparators are signed off in their own configuration,
`signoff run signoff/comparators.toml`: zero DRC errors in Magic and KLayout, an LVS
match for both cells, extracted capacitance, and a delay row on each extracted cell
(SIGNOFF PASS in the same `.ci/run`). Four planted faults, each a patch applied to a
copy, are caught: a trim DAC slip by trim_monotonic, comparator 1's pairs swapped by
model_angles, an inverted fold correction by logic_bench, and a comparator tail drawn on
the wrong net by the comparators' LVS.

The ideal 6-bit quantizer gives 37.70 dB, not 37.88 dB, because a sine of exactly full
scale dwells in the two end codes, where the quantization error is not uniform. The
analysis code is not tuned toward the textbook figure. The last line of the converter's
run is SIGNOFF OPEN, with every failure in `signoff/pending`, so the converter is not
signed off.

![Ramp at tt](doc/ramp_tt.png)

The plot shows the tt ramp of the sign-off run on commit bf4cd3d above (extracted
comparators), drawn by `bench/demo.py`, which `make demo` also runs on a fresh tt ramp.

## 3. Use

`make` builds the logic's co-simulation library and the gm/ID tables, then runs the
typical ramp demo: a 256-cycle full-scale ramp at 100 MS/s through the whole converter,
with the codes printed and a plot written to `build/demo/ramp_tt.png`.

`make check` is the test command. It runs the pytest suite (analysis code, logic
testbench in Icarus, co-simulation smoke test, post-processing) and then `signoff run`
on each configuration in `signoff/`.

`make gmid` writes the gm/ID tables that the sizes come from (`build/gmid/`).

`make layout` draws comp_equal and comp_weighted with `layout/comparators.py` into
`build/layout/`, where the sign-off configurations find them. `make crossings` runs
each block's shortest bench at the crossings of the specification's ranges, outside
CI, and writes `doc/range_crossings_table.rst`.

`make flow` runs the stock OpenROAD flow on the logic into `build/flow` and prints its
figures, as the flow bench does (about 2 minutes on one core).

`make datasheet` redraws the curves of `doc/datasheet.rst` and its results table from a
finished sign-off run (`build/signoff/spanfold` by default), after running the
interpolation bench over temperature and the model bench at tt.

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
| `layout/` | gdstk script of the drawn comparators |
| `crossings/` | Configuration and table script of the range-crossing runs (`make crossings`, outside CI) |
| `mk/` | Makefile parts: co-simulation library, layout, range crossings |
| `tests/` | pytest tests, the logic testbench, cases in `tests/cases/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design notes, review table, block sections and plots |

## 6. Open items

`signoff/pending` lists every row not yet met with its measured figure and reason, and
every part of the specification not built yet. Every part is now built. Four of the
project's own rows (angle_22_drift, crossing_worst, array_pole, folder_pole)
miss after three attempts each, recorded in `doc/design_notes.rst`; five offset budget
rows miss while the dnl and inl rows that they serve are met. Two items of the project
are open as well: the start-up trim search still ends at a rail in most cases, so the
calibration does not yet act (calibration_rails), and `.ci/run` takes 44 to 56 minutes against
an aim of 30 (ci_runtime). The misses at the range crossings, run outside CI, are in
`doc/range_crossings.rst`.
