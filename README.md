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

The table below gives every row of the specification and the project's own rows, from
the sign-off run named beside each figure. All transistor figures come from the
schematic with junction areas and estimated wire loads; nothing is drawn yet, and no
figure comes from the model, which is not built.

RESULTS_TABLE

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
| `bench/` | ngspice decks and command benches, one a row or block figure |
| `spanfold/` | Analysis code (codes, linearity, spectrum, ripple), corner headers, gm/ID sweep |
| `tests/` | pytest tests, the logic testbench, cases in `tests/cases/` |
| `signoff/` | Sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Design notes, review table, block sections and plots |

## 6. Open items

`signoff/pending` lists every row not yet met with its measured figure and reason, and
every part of the specification not built yet: the real-number model, the logic's bench
around it, its reset test and flow, the drawn comparator core, the planted faults and
the datasheet.
