..
   =============================================================================
   design_notes.rst     Design failures met, with cause and fix
   =============================================================================

Design notes
============

Each note records a failure seen in simulation, its cause and the fix now in
the netlists. Figures come from the schematic and name the bench that gave
them.

1. Input mux switches drawn with gate and source exchanged
-----------------------------------------------------------

The first whole-circuit transient held ``inp`` at 0.14 V and the mux's select
inverter output at 0.23 V from time zero. The eight transmission-gate devices
had been written in the order drain, source, gate, body, while the kit's
subcircuits take drain, gate, source, body. The input drove the gates and the
select lines were shorted into the signal path. The lines were reordered, and
the operating point of every later deck was read once by hand.

2. Array tails at the edge of triode at ss_cold
-----------------------------------------------

A ``.dc`` sweep of the front end fell back to gmin stepping at every point at
ss_cold. A single quad showed the same at -40 C and 1.7 V with its tails at
3 uA/um (W 20 for 60 uA), and no failure with W 40, because at 0.85 V input
the tail node sits near 0.2 V. The tails were widened to W 40 (1.5 uA/um,
Vdsat near 0.13 V) and the bias diode to W 10 to keep the ratio.

3. Quasi-static sweeps in place of ``.dc``
------------------------------------------

With the tails mended, a ``.dc`` sweep of the whole front end still needed
source stepping at nearly every point at ss_cold and ff_hot (30 s for 181
points, over 5 minutes at 0.5 mV), while tt converged point to point. No option
tried (``itl2``, ``rshunt``, ``gmin``, KLU, pivoting) changed that. A transient
with the clock held low and the input ramped over 4 us up and 4 us down takes
2 s, and the mean of the two directions cancels the front end's lag (about
0.03 LSB each way at that rate). The folder bench and the linearity and supply
benches use this quasi-static sweep.

4. Folded signal too small at the first array gain
--------------------------------------------------

With 45 uA array tails (gain 2.7) and undegenerated W 4 L 1 folding pairs at
gm/ID 10, folder A's peak was 30 mV at tt and an end crossing sat 0.5 LSB from
its place (folder_dc bench). A pair one fold away was not yet switched, so
neighbours cancelled. The array tails went to 60 uA (gain 3.2 at tt).

5. Folded shape changing with corner
------------------------------------

The same folders gave 100 mV at ss_cold but 14 mV and a 1.3 LSB crossing error
at ff_hot, because the pairs' switching range followed their overdrive. Fully
linear pairs (6.5 kohm of source degeneration, 7 LSB to switch) overlapped and
cancelled even at tt (17 mV). The folding pairs are now W 16 L 0.5 with split
tails and 1.75 kohm between the sources: linear to about 2 LSB and switched
near 4 LSB. The sweep below is from the folder_dc bench run by hand with the
degeneration length changed. The 22.5 degree figures are crossings of A + rB
computed from its folded outputs, with r set at tt, by a scratch script that is
not kept in the project; the interpolation bench now measures the real
comparator crossings.

The table below gives the sweep at W 16.

============  ========  ===========  ===============  ===================
Degeneration  Corner    A peak (mV)  End error (LSB)  22.5 deg mean (LSB)
============  ========  ===========  ===============  ===================
1.0 kohm      tt        95.6         0.036            0.000
1.0 kohm      ss_cold   122.4        0.030            -0.116
1.0 kohm      ff_hot    61.2         0.106            +0.025
1.75 kohm     tt        86.8         0.046            0.000
1.75 kohm     ss_cold   118.0        0.035            -0.064
1.75 kohm     ff_hot    52.0         0.156            -0.007
2.5 kohm      tt        76.9         0.059            0.000
2.5 kohm      ss_cold   111.7        0.040            -0.019
2.5 kohm      ff_hot    42.9         0.233            -0.028
============  ========  ===========  ===============  ===================

1.75 kohm was kept. The remaining spread comes from the array gain, which
moves from 2.6 (ff_hot) to 3.9 (ss_cold) with the array pairs' gm/ID.

6. Folder B offset from its balance pair
----------------------------------------

B's crossings sat alternately 0.1 LSB early and late, a DC offset of B. The
balance pair had its gates on reft and refb (1.05 V common mode) while every
folding pair's gates sit near 1.38 V, so its tails ran at another Vds and
carried a different current. A replica array quad held at its positive limit
now drives the balance pair, and the alternating error fell to the level of A's.

7. Trim DAC not monotonic
-------------------------

The trim_dac bench found the code steps 0011 to 0100, 0111 to 1000 and 1011 to
1100 negative at every corner, with units of 0.32, 0.41, 0.54 and 0.80 uA for
0.1, 0.2, 0.4 and 0.8 uA. Binary-width pmos units down to W 0.5 in weak
inversion differed in threshold from the W 8 diode, and the 1.6 uA reference
came from a W 0.64 nmos against a W 8 diode. Every source is now one W 1 L 4
unit, repeated, and the reference ibt is a bench current. The steps are now
0.503, 0.515 and 0.494 % at tt, ss_cold and ff_hot, monotonic.

8. Input mux resistance
-----------------------

The input_mux bench gave 189 ohm at tt and 415 ohm at ss_cold, three times the
value the first sizing assumed. The signal gates were doubled (nmos W 40, pmos
W 80), which gives 95 ohm at tt and 207 ohm at ss_cold.

9. SR latch repeating the previous decision
-------------------------------------------

Driven straight from the StrongARM outputs, the NAND SR latch repeated its last
decision against a 0.1 LSB input, because a NAND input's capacitance depends on
the latch state and loaded the two StrongARM nodes unequally. Two small
inverters on each side now isolate the StrongARM from the NAND pair.

10. Interpolation weight after the folder change
------------------------------------------------

The comparator cell's small_units of 1.83 gives a gm ratio of 0.413 on the cell
alone, but with the degenerated folders the 22.5 degree crossings of the whole
front end sat 0.06 LSB off at tt (interpolation bench). The folded signals are
no longer sinusoidal, so the right weight is not tan 22.5 degrees in gm. A sweep
of small_units from 1.5 to 2.2 at tt (an earlier form of doc/weight_sweep.py)
put the crossings on their places at 1.92. At ss_cold the same weight left them
0.18 LSB off over folds 1 to 6 and 0.174 LSB over every threshold in the
sign-off run of the interpolation bench. The cells have since been rebuilt
from whole units (note 24), and the sweep's tables of that time are not kept.

11. Whole-circuit transients twice as slow as needed
----------------------------------------------------

A 100 ns stretch of the whole converter took 1218 time points, and a 700 ns
calibration over three minutes. ngspice lowers trtol to 1 whenever XSPICE
devices are present. The fixture sets ``.option xtrtol=7``, which halves the
time points, and the decks limit the step to 1 ns, not 100 ps. A tt ramp then
takes 6 min 51 s, and the codes did not change.

12. Latch offset from a ramp quantised too coarsely
---------------------------------------------------

A 40-step ramp placed each comparator's flip to within 0.12 LSB and showed
0.1 LSB of false offset on a netlist with no mismatch. The linearity bench now
searches instead: the transient pauses in each reset phase and sets the next
input from the last decision, which resolves an offset to about 0.03 LSB in
four decisions.

13. Threshold error three times the budget
------------------------------------------

In the first cut a threshold's sigma was 0.53, 0.46 and 0.78 LSB at tt,
ss_cold and ff_hot. Block mismatch runs of that netlist (``signoff sim
signoff/spanfold.toml offset_array offset_folder offset_comparator --samples
40``) put the array quad at 3.37 mV at every corner, folder A at 8.5 mV at
its input (2.7 mV at the converter input at tt) and the comparator
preamplifiers at 6.4 mV (comp_equal) and 4.7 mV (comp_weighted) at their
input, 0.20 and 0.15 LSB through the 32 mV/LSB folded slope at tt. Every
stage was two to three times its share, and the gains fell at ff_hot. The
front end was redesigned stage by stage against a budget, which
``doc/offset_budget.rst`` holds with the block runs of the redesign.

14. Folder offset set by its own loads
--------------------------------------

Folder A's 8.5 mV came mostly from its loads. The w 1 l 8 res_high_po loads
mismatch by 0.73 % each, and they carry 0.54 V of common-mode drop, so the
folded signal itself moved by about 5.6 mV; the current mismatch of the
eight saturated pairs added about 3 mV. The loads are now w 8 l 43 (0.11 %)
and the split tails W 10 L 8 in strong inversion (0.2 % between pairs), and
the folder's offset at its input fell to 1.8 to 2.1 mV.

15. Gains moving with temperature
---------------------------------

With constant bench currents the array gain was 4.20, 3.38 and 2.76 at
ss_cold, tt and ff_hot (stage_ac, first redesign attempt), because gm/ID of
the weak-inversion input devices falls as 1/T and res_high_po falls at
ff_hot; the folded slope at the comparators then spread 2.3 times and ff_hot
gave twice the threshold error of ss_cold. An on-chip constant-gm core
fixed it but took the bias generation out of the bench. The bench now gives
one bias current that holds gm*R, 20 uA times T/300 K times a typical
res_high_po's value over the die's (``bench/bias_reference.spice``), and the
bias cell only mirrors it. The array gain is 3.17, 3.37 and 3.42 and the
folded slope 28, 32 and 31 mV/LSB (stage_ac and folder_dc).

16. Ladder taps disturbed by the larger array gates
---------------------------------------------------

With W 40 array devices on 750 ohm taps, a 10 MHz full-scale sine moved T32
by 8.6 mV peak-to-peak at ss_cold, because each tap drives the gate-source
capacitance of two devices whose sources follow the input. The ladder
segments are now w 100 l 1 (7.5 ohm, worst tap 120 ohm, 0.83 mA from the
0.4 V reference), and T32 moves by 1.4 mV (input_settling bench).

17. Trim steps settling through the bias filter
-----------------------------------------------

A trim step reached 10 % of its final value only after 83 to 98 ns (trim_dac
bench), against a 30 ns wait in the search. The DAC fed folder B's bias
diode, whose line ran through a 20 kohm filter into the gates of all 18 tails.
Folder B's main tails now share folder A's line at 92 %, and a W 1 L 2 trim
device beside each carries the trim on a line of its own, driven by a diode
with a 21.6 uA base current and no filter. A step settles in 2.3 to 2.8 ns.

18. Trim settling hidden by the simulator's tolerance
-----------------------------------------------------

The first transient of the new trim line never settled within 10 % of a
0.5 % step. At the default relative tolerance ngspice holds the 540 uA tail
current only to about 0.5 uA, and the trapezoidal rule rang from point to
point in the metered current. The trim_dac transient now runs at a relative
tolerance of 1e-5 with Gear integration, and judges the settled value 1 ns
ahead of each bit edge, whose kick lasts a few tens of ps.

19. Folder offset bench stuck in gmin stepping
----------------------------------------------

The ``.dc`` sweep of folder A's offset needed gmin stepping at every point
at ss_cold and took two minutes a sample, whatever the iteration limits. The
bench now ramps the pair under test up and down in a transient and averages
the two crossings, in 9 s a sample.

20. Latch offset biased by the search's last bracket
----------------------------------------------------

Without mismatch every comparator showed a latch offset of exactly 0.031
LSB, with its sign alternating between folds. The flip search starts at the
preamplifier crossing and ended with a bracket of 0.0625 LSB whose midpoint
is half a bracket from a flip that lies at its start. The final bracket is
now 1/64 LSB, which leaves 0.008 LSB.

21. Comparator pole with the drawn wiring
-----------------------------------------

The first unit comparators had 8 kohm loads and a preamplifier pole of
1.02 GHz at ss_cold on the schematic, while the first drawing put 23 fF of
wiring on each output, which would halve the pole. The loads are now w 2 l
24 (4.1 kohm) with 19 uA unit tails, and the drawn cells carry 14 fF on op
and on. The pole of the extracted cells is 1.11 GHz at ss_cold (stage_ac).

22. Coarse decisions ahead of the fine path
-------------------------------------------

The coarse comparators take the array outputs, so they decided about 1 ns
ahead of the fine comparators, behind the folders (0.97 to 1.08 ns of group
delay at 10 MHz, stage_ac). At the slew of a 25 MHz full-scale sine that is
about 5 LSB, beyond the fold correction. Gate capacitors on the coarse
preamplifier outputs now add a matching delay, and the skew was 0.25 to
0.30 ns with the drawn comparators. The fold-line gates of note 35 later
added about 0.27 ns to the fine path, and the capacitors grew from W 3 to
W 4.5 (L 2) to match it again.

23. End thresholds pulled inward at ff_hot
------------------------------------------

Without mismatch, thresholds 1 and 2 sit 0.14 and 0.09 LSB high at ff_hot,
and 62 and 63 as far low (linearity bench at nominal), so crossing_worst is
0.17 LSB there against 0.1. Folder B's first and last crossings are off by
0.03 LSB and folder A's are not, so the cause is folder B's missing outer
pairs. Near k = 1 a pair on P(-4) would still be switching, 5 LSB from its
crossing, while the balance pair that stands in for it is fully switched.
At 85 C the array quads are still near their linear range 5 LSB from their
crossing, so the folding pairs there carry a tail of a few percent. Three
attempts were recorded:

* Folding-pair degeneration of 0.35, 0.5, 0.7, 0.9, 1.4 and 1.7 kohm (w 1,
  l 0.5 to 4): the worst end error at ff_hot went from 0.14 to 0.29 LSB,
  least with the least degeneration, and 0.7 kohm was kept for the
  22.5-degree drift.
* Array gain from 3.47 to 4.08 (loads w 2.5 l 40 to l 48): crossing_worst at
  ff_hot fell from 0.15 to 0.09 LSB, but comparator 1's mean error at
  ss_cold grew from -0.03 to -0.10 LSB and the array pole fell from 133 to
  113 MHz at ss_cold, so the gain was kept.
* Comparator unit width 0.6, 1.0, 1.3 and 1.6 um: crossing_worst at ff_hot
  stayed between 0.146 and 0.172 LSB.

A true outer pair needs taps below 0.85 V and above 1.25 V, outside the
allowed ladder range, and a pair with a built-in offset on P0 would make
folder B cross zero 4 LSB below the range, which changes the fine pattern
that the logic's overrange clamp relies on. The row stays listed.

24. 22.5-degree drift with the folded shape
-------------------------------------------

The constant-gm bias holds the folded slope, but the folded shape in LSB
still widens with absolute temperature, because the pairs' switching range
scales with nUT and with the bias current times the degeneration. With the
drawn comparators comparator 1's mean error is +0.045, -0.010 and +0.071 LSB
at tt, ss_cold and ff_hot (interpolation bench), so angle_22_drift misses at
ff_hot. The ff_hot figure contains threshold 1's end error of note 23. Three
attempts were recorded (schematic comparators with a 15 fF wire estimate):

* Folding-pair degeneration 0.5, 0.7 and 1 kohm: comparator 1 at ff_hot
  0.053 to 0.059 LSB, at ss_cold -0.016 to -0.042 LSB.
* Weight 4/9 (13 units) in place of 3/7: +0.057, +0.000 and +0.085 LSB.
* Unit width 0.6, 1.3 and 1.6 um: +0.041, -0.020, +0.069; +0.020, -0.037,
  +0.049; +0.012, -0.049, +0.044 LSB. Every choice leaves a spread of about
  0.09 LSB between ss_cold and ff_hot, and the drawing adds about +0.01.

The 45-degree crossings move by at most 0.013 LSB. The row stays listed
with its figure.

25. Array and folder poles
--------------------------

The project's rows ask for 700 MHz from the array and the folder at every
corner. The first cut had 228 and 216 MHz at ss_cold with W 12 array gates.
The offset budget needs array gates of WL 40 um2, folding pairs of 30 um2
and twenty comparator units on each folder output. Three attempts were
recorded at ss_cold (stage_ac):

* W 24 array gates at 60 uA a pair, W 16 folding pairs: 163 and 118 MHz.
* W 40 array gates at 80 uA a pair, W 30 folding pairs, loads halved in
  resistance with the constant-gm bias: 133 and 167 MHz.
* The same with the drawn comparators (50 fF on each folder output from
  their units): 134 and 140 MHz.

The array's gain-bandwidth is its gm over its output capacitance (about
150 fF of drains, the folding pair's gate and the coarse input), so 700 MHz
at a gain of 3.4 needs about four times the array current, some 9 mW more,
beyond the 15 mW limit; the folder is bound the same way by the comparator
gates that the comparator offset budget sets. Both rows stay listed. The
10 MHz row is met with margin on transistors (36.9 dB at tt in a 128-point
transient of the review) and the coarse-to-fine skew is matched (note 22).

26. Calibration that follows comparator 1
-----------------------------------------

The search decides from comparator 1 on T33 and T31. Its output there
spreads by about 15 mV sigma over mismatch samples (0.2 LSB), while one trim
step moves it by 0.33 to 0.36 mV, so the reach of -8 to +7 steps covers
about 0.2 sigma. The mismatch of folder B against folder A is small by
construction, since both share one bias line and their loads match to
0.1 %. The trim reach was compared over the 24 samples of the linearity
bench (``signoff sim ... linearity --samples 8`` at each corner with the
DAC unit and base scaled): reach 2 %, 4 % and 8 % railed in 22, 21 and 18
samples, and the worst DNL and INL after calibration differed by less than
0.01 LSB between the three. The reach of -4 to +3.5 % in 0.5 % steps was
kept, which bounds the rotation of the 45-degree thresholds to 0.05 LSB.
Without mismatch the calibrate bench ends at code 1001 at ss_cold, but at a
rail at tt and ff_hot, where the search restored 1000 (sign-off run of
bf4cd3d). Comparator 1's own systematic error there (+0.045 and +0.071 LSB,
interpolation bench) lies beyond the reach of about 0.024 LSB. The search
was therefore redesigned with the comparator offset trim
(``doc/calibration.rst``).

27. Two benches on a removed bias net
-------------------------------------

When the on-chip start-up core was removed, bench/input_settling.sp and
bench/offset_latch.py still fed the bias cell from the net istart, which
nothing drove any more. Every operating point then failed with a singular
matrix at ibias, so the four rows of these benches gave no value in the
sign-off run of ``.ci/run`` on 133a52a. Both now take the bench's ibias.
Rerun at the three corners (24 samples for the latch), input_residual and
ladder_kickback are met, and the two latch offset rows miss their 1.5 mV
budget with 1.83 and 1.92 mV at ff_hot.

28. Comparator offsets above their budget
-----------------------------------------

The budget gave the comparator preamplifier 2.0 mV and the latch 1.5 mV at
the comparator input. With five W 1 L 1 regular-Vt units a side the
preamplifier reaches 2.89 mV (comp_equal) and 2.56 mV (comp_weighted) at
ff_hot, 24 samples, extracted cells, and 2.3 to 3.0 mV on the schematic
cell over 8 samples at tt, so the drawing does not cause it. The latch
gives 1.83 and 1.92 mV. Referred through the folded slope of about
30 mV/LSB these are 0.1 and 0.06 LSB, and DNL and INL are met with 0.56 and
0.55 LSB over 8 samples at every corner. Meeting the budget would take
about twice the unit area, which adds to the folder load that already
holds the folder pole to 140 MHz (note 25). The four rows stay listed.

29. Supply bench time
---------------------

The supply bench solved a fresh operating point in gmin stepping for each
of two ac runs at each of its 70 threshold paths, about 230 s a sample at
tt and 134 CPU minutes over its 24 samples in the sign-off run. Each path
now gets one ac run with the ripple alone, and its gain is the sweep's
slope scaled by the ac gain measured at the worst path, where the
operating point is also checked. A sample takes 110 s, and the two tt
samples tried gave the same ripple to the last digit (0.0610 and
0.0660 mV).

30. Trim cascodes too short for the drawing
-------------------------------------------

The sign cascodes of the comparator trim were first drawn at L 0.15, and
the cell's extraction shorted trim to sp and sn. The gate and drain m1 stubs
of a device share one channel of the drawing, and even L 0.5 left them 5 nm
inside the m1 space. The cascodes are now W 0.42 L 0.52, and
``signoff run signoff/comparators.toml`` passes on both cells.

31. Paired port labels on the partner's lane
--------------------------------------------

With the cascodes drawn, LVS reported sp and sn shorted. The layout script
placed the label of a net that shares a lane with its partner on the first
part of that lane, which could belong to the partner. The label now sits on
the net's own part, and a test in ``tests/test_layout.py`` holds it.

32. Trim unit spread over corners
---------------------------------

A trim unit mirrored from the comparator tail line follows the tail
current, which moves 1.8 times from ss_cold to ff_hot while the cell's 1/Gm
stays near 1.55 mV/uA, so the step moves with it (design review fault 36).
A single W 2 L 8 unit gave 1.0 uA, a 1.55 mV step. Two W 2 L 10 devices in
series give 0.29, 0.37 and 0.46 uA at ss_cold, tt and ff_hot (a spread of
1.54), and with 31 units the comp_trim bench gives a step of 0.41 to
0.72 mV and a range of at least 14.0 mV over 8 samples at every corner
(extracted comparators, schematic comp_trim).

33. Fold-line gates wired in the wrong order
--------------------------------------------

The first line_zero netlist listed its devices as drain, source, gate, so
the fold lines sat at 1.10 and 0.41 V in the operating point that stage_ac
echoes. The device order was corrected, as in note 1.

34. Zeroing residual from metastable latches
--------------------------------------------

The line_zero bench first read 0.069 mV of difference on a zeroed pair at
ss_cold. The SR latches start metastable at the operating point, resolve
near 9 ns and kick the lines by about 30 uV. The residual is now taken from
the operating point at a relative tolerance of 1e-6, which gives 11 to
14 nV, and the zero edge of the settling transient moved to 20 ns.

35. Fold-line gate size
-----------------------

A series gate adds its resistance times the comparator gates behind it and
its own capacitance times the folder load. In stage_ac at ss_cold, against
ideal lines, the added delay was 0.36 ns at W 8, a flat 0.27 ns from W 12
to W 24 and 0.42 ns at W 48, so the low-Vt pfet is W 16 (L 0.35) with a
W 0.5 nfet beside it. With the gates in, coarse_skew was 0.51 to 0.55 ns
until the coarse capacitors were enlarged (note 22): W 4.5 gives 0.11,
0.11 and 0.19 ns at tt, ss_cold and ff_hot, and W 5 turns it negative at
ss_cold. folder_pole fell from 139.6 to 114.0 MHz at ss_cold, and
comparator_pole from 1111 to 1078 MHz (extracted comparators).

36. Trim node floating at magnitude zero
----------------------------------------

At magnitude 0 the trim node carries no current and floats up to about
1.33 V behind the conducting sign cascode. A first unit then takes 10 to
14 ns to pull it down to within 10 % of a step, while a step from 1 to 17
units settles in about 5 ns (hand transient of the schematic comp_trim).
Only an LSB trial from magnitude 0 is affected, and only its first vote,
which the majority of three absorbs.

37. Co-simulation outputs beyond bit 31
---------------------------------------

With the logic's output vector at 61 bits, the smoke deck read comparator
7's trim as 61 instead of 63. ngspice 45's d_cosim shim tests each output
bit with an int mask, which fails from bit 32 up. The wrapper now hands the
vector out through two ports of 30 and 31 bits, and ``make cosim`` stops
when vlnggen lists them in the other order (``ngspice -b
tests/cases/cosim_smoke.sp``).

38. Constant bit selects in the logic's combinational block
-----------------------------------------------------------

Icarus warned about constant bit selects inside ``always_comb``, and the
model's runner treats any compiler output as an error. The selects moved
into continuous assignments.

39. Offsets planted through scalar task arguments
-------------------------------------------------

Icarus has no unpacked-array task ports, so the logic bench plants each
comparator's offset in the ideal model through scalar arguments.

40. Model offset test and the trim
----------------------------------

The model's test of a planted 10 mV comparator offset lost it to the new
trim, which cancelled it. The test now plants an offset beyond the trim's
range, so that a known 10 mV is left after calibration.

41. Trim cell's sign strap short of its contact
-----------------------------------------------

The first drawing of comp_trim had the sn strap on li start 5 nm above the
inverter contact's li. Magic and KLayout reported li spacing and enclosure
errors, and LVS found sn cut off from its two gates. The strap now overlaps
the contact (``signoff run signoff/comparators.toml``).

42. Dummy units kept by LVS
---------------------------

The dummy rows at both ends of the unit column have drain, middle and
source on vss but their gates on the nbias plates. Netgen removes only a
dummy whose gate is shorted as well, so the layout held one more device than
the schematic. The schematic now lists the four dummies as loads on nbias.

43. Unit rows too far from a tap
--------------------------------

Magic reported 30 latch-up spacing errors, because the left ends of the
unit rows lay 21 um from the only tap column. A second tap column on the
left, strapped to vss on m1, cleared them.

44. Trimmed flip search on a refused code
-----------------------------------------

A unit test of the trimmed offset bench on a stand-in session found that,
after the trim search refused its last trial, the code sources kept that
refused code during the flip search, so the residual read one step off. The
flip step now sets the code found again. Each trial in the bench is held for
three cycles and judged by its last decision, because a step from magnitude
0 takes up to 14 ns (note 36); over 72 samples no trial's settled decision
differed from a majority of its three.

45. Folder B search read at the 45-degree comparator
----------------------------------------------------

With the comparator offsets trimmed, the search on comparator 1 at
threshold 33 still ended at 0000 without mismatch at tt and ff_hot
(interpolation bench, calibrated, commit 5dcb1ac). Comparator 1's error
there (+0.045 LSB at tt) is the folded shape's, not B/A. A shape error moves
comparators 1 and 5 against 3 and 7, while B/A moves 1 to 3 against 5 to 7,
so the search spent B's amplitude on the shape. At tt its 0000 took
comparators 3 and 5 from 0.036 to 0.060 LSB and the 45-degree pair from
0.005 to 0.030 LSB, and comparator 1 only came to 0.018 LSB.

Comparator 2 weighs A and B equally. A B/A error moves its threshold by
about 0.009 LSB a percent, the most of any comparator, and the shape leaves
it within 0.013 LSB at every corner. The ladder therefore brings out T34 and
T30 for the calibration input in place of T33 and T31, and the logic votes
on fine[2]. The sequence and its 57 cycles are unchanged.

A single threshold still carries comparator 2's trimmed residual (zero to
one comparator trim step, up to about 0.03 LSB at Vd) and its latch offset,
which the fold-averaged means cancel. At ff_hot this reading ended at 0000
with the 0.5 % step (note 46). With the 1 % step the interpolation bench
(commit of note 46, no mismatch) ended as below.

======== ====== ========================= =========================
Corner   Code   Comparator 2 before/after 22.5-degree worst before/after
======== ====== ========================= =========================
tt       0111   +0.000 / -0.007 LSB       0.041 / 0.044 LSB
ss_cold  1000   -0.011 / -0.011 LSB       0.017 / 0.017 LSB
ff_hot   0100   +0.010 / -0.016 LSB       0.069 / 0.069 LSB
======== ====== ========================= =========================

The search now ends inside its range at every corner. Comparator 1's
22.5-degree error after calibration is +0.035, -0.016 and +0.049 LSB, so the
0.02 LSB asked of it is missed at tt and ff_hot. That error is the shape's
(note 24). The same 1 % hardware was run with the search on comparator 1 at
T33 and T31, as the specification describes it (interpolation bench in a
scratch copy, no mismatch):

======== ============ ============ ============ ============
Corner   Code         Comparator 1 Comparators  Comparators
                                   3 and 5      2 and 6
======== ============ ============ ============ ============
tt       0001         -0.003 LSB   0.079 LSB    0.057 LSB
ff_hot   0000 (rail)  +0.027 LSB   0.090 LSB    0.044 LSB
======== ============ ============ ============ ============

Nulling comparator 1 with B/A takes comparators 3 and 5 to about twice
their error and the 45-degree pair past the 0.05 LSB of angle_45_drift, and
at ff_hot a reach of about -17 % would be needed. The search therefore
stays on comparator 2, which departs from the specification's 22.5-degree
crossing, and the departure is listed in ``signoff/pending``.
angle_22_drift stays listed at ff_hot.

46. Folder B trim step
----------------------

The 0.5 % step gave a reach of -4 to +3.5 %. Without mismatch at ff_hot the
null of the reading at threshold 34 lay at about -4 % (comparator 2 at
+0.027 LSB with its latch offset at 1000 against 0.0035 LSB a code), so the
search ended at 0000. The step is now 1 %: the DAC's units are W 8 L 4 on
the W 4 reference diodes, the trim line's base is 43.2 uA (eight units),
folder B's main tails are W 8.4 (84 %), and each trim device is W 2 L 4.
At twice the current the larger trim device keeps its share of a half-tail's
mismatch near the 0.4 % of the W 1 L 2 device. At tt the trim_dac bench gave
a step of 0.95 %, a reach of -7.6 to +6.6 %, monotonic, settling in 5.3 ns,
and offset_folder gave folder B 2.04 mV sigma over 24 samples (limit 3 mV).
Design note 26 found DNL and INL unchanged within 0.01 LSB for reaches of
2 to 8 % in mismatch samples, where the search mostly ends at a rail.

The ideal model's calibration input sits exactly on comparator 2's
threshold at 1000, so its truncating search ends at 0111, one step low.
With 1 % steps that moves comparators 1 to 3 and 5 to 7 by up to 0.009 LSB,
and the ideal-threshold test allows two steps of its 1/64 LSB grid.

47. Folder B search with mismatch
---------------------------------

trim_error compares the search's code with the code that nulls
(e1 + e3 - e5 - e7) / 4 over folds 1 to 6, in steps. Its limit is one code,
the resolution of the search. A reading of one threshold cannot meet it in
a mismatch sample, and the arithmetic is as follows.

* Local array and folder error at one threshold after the comparator trim:
  about 0.16 LSB sigma (threshold 33, 24 samples of the sign-off run of
  1a75251 with comparator 1's alternating part removed).
* Comparator 2's trimmed residual and noise: about 0.02 LSB rms, and 0.02
  LSB a decision.
* Sensitivity of threshold 34 to B/A: 0.009 LSB for each 1 % code.

The search's code therefore scatters by about 18 codes sigma around the
best code, against a range of 16 codes, and ends at a rail in most samples.
A reading of N thresholds divides the local part by the square root of N.
One code at three sigma needs 0.003 LSB sigma, N near 3000, while the 64
cycles hold seven cycles after the 57 used, not one more threshold with its
settling and votes. Three attempts were recorded.

======================================== ========================================
Attempt                                  Result
======================================== ========================================
Comparator 1 at threshold 33, 0.5 %      linearity bench, 3 corners x 8 samples
steps (first cut of this calibration)    (frontend branch, commit 424b468): code
                                         error 0 to 14, missed in 21 of 24
Comparator 2 at threshold 34, 1 % steps  linearity bench in the sign-off run of
                                         18ae201: code error 1 to 11, missed in
                                         22 of 24, rail in 10 of 24
Twelve 45-degree thresholds, (e2 - e6)   trim_error_averaged of the same run: 0
/ 2 over folds 1 to 6, emulated from     to 3, within one code in 21 of 24
the bench's two sweeps, not built
======================================== ========================================

The averaged reading comes within one code in most samples, as the
arithmetic expects for twelve thresholds (about 0.05 LSB sigma, some five
codes, of which the fold-averaged comparator offsets leave less). It would
need twelve calibration inputs and about 60 more cycles, beyond the 64 of
calibration_cycles. The single reading's code is no better than holding
1000 (within one code of the best in 2 of 24 samples, against 6 of 24 for
1000), so with mismatch the search bounds its harm by its reach and does
not trim B/A. DNL and INL after calibration are dominated by the comparator
trims and stay well inside their rows (dnl_3sigma 0.31 LSB, inl_3sigma
0.53 LSB at worst). The row stays listed.

48. Planted DAC fault after the unit resize
-------------------------------------------

The sign-off run of 18ae201 stopped its fault check with an error: the
patch of the planted trim DAC fault still named the W 4 unit lines, which
the 1 % step had made W 8 (note 46), so it no longer applied. The patch was
made again on the new lines, removes the same four MSB units, and applies
with every other planted fault.

49. Fine path too slow for a 25 MHz input
-----------------------------------------

With the 1.8 kohm folder loads, the fold lines' pole was 114 MHz at ss_cold
(stage_ac, comparators extracted) and the model missed sndr_25mhz by 2 to
4 dB. At 25 MHz and -0.5 dBFS the folded signals run at up to about
310 MHz, where a pole's delay is shorter than at low frequency, so the
crossings of fast folds move against those of slow ones. stage_ac at
ss_cold with schematic comparators (139.5 MHz) located the load of the
folder output by taking one part away at a time: comparator input units of
W 0.5 L 0.5 in place of W 1 L 1 gave 208.9 MHz, folder pair drains without
junctions 147.6 MHz, no fold-line wire 147.9 MHz, and on top of the small
units and bare drains, ideal series gates 276.5 MHz and half-width folding
pairs 269.5 MHz. Extraction of the comparator cells took 139.5 down to
114.0 MHz. The comparator gates, the folding pairs and the load resistance
were the levers.

The change was made in two steps on branch fast, each checked with
stage_ac at the three corners and the model bench. The table below gives
both, with the floorplan's wire loads and the comparators extracted.

=================================== ============= ============= =============
Step                                Folder pole   Array pole    Model
                                    ss_cold, MHz  ss_cold, MHz  sndr_25mhz
=================================== ============= ============= =============
Before (W 1 L 1 units, 1.8 kohm,    112           138           31.3 dB worst
W 30 pairs)                                                     of 24
Units W 0.7 L 0.7, loads 0.9 kohm   249           139           35.37 to
                                                                36.26 dB,
                                                                34.75 dB in
                                                                ss_cold
                                                                sample 6
Folding pairs W 20, loads 0.7 kohm  323           177           35.10 to
                                                                36.07 dB at
                                                                ss_cold
=================================== ============= ============= =============

After the first step, ss_cold sample 6 missed by 0.25 dB. Its parameter
file, run by hand in the model with the folder pole scaled and the skew
held, gave 35.18 dB at 1.2 times the pole, 35.38 dB at 1.4 and 35.70 dB at
2.0 times, and 34.96 dB without comparator noise; the skew between 0 and
0.3 ns made no difference. The second step therefore went for the pole.

The input units are W 0.7 L 0.7 (half the gate area), and W/L of 1 keeps
their gm. The untrimmed comparator offset grew from 3.46 to 4.6 mV sigma
at ff_hot (offset_latch, 24 samples, first step), 16.1 mV at 3.5 sigma
against a trim reach of 21 mV there, and about 13.8 mV at ss_cold against
14.6 mV (comp_trim, 8 samples). W 0.5 L 0.5 would have put ss_cold beyond
the reach. The trimmed offset was 0.40 and 0.37 mV sigma at ff_hot (limit
0.6 mV). The folding pairs are W 20 L 1 in four fingers, which lowers
their gate load on the array outputs and their drains on the folder
outputs, and raises the folder offset by about 1.2 times (limit 3 mV at
the folder input). The 0.7 kohm loads lower the folded slope to 10.8 to
11.7 mV/LSB (folder_dc, from 28 to 32) and raise the fold lines to 1.56 to
1.67 V, where the comparator pairs and the series gates have more headroom
than before. The comparator noise of about 0.55 mV then costs about 0.2 dB
at 25 MHz. The block benches that hold the comparators at the folder level
moved from 1.26 to 1.35 V to 1.61 V, and the delay decks from 4 mV to
1.1 mV, which is 0.1 LSB at the new slope.

A source follower on each fold line was set aside: it would drop the lines
to about 0.8 V, below the comparator pairs' range, and draw about 0.7 mW,
which the 15 mW limit does not leave. A cascode on the folder outputs would
remove only the drains, worth a few percent.

50. Coarse path left behind by the faster fine path
---------------------------------------------------

With the fine path faster and the coarse delay capacitors still at W 4.5
L 2, the fine path led by 0.85 ns at ss_cold (skew -0.85 ns, schematic
comparators) and the model gave sndr_25mhz of 22.7 dB at tt. At the peak
slew of a full-scale 25 MHz input (5 LSB/ns) 0.85 ns is about 4.3 LSB,
beyond the fold correction of 4 LSB. The capacitors went to W 1.6 L 2 for
the first step of note 49 (skew 0.17 to 0.20 ns) and to W 1.2 L 2 for the
second (0.13 to 0.14 ns over the corners), positive as the coarse_skew row
needs.

51. Wire loads from the floorplan
---------------------------------

The wire loads had been estimates. The floorplan (doc/floorplan_table.rst,
made by doc/floorplan.py) places the ladder, the array quads in tap order,
the coarse comparators in line with the outputs they read, the folders as
strips along the array, the fold-line gates at the middle of the folder
outputs and the fine comparator bank with each comp_trim above its
comparator. Drawn cells take their size from their GDS and the others are
estimated from their devices with the drawn cells' packing factor. Each
net's capacitance is its route length times the kit's area and fringe
capacitance of its metal (nominal Magic extraction values), without
coupling. The loads that moved most are the inputs (60 to 33 fF), the
folder outputs inside the folders (15 to 40 fF along the 460 um strip),
the fold lines (30 to 20 to 25 fF of met4), the clock (100 to 60 fF) and
the comparator trim bits (5 to 26 fF). New loads were added on the ladder
taps, the balance pair and the bias lines. On the 1.8 kohm folders the
floorplan moved the array pole up by 3 % and the folder pole down by 2 %.

52. Trim reach after the unit shrink
------------------------------------

The comparator trim was sized for 3.4 mV sigma of untrimmed offset, and
ctrim_range asked for 12 mV, 3.5 times that. With the W 0.7 L 0.7 units
the untrimmed offset at ss_cold is 4.25 to 4.27 mV sigma (offset_latch,
24 samples, in the review of section 8 of the design review), 14.9 mV at
3.5 sigma, and the reach was 14.55 mV in the worst of 8 samples. The
comp_trim units are now two W 2 L 9 devices in place of W 2 L 10, about
11 % more current a step, and ctrim_range asks for 15 mV. The largest step,
0.73 mV at ff_hot before, stays under the 0.85 mV of ctrim_step. The
planted fault that swaps sp and sn was made again on the new comment lines
of comp_trim.spice, so that it applies.

53. Folder load mismatch at the small loads
-------------------------------------------

The 0.7 kohm loads of design note 49 were first drawn at w 8 l 16.7, a
third of the area of the 1.8 kohm loads. offset_folder at ff_hot (24
samples, commit 17c73f2) then gave 3.00 mV sigma for folder A and 3.14 mV
for folder B at the folder input, against the 3 mV of folder_offset and
folder_b_offset, which both rows had met. The pairs at W 20 account for
about 2.6 mV of B, and the load mismatch for the rest, because the drop
falls with the load but the folder gain falls with it too. The loads are
now w 16 l 33.4, the same resistance at four times the area, which gave
2.00 and 2.34 mV at ff_hot with the folder pole at 320.6 against 322.9 MHz
at ss_cold (stage_ac). The wider heads lower the resistance by about 3 %,
and the folded slope with it (10.4 to 11.3 mV/LSB in folder_dc). The miss
was found by offset_folder on branch fast after the sign-off run of
17c73f2 had started, and that run was stopped.

54. sndr_25mhz after three attempts
-----------------------------------

With the loads of note 53 the model bench on commit d352130 (8 samples at
each corner) gave sndr_25mhz of 35.23 dB at worst at tt, 35.15 dB at
ss_cold and 34.98 dB at ff_hot, where one sample misses the 35 dB stretch
row by 0.02 dB. The three attempts were the two steps of note 49 and the
wider loads of note 53. The model's folder pole in those samples is 298 to
361 MHz, and in the parameter file of ss_cold sample 6 of the first step a
pole 1.4 times higher gained 0.6 dB, while the comparator noise, at about
0.05 LSB with the 11 mV/LSB slope, costs about 0.2 dB. What is left is the
static error of each sample (its 10 MHz SNDR is 35.2 to 36.5 dB). A further
step would need a faster folder without a smaller slope, such as less gate
load per comparator, which the trim's reach (note 52) does not leave at the
present unit size. The row stays listed with its figure.

55. Folder B search at its rail without mismatch
------------------------------------------------

Since design note 49 the calibrate bench (clocked, logic in the loop) ends
the folder B search at its rail 0000 at tt, ss_cold and ff_hot without
mismatch, in the ``.ci/run`` of commit 10771fa as in that of 17c73f2. The
same run shows two causes.

The first is an error that exists only while the lines are zeroed, which the
comparator trims take up. In the calibrate bench comparators 0 to 4 trim to
2 or 3 steps of one sign (codes 34 and 35) and comparators 5 to 7 to 0 or 1
step, where the static sweeps of the interpolation bench find no step.
While zero is high, an and bn are cut from the folders and reach ap and bp
only through the W 1 shorting gates, while ap and bp stay on their W 16
series gates, so the latches' kickback moves an and bn further than ap and
bp. Comparators 0 to 4 take both pairs with the n line on the same side and
see the whole difference. Comparators 5 to 7 take one pair reversed, where
the two cancel. The trim then carries about 2 mV (0.2 LSB of the folded
signal) of false correction into normal operation, comparator 2 included,
and the search reads comparator 2.

The second is the search's reach. At threshold 34 it is about +-0.07 LSB at
0.009 LSB a code, no more than one comparator trim step (0.8 mV, 0.07 LSB at
11 mV/LSB). The interpolation bench's static search in the same run ended
at 0111 at tt, 1100 at ss_cold and at the rail 0000 at ff_hot.

Two changes to line_zero alone were simulated with the calibrate bench
without mismatch (``signoff sim`` in worktrees of commit 10771fa, line_zero
from its schematic, comparators extracted). The table gives the comparator
trim magnitudes and the search's final code.

=============================== =========================== ==================
line_zero                       trim steps, comparators 0-7 code tt/ss_cold/ff_hot
=============================== =========================== ==================
As built, W 1 shorting gates    3 2 3 2 3 0 0 1 (tt)        0000 0000 0000
Shorting gates W 32             1 0 1 0 1 0 0 0 (tt)        0010 0100 1001
Symmetric zero gates            0 at every corner           1110 1011 0000
=============================== =========================== ==================

The symmetric arrangement connects an to ap_f through a W 16 gate like ap's
own series gate while zero is high, with an always-off dummy of the same
size from ap to an_f so that both lines and both folder outputs carry the
same junctions (and B alike). It removes the false trim and settles the
zeroed lines in 2.4 to 2.9 ns (line_zero bench, 2.9 to 3.3 ns as built),
but the search then rails at ff_hot for the second cause. The W 32 gates end
inside the range at all three corners only because the step left on
comparator 2 happens to offset the ff_hot error. The fix is therefore the
symmetric zero gates together with a wider folder B step (2 % a code, about
+-0.14 LSB at threshold 34), which changes trim_dac, the model's trim step
and the trim_error arithmetic of design note 47. It is not yet in the
netlists, and calibration_rails stays in ``signoff/pending``.

56. Folder B search inside its range: zero gates and a 2 % step
---------------------------------------------------------------

Design note 55's fix is built. line_zero drives an from ap_f (and bn from
bp_f) through a W 16 gate while zero is high, with an always-off W 16 dummy
from ap to an_f (and bp to bn_f); the W 1 shorting gates are gone. Folder
B's main tails go from W 8.4 to W 7.6 (76 %), with the trim line at 8 % plus 2 % a
code, so code 1000 still matches folder A and the search reaches -16 to
+14 % (trim_dac bench: 2.03 to 2.04 % a code, -16.3 to +14.3 % at the ends
over the three corners). The trim DAC's unit is 10.8 uA from a 21.6 uA
reference.

Failure on the way. With the unit doubled and the W 1 steering switches
kept, the MSB's 86 uA left its eight units in triode: code 1000 stood only
0.2 steps above 0111 (DAC DNL 0.6 to 0.77 steps) and the 1000 to 0111 step
settled in 47 to 77 ns against the 25 ns of trim_settle (trim_dac bench,
three corners). Switch widths now follow the bit's current, W 1, 1, 2 and
4, at most 22 uA a um; the DNL is 0.013 steps at worst and every step
settles in 3.9 ns.

Without mismatch (``signoff sim`` on the branch of this change, comparators
extracted, line_zero and the trim DAC from their schematics):

============ ============================ ================= ==================
Corner       calibrate bench (clocked)    comparator trims  interpolation bench
============ ============================ ================= ==================
tt           1010 in 57 cycles            all 0 steps       0111
ss_cold      1001 in 57 cycles            all 0 steps       1001
ff_hot       0011 in 57 cycles            all 0 steps       0010
============ ============================ ================= ==================

The search now ends inside its range at every corner, with no false
comparator trim. At ff_hot it follows the reading at threshold 34 to code
0010, about -12 %, while comparator 2's mean error over folds 1 to 6 was
+0.019 LSB at 1000: the reading carries comparator 2's sub-step offset and
the local shape at that threshold, which one reading cannot tell from B/A
(the second cause of design note 55). Comparator 2 then ends at -0.054 LSB,
over angle_45_drift's 0.05 LSB, where the rail at 0000 (-8 %) had held it
at about -0.03 LSB; angle_22_drift at ff_hot goes from 0.078 to 0.100 LSB.
The fix is the reading that section 3 of the issue "Offsets trimmed at
start-up and a calibration that acts" describes, comparator 2 on a rising
and a falling fold so that its offset cancels, not built; angle_45_drift
stands in ``signoff/pending`` with this figure.

With mismatch, in the ``.ci/run`` of ce81f53 (24 samples, extracted
comparators), the search ended at a rail in 9 of 24 samples (17 in the CI
of 10771fa) and 0 to 10 codes of 2 % from the best code (0 to 12 of 1 %).
Its wider reach lets the one reading's local error move B further, so
mean + 3 sigma after calibration rose to 0.42, 0.36 and 0.41 LSB of DNL
(0.35, 0.32, 0.37) and 0.59, 0.58 and 0.67 LSB of INL (0.51, 0.52, 0.62) at
tt, ss_cold and ff_hot, inside dnl_3sigma and inl_3sigma. folder_b_offset
went from 2.336 to 2.366 mV at ff_hot, as the trim devices now carry 24 %
of B's tail current in place of 16 %. The power row went from 13.12 to
13.41 mW, most of it the trim DAC's doubled units, which run whether
steered or dumped.

57. CI time
-----------

The CI of a commit must end within 7200 s, and the run of 596c1ce did not.
Single runs at tt on 8 busy cores (``signoff sim``, one thread each) took
62 and 63 min for the two transistor sines, 32 min for ramp and for
ramp150, 13 to 16 min for carry and power, 8 min for calibrate, and about
5.5 min a sample for linearity and for the model bench; with 24 samples of
each of those and 72 of each offset bench the spec group holds about 930
core-minutes.

* The whole-circuit decks (bench/fixture.spice) used ngspice's default
  sparse solver; the command benches' decks already used KLU. On 100 ns of
  the calibrate deck KLU cut the factor and solve time from 23.7 to 6.5 s
  of 70 s with the same 856 time points, and the full 800 ns calibrate
  deck at tt gave the same codes and trims at every sample point as the
  sparse run. Every deck now sets ``.option klu``.
* Device bypass (``.option bypass=1``) cut the same 100 ns from 45 to 29 s,
  but it skips a device's evaluation while its terminal voltages move less
  than the relative tolerance, about 1 mV at these levels: on two
  linearity samples the preamplifier crossings agreed within 0.03 mV, the
  latch offsets moved by up to 0.2 mV and one sample's DNL after
  calibration by 0.015 LSB, and a folder B code moved by two. It is not
  used.
* signoff hands runs to its cores in the order of the rows that need them,
  the locked rows first. The sine rows stood last, so the two longest runs
  began when every other run had been handed out and ran nearly alone at
  the end. With KLU and the sine rows first among the project's, the
  ``.ci/run`` of ce81f53 in a clean clone ended its spec group in 5766 s:
  the locked rows' runs were handed out by 51 min, the sines then took 43
  and 44 min and ended 96 min in, while the other project runs ended at 90
  min on the six cores left to them.

The spec group is then bound by its total work (about 750 core-minutes)
and by the sine chain together, and the whole CI took about 113 min
against the 120 min allowed. The two sine rows are therefore run outside CI
by ``make sines`` as the range crossings are by ``make crossings``. The
rows moved to sines/spanfold_sines.toml, which includes the sign-off
configuration and adds them, and ``signoff sim`` of that file with the two
benches judges them and fails on a miss. The benches stay in
signoff/spanfold.toml with no row, so ``signoff run`` leaves them out, and
the figures of each ``make sines`` run go into the README. Without them the other runs of ce81f53 would have
taken about 80 min on eight cores. The offset rows keep their 24 samples,
since fewer samples would judge the same limits on a wider spread of the
estimate.

58. Calibration after power-up
------------------------------

* Failure: rst_n released soon after power-up calibrated on unsettled tail
  bias. nbias_cmp feeds the comparator tails and every comp_trim unit
  through the bias cell's 60-square res_high_po filter (XRFC) and a large
  gate load, and every deck of the project started from a settled
  operating point, so none released reset before it settled. In
  ``make powerup`` on 1ff58f6 (comparators extracted, the rest schematic,
  no mismatch), rst_n released 100 ns after the supplies left nbias_cmp
  0.61 to 0.70 V low and all nine trims and all five dc readings wrong at
  tt, ss_cold and ff_hot.
* Fix: no circuit change. The datasheet's operating conditions give the
  least wait from the supplies to the release of rst_n, taken from that
  run.
* Left open: at ff_hot, folder B ends one 2 % step from the settled start's
  code after waits of 15 to 30 us (runs by hand of the same bench and
  ``make powerup``), with the bias settled; the search's decision on
  trial 0100 falls within charge on the comparators' internal latch nodes
  that a start from 0 V leaves otherwise than the operating point
  (powerup_ff_hot in the pending list).
