..
   =============================================================================
   model.rst     Real-number model of the converter core
   =============================================================================

Real-number model
=================

1. Design
---------

The real-number model (``spanfold_core_model`` in ``model/``) stands in for
the converter core of ``spice/spanfold_core.spice``, from the input
multiplexer to the comparator outputs. It computes the folded signals from
the array crossings, passes them through first-order poles and takes the
comparator decisions on each rising clock edge. The decisions drive the same
``rtl/spanfold_logic.sv`` that the transistor benches co-simulate, so
calibration, correction and encoding run unchanged. The model is plain
SystemVerilog and runs in Icarus (``iverilog -g2012``).

The run top ``spanfold_model_top`` adds the clock, reset, the stimulus and a
record of every clock edge. ``spanfold/model.py`` writes the parameter and
stimulus files, compiles the model once per run folder, runs it and reads
the codes back. The ports of the core model are listed below.

=========== ===== ===== =======================================================
Port        Dir   Type  Function
=========== ===== ===== =======================================================
clk         in    logic Sample clock, comparators decide on the rising edge
vd          in    real  Differential input Vd, in V
cal_en      in    logic Input multiplexer set to ``cal_level_v``
trim        in    4     Trim code of folder B
zero        in    logic Fold lines shorted, fine comparators see A = B = 0
ctrim       in    48    Comparator n's trim on ``ctrim[6n+5:6n]``, bit 5 sign
fine        out   8     Fine comparator n on ``fine[n]``
coarse      out   7     Coarse comparator i (1 to 7) on ``coarse[i-1]``
=========== ===== ===== =======================================================

2. Equations
------------

2.1 Input and array
~~~~~~~~~~~~~~~~~~~

The multiplexer gives the core ``v = cal_level_v`` while ``cal_en`` is high
and ``v = Vd`` otherwise. Array quad K (K = 0 to 16) crosses zero at

.. code-block:: text

   x(4K) = ladder_threshold_v_K + quad_offset_v_K

so that x(k) is the crossing of the quad at threshold k. The quad offset
includes the folding pair behind the quad, because the folded signal crosses
where the pair's input does.

2.2 Folded signals
~~~~~~~~~~~~~~~~~~

Folder A sums quads 0, 2 ... 16 and folder B quads 1, 3 ... 15, each with
alternating sign:

.. code-block:: text

   A(v) = folder_a_amp_v * sum(j = 0..8) (-1)^j tanh((v - x(8j)) / folder_a_width_v)
   B(v) = b_amp * (sum(j = 0..7) (-1)^j tanh((v - x(8j + 4)) / folder_b_width_v) - 1)
   b_amp = folder_b_amp_v * (1 + trim_step * (trim - 8))

The term -1 is folder B's balance pair, which is held at its negative limit
and adds one saturated pair of negative sign. A then follows the sine and B
the negative cosine of the phase pi k / 8, where k = v / lsb_v + 32 is the
input in LSB above the bottom of the range. Beyond the range A sits at
-folder_a_amp_v below and +folder_a_amp_v above, and B at -b_amp at both
ends, as on transistors. The trim scales the balance pair with the others,
since its tail carries a trim device as well.

2.3 Poles
~~~~~~~~~

A and B reach the comparators through one first-order pole at
``folder_pole_hz``, and the coarse comparators see v through one pole at
``array_pole_hz``. The pole acts on A and B themselves, which carry the
input frequency multiplied by the folding, so it costs more at high input
frequencies than a pole at the input would.

The poles are integrated in 40 fixed sub-steps of the clock period
(h = 0.25 ns). Over a step the input u of a pole is taken as a straight line
from u0 to u1, and the output y is updated exactly for that input:

.. code-block:: text

   y1 = u1 + (y0 - u0) exp(-h / tau) - (u1 - u0) (tau / h) (1 - exp(-h / tau))
   tau = 1 / (2 pi f_pole)

The step therefore keeps the delay tau of the pole at any step size. An
infinite pole gives tau = 0 and y1 = u1. When both poles are infinite, the
sub-steps are not run and the signals are evaluated at the clock edges only.

2.4 Fine comparators
~~~~~~~~~~~~~~~~~~~~

Fine comparator n decides 1 on ``fine[n]`` when

.. code-block:: text

   cos(fine_angle_deg_n) A + sin(fine_angle_deg_n) B + o_n + noise_v g > 0
   o_n = fine_offset_v_n + (s_n ? -1 : +1) m_n ctrim_step_v_n

where A and B are the values after the folder pole at the rising edge, s_n
and m_n are the sign bit and the magnitude (0 to 31) of comparator n's trim
code, and g is a standard normal number drawn for every decision
(``$dist_normal`` on the integer ``seed``). Sign 1 sinks the trim current
from op and so lowers the offset. While ``zero`` is high A and B are
replaced by zero in this sum only, so the comparator decides on o_n and its
noise, while the coarse comparators and the poles carry on unchanged. The angles follow from the wiring of the comparator
pairs in the core, listed below. The unit ratio of the weighted comparators
gives atan(3/7) = 23.2 degrees for their nominal 22.5.

=========== ================ =============== ========= ==========
Comparator  Pair a           Pair b          Units     Nominal
=========== ================ =============== ========= ==========
0           A                A               5 : 5     0
1           A                B               7 : 3     22.5
2           A                B               5 : 5     45
3           B                A               7 : 3     67.5
4           B                B               5 : 5     90
5           B                -A              7 : 3     112.5
6           B                -A              5 : 5     135
7           -A               B               7 : 3     157.5
=========== ================ =============== ========= ==========

The comparator input rises through threshold k = 8j + n in even folds
(j even) and falls through it in odd folds. An offset o therefore moves the
threshold by -o / s in even folds and by +o / s in odd folds, where s is the
magnitude of the input's slope at the threshold in V per LSB. The logic
decodes the bits exactly as the transistor comparators give them (``fine[0]``
set in even folds).

2.5 Coarse comparators
~~~~~~~~~~~~~~~~~~~~~~

Coarse comparator i decides 1 on ``coarse[i-1]`` when the input after the
array pole exceeds x(8i) + ``coarse_offset_v_i``. The coarse comparators
carry no noise, because the fold correction absorbs coarse errors of up to
half a fold (4 LSB), far beyond any noise of the comparators.

3. Parameters
-------------

The parameter file holds one ``name = value`` line for each parameter below,
in any order. Comments start with ``#``. A missing, repeated or unknown name,
or a value that is not a number, stops the run in both ``spanfold/model.py``
and the model itself. Only the two poles may be ``inf``. Voltages are
differential, in V.

============================ ====== =================================================== ==========================
Name                         Unit   Meaning                                             Ideal value
============================ ====== =================================================== ==========================
lsb_v                        V      One LSB                                             0.0125
ladder_threshold_v_K         V      Tap pair difference of quad K, K = 0 to 16          (4K - 32) lsb_v
quad_offset_v_K              V      Crossing of quad K less its ladder threshold        0
folder_a_amp_v               V      Amplitude of A                                      0.1
folder_b_amp_v               V      Amplitude of B at trim code 1000                    0.1
folder_a_width_v             V      Width w of a folding step of A                      0.01875 (1.5 LSB)
folder_b_width_v             V      Width w of a folding step of B                      0.01875 (1.5 LSB)
trim_step                    1      Change of B's amplitude per trim code               0.005
folder_pole_hz               Hz     Pole from P32 to the fine preamplifier outputs      inf
array_pole_hz                Hz     Pole from P32 to the coarse preamplifier outputs    inf
fine_angle_deg_N             deg    Interpolation angle of fine comparator N            see section 4
fine_offset_v_N              V      Offset of fine comparator N at its input            0
ctrim_step_v_N               V      Trim step of fine comparator N at its input,        0.0006
                                    positive
coarse_offset_v_I            V      Offset of coarse comparator I, referred to Vd       0
noise_v                      V      rms noise of a fine comparator at its input         0
cal_level_v                  V      Vd applied while ``cal_en`` is high                 0.025 (threshold 34)
seed                         1      Seed of the comparator noise, a whole number        1
============================ ====== =================================================== ==========================

4. Ideal parameters
-------------------

``spanfold.model.IDEAL`` holds the ideal set. With it the model converts
like the ideal quantizer, code = clip(floor(Vd / lsb_v + 32), 0, 63), at
the logic's latency.

Interpolation at exactly 22.5 n degrees places the odd thresholds right
only for sinusoidal folded signals. For tanh folds of width w the angle of
comparator 1 must be atan2(A, -B) at k = 33, and the folds' symmetry gives
the others as 90 - theta, 90 + theta and 180 - theta.
``spanfold.model.exact_angles`` computes them. The ideal width of 1.5 LSB
gives the angles below.

=========== ======= ======= ======= ======= ======= ======= ======= =======
Comparator  0       1       2       3       4       5       6       7
=========== ======= ======= ======= ======= ======= ======= ======= =======
Angle (deg) 0       31.214  45      58.786  90      121.214 135     148.786
=========== ======= ======= ======= ======= ======= ======= ======= =======

Two residual errors remain. Thresholds 1 to 3 and 61 to 63 lie up to
0.0033 LSB off, because the end folds lack one neighbouring folding pair.
The calibration level sits exactly on comparator 2's threshold 34, so the
trim search ends at 1000 or 0111 depending on rounding, and 0111 (B 1 %
low) moves the thresholds by up to 0.009 LSB, two steps of the 1/64 LSB
grid. Every comparator trim of the ideal set ends
at 000000, because a comparator at zero offset decides 0 at m = 0 and 1 at
any larger magnitude. With the trim at 1000, ``thresholds()``
returns the ideal levels exactly, because its ramp passes half of its
1/64 LSB step away from each of them. At 0111 some levels lie one step off.

5. Timing
---------

The clock period is 10 ns (100 MS/s), and rising edge e falls at
(e + 1/2) x 10 ns. The events of one sample are listed below.

=============================== ==============================================
Event                           Time
=============================== ==============================================
Input level n applied           Falling edge before sampling edge n
Comparators decide              Rising edge e, on A, B and the array input at
                                that instant
``fine`` and ``coarse`` valid   1 ns after edge e, held until 1 ns after
                                edge e + 1, as the SR latches hold them
Logic registers the bits        Edge e + 1
New code                        Edge e + 2, read at mid-cycle
=============================== ==============================================

The latency from the sampling edge to the code is two cycles
(``spanfold.model.LATENCY``), as on transistors (``bench/codes_post.py``).
The model takes its decisions after every blocking write of the sampling
instant and before the logic's nonblocking updates, so ``cal_en``, ``trim``,
``zero`` and ``ctrim`` from edge e act from the next sub-step.

The run top holds ``rst_n`` low from time zero and releases it at the
falling edge before edge 5, which is edge 0 of the logic. The logic then
trims the comparators with ``zero`` high, searches the folder B trim with
``cal_en`` high and asserts ``cal_done`` 57 cycles after edge 0. Sample 0 of the stimulus is taken two edges after ``cal_en`` falls,
when the input has settled, and its code is the first one read with
``cal_done`` high. A sine starts at phase zero on that edge.

6. Use
------

``spanfold/model.py`` offers the functions below.

=================================== ===========================================
Function                            Result
=================================== ===========================================
``read_params(path)``               Parameters from a file, checked
``write_params(path, params)``      File of every parameter, read back exactly
``run(folder, params, stimulus)``   ``ModelRun``: codes after calibration, Vd
                                    at each sampling edge, final trim code,
                                    final comparator trim codes (``ctrim``,
                                    comparator 0 first), calibration cycles
``sine_sndr(folder, params, f)``    SNDR of a coherent sine through
                                    ``spanfold/spectrum.py``, and the run
``thresholds(folder, params)``      63 transition levels after calibration,
                                    from a ramp of 1/64 LSB steps with the
                                    noise off
``folded_signals``, ``fine_inputs`` The model's equations in numpy, for fits
                                    and checks, ``fine_inputs`` with trimmed
                                    offsets when given the trim codes
``trimmed_offsets(params, ctrim)``  o_n of every comparator (V), the trimmed
                                    residual
``ctrim_fields(code)``              Sign bit and magnitude of a 6-bit code
=================================== ===========================================

Stimuli are ``coherent_sine(target_hz, dbfs, samples)``, ``ramp(start_v,
stop_v, samples)`` and ``levels(values)``. ``run``, ``sine_sndr`` and
``coherent_sine`` take ``sample_rate`` (100 MS/s by default). Another rate
compiles an image of its own, with the period of ``spanfold_model_top`` set
through ``iverilog -P``, and the coherent input is chosen for that rate. Every failure raises: an Icarus
message or a non-zero exit, a missing record, a record that ends early, an
unknown bit in a code, trim or flag, a code read before ``cal_done``, a
trim or comparator trim that moves after calibration, or ``zero`` high
after it. The record holds ``zero`` and all 48 bits of ``ctrim`` at every
edge.

A 4096-sample sine with calibration takes about 1.3 s with infinite poles
and 3.6 s with both poles finite (measured with ``sine_sndr`` on this
machine). Against 160 sub-steps a period, the 40 sub-steps change the SNDR
of a 25 MHz sine by 0.007 dB and 34 of its 4096 codes by one LSB, with both
poles at 250 MHz and the ideal folds (model runs).

7. Verification
---------------

``tests/test_model.py`` checks the model against known answers, and the
logic bench checks the logic around it. Every figure below comes from the
model with the parameters named.

================================ =============================================
Check                            Result
================================ =============================================
Ideal SNDR                       37.188 dB against the ideal quantizer's
                                 37.185 dB, 10 MHz (409 periods in 4096
                                 samples) at -0.5 dBFS, 0.1 dB allowed
Ideal fine ramp                  Every code of a ramp in 1/16 LSB steps
                                 equals the ideal code
Ideal thresholds                 Every INL within 1/64 LSB
Latency                          Best-matching delay of the raw record is
                                 two cycles
Fine offset                      10 mV left on comparator 3 beyond its trim
                                 range moves its eight thresholds by 0.23 to
                                 0.28 LSB, down in even folds and up in odd
                                 folds (0.25 LSB through the slope), and no
                                 other threshold
Comparator trims                 +2.1, -4.5, 0, +30, -30, +0.3, -0.3 mV and
                                 +7.32 mV at a 0.5 mV step end at (sign,
                                 magnitude) (1, 3), (0, 7), (0, 0), (1, 31),
                                 (0, 31), (1, 0), (0, 0), (1, 14), each in
                                 range left within one step on its sign's
                                 side
Zero mode                        Ideal calibration ends at every trim 0,
                                 although comparator 0 sees 58 mV on the
                                 calibration input
Noise in zero mode               At 0.6 mV per decision, the same seed gives
                                 the same trims and another seed others
Coarse offset                    No code error with coarse 4 at 3 LSB, codes
                                 36 and 37 read 20 and 21 at 6 LSB
Folder pole                      At 250 MHz the SNDR lies 0.6 dB below ideal
                                 at 10 MHz and 2.5 dB at 25 MHz (1024
                                 samples)
Noise                            Same seed, same codes, another seed other
                                 codes
Failures                         Unknown parameter, garbled file, x or z in a
                                 code, short or missing record all raise
================================ =============================================

The logic bench (``bench/logic.py``, row ``logic_bench``) runs
``bench/tb_logic_model.sv``, in which the model drives the logic. It runs
eight calibrations, each from reset, with offsets and trim steps written
into the model. In every calibration it checks the reset value of every
output, ``cal_done`` after exactly 57 cycles, ``cal_en`` low after edge 53,
``zero`` high after edges 0 to 31 only, codes of 33 or 34 on the calibration
input once the fold lines are back while Vd sits at -0.45 V, and code 45
from the first code with ``cal_done`` high, because Vd moves to mid-code 45
for the first settled sample only. It checks every comparator trim against
its planted offset and the folder B code against the one that the static
input of comparator 2 calls for. The cases are listed below.

==================================== ==========================================
Case                                 Planted
==================================== ==========================================
Spread offsets                       +2.1, -4.5, 0, +30, -30, +0.3, -0.3,
                                     +18.45 mV, 0.6 mV steps
Near the range ends                  -18.9, +18.75, +9.72, -9.72, +0.66,
                                     -0.66, +7.74, -14.22 mV
Unequal steps                        0.45 to 0.85 mV steps, offsets at
                                     unequal fractions of them, one beyond
                                     the range
Comparator 2 high and low            +30 and -30 mV, so folder B ends at
                                     1111 and 0000 and keeps them
Folder B low and high                Amplitude 2.2 % low and 1.8 % high,
                                     which the search nulls at 1100 and 0100
Ideal                                Every trim 0, folder B at 0111 or 1000
==================================== ==========================================

After the ideal calibration every code is compared at the two-cycle latency
with the ideal code of its input, while ``zero``, ``ctrim`` and ``trim``
must hold. The inputs lie at mid-code: a full-scale ramp up and down, steps
across every fold boundary in both directions, the major carry 31 to 32 and
back, and inputs from 0.41 V to 1 V beyond either end of the range.
``signoff sim signoff/spanfold.toml logic`` gave 695 checks, 0 failures,
57 calibration cycles and trim 1000. The model has no noise in this bench,
so the vote window is checked in ``tests/logic/tb_spanfold_logic.sv``.

The planted fault ``tests/faults/fold_correction_inverted.patch`` turns the
fold correction the wrong way. Coarse and fine comparators of the ideal
model agree within the range, so the correction acts only beyond its ends,
where the bench then reads codes near 14 and 49 instead of 0 and 63.
With the patch applied to a copy of the sources, ``bench/logic.py`` gave
11 failed checks of 695 on the 57-cycle sequence.

8. Limitations
--------------

The model leaves out the following.

- The shape of the folds is a tanh with one width per folder. Saturation of
  the array quads, degeneration of the folding pairs and compression of the
  larger folded signal in the comparator pairs are lumped into that width
  and into the angles.
- Each path has one pole. The model bench takes both from the array output
  P32, to a fine and to a coarse preamplifier output, so the coarse path's
  delay match is in ``array_pole_hz``. The delay from Vd to the array
  outputs (1.1 to 1.6 ns) is common to both paths and left out.
- The trims act at once. The transistor trim DAC and folder B's tails settle
  in under 4 ns (row trim_settle).
- ``zero`` acts at once and only on the fine comparators' inputs. The fold
  lines' settling after it falls, the common mode that the shorted lines
  take, and any difference left across the zero gates are not
  modelled.
- Comparators have no metastability, hysteresis, kickback or
  input-dependent delay, and their noise is white from one decision to the
  next. Coarse comparators are noiseless.
- The ladder is stiff. Tap loading, ladder kickback, the resistance of the
  input multiplexer, clock jitter and supply ripple are not modelled.
- Parameters hold for one corner and one mismatch sample. The model
  bench extracts a set from each transistor run.
