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
folder B search of the specification runs on comparator 1 at the T33 and T31
calibration input, now without comparator 1's own offset.

The comparator offsets were held by area so far (3.4 mV sigma at the
comparator input, preamplifier and latch), and that area loads the fold lines
that set the 25 MHz behaviour. With the offsets trimmed, the random threshold
error is left to the array, the folders and the ladder, and the comparator
units can later shrink.

2. Blocks
---------

Two blocks are added and the two fine comparator cells gain two ports. The
table below lists them.

=============== ========================================================= ==================================================
Block           Ports                                                     Content
=============== ========================================================= ==================================================
comp_trim       vdda vddd vss nbias op on t4 t3 t2 t1 t0                  Sign and 4-bit magnitude current DAC
line_zero       vdda vddd vss ap_f an_f bp_f bn_f zero ap an bp bn        Series and shorting gates of the fold lines
comp_equal,     vdda vddd vss ap an bp bn clk nbias out outb op on        op and on (preamplifier outputs) become ports
comp_weighted
=============== ========================================================= ==================================================

2.1 Comparator trim DAC
~~~~~~~~~~~~~~~~~~~~~~~

comp_trim sinks m unit currents (m = 0 to 15, bits t3 to t0) from op when
the sign bit t4 is 1 and from on when it is 0. The units are nmos sinks
mirrored from nbias_cmp, so a step follows the comparator's own tail current
over corners. Each magnitude bit steers its units either to the summing node
or to vdda, so the units never switch off. The two sign devices are the only
devices on op and on, and they work as cascodes in saturation, so the
summing node's capacitance stays off the preamplifier outputs.

The table below gives the targets of the DAC at the comparator input, with
both pairs of the cell driven together, as in the offset_comparator bench.

========================= ================ ==========================================
Figure                    Target           Reason
========================= ================ ==========================================
Untrimmed offset sigma    3.5 mV           preamplifier 2.9 mV and latch 1.9 mV, ff_hot
Range                     at least ±12 mV  3.5 sigma of the untrimmed offset
Step                      at most 0.85 mV  sigma / 4, 0.03 LSB at 30 mV/LSB
Monotonic                 every corner     the search assumes it
Added capacitance on op   at most 3 fF     comparator_pole holds 1000 MHz (1111 today)
Supply current            at most 0.25 mA  eight DACs at full code
========================= ================ ==========================================

Both cells have ten input units, so one DAC size gives the same step in
comp_equal and comp_weighted.

2.2 Fold-line zeroing
~~~~~~~~~~~~~~~~~~~~~

line_zero sits between the folder outputs (ap_f ... bn_f) and the fold
lines to the comparators (ap ... bn). A transmission gate in series with an
and with bn opens while zero is high, and a transmission gate from ap to an
and from bp to bn closes. No current then flows in the shorting gates, so
the difference on each pair is exactly zero whatever the folders carry, and
the common mode is folder A's or folder B's positive output (within about
half a folded amplitude of the normal common mode). Matching gates, always
on, sit in series with ap and bp so that both sides of each line see the
same resistance and capacitance in normal operation.

The table below gives the targets of the block.

=================================== ================ =================================
Figure                              Target           Reason
=================================== ================ =================================
Difference on each pair, zero high  at most 20 uV    far below the 0.8 mV trim step
Series resistance, zero low         at most 300 ohm  60 ps with the comparator gates
Added capacitance on a fold line    at most 10 fF    2 % of the line, folder_pole
Settling after zero falls           within 8 ns      one cycle before the first vote
=================================== ================ =================================

3. Core and logic ports
-----------------------

The core gains the input zero and the inputs ctrim{n}_{b} for comparator
n = 0 to 7 and bit b = 4 to 0 (bit 4 the sign), each through a digital
buffer like every other digital input. They follow trim0 in the core's port
list, zero first, then ctrim0_4 ... ctrim0_0, ctrim1_4 ... ctrim7_0.

The logic gains two outputs, listed below.

=========== ===== ===== ======================================================
Port        Dir   Width Function
=========== ===== ===== ======================================================
zero        out   1     Fold lines cut from the folders and shorted
ctrim       out   40    Comparator n's trim on ``ctrim[5n+4:5n]``, bit 4 sign
=========== ===== ===== ======================================================

The d_cosim wrapper appends them at the top of its output vector:
``dout = {ctrim, zero, cal_done, cal_en, trim, code}`` (53 bits).

4. Sequence
-----------

Calibration starts when rst_n rises. The table below gives its steps. A bit
trial set on edge E is decided by the comparators on edge E+1 and reaches the
logic's vote on edge E+3, through the fine register.

===== =============================================================== =======
Step  Action                                                          Cycles
===== =============================================================== =======
1     zero = 1, cal_en = 1, every ctrim 00000, trim 1000              2
2     sign: majority of 3 decisions of each comparator at m = 0,      5
      sign set to that majority
3     magnitude bits 3 to 0 of all eight comparators in parallel:     4 × 5
      set, majority of 3, kept while the majority still equals the
      sign
4     zero = 0; the fold lines settle                                 1
5     folder B trim bits 3 to 0 from comparator 1 on T33 and T31:     4 × 7
      set, majority of 5 decisions, keep or clear
6     cal_en = 0, settle the input and flush the pipeline             4
7     cal_done = 1
===== =============================================================== =======

The sequence takes 60 cycles against the limit of 64. A comparator decision
of 1 means op above on; a comparator whose offset reads 1 at m = 0 needs its
sink on op, so the sign is the decision itself, and a magnitude bit is kept
while the comparator still reads its sign.

The folder B search of the specification is kept, with three changes.
Comparator 1 is trimmed first, so the search no longer reads its offset. A
search ending at 0000 or 1111 keeps its code instead of restoring 1000. The
reach stays at -4 to +3.5 % until the row of section 6 shows where the
search's code lies against the best code, because the local array error at
threshold 33 (about 0.16 LSB sigma, some 18 % of B/A) still enters a single
threshold and a wider reach would pass more of it to every interpolated
threshold.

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

The trimmed residual is the step's quantisation (0.8 mV / √12 at the
comparator input) together with the noise of the majority decisions, about
0.6 mV at the comparator input (0.25 mV at Vd). The power adds at most
0.25 mA of trim current, and the reference current is counted at the
supply (review of the second landing, fault 21), so the power row is
expected near 13.3 mW at tt.

6. Benches and rows
-------------------

The table below lists the benches and rows that the change brings.

=================== ======================================== =========================================
Bench               Figures                                  Rows
=================== ======================================== =========================================
comp_trim           step_min_mv, step_max_mv, range_mv,      ctrim_monotonic (at least 1),
                    monotonic, op_cap_ff                     ctrim_range (at least 12 mV),
                                                             ctrim_step (at most 0.85 mV)
line_zero           residual_uv, settle_ns, ron_ohm          zero_residual (at most 20 uV),
                                                             zero_settle (at most 8 ns)
linearity           comp_residual_mv, ctrim_rails,           comp_residual (at most 0.85 mV),
                    trim_code_error, dnl_lsb, inl_lsb        dnl_yield and inl_yield (mean + 3 sigma
                                                             of dnl_lsb and inl_lsb, at most 0.6 and
                                                             0.8 LSB), trim_code_error (at most 1 code)
power               power_mw, reference counted at vdda      power (specification row)
=================== ======================================== =========================================

comp_residual is the largest trimmed offset of the eight comparators at their
input in a sample, found by the clocked search of the linearity bench with
the logic's sequence. trim_code_error is the distance of the folder B
search's code from the code that best cancels the mean 22.5-degree error of
comparators 1, 3, 5 and 7 in the same netlist and sample, found from sweeps
at two codes. The model gains the trim and zero inputs and a trim step per
comparator, and its calibration runs the same logic.
