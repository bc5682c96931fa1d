# Spanfold

Spanfold is a 6-bit, 100 MS/s folding and interpolating ADC on SKY130 for a low-IF
receiver. A 17-quad preamplifier array compares the differential input with a
res_high_po ladder. Two folding amplifiers with a folding ratio of 8, fed from array
outputs 4 LSB apart, give quadrature folded signals A and B. Eight comparators
interpolate between them inside their own preamplifiers, where two differential pairs
sum at the drains, so there is no resistive interpolation network. Seven coarse
comparators on the array outputs give the three MSBs. A SystemVerilog block corrects
the coarse bits with the fine ones, encodes, and calibrates folder B's amplitude at
start-up through a 4-bit trim DAC. Full scale is 0.8 V peak-to-peak differential about
1.05 V, so one LSB is 12.5 mV.

## 1. Block diagram

```
 vinp,vinn  25 ohm   +-------------+   +-----------------+  P0..P64  +-------------+  A
 -----------/\/\/---| input_mux   |---| preamp x17      |----+----->| folder_a x9 |---+
                     | (cal: T33,  |   | quad on Tk and  |    |      +-------------+   |   +----------------+ fine[7:0]
 reft,refb --+       |  T31)       |   | T(64-k)         |    |      +-------------+ B +-->| 8 comparators  |----------+
             |       +-------------+   +-----------------+    +----->| folder_b 8+1|---+   | equal/weighted |          |
        +----------+        ^                  ^              |      +-------------+       +----------------+          v
        | ladder   |--------+------------------+              |             ^ trim                              +----------------+
        | 64 x R   |  taps T0..T64                            +-> P8..P56 --|------> 7 coarse comparators ----->| spanfold_logic |
        +----------+                                                        |                     coarse[6:0]    | (d_cosim)      |
 ibf,ibp,ibt -[bias]- tail lines      [trim_dac] <---------------- trim[3:0] ---------------------------------------|                |
 clk -[clock_buffer]- latches         input_mux <----------------- cal_en -----------------------------------------|                |
                                                                   code[5:0], cal_done <----------------------------+----------------+
```

Every digital signal that crosses the core's edge passes a transistor buffer.

## 2. Results

Every transistor figure comes from the schematic, with junction areas and estimated wire
loads. Nothing is drawn yet. The real-number model (`doc/model.rst`) gives only the
logic_bench figure so far, with ideal parameters.
The figures below come from one whole sign-off run, `signoff run signoff/spanfold.toml` as
`.ci/run` calls it, on the netlists of this landing (18 min 21 s on 8 cores). Rows marked
"every" were run at tt, ss_cold and ff_hot, and those with samples at each of those
corners with 8 fixed-seed mismatch samples; the value is the worst of them.

| Row | Figure | Limit | Value | Corners | From | Status |
|---|---|---|---|---|---|---|
| ramp_typical | ramp.code_errors | at most 0 | 0 | tt | schematic | met |
| ramp_missing_codes | ramp.missing_codes | at most 0 | 0 | every | schematic | met |
| ramp_monotonic | ramp.monotonic_errors | at most 0 | 0 | every | schematic | met |
| ramp_sparkles | ramp.sparkles | at most 0 | 0 | every | schematic | met |
| carry | carry.code_errors | at most 0 | 0 | every | schematic | met |
| calibration_cycles | calibrate.cycles | at most 64 | 48 | every | schematic | met |
| power | power.power_mw | at most 15 mW | 8.66 mW | tt | schematic | met |
| dnl | linearity.dnl_lsb | at most 0.6 LSB | 2.05 LSB (ff_hot) | every, 8 samples | schematic | pending |
| inl | linearity.inl_lsb | at most 0.8 LSB | 3.25 LSB (ff_hot) | every, 8 samples | schematic | pending |
| supply_ripple | supply.ripple_mvpp | at most 3.1 mV | 0.23 mV (ff_hot) | every, 8 samples | schematic | met |
| sndr | model.sndr_db | at least 34 dB | | | model not built | pending |
| model_inl_agreement | model.inl_error_lsb | at most 0.3 LSB | | | model not built | pending |
| fft_ideal | fft.ideal_sndr_db | 37.68 to 38.08 dB | 37.70 dB | tt | analysis code | met |
| logic_bench | logic.failures | at most 0 | 0 of 468 checks | tt | ideal model, Icarus | met |
| logic_reset | reset.unknown_outputs | at most 0 | | | not built | pending |
| flow_violations, flow_slack_slow, flow_slack_fast, flow_derate | flow.* | | | | not built | pending |
| ramp_150msps (stretch) | ramp150.code_errors | at most 0 | 0 | every | schematic | met |
| sndr_25mhz (stretch) | model.sndr_25mhz_db | at least 35 dB | | | model not built | not measured |

logic_bench was added after that run. Its value comes from
`signoff sim signoff/spanfold.toml logic`, which runs the logic around the ideal model in
Icarus once, with no corner.

A ramp sample counts in ramp.code_errors when its code lies more than 1 LSB from the
ideal code of the sampled input. The ramp bench prints ramp.code_errors_exact beside
it, which counts every sample that is off at all and gates no row. carry.code_errors
allows no error. ramp.missing_codes counts the codes that no sample within the
full-scale span (±0.4 V) gives, because the overdriven samples at either end would
always supply codes 0 and 63. Under that rule, `signoff sim` after the run above gives
0 missing codes at every corner, and code_errors_exact of 2, 27 and 11 at tt, ss_cold
and ff_hot.

The project's own rows, from the same run, hold the fixes of the design review.

| Row | Figure | Limit | Value | Corners | From | Status |
|---|---|---|---|---|---|---|
| folder_end_crossing | folder_dc.end_crossing_error_lsb | at most 0.06 LSB | 0.156 LSB (ff_hot) | every | schematic | pending |
| angle_22_drift | interpolation.angle_22_error_lsb | at most 0.05 LSB | 0.174 LSB (ss_cold), 0.104 (ff_hot), 0.008 (tt) | every | schematic | pending |
| angle_45_drift | interpolation.angle_45_error_lsb | at most 0.05 LSB | 0.041 LSB (ff_hot) | every | schematic | met |
| coarse_margin | linearity.coarse_margin_lsb | at least 0 | 2.57 LSB (ff_hot) | every, 8 samples | schematic | met |
| array_pole | stage_ac.pole_array_mhz | at least 700 MHz | 228 MHz (ss_cold) | every | schematic | pending |
| folder_pole | stage_ac.pole_folder_mhz | at least 700 MHz | 216 MHz (ss_cold) | every | schematic | pending |
| comparator_pole | stage_ac.pole_comp_mhz | at least 1000 MHz | 1788 MHz (ss_cold) | every | schematic | met |
| comparator_delay | comparator.delay_ns | at most 2 ns | 0.50 ns (ss_cold) | every | schematic | met |
| trim_monotonic | trim_dac.trim_monotonic | at least 1 | 1 | every | schematic | met |

The rows below were added after that run. Their values come from
`signoff sim signoff/spanfold.toml BENCH --corner tt,ss_cold,ff_hot` on the same
netlists.

| Row | Figure | Limit | Value | Corners | From | Status |
|---|---|---|---|---|---|---|
| mux_resistance | input_mux.ron_max_ohm | at most 250 ohm | 207 ohm (ss_cold) | every | schematic | met |
| comparator_correct | comparator.correct | at least 1 | 1 | every | schematic | met |
| comparator_hold | comparator.hold_ok | at least 1 | 1 | every | schematic | met |
| trim_settle | trim_dac.trim_settle_ns | at most 25 ns | 97.9 ns (ss_cold) | every | schematic | pending |

The rows below hold the offset budget of the redesigned front end, its input
settling and the start-up of its bias. The offset values come from
`signoff sim signoff/spanfold.toml offset_array offset_folder offset_comparator offset_latch --corner tt,ss_cold,ff_hot --samples 24`,
and each is the sigma of 24 fixed-seed mismatch samples at the worst corner.
The other three come from
`signoff sim signoff/spanfold.toml input_settling bias_startup --corner tt,ss_cold,ff_hot`.
Both runs used the schematic netlists of the redesign, and
`doc/offset_budget.rst` refers the stage offsets to the input.

| Row | Figure | Limit | Value | Corners | From | Status |
|---|---|---|---|---|---|---|
| array_offset | offset_array.offset_mv | sigma at most 1.25 mV | 1.36 mV (ff_hot) | every, 24 samples | schematic | pending |
| folder_offset | offset_folder.offset_mv | sigma at most 3.0 mV | 2.06 mV (ff_hot) | every, 24 samples | schematic | met |
| preamp_offset_equal | offset_comparator.equal_mv | sigma at most 2.0 mV | 1.49 mV (ff_hot) | every, 24 samples | schematic | met |
| preamp_offset_weighted | offset_comparator.weighted_mv | sigma at most 2.0 mV | 1.63 mV (ff_hot) | every, 24 samples | schematic | met |
| latch_offset_equal | offset_latch.latch_equal_mv | sigma at most 1.5 mV | 1.07 mV (ff_hot) | every, 24 samples | schematic | met |
| latch_offset_weighted | offset_latch.latch_weighted_mv | sigma at most 1.5 mV | 0.68 mV (ff_hot) | every, 24 samples | schematic | met |
| input_residual | input_settling.residual_mv | at most 1.25 mV | 0.60 mV (ss_cold) | every | schematic | met |
| ladder_kickback | input_settling.tap_mvpp | at most 2.5 mV | 1.41 mV (ss_cold) | every | schematic | met |
| bias_startup | bias_startup.startup_us | at most 2 us | 0.89 us (ss_cold) | every | schematic | met |

The folder offset is taken at folder A's input and the comparator offsets at
the comparator input (the folded signal). input_residual is the largest error
of the core input (inp - inn) under a 10 MHz full-scale sine, once the
fundamental's gain and phase and the dc are removed, and ladder_kickback is
the largest peak-to-peak swing of taps T4, T16, T32, T48 and T60 meanwhile,
both with the clock held low. bias_startup is the later of two times after
which the current of the constant-gm core stays above 90 % of its final
value, once from a 1 us ramp of both supplies from 0 V and once with the
supplies held and the core started from zero current.

The ideal 6-bit quantizer gives 37.70 dB, not 37.88 dB, because a sine of exactly full
scale dwells in the two end codes, where the quantization error is not uniform. The
analysis code is not tuned toward the textbook figure. The last line of that run is
SIGNOFF OPEN: every failure stands in `signoff/pending`, so the converter is not signed
off.

![Ramp at tt](doc/ramp_tt.png)

The plot shows the typical ramp of that sign-off run (schematic, tt), drawn by
`bench/demo.py`, which `make demo` also runs on a fresh tt ramp.

## 3. Use

`make` builds the logic's co-simulation library and the gm/ID tables, then runs the
typical ramp demo: a 256-cycle full-scale ramp at 100 MS/s through the whole converter,
with the codes printed and a plot written to `build/demo/ramp_tt.png`.

`make check` is the test command. It runs the pytest suite (analysis code, logic
testbench in Icarus, co-simulation smoke test, post-processing) and then `signoff run`
on each configuration in `signoff/`.

`make gmid` writes the gm/ID tables that the sizes come from (`build/gmid/`).

## 4. Tools

The project needs, on the PATH: `signoff`, the sign-off command that judges every row
(only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is
on the pending list), ngspice 45 with `vlnggen`, Verilator, Icarus Verilog, Yosys and
Python 3.11 with the packages in `requirements.txt`. The SKY130 kit must be in
`$PDK_ROOT`. `.ci/run` installs the Python packages, builds from source, runs
`make check` and prints `signoff/pending`.

## 5. Files

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `spice/` | One block a file, hand-written subcircuits, and `spanfold_core.spice` above them |
| `rtl/` | The logic and its co-simulation wrapper |
| `model/` | Real-number model of the core and its run top, SystemVerilog for Icarus |
| `bench/` | ngspice decks and command benches, one a row or block figure |
| `spanfold/` | Analysis code (codes, linearity, spectrum, ripple), corner headers, gm/ID sweep |
| `tests/` | pytest tests, the logic testbench, cases in `tests/cases/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design notes, review table, block sections and plots |

## 6. Open items

`signoff/pending` lists every row not yet met with its measured figure and reason, and
every part of the specification not built yet: the model's bench with parameters from
transistor runs, the logic's reset test and flow, the drawn comparator core, the planted
faults not yet written and the datasheet.
