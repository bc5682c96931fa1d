..
   =============================================================================
   datasheet.rst     Spanfold 6-bit 100 MS/s folding ADC datasheet
   =============================================================================

Spanfold 6-bit, 100 MS/s folding and interpolating ADC
======================================================

1. Description
--------------

Spanfold is a 6-bit, 100 MS/s analog-to-digital converter on SKY130 for a
low-IF receiver. A 17-quad preamplifier array compares the differential
input with a res_high_po ladder. Two folding amplifiers with a folding ratio
of 8, fed from array outputs 4 LSB apart, give the quadrature folded signals
A and B. Eight comparators interpolate between them inside their own
preamplifiers, where two differential pairs sum at the drains, so there is no
resistive interpolation network. Seven coarse comparators on the array
outputs give the three MSBs. A SystemVerilog block corrects the coarse bits
with the fine ones and encodes. At start-up it trims each fine comparator's
offset through its own 6-bit current trim (comp_trim) while line_zero shorts
the fold lines, then sets folder B's amplitude against folder A through a
4-bit trim DAC, in 57 cycles. The eight fine comparators and their trims are
drawn (comp_equal, comp_weighted and comp_trim, 28.3 by 76.5 and 78.6 um and
20.6 by 87.2 um).

The block diagram below shows the signal path.

::

    vinp,vinn  25 ohm  +-----------+   +------------+ P0..P64 +-------------+ A  +-----------+
   ---------/\/\/------| input_mux |---| preamp x17 |---+---->| folder_a x9 |--->| line_zero |--+
                       +-----------+   +------------+   |     +-------------+    |           |  |  +---------------+ fine[7:0]
   reft,refb -[ladder 64 x R]-- taps T0..T64 --^        +---->| folder_b 8+1|--->|           |  +->| 8 comparators |---------+
                                                        |     +-------------+ B  +-----------+     | + comp_trim   |         v
                                                        |            ^ trim            ^ zero      +---------------+  +----------------+
                                                        +-> P8..P56 -|--> 7 coarse comparators --|------^ ctrim---->| spanfold_logic |
   ibias -[bias]- tail lines     [trim_dac] <--------------- trim[3:0] ----------------------------------------------|                |
   clk -[clock_buffer]- latches  input_mux <---------------- cal_en -------------------------------------------------|                |
                                 line_zero, comp_trim <----- zero, ctrim[47:0] ------------------------------------|                |
                                                              code[5:0], cal_done <-------------------------------+----------------+

2. Pins
-------

The analog core (spanfold_core) has the pins below. The logic
(spanfold_logic) adds clk, rst_n, code[5:0] and cal_done.

============== ========= ===================================================
Pin            Direction Function
============== ========= ===================================================
vdda           supply    analog supply, 1.8 V
vddd           supply    latch, clock and buffer supply, 1.8 V
vss            supply    ground
vinp, vinn     input     differential input, 1.05 V common mode
reft, refb     input     ladder references, 1.25 V and 0.85 V
ibias          input     bias current, 20 uA at 27 C, proportional to
                         absolute temperature over a res_high_po replica
clk            input     sample clock, conversion on the rising edge
cal_en         input     puts ladder taps T34 and T30 on the input (logic)
trim3..trim0   input     folder B tail trim, 2 % a step, code 1000 nominal
                         (logic)
zero           input     cuts the fold lines from the folders and shorts
                         them (logic)
ctrimN_5..0    input     trim of fine comparator N = 0 to 7, bit 5 the sign
                         (logic)
fine7..fine0   output    fine comparator decisions (to the logic)
coarse6..0     output    coarse comparator decisions (to the logic)
============== ========= ===================================================

3. Operating conditions
-----------------------

The converter is specified over the conditions below. The sign-off corners
are tt (1.8 V, 27 C), ss_cold (ss devices, 1.7 V, -40 C, resistors and
capacitors high) and ff_hot (ff devices, 1.9 V, 85 C, low).

=============================== =================== ==========================
Condition                       Value               Note
=============================== =================== ==========================
Supply vdda, vddd               1.7 to 1.9 V
Temperature                     -40 to 85 C
Full scale                      0.8 V peak-to-peak  differential, 1 LSB 12.5 mV
Input common mode               1.05 V              every input and ladder
                                                    node within 0.85 to 1.25 V
Sample rate                     100 MS/s            150 MS/s as a stretch row
Source resistance               25 ohm a side
Bias current ibias              20 uA at 27 C       holds gm*R over corners
Calibration                     64 cycles at most   from reset release
Reset release after power-up    20 us at least      from vdda, vddd and ibias
                                                    at their final values to
                                                    the release of rst_n
=============================== =================== ==========================

Reset released earlier leaves the calibration trimming on unsettled tail
bias, with codes wrong until the next reset. The reset release row comes
from ``make powerup`` on commit 1ff58f6, with the comparators extracted and
every other block from its schematic, without mismatch. At tt, ss_cold and
ff_hot it started the core and logic with every node at 0 V, ramped the
supplies and references from 0 V in 10 ns, held the clock low until five
cycles before the release, and compared the trims with those of a start from
the settled operating point, a comparator trim of zero steps being the same
with either sign bit. After that wait the folder B code and the eight
comparator trims were the same at tt and ss_cold. At ff_hot the comparator
trims were the same and folder B ended one 2 % step higher (0100 against
0011), with the tail bias lines within 0.002 mV of the settled start; the
cause is listed in ``signoff/pending`` (powerup_ff_hot). At every corner the
centres of codes 0, 23, 32, 44 and 62 then read their own codes.

4. Results
----------

The table below gives every row of the sign-off configuration from the
sign-off run of the ``.ci/run`` of commit ce81f53 in a clean clone. Rows
from the specification come first, then the project's own rows. A row runs
at tt, ss_cold and ff_hot unless fewer corners are named, and rows with
samples run that many fixed-seed mismatch samples at each corner.
"Extracted comparators" means that comp_equal, comp_weighted and comp_trim
are simulated from their extracted layout with capacitance and every other
block from its schematic with junction areas and the wire loads of the
floorplan (``doc/floorplan_table.rst``, made by ``doc/floorplan.py``).

.. include:: datasheet_results.rst

A ramp sample counts in ramp.code_errors when its code lies more than 1 LSB
from the ideal code of the sampled input. ramp.missing_codes counts only the
codes of the full-scale span. Device noise is absent in transient, so the
model adds each comparator's input-referred noise as a seeded random value
sized from a .noise run of the comparator preamplifier, which is an
estimate.

The power row covers the analog core on transistors, every current counted
at the supply that delivers it. The logic (spanfold_logic) adds the power of
the stock flow's routed netlist. The table below comes from the same run.

.. include:: datasheet_power.rst

5. Curves
---------

The curves below are drawn by ``doc/datasheet.py`` (``make datasheet``) from
the run named in section 4 and from a run of the interpolation bench at tt
over temperature on the same commit
(``signoff sim signoff/spanfold.toml interpolation --corner tt --at temp=-40,-10,27,55,85``).
The spectrum and the frequency curve come from the model bench without
mismatch on commit d352130, whose circuit is that of section 4
(``signoff sim signoff/spanfold.toml model --corner tt,ss_cold,ff_hot --samples 0``),
and name their runs.

DNL and INL of the worst mismatch sample at each corner, after calibration
(extracted comparators):

.. image:: datasheet_linearity.png

Spectrum of a coherent 10 MHz sine at -0.5 dBFS, 4096 samples at 100 MS/s,
on the model with parameters from the tt transistor netlist:

.. image:: datasheet_spectrum.png

.. include:: datasheet_frequency.rst

Ramp transfer at tt, 256 cycles at 100 MS/s (extracted comparators):

.. image:: datasheet_ramp.png

Folder B trim search at the three corners without mismatch, after the
comparator trims (extracted comparators), in the .ci/run of ce81f53. The
search votes on comparator 2 with the ladder tap pair of threshold 34 on the
input, in steps of 2 % of folder B's current, and ends at 1010, 1001 and 0011
at tt, ss_cold and ff_hot, inside its range (design note 56):

.. image:: datasheet_calibration.png

Drift of the 22.5-degree and 45-degree interpolation crossings with
temperature, tt devices at 1.8 V (extracted comparators), after the start-up
calibration (solid) and before it at trim 1000 (dashed). The interpolation
bench's static search ended at 1001, 1000, 0111, 0111 and 0101 from -40 C to
85 C (``make datasheet`` run on the branch of ce81f53). Each curve gives the signed error of the largest of its comparators.
The 22.5-degree error grows with temperature, and the calibration does not
cancel it because it is the folded shape's error (design note 45):

.. image:: datasheet_angle_drift.png

Layout of comp_equal and comp_weighted (``layout/comparators.py``) and of
comp_trim (``layout/comp_trim.py``):

.. image:: comparators_layout.png

6. Open rows
------------

The rows below are measured and missed, and stand in ``signoff/pending``
with their reasons and the attempts recorded in ``doc/design_notes.rst``.

=========================== ================================================
Row                         Cause
=========================== ================================================
array_pole, folder_pole     177 and 314 MHz at ss_cold after design note 49
                            (134 and 114 before), stage_ac in the run of
                            section 4, extracted comparators; 700 MHz needs
                            about four times the array current
angle_22_drift              the folded shape widens with absolute
                            temperature; three attempts left 0.09 LSB
                            between ss_cold and ff_hot, and a B/A trim
                            cannot cancel a shape error
crossing_worst              thresholds 1 and 63, whose folder B neighbour
                            has no outer pair inside the ladder's range
trim_error                  the folder B search reads one threshold, whose
                            local error is worth about 9 codes of 2 %;
                            twelve thresholds would need about 60 more
                            cycles
angle_45_drift              0.054 LSB at ff_hot; the search's one reading
                            carries comparator 2's sub-step offset, which
                            the 2 % step now follows (design note 56)
array_offset                budget row of the offset budget; DNL and INL,
                            which it serves, are met
sndr_25mhz (stretch)        34.88 dB in ss_cold sample 6 on the model in the
                            run of section 4, after three attempts (design
                            note 54)
=========================== ================================================

The folder B search reads the 45-degree comparator 2, where the
specification names a 22.5-degree crossing (design note 45); this stands in
``signoff/pending`` as calibration_crossing.

Without mismatch the folder B search ends inside its range at every corner,
but at ff_hot its one reading at threshold 34 carries comparator 2's
sub-step offset and takes comparator 2 past angle_45_drift (0.054 LSB
against 0.05, design note 56). The misses at the crossings of
the specification's ranges, outside CI, are in ``doc/range_crossings.rst``.
