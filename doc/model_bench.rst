..
   =============================================================================
   model_bench.rst     Model parameters from the transistor front end
   =============================================================================

Model bench
===========

1. Design
---------

The model bench (``bench/model.py``, bench ``model`` of
``signoff/spanfold.toml``) extracts the parameters of the real-number model
from one transistor netlist at one corner and mismatch sample, runs the
model, and compares its thresholds with those of the same transistors. It is
a command bench. signoff runs it once for every corner and sample, with the
drawn comparators extracted (C only) and every other cell from its schematic.

The bench writes the front-end deck of ``spanfold/deck.py`` on
``$SIGNOFF_NETLIST`` and drives a single ngspice session through it, so every
parameter and every transistor threshold of a sample comes from one mismatch
draw. It then writes ``model_params.txt`` into ``$SIGNOFF_DIR``, runs the
model with ``rtl/spanfold_logic.sv`` in Icarus through ``spanfold/model.py``,
and prints the figures listed in section 4. The extraction functions are in
``spanfold/model_params.py`` and are tested in ``tests/test_model_params.py``.

2. Session
----------

The runs of the session are listed below in the order in which they are
made. The sweeps, the latch search and both trim searches are the linearity
bench's own code (``spanfold/sweep.py``, ``spanfold/latch_offset.py`` and
``spanfold/trim_search.py``), so the transistor thresholds after calibration
are found exactly as that bench finds them. Besides the comparator
preamplifier outputs, the session saves A, B, P32, the core input and the
ladder taps.

========================= ===================================================
Run                       Use
========================= ===================================================
Operating point           Ladder tap voltages, Vd = 0, every ctrim 0,
                          trim 1000
Sweep, untrimmed          Quasi-static transient up and down, clock held
                          low, every ctrim 0 and trim 1000. Preamplifier
                          crossings, A and B against Vd
Latch search              One clocked transient, cycle by cycle. Latch
                          offset of each fine comparator in fold 4
Comparator trim           Operating points with zero and cal_en high, one at
                          every step of the logic's search and one at the
                          final codes. The eight preamplifier outputs
Folder B search           Operating points with zero low and cal_en high at
                          the codes the logic would try, and at 0000 and
                          1111. Comparator 2's output, B and the core input
Sweep at the final codes  As the first sweep, every comparator and folder B
                          at its final code
.ac                       Vd = 0, final codes, 1 MHz to 2 GHz, 20 points a
                          decade
.noise                    Vd on comparator 1's crossing at k = 33 at the
                          final codes, 10 kHz to 20 GHz, 10 points a
                          decade, sparse solver
========================= ===================================================

Neither trim search runs a clocked transient. A comparator's decision at a
trial code is the sign of its preamplifier output at the operating point
plus the latch offset of the latch search, so the transistor searches are
noiseless. The comparator search follows the logic's sequence: each sign is
the decision with every code at 0, and magnitude bits 4 to 0 are then set
on all eight comparators together and kept while a comparator still decides
its sign. The folder B search keeps a result of 0000 or 1111.

The noise run comes last, because ngspice cannot run ``.noise`` with KLU and
the solver is switched to sparse for it. It also saves every vector, since
the device contributions are named only at run time.

3. Extraction
-------------

The table below gives the source and method of each parameter. k is the
input in LSB above the bottom of the range, and Vd = (k - 32) LSB.

======================== ===================================================
Parameter                Extraction
======================== ===================================================
ladder_threshold_v_K     Tap 4K less tap 64 - 4K from the operating point,
                         refb and reft standing for taps 0 and 64
quad_offset_v_K          Tanh centre of quad K less its ladder threshold.
                         The centres start at the zero crossings of A
                         (K even) and B (K odd) in the sweep, the mean of
                         both directions, and are moved until the fitted
                         tanh sum crosses zero exactly there (see below)
folder_a_amp_v,          Least-squares fit of A and B over the whole sweep
folder_b_amp_v,          (k = -3.2 to 67.2) to the model's tanh sums, B with
folder_a_width_v,        the balance term -1. The amplitude is solved
folder_b_width_v         exactly for each width and the width is searched
trim_step                Straight-line fit of B at the calibration input
                         against the trim code, over every code the trim
                         search tried and 0000 and 1111
fine_angle_deg_N         Least-squares fit of comparator N's preamplifier
                         output to g (cos(angle) A + sin(angle) B + c) on the
                         sweep points within 1 LSB of its crossings
fine_offset_v_N          c of that fit plus the latch offset divided by g,
                         from the untrimmed sweep (every ctrim 0)
ctrim_step_v_N           Straight-line fit of comparator N's preamplifier
                         output at the operating points with zero high
                         against the signed magnitude of its trim code
                         (-m with the sign bit set, +m without it), the
                         slope divided by g
coarse_offset_v_I        Coarse comparator I's preamplifier crossing less the
                         tanh centre of quad 2I
folder_pole_hz           -3 dB frequency of the response from P32 to fine
                         comparator 0's preamplifier output
array_pole_hz            Pole whose delay is the folder pole's delay less
                         the skew of the transistors (fine path delay less
                         coarse path delay from P32, at low frequency), so
                         that model and transistors share the skew
noise_v                  Integrated output noise of comparator 1's own
                         devices, divided by its g
cal_level_v              Core input (inp - inn) with cal_en high
seed                     The sample's seed (SIGNOFF_SEED), 1 without one
======================== ===================================================

When the tanh centres are unevenly spaced, a neighbouring step that has not
fully switched pulls the zero of a tanh sum off its centre, by up to 0.1 LSB
at the end quads at ff_hot. The centres are therefore corrected in rounds
until the model's A and B cross zero where the simulated ones do, to
1e-5 LSB.

The angles are fitted against the simulated A and B, so they are the
comparators' own. The model evaluates them on its tanh sums, whose shape
between the crossings differs from the simulated folds (rms residual of 2.3
to 2.9 mV against amplitudes of 79 to 130 mV in the run of section 5). In
the nominal tt run of section 5 this places the model's thresholds of
comparators 3 and 5 about 0.12 LSB, those of comparators 2 and 6 about
0.07 LSB and those of comparators 1 and 7 about 0.02 LSB from the
transistors' in every fold, with a sign fixed by the comparator. In nominal schematic runs by hand, fitting the angles against
the tanh sums instead halved that error, but moved the angles by about a
degree from the wiring's and tied them to the fold shape.

The poles deviate from the wording of the shared interface, which takes both
from Vd. The delay from Vd to the array outputs (1.1 to 1.6 ns) is common to
both paths and acts ahead of the fold. The model applies its folder pole to
A and B after the fold, where a pole delays fast folds less than slow ones,
so the common delay is left out. The coarse preamplifiers carry gate
capacitors that match the folder's delay, which a pole from Vd to P32 would
leave out. The -3 dB point is taken in place of a fit to the phase because
the path from P32 to a fine comparator is closer to two poles than one, and
a single pole with the same low-frequency delay overstates the fall of the
delay across the band of the folds. In an .ac of the nominal schematic at tt,
run by hand outside the bench, the delay fell by 0.12 ns from dc to 200 MHz,
a phase fit gave a 135 MHz pole whose delay falls by 0.39 ns, and a pole at
the -3 dB point falls by 0.17 ns. The coarse path is different. Once its
gate capacitors grew to match the fold-line gates, its -3 dB point fell to
about 102 MHz at tt and gave the model a skew of -0.26 ns against +0.12 ns
on transistors, which broke the fold correction at 25 MHz. The coarse pole is
therefore chosen so that the model's low-frequency skew equals the
transistors', and the bench prints both skews.

The noise run holds Vd on comparator 1's crossing in fold 4, integrates
ngspice's per-device output noise over the band of the run, and keeps the
devices inside the comparator instance. The res_high_po loads are found in
the comparator cell of the netlist by their nets (op, on), because
extraction renumbers devices, and the bench stops when they make no noise.
This is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The model gives every fine comparator this
figure of comparator 1 (comp_weighted), including comparator 2 (comp_equal),
on which the folder B search decides. The loads give 13 to 16 % of the
comparator's own noise in the run of section 5. The noise of the array and
folders at the same output is printed beside it and does not enter the
model.

4. Figures
----------

The bench prints the figures below. Rows of the specification judge
sndr_db, inl_error_lsb, sndr_25mhz_db (stretch) and angle_error_deg, and the
project's rows comp_residual and model_sndr_150msps (stretch) judge
comp_residual_mv and sndr_150msps_db.

=========================== =================================================
Figure                      Meaning
=========================== =================================================
sndr_db                     SNDR of the model, coherent sine near 10 MHz at
                            -0.5 dBFS, 4096 samples at 100 MS/s, after its
                            own calibration (``spanfold/spectrum.py``)
sndr_25mhz_db               The same near 25 MHz
sndr_150msps_db             The same near 10 MHz with the model and the logic
                            clocked at 150 MS/s from reset, the coherent
                            input chosen for 4096 samples at that rate
inl_error_lsb               Peak INL of the model less that of the
                            transistors, magnitude. Both after calibration,
                            ``spanfold/linearity.py``, method ideal
inl_model_lsb,              Peak INL of each
inl_transistor_lsb
dnl_model_lsb,              Peak DNL of each
dnl_transistor_lsb
threshold_error_peak_lsb    Largest difference of a single threshold
trim_code_model,            Folder B code after calibration of each
trim_code_transistor
comp_residual_mv            Largest magnitude over the eight comparators of
                            fine_offset_v_N plus the trim term at the
                            model's final comparator codes, at the
                            comparator input. The model's search runs with
                            its noise, so this is the noisy residual
comp_residual_transistor_mv The same for the transistors' noiseless codes,
                            preamplifier output plus latch offset at the
                            final codes with zero high, divided by g
ctrim_N_model,              Comparator N's trim code after calibration, sign
ctrim_N_transistor          in bit 5
ctrim_agreement             Number of comparators whose codes agree
fine_N_ctrim_step_mv        ctrim_step_v_N
angle_error_deg             Largest deviation of an angle from 22.5 n
fine_N_angle_deg,           Extracted angles and offsets
fine_N_offset_mv
amplitude_mismatch_pct      folder_b_amp_v / folder_a_amp_v - 1 at trim 1000
folder_pole_mhz,            The two poles
array_pole_mhz
skew_transistor_ns,         Fine path delay less coarse path delay from P32,
skew_model_ns               at low frequency
noise_uv                    noise_v
noise_with_front_end_uv     All noise at comparator 1's output, referred the
                            same way
run_time_s                  Wall time of the bench
=========================== =================================================

The transistor thresholds are the linearity bench's: preamplifier crossings
at the final trim codes, moved by each comparator's latch offset. The model's
come from ``spanfold.model.thresholds``, a ramp in 1/64 LSB steps after the
model's own calibration with the noise off, so they are resolved to 1/64 LSB.
The two peak INL figures compare like with like only while both sets of
thresholds rise with k. The model counts codes below each threshold, while
the transistor figure takes each comparator's own crossing.

5. Results
----------

The figures below come from the model bench in the sign-off run of commit
18ae201 (``signoff run signoff/spanfold.toml``), at the three corners with 8
fixed-seed mismatch samples each: every cell from its schematic, except
comp_equal, comp_weighted and comp_trim, which are drawn and extracted with
capacitance. The SNDR and INL figures are those of the model with the
parameters of each sample. The run shared the machine's 8 cores with the
other benches of the sign-off run.

The table below gives the least and greatest value of each figure over the 8
samples of each corner.

=========================== ================ ================ ================
Figure                      tt               ss_cold          ff_hot
=========================== ================ ================ ================
sndr_db                     35.62 to 36.46   35.38 to 36.26   35.67 to 36.45
sndr_25mhz_db               31.83 to 32.60   31.29 to 32.11   32.13 to 32.88
inl_error_lsb               0.003 to 0.056   0.006 to 0.063   0.010 to 0.055
inl_model_lsb               0.234 to 0.469   0.266 to 0.484   0.250 to 0.500
inl_transistor_lsb          0.256 to 0.422   0.242 to 0.433   0.283 to 0.445
dnl_model_lsb               0.156 to 0.234   0.172 to 0.281   0.125 to 0.219
dnl_transistor_lsb          0.110 to 0.254   0.143 to 0.214   0.142 to 0.257
threshold_error_peak_lsb    0.093 to 0.117   0.066 to 0.096   0.077 to 0.117
angle_error_deg             0.62 to 0.80     0.59 to 0.83     0.66 to 0.80
amplitude_mismatch_pct      -6.68 to -1.96   -10.63 to -5.99  +0.95 to +5.09
folder_pole_mhz             121.9 to 123.0   112.4 to 113.2   126.1 to 128.5
array_pole_mhz              134.6 to 135.9   123.0 to 124.4   151.9 to 153.5
skew_transistor_ns          0.11 to 0.14     0.12 to 0.14     0.19 to 0.23
skew_model_ns               +0.11 to +0.14   +0.12 to +0.14   +0.19 to +0.23
noise_uv                    614 to 630       506 to 521       716 to 730
trim_step_pct               0.592 to 0.647   0.639 to 0.715   0.470 to 0.513
comp_residual_mv            0.69 to 1.24     0.52 to 1.03     0.78 to 1.48
comp_residual_transistor_mv 0.53 to 0.82     0.54 to 0.65     0.70 to 0.99
ctrim_agreement             2 to 6           2 to 6           3 to 8
run_time_s                  224 to 250       286 to 313       251 to 278
=========================== ================ ================ ================

trim_step_pct is the change of B at the calibration input for one code of the
1 % trim DAC (design note 46); B's amplitude moves less than the tail current
that sets it.

The rows on the model bench stand as listed below.

=================== ==================== =========== =================== =======
Row                 Limit                Worst       Where               Status
=================== ==================== =========== =================== =======
sndr                at least 34 dB       35.38 dB    ss_cold sample 6    met
model_inl_agreement at most 0.3 LSB      0.063 LSB   ss_cold sample 4    met
sndr_25mhz          at least 35 dB       31.29 dB    ss_cold sample 6    missed
                    (stretch)
model_angles        at most 1.0 deg      0.64 deg    ff_hot, no mismatch met
comp_residual       at most 2.0 mV       1.48 mV     ff_hot sample 2     met
=================== ==================== =========== =================== =======

The extracted trim steps depend on the cell and on the comparator's angle,
because g is the gain to the model's input cos(angle) A + sin(angle) B. They
are 0.57 to 0.59 mV for comparators 0 and 4, 0.75 to 0.77 mV for the odd
comparators and 0.81 to 0.84 mV for comparators 2 and 6 at tt, and scale by
about 0.8 at ss_cold and 1.2 at ff_hot. comp_residual_mv exceeds the noiseless
transistor residual in 16 of 24 samples, through the noise of the model's
majority votes.
The comparator codes of model and transistors agree in 2 to 8 of the eight
comparators, since the two searches differ only where a comparator lies
within its noise of a step boundary. The folder B codes agree in 11 of 24
samples, 9 of them with both searches at the same rail.

The bench runs every simulation it uses and takes most of its time in the
latch search. Both trim searches together take 11 operating points and
15 to 40 s a sample in the linearity bench of the same sign-off run, against
143 to 219 s for the latch search. The Icarus runs and the extraction take
about 12 s. The run times above were measured while the other benches of
the sign-off run shared the machine.

The transistor skew and the poles moved with the new series gates of the
fold lines (0.27 to 0.35 ns and folder_pole_mhz 137 to 155 MHz in the run
before the trim), which is judged on the stage_ac bench.

6. SNDR at 25 MHz
-----------------

In the run of section 5 the stretch row sndr_25mhz was missed by 2.1 to
3.7 dB. At 25 MHz and -0.5 dBFS the folded signals run through their folds
at up to about 310 MHz, and the path from the array output to the fine
comparators (folder_pole_mhz of 112 to 129 MHz) delayed fast folds less
than slow ones. Design notes 49 to 54 made that path about three times
faster. The table below gives the model bench of ``signoff sim
signoff/spanfold.toml model --corner tt,ss_cold,ff_hot --samples 8 -j 3`` on
commit d352130 (comparators extracted, 8 samples at each corner). The run
shared the machine with other benches.

=========================== ================ ================ ================
Figure                      tt               ss_cold          ff_hot
=========================== ================ ================ ================
sndr_db                     35.73 to 36.52   35.69 to 36.52   35.24 to 36.35
sndr_25mhz_db               35.23 to 36.25   35.15 to 36.07   34.98 to 36.10
sndr_150msps_db             35.75 to 36.53   35.74 to 36.57   35.28 to 36.31
inl_error_lsb               0.002 to 0.061   0.002 to 0.057   0.000 to 0.061
folder_pole_mhz             325.2 to 328.2   298.2 to 301.7   357.8 to 360.7
comp_residual_mv            0.63 to 1.63     0.58 to 1.28     0.79 to 1.41
=========================== ================ ================ ================

One sample at ff_hot misses sndr_25mhz by a few hundredths of a decibel, and
the row stays listed (design note 54). The model's frequency curve without
mismatch (``doc/model_sweep.py`` on the parameters of ``signoff sim
signoff/spanfold.toml model --corner tt,ss_cold,ff_hot --samples 0`` on the
same commit) stays above 33.8 dB SNDR up to 49 MHz at every corner, where it
fell to 12 to 16 dB before (doc/datasheet.rst, section 5). The coarse path's
delay match was reduced with the fine path, so the skew stays 0.13 to
0.15 ns (stage_ac) and the fold correction holds at 25 MHz (design note 50).

7. Planted fault
----------------

``tests/faults/fine1_pairs_swapped.patch`` wires fine comparator 1 with B on
its seven-unit pair and A on its three-unit pair, as on the line of comparator
3 in ``spice/spanfold_core.spice``. It is aimed at model_angles, which runs
without mismatch at the three corners. The patch was applied by hand to a
copy of the project and the bench run on it:

.. code-block:: text

   signoff sim signoff/spanfold.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out build/sim/model_fault

angle_error_deg read 44.41, 44.46 and 44.36 degrees at tt, ss_cold and ff_hot
(comparator 1 at 66.9 degrees), and model_angles was missed at every corner.
signoff's own fault check (``signoff run --only faults``) was not run.

8. Limitations
--------------

- The model's thresholds of the interpolating comparators differ from the
  transistors' by up to about 0.15 LSB through the shape of the tanh sums
  (section 3). This bounds how closely inl_error_lsb can follow the
  transistors.
- The poles are taken from the array output, not from Vd, and the model's
  coarse-to-fine skew is 0.3 to 0.4 ns smaller than the transistors'
  (section 5).
  Both lie inside the fold correction at 10 and 25 MHz.
- noise_v is an estimate from .noise at one operating point of one
  comparator, and is applied to every fine comparator.
- At 150 MS/s the model keeps the parameters extracted for 100 MS/s. Its
  comparators decide at the clock edge with a fixed 1 ns output delay, so a
  shorter period costs only what the two poles add to the folds, and
  sndr_150msps_db leaves out the latches' regeneration and reset and the
  settling of the fold lines within a period. The stretch row ramp_150msps
  judges those on transistors. In the nominal tt run of commit 15889f7
  (``signoff sim signoff/spanfold.toml model --corner tt --samples 0``),
  sndr_150msps_db was 36.83 dB against 36.82 dB for sndr_db.
- Coarse thresholds are preamplifier crossings without latch offset, as in
  the linearity bench.
- The transistor trim searches are noiseless, so the transistors' codes can
  differ from the model's noisy ones (section 5). The trim step is taken at
  the folder common mode with zero high and applied by the model at every
  input.
