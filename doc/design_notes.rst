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

============  ========  ===========  ==============  ===================
Degeneration  Corner    A peak (mV)  End error (LSB) 22.5 deg mean (LSB)
============  ========  ===========  ==============  ===================
1.0 kohm      tt        95.6         0.036           0.000
1.0 kohm      ss_cold   122.4        0.030           -0.116
1.0 kohm      ff_hot    61.2         0.106           +0.025
1.75 kohm     tt        86.8         0.046           0.000
1.75 kohm     ss_cold   118.0        0.035           -0.064
1.75 kohm     ff_hot    52.0         0.156           -0.007
2.5 kohm      tt        76.9         0.059           0.000
2.5 kohm      ss_cold   111.7        0.040           -0.019
2.5 kohm      ff_hot    42.9         0.233           -0.028
============  ========  ===========  ==============  ===================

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
of small_units from 1.5 to 2.2 at tt (doc/weight_sweep.py, its output in
doc/weight_sweep.csv) put the crossings on their places at 1.92, now the
default. At ss_cold the same weight leaves them 0.18 LSB off over folds 1 to 6
(doc/crossing_drift.csv) and 0.174 LSB over every threshold in the sign-off
run of the interpolation bench, which is listed.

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
