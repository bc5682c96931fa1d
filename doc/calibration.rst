..
   =============================================================================
   calibration.rst     Start-up offset trim and folder B search
   =============================================================================

Start-up calibration
====================

1. Design
---------

Each fine comparator carries a 5-bit trim DAC that sinks current from one of
its preamplifier outputs. At start-up the fold lines are cut from the folders
and shorted pairwise, so that every fine comparator sees exactly zero
difference on both of its input pairs at the folder common mode. The logic
then runs eight successive-approximation searches in parallel, one for each
comparator, and leaves each comparator's preamplifier and latch offset
trimmed to within one step. The fold lines are then reconnected, and the
folder B search runs on comparator 2 (45 degrees) with the ladder taps T34
and T30 on the input, at threshold 34.

The comparator offsets were held by area so far (3.4 mV sigma at the
comparator input, preamplifier and latch), and that area loads the fold lines
that set the 25 MHz behaviour. With the offsets trimmed, the random threshold
error is left to the array, the folders and the ladder, and the comparator
units can later shrink.

2. Blocks
---------

Two blocks are added, and the two fine comparator cells gain the cascode
devices of their trim and three ports. The table below lists them.

=============== ============================================================ ===============================================
Block           Ports                                                        Content
=============== ============================================================ ===============================================
comp_trim       vdda vddd vss nbias trim sp sn t5 t4 t3 t2 t1 t0             Sign select and 5-bit magnitude current sink
line_zero       vdda vddd vss ap_f an_f bp_f bn_f zero ap an bp bn           Series and zero gates of the fold lines
comp_equal,     vdda vddd vss ap an bp bn clk nbias out outb trim sp sn      Two cascode devices from op and on to trim
comp_weighted
=============== ============================================================ ===============================================

2.1 Comparator trim
~~~~~~~~~~~~~~~~~~~

comp_trim sinks m unit currents (m = 0 to 31, bits t4 to t0) from the node
trim, and sets sp high and sn low when the sign bit t5 is 1, sn high and sp
low when it is 0. Inside the comparator cell, a device from op to trim is
gated by sp and one from on to trim by sn. They are the only devices added
on op and on, and they work as cascodes in saturation, so the wire to
comp_trim and the summing node stay off the preamplifier outputs. Each
magnitude bit steers its units either to trim or to vdda, so the units never
switch off.

The step at the comparator input is the unit current over the pairs' Gm.
The constant-gm bias holds 1/Gm near 1.55 mV/uA at every corner, while the
tail current that a mirrored unit copies moves 1.8 times from ss_cold to
ff_hot, and a long unit still moves about 1.56 times. Five magnitude bits
therefore give the range at the smallest step and keep the largest step
under its limit. The table below gives the targets at the comparator input,
with both pairs of the cell driven together, as in the offset_comparator
bench.

========================= ================= ================================================
Figure                    Target            Reason
========================= ================= ================================================
Untrimmed offset sigma    3.2 to 3.5 mV     preamplifier and latch, ss_cold to ff_hot
Range at every corner     at least ±12 mV   3.5 sigma of the untrimmed offset
Step at every corner      at most 0.85 mV   sigma / 4, 0.03 LSB at 30 mV/LSB
Monotonic                 every corner      the search assumes it
Added capacitance on op   at most 1.5 fF    comparator_pole holds 1000 MHz at the crossings
Supply current            at most 0.4 mA    eight DACs at full code, ff_hot
========================= ================= ================================================

Both cells have ten input units, so one DAC size gives the same step in
comp_equal and comp_weighted.

2.2 Fold-line zeroing
~~~~~~~~~~~~~~~~~~~~~

line_zero sits between the folder outputs (ap_f ... bn_f) and the fold
lines to the comparators (ap ... bn). A transmission gate in series with an
and with bn opens while zero is high, and a zero gate of the same size from
ap_f to an and from bp_f to bn closes. Both lines of a pair are then driven
from the same folder output through the same resistance, so the difference
on each pair is zero whatever the folders carry and the comparators'
kickback moves both lines alike. The common mode is folder A's or folder B's
positive output (about 15 mV above the normal common mode on A and half a
folded amplitude on B). Matching gates, always on, sit in series with ap and
bp, and always-off dummies run from ap to an_f and from bp to bn_f, so that
both sides of each line see the same resistance and capacitance in normal
operation.

A series gate delays the fine path by its resistance times the comparator
gates behind it plus its own capacitance times the folder load. With the
present forty unit gates on a line the sum has a minimum near 0.2 ns,
whatever the gate's width, so the gate is sized at that minimum and the
coarse preamplifier's gate capacitors are enlarged to match the delay again.
folder_pole falls further (about 115 MHz at ss_cold) until the comparator
units shrink in the next stage.

The table below gives the targets of the block.

=================================== =================== ====================================
Figure                              Target              Reason
=================================== =================== ====================================
Difference on each pair, zero high  at most 20 uV       far below the smallest trim step
Settling after zero falls           0.1 mV within 19 ns the first counted decision
coarse_skew with the gates          at most 0.4 ns      the existing row
=================================== =================== ====================================

3. Core and logic ports
-----------------------

The core gains the input zero and the inputs ctrim{n}_{b} for comparator
n = 0 to 7 and bit b = 5 to 0 (bit 5 the sign), each through a digital
buffer like every other digital input. They follow trim0 in the core's port
list, zero first, then ctrim0_5 ... ctrim0_0, ctrim1_5 ... ctrim7_0.

The logic gains two outputs, listed below.

=========== ===== ===== ======================================================
Port        Dir   Width Function
=========== ===== ===== ======================================================
zero        out   1     Fold lines cut from the folders and shorted
ctrim       out   48    Comparator n's trim on ``ctrim[6n+5:6n]``, bit 5 sign
=========== ===== ===== ======================================================

The d_cosim wrapper appends them at the top of its output vector:
``dout = {ctrim, zero, cal_done, cal_en, trim, code}`` (61 bits). Both are
0 in reset.

4. Sequence
-----------

Calibration starts when rst_n rises. The table below gives its steps. A bit
trial set on edge E is decided by the comparators on edge E+1 and reaches the
logic's vote on edge E+3, through the fine register, so a bit decided by a
majority of three takes five cycles.

===== =============================================================== =======
Step  Action                                                          Cycles
===== =============================================================== =======
1     zero = 1, cal_en = 1, every ctrim 000000, trim 1000             2
2     sign: majority of 3 decisions of each comparator at m = 0,      5
      sign set to that majority
3     magnitude bits 4 to 0 of all eight comparators in parallel:     5 × 5
      set, majority of 3, kept while the majority still equals the
      sign
4     zero = 0; the fold lines settle                                 1
5     folder B trim bits 3 to 0 from comparator 2 on T34 and T30:     4 × 5
      set, majority of 3 decisions, keep or clear
6     cal_en = 0, settle the input and flush the pipeline             4
7     cal_done = 1
===== =============================================================== =======

The sequence takes 57 cycles against the limit of 64, so the whole-circuit
decks start their stimulus at edge 72 (reset released near edge 5). A
comparator decision of 1 means op above on. A comparator whose offset reads
1 at m = 0 needs its sink on op, so the sign is the decision itself, and a
magnitude bit is kept while the comparator still reads its sign. The search
truncates, so a noiseless residual lies between 0 and one step on the side
of the sign (rms step / √3).

The folder B search of the specification is kept, with three changes. Its
comparator is trimmed first, a search ending at 0000 or 1111 keeps its code
instead of restoring 1000, and it reads comparator 2 at threshold 34 in
place of comparator 1 at threshold 33. Comparator 1's error without mismatch
is mostly the folded shape's, which a B/A trim cannot cancel without moving
comparators 3 and 5 the other way, while comparator 2 weighs A and B
equally (design note 45). The step is 2 % of folder B's current, about
1 % of its amplitude, and the reach -16 to +14 %, so that the search ends
inside its range without mismatch at every corner (design note 56; the
1 % step of design note 46 railed once the folded slope fell in design note
49). It still reads a single threshold, whose local array and folder error
(about 0.16 LSB sigma) is worth several codes, so in mismatch samples the
search ends where the local error leads it, and trim_error records how far
the code lies from the one that B/A calls for (design note 47). Without
mismatch at ff_hot the same reading takes the search to 0010 and
comparator 2 past angle_45_drift (design note 56).

5. Budgets
----------

The table below gives the effect expected on the threshold error at Vd.

===================================== ============ ===================
Source (sigma at Vd)                  Before       After the trim
===================================== ============ ===================
Array quad                            1.56 mV      1.56 mV
Folder A                              0.53 mV      0.53 mV
Comparator preamplifier and latch     1.36 mV      0.25 mV
Sum                                   2.14 mV      1.67 mV
Sum in LSB                            0.17         0.13
===================================== ============ ===================

The trimmed residual is the truncation of the search (about 0.35 mV rms at
the comparator input for a 0.6 mV step) together with the noise of the
majority decisions (0.5 to 0.7 mV per decision), about 0.6 mV rms at the
comparator input, 0.25 mV at Vd. The power adds at most 0.4 mA of trim
current, and the reference current is counted at the supply (review of the
second landing), so the power row is expected near 13.3 mW at tt.

6. Benches and rows
-------------------

The table below lists the benches and rows that the change brings.

=================== ======================================== =========================================
Bench               Figures                                  Rows
=================== ======================================== =========================================
comp_trim           step_max_mv, range_mv, monotonic,        ctrim_monotonic (at least 1),
                    8 mismatch samples                       ctrim_range (at least 12 mV),
                                                             ctrim_step (at most 0.85 mV)
line_zero           residual_uv, settle_ns                   zero_residual (at most 20 uV),
                                                             zero_settle (at most 19 ns)
linearity           comp_residual_lsb (noiseless),           dnl_3sigma and inl_3sigma (mean + 3 sigma
                    ctrim_rails, trim_error,                 of dnl_lsb and inl_lsb, at most 0.6 and
                    trim_error_averaged, dnl_lsb, inl_lsb,   0.8 LSB), trim_error (at most 1 code),
                    before and after, inl_change_lsb         inl_change (mean over samples, at most 0)
interpolation       angle_22_error_lsb, angle_45_error_lsb,  angle_22_drift, angle_45_drift (at most
                    crossing_worst_lsb after calibration,    0.05 LSB), crossing_worst (at most 0.1 LSB)
                    the same before it, codes
model               comp_residual_mv with noise              comp_residual (at most 2 mV)
stage_ac            skew_ns, pole_folder_mhz, pole_comp_mhz  existing rows
power               power_mw, reference counted at vdda      power (specification row)
offset_latch        trimmed_equal_mv, trimmed_weighted_mv,   comparator_offset_equal and _weighted
                    untrimmed preamp, latch and total,       (sigma of 24 samples, at most 0.6 mV),
                    codes, 24 mismatch samples               in place of the four untrimmed rows
offset_folder       offset_b_mv, folder B at P36,            folder_b_offset (sigma of 24 samples,
                    24 mismatch samples                      at most 3.0 mV)
trim_steps          dnl_lsb, sign_ok of the drawn comp_trim  trim_dnl (at most 0.25 LSB), trim_sign
                    (signoff/comparators.toml)               (at least 1)
=================== ======================================== =========================================

offset_latch runs the search of step 3 itself on a clocked transient of
comp_equal and comp_weighted, each with its own comp_trim, both pairs on one
source at zero difference. Each trial is held for three cycles and judged by
its last decision, since a step from m = 0 takes up to 14 ns to settle. The
transient has no noise, so one settled decision a trial is enough. A flip
search then finds the remaining offset. The noiseless truncating search
leaves about step / sqrt(3) rms (0.3 to 0.4 mV for the measured steps), and
the rows hold it to 0.6 mV.

The linearity bench finds the trim codes without a new clocked run. Each
comparator's decision at a trial code is the sign of its preamplifier output
at an operating point with zero high plus its latch offset, which the bench
already finds by its clocked search. The residual is then noiseless, and the
bench says so. The model runs the same logic with each comparator's noise
estimate, and judges comp_residual as the largest trimmed offset of the
eight comparators at their input in a sample.

The interpolation bench has no mismatch. It sweeps the front end at every
ctrim 0 and trim 1000, runs the same latch search and trim searches as the
linearity bench (``calibrate`` in ``spanfold/trim_search.py``), and sweeps
again at the final codes, both sweeps with a 2 ns step. Its rows read the
second sweep, and the first is printed beside it with ``_before`` in each
name. Thresholds in both carry the latch offsets, whose search resolves
1/64 LSB, so each reads up to 0.008 LSB off in alternate folds. The
calibration takes the bench from about 75 s to about 280 s at each corner.

inl_change_lsb is inl_lsb less inl_before_lsb in each sample, and its row
holds the mean over the samples of a corner to zero or below.

trim_error is the distance of the folder B search's code from the code
that nulls (e1 + e3 - e5 - e7) / 4, where en is the mean error of
comparator n's thresholds in folds 1 to 6. A B/A error moves comparators 1
and 3 one way and 5 and 7 the other, and a weight error moves 1 and 5
against 3 and 7, so this combination reads B/A alone. The code is found
from sweeps at two codes, clipped to 0 to 15. trim_error_averaged is the
same distance for a search that would null (e2 - e6) / 2 over folds 1 to 6,
emulated from the same two sweeps and not built.

7. Results
----------

The figures below come from the sign-off run of commit 18ae201 (extracted
comparators and comp_trim, every other block from its schematic), 8 mismatch
samples at each corner for the linearity bench and none for the calibrate and
interpolation benches.

============================================ ========== ========== ==========
Figure                                       tt         ss_cold    ff_hot
============================================ ========== ========== ==========
Cycles from reset release to cal_done        57         57         57
Folder B code, no mismatch, calibrate        0110       0100       0010
Folder B code, no mismatch, interpolation    0111       1000       0100
DNL mean + 3 sigma, before / after (LSB)     0.62/0.31  0.70/0.26  0.62/0.30
INL mean + 3 sigma, before / after (LSB)     0.64/0.51  0.71/0.53  0.67/0.52
Largest trimmed residual, noiseless (LSB)    0.027      0.026      0.031
Comparator trims at the top code             0          0          0
Folder B searches ending at a rail           3 of 8     3 of 8     4 of 8
trim_error (codes)                           1 to 10    2 to 10    1 to 11
============================================ ========== ========== ==========

Before means every comparator trim at 000000 and folder B at 1000. The
comparator trims take the DNL to half, and the folder B search leaves its
code to the local error at threshold 34 in mismatch samples (design note
47). The trimmed comparator offsets over 24 samples are 0.25 to 0.38 mV
sigma at the comparator input (offset_latch), and the power row reads
13.09 mW at tt with the trims at their codes and the ladder counted at vdda.
