Comparators and buffers
=======================

1. Design
---------

Each of the fifteen comparators is a resistively loaded two-pair
preamplifier followed by a StrongARM latch and a NAND SR latch. The two
source-coupled nfet_01v8_lvt pairs have their own tails and share one
res_high_po load pair on vdda, so the preamplifier output is proportional to
gm_a (ap - an) + gm_b (bp - bn). The StrongARM latch runs on vddd. It
evaluates while clk is high and resets while clk is low. The SR latch holds
the decision through the reset phase and past the next rising edge, until
the next decision replaces it. out is high when the weighted input sum is
positive.

The StrongARM outputs reach the NAND pair through two inverters on each side.
A NAND input loads its net with a gate capacitance that depends on the state
of the latch. Without the inverters, this imbalance repeated the previous
decision against a 1.4 mV input.

comp_equal has two equal pairs, each with a 30 uA tail. comp_weighted has a
large pair a and a small pair b, and the small pair's share of the 60 uA is
set by the parameter small_units. The input devices of comp_weighted are
scaled with their tails, so both pairs run at the same gm/ID. The gm ratio
then follows the tail ratio at every corner, and at ss_cold and ff_hot it
stays within 1.6 % of its tt value.

Every tail is a nfet_01v8 at L = 1 um whose width is a multiple of the 2 um
bias diode (nbias, 10 uA). The tails run 6 % above the nominal ratio at tt,
because the 2 um diode carries less current per um than the wider tails.
comp_equal and comp_weighted draw the same total within 1 %, so their loads
and output common modes match.

digital_buffer is two inverters sized for an XSPICE bridge input and 50 fF of
wire. clock_buffer is a four-stage tapered chain that drives the clk pins of
the fifteen comparators and 100 fF of wire.

2. Ports
--------

The table below lists the ports of the four cells.

=============== ============================================= =====================================
Cell            Ports                                         Parameter
=============== ============================================= =====================================
comp_equal      vdda vddd vss ap an bp bn clk nbias out outb
comp_weighted   vdda vddd vss ap an bp bn clk nbias out outb  small_units = 1.92 (small tail, units
                                                              of 10 uA, large tail takes the rest
                                                              of 6)
digital_buffer  vddd vss in out
clock_buffer    vddd vss in out
=============== ============================================= =====================================

3. Device sizes
---------------

The table below gives the sizes of comp_equal. comp_weighted differs only in
its preamplifier pairs and tails, which are listed separately. Widths and
lengths are in um. The operating points are at tt with 1.35 V input common
mode.

===================== ========================= ============ ===================================================
Device                Type                      W / L        Reason
===================== ========================= ============ ===================================================
XRP, XRN              res_high_po               1 / 22       7.6 kohm, gain 3.9, output common mode 1.56 V
XMA1/2, XMB1/2        nfet_01v8_lvt             4 / 0.25     15 uA, gm/ID 17.8, fT 10 GHz, 6 mV pair offset
XTA, XTB              nfet_01v8                 6 / 1        three diode units, 30 uA, Vdsat 0.18 V
XS0                   nfet_01v8                 2 / 0.15     clock switch
XS1, XS2              nfet_01v8_lvt             3 / 0.5      latch input pair, 4.9 mV pair offset
XS3, XS4              nfet_01v8_lvt             2 / 0.3      nmos cross pair, sized for offset
XS5, XS6              pfet_01v8                 1 / 0.15     pmos cross pair, no measurable offset weight
XS7 to XS10           pfet_01v8                 0.6 / 0.15   reset
XI1 to XI8            nfet_01v8, pfet_01v8      0.42 to 1.68 isolation inverters
XL1 to XL8            nfet_01v8, pfet_01v8      1 / 0.15     NAND SR latch
cw_op, cw_on          wire load                 2 fF         preamplifier output to latch
===================== ========================= ============ ===================================================

The core uses small_units = 1.92, the value at which the 22.5-degree
crossings of the whole front end fall on their ideal places at tt
(doc/weight_sweep.csv). The cell figures in this section were taken at
1.83, where the cell alone has a gm ratio of 0.413.

The preamplifier pairs and tails of comp_weighted are set by small_units (s)
as given in the table below. Lengths are those of comp_equal.

========================== ================== ================ ==================
Device                     Width              s = 1.83         Tail current at tt
========================== ================== ================ ==================
XMA1/2 (large pair)        4 (6 - s) / 3      5.56
XTA (large tail)           2 (6 - s)          8.34             45.4 uA
XMB1/2 (small pair)        4 s / 3            2.44
XTB (small tail)           2 s                3.66             18.7 uA
========================== ================== ================ ==================

The buffers use nfet_01v8 and pfet_01v8 at L = 0.15 um. Their widths are
given in the table below.

=================== ============================= ==========================================
Cell                nmos / pmos widths per stage  Load
=================== ============================= ==========================================
digital_buffer      0.6 / 1.5, 2.5 / 7            bridge input and 50 fF
clock_buffer        0.6 / 1.5, 1.8 / 4.5,         15 clk pins (5 fF each) and 100 fF
                    5 / 12, 12 / 36
=================== ============================= ==========================================

4. Performance
--------------

The figures below come from the schematic netlists of the four cells, without
mismatch, run by ``signoff sim signoff/spanfold.toml comparator`` at each
corner. bench/comparator.sp holds four small-signal copies with clk low beside
the clocked cells. An operating point gives their tail currents and output
common mode, and an .ac run from 1 MHz to 100 GHz, which bench/comparator.py
reduces, gives the rest of the small-signal figures. Gain and pole are taken
from comp_equal with one differential input on both pairs through 2.5 kohm and
clk low. The pole is the -3 dB frequency of the preamplifier output. Weight is
the ratio of the low-frequency gains of comp_weighted, at the core's
small_units of 1.92, with only pair b and with only pair a driven. The pin
capacitances are taken at 100 MHz. The transient bench clocks both cells at
100 MHz through clock_buffer with thirteen more comparators on clk. It applies
+1.4 mV or -1.4 mV to pair a (0.1 LSB at the first folders' 14 mV per LSB,
0.04 LSB at the present 32 mV per LSB) with pair b at zero, in the
order ``+ + - - + - + -``, and loads each output with a digital_buffer and
50 fF.

The table below gives the figures at the three corners.

================================ ========== ========== ========== ==============================
Figure                           tt         ss_cold    ff_hot     Bench
================================ ========== ========== ========== ==============================
gain                             3.89       4.89       3.07       comparator.sp
pole_mhz                         1737       1510       2018       comparator.sp
weight (small_units = 1.92)      0.444      0.437      0.449      comparator.sp
tail_ua (one comp_equal tail)    31.8       32.9       31.1       comparator.sp
Preamplifier output common mode  1.56 V     1.43 V     1.69 V     comparator.sp
Input capacitance, one gate      10.3 fF    11.4 fF    9.5 fF     comparator.sp
clk pin capacitance, clk low     5.0 fF     4.9 fF     5.0 fF     comparator.sp
delay_ns, worst of both cells    0.363      0.495      0.305      comparator.sp
Shortest clk to buffer output    0.472 ns   0.632 ns   0.393 ns   comparator.sp
Decisions correct at +-1.4 mV    yes        yes        yes        comparator.sp
Output held through reset        yes        yes        yes        comparator.sp
clk rise, 10 to 90 %             75 ps      90 ps      70 ps      comparator.sp
clk fall, 90 to 10 %             68 ps      71 ps      68 ps      comparator.sp
digital_buffer rise into 50 fF   104 ps     129 ps     92 ps      comparator.sp
digital_buffer fall into 50 fF   94 ps      100 ps     88 ps      comparator.sp
================================ ========== ========== ========== ==============================

The hold check requires out to stay within 10 % of its rail from 3 ns after
each rising edge to 100 ps after the next one. The delay target is 2.0 ns at
ss_cold. The 150 MHz clock has not been simulated.

5. Offset
---------

Offsets are referred to the preamplifier input as a differential voltage
applied to both pairs together. The table below gives the shift of the
decision threshold for a gate voltage step on one device, from nominal runs
at tt.

================================ ======================== =========================
Device                           Threshold shift per mV    Pair offset at its size
================================ ======================== =========================
Preamplifier input (XMA1)        0.50                     6.0 mV
Latch input (XS1)                0.27                     4.9 mV
nmos cross pair (XS3)            0.17                     7.7 mV
pmos cross pair, reset, clock    below 0.01
================================ ======================== =========================

Eight mismatch samples at tt give a standard deviation of 5.6 mV for the
preamplifier zero crossing and 2.4 mV for the latch offset. These come from a
scratch deck of the method below, run by hand on the cell and not kept in the
project; in the converter, the linearity bench measures every comparator's
latch offset in the whole front end. The folder
outputs slope at 32 mV per LSB at tt (19.7 at ff_hot, folder_dc bench), so
with A on both pairs (fine comparator 0) these are 0.18 LSB and 0.075 LSB at
tt. For a coarse comparator (34 mV per LSB at the array outputs) they are
0.16 LSB and 0.07 LSB.

The latch offset of one sample is measured in one netlist, as follows.

1. A .dc sweep of the input with clk low gives the preamplifier zero crossing
   (op - on = 0).
2. A transient of 23 cycles at 100 MHz ramps the input over 16 mV around that
   crossing. The first three decisions are discarded, because the first two
   after the operating point can differ from the periodic steady state. The
   remaining 20 decisions are read 3 ns after each rising edge, and the
   threshold is placed halfway between the last low and the first high
   decision.
3. A second transient of 23 cycles ramps the input over two steps of the
   first ramp around that threshold. This gives a step of 89 uV.
4. The latch offset is the threshold less the preamplifier zero crossing.

The ramp's breakpoints must lie in the reset phase. A breakpoint on a clock
edge changed single decisions by more than 0.1 mV at ff_hot. A 40-cycle
ramp up and back down on one sample gave the same threshold in both
directions, so the latch shows no hysteresis at the step size. The method
takes 25 s per comparator at tt.

The table below gives the result for seed 1. In each case 8 decisions held
0.1 mV below the threshold were all low, and 8 held 0.1 mV above were all
high.

============ ================== ============= ==============
Corner       Preamplifier       Threshold     Latch offset
============ ================== ============= ==============
tt           8.99 mV            5.26 mV       -3.72 mV
ss_cold      9.03 mV            6.24 mV       -2.79 mV
ff_hot       8.95 mV            3.81 mV       -5.14 mV
============ ================== ============= ==============

6. Limitations
--------------

On the fine comparators, the offsets are about three times the budget of
0.06 LSB for the preamplifier and four times the 0.02 LSB for the latch at
tt, and more at ff_hot where the folder slope is lower. Meeting the
preamplifier budget at tt would need about 9 um2 of gate per input device,
nine times the present size. Each folder output drives eight input gates,
which would then add about 0.7 pF, against about 80 fF now, and the folder
pole is already below its target.

The latch kicks the preamplifier outputs by about 0.4 V at each clock edge.
The kick recovers within about 1 ns at tt. It also reaches the folder
outputs through the input pairs as a common-mode step of up to 26 mV for one
comparator behind 2.5 kohm.

7. Layout
---------

Both comparators are drawn by ``layout/comparators.py``, a gdstk script
that ``make layout`` runs to write ``build/layout/comp_equal.gds`` and
``build/layout/comp_weighted.gds``. Every size comes from one table at the
top of the script, and both cells are redrawn from it. Each input and tail
unit is one finger on a diffusion of its own, and each load is one
res_high_po segment, so these devices are drawn at the sizes of the
schematics.

7.1 Floorplan
~~~~~~~~~~~~~

Each cell is one column about a vertical axis. From the bottom, it holds the
tail row, the SR latch row, the StrongARM row, the three input rows and the
load row. Both latch rows are drawn upside down, so the StrongARM gates face
the input array and its drains face the SR latch. The middle input row is
also drawn upside down, so the drains of input rows 0 and 1 face each other.
``doc/comparators_layout.png`` shows both cells, drawn by ``make layout-png``
from the GDS of ``make layout`` at the commit named in section 7.5.

Every row but the tail row is its own mirror image about the axis with the
two sides of each pair swapped, and so is its wiring. Each row has a channel of m2 lanes below
and above it, and two rows that face each other share one channel. A
terminal reaches its lane through an m1 stub. A lane for a pair holds one
side left of the axis and the other side right of it, and a second lane the
reverse where both sides have terminals on both halves. Nets in more than
one lane run on m3 spines that mirror each other, and the left and right
spines of a net are joined on m4. op and on reach the StrongARM gates on
spines that mirror each other, so the cell needs no crossing between
columns. Every dummy has its drain and source shorted to its gate on li, so
it needs only a gate lane.

The latch was first placed beside the preamplifier, as in the earlier
drawing. op and on then crossed to it on about 29 um of m4 each, and carried
16.1 to 16.7 fF with up to 4 % between the two sides. Under the input rows
they carry 14.0 to 14.8 fF (section 7.4). The tails sit under the latch,
because their drains (sa, sb) tolerate the longer spines better than op and
on.

Every row ends in substrate or well taps.

7.2 Sizes
~~~~~~~~~

The table below gives the size table of the script as drawn. Widths and
lengths are in um.

======================== ======================================= ====================
Entry                    comp_equal                              comp_weighted
======================== ======================================= ====================
Input unit               nfet_01v8, W 1, L 1, one finger         same
Units, pair a / pair b   5 / 5                                   7 / 3
Tail unit                nfet_01v8, W 7.6, L 1, one finger       same
Load, each side          res_high_po, w 2, l 24, one segment     same
XS1, XS2                 nfet_01v8, W 8, L 0.5, two fingers      same
Other latch devices      sizes of the schematic, one finger      same
======================== ======================================= ====================

A pair of n units has n units on each side and n tail units, so both cells
have ten tail units and draw the same current.

7.3 Matching
~~~~~~~~~~~~

The input array has three rows with a shorted dummy on the axis of each.
Place p of a row is p pieces from that dummy. Every unit in the left half of
a row has its mirror image in the right half with the sides swapped, so side
1 of pair a sits at the centre of the array in x when the signed places of
its units add to zero, the sign telling which side is on the left. The dummy
on the axis is needed because five or seven places counted from a piece
boundary are half-integers and never add to zero. In y, rows 0 and 2 hold the
same counts of each pair. Where row 1 holds the pairs in another ratio than
the whole array, it lies exactly halfway between rows 0 and 2, and the drain
channel of rows 0 and 1 is padded to the height of the gate channel of rows
1 and 2 for that. All four sides of both pairs then share one centroid.

Of the arrangements that meet these conditions, the script takes the one
with the least op and on lane length and padding, and whose shared channels
can be wired without two stubs meeting. The tail row holds its units on the
places -5 to 5 about a dummy on the axis, with the places of each tail adding
to zero. The loads are one segment a side and cannot share a centroid, so RP
and RN mirror each other about the axis, with a dummy resistor beside each. A
shorted dummy stands at both ends of every input and tail row. The table
below gives the order of the pieces from left to right (D is a dummy).

============== ========== ============================================================
Cell           Row        Pieces
============== ========== ============================================================
comp_equal     loads      D RP RN D
comp_equal     input 2    D MB1 MA1 MA1 D MA2 MA2 MB2 D
comp_equal     input 1    D MB2 MB2 MB1 MA1 D MA2 MB2 MB1 MB1 D
comp_equal     input 0    D MA2 MB1 MA2 D MA1 MB2 MA1 D
comp_equal     tails      D TB TA TB TA TA D TB TA TB TB TA D
comp_weighted  loads      D RN RP D
comp_weighted  input 2    D MA2 MB2 MA2 D MA1 MB1 MA1 D
comp_weighted  input 1    D MB1 MA1 MA2 MA1 D MA2 MA1 MA2 MB2 D
comp_weighted  input 0    D MA1 MB2 MA2 D MA1 MB1 MA2 D
comp_weighted  tails      D TB TA TA TA TA D TA TB TB TA TA D
============== ========== ============================================================

Input row 1 of comp_equal holds pair a and pair b as 1 to 3, against 5 to 5
for the whole array, so in both cells row 1 lies halfway between rows 0
and 2.

``tests/test_layout.py`` checks for both cells, and for three other tables,
that all four input sides share one centroid to 1 nm, as do the two tails,
that RP and RN mirror each other, that the drawn widths add up to the table,
that every matched row ends in dummies, that row 1 lies halfway where it must
and that op and on have mirror-image lanes. The script refuses counts that
have no such arrangement, a unit drawn as several fingers and a unit below
the kit's model bins.

7.4 Wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~

The table below gives the capacitance on both sides of each pair in the
netlists that the run of section 7.5 extracted, summed over every capacitor
on the net.

============= ================== ==================
Net pair      comp_equal (fF)    comp_weighted (fF)
============= ================== ==================
op / on       13.95 / 13.98      14.46 / 14.75
dp / dn       4.51 / 4.51        4.51 / 4.51
lp / ln       10.92 / 10.93      10.89 / 10.90
lpi / lni     5.61 / 5.61        5.61 / 5.61
lpb / lnb     6.56 / 6.56        6.56 / 6.56
out / outb    8.50 / 8.56        8.50 / 8.56
sa / sb       38.10 / 36.52      45.09 / 34.01
============= ================== ==================

Of the 13.95 fF on op in comp_equal, 4.8 fF is to vss and the substrate,
3.7 fF to the input gates (mostly an and bn), 2.6 fF to sa and sb and 1.3 fF
to on. op and on differ by 0.2 % in comp_equal and by 2.0 % in comp_weighted,
where op couples less to ap than on does to an. sa and sb differ because the
tail row is not a mirror image.

7.5 Sign-off
~~~~~~~~~~~~

The figures in this section come from one whole run,
``signoff run signoff/comparators.toml -j 2``, on commit a75a0ec
(21 s on two cores), whose last line was SIGNOFF PASS. The
configuration is of kind analog and repeats the three corners of
``signoff/spanfold.limits.toml``. The table below gives the checks on each
cell.

============================== ========================== ==========================
Check                          comp_equal                 comp_weighted
============================== ========================== ==========================
Size                           26.81 um x 76.10 um        26.81 um x 78.20 um
Area (area_um2)                2040                       2097
DRC, Magic full rules          no violation               no violation
DRC, KLayout deck              no violation               no violation
LVS                            59 devices, 11 ports match 59 devices, 11 ports match
Extracted wiring (wiring_fF)   190.7 fF                   196.8 fF
============================== ========================== ==========================

Each cell has one row on its own bench, ``bench/comp_equal_delay.sp`` and
``bench/comp_weighted_delay.sp``. The bench clocks the extracted cell alone
at 100 MHz with 100 ps edges, feeds its tails from a 10 uA bias diode of
W 4 L 1, as the unit tails are scaled, and applies +4 mV or -4 mV to pair a
through 2.5 kohm, with pair b at zero. The sign turns in every reset phase,
and delay_ns is the longest of four clock-to-out delays, each from clk at
half the supply to out at half the supply. A wrong decision counts as
10 ns. The table below gives the rows from the same run, and the same bench
on the schematics from ``signoff sim signoff/comparators.toml equal_delay
weighted_delay --schematic``.

========================== ========== ========== ========== ==========
Figure                     tt         ss_cold    ff_hot     Limit
========================== ========== ========== ========== ==========
equal_delay, extracted     0.953 ns   1.360 ns   0.766 ns   2.0 ns
weighted_delay, extracted  0.922 ns   1.265 ns   0.714 ns   2.0 ns
equal_delay, schematic     0.744 ns   0.884 ns   0.581 ns
weighted_delay, schematic  0.690 ns   0.823 ns   0.552 ns
========================== ========== ========== ========== ==========

The planted fault ``tests/faults/tail_b_on_sa.patch`` straps the drains of
tail B to sa in the script. The same run planted it in a copy of the
project, rebuilt the GDS with ``make layout`` and found LVS failing on
comp_equal, where pair b was left without a tail.

7.6 Converter benches
~~~~~~~~~~~~~~~~~~~~~

``signoff/spanfold.toml`` gives comp_equal and comp_weighted the layout of
``make layout`` with parasitics "c", so every bench of that configuration
simulates both cells as Magic extracts them, and the other cells as
schematics. A bench never falls back to ``spice/``. A command bench whose
netlist lacks a cell stops with MissingCellError, and a deck bench whose
cell has no layout gives no value, so its rows fail.

The figures below come from ``signoff sim signoff/spanfold.toml BENCH
--corner CORNER``, one corner at a time, on commit 1a4f593, whose cells are
those of section 7.5. The comparator pole of the schematics with no wire
load is given for reference, from the same stage_ac bench with
``--schematic``.

The table below gives the rows and the small-signal figures.

=================================== ========== ========== ========== ==============
Figure                              tt         ss_cold    ff_hot     Limit
=================================== ========== ========== ========== ==============
stage_ac.pole_comp_mhz              1280       1106       1506       at least 1000
pole_comp_mhz, schematic, no wire   2881       2262       3806
stage_ac.gain_comp                  2.61       2.93       2.37
stage_ac.pole_array_mhz             152.7      133.7      177.1      at least 700
stage_ac.pole_folder_mhz            150.8      139.7      150.2      at least 700
comparator.delay_ns                 1.138      1.665      0.968      at most 2
comparator.correct                  1          1          1          at least 1
comparator.hold_ok                  1          1          1          at least 1
comparator.pole_mhz                 812        731        901
comparator.gain                     2.55       3.26       2.06
comparator.weight                   0.4286     0.4286     0.4286
comparator.cin_ff                   49.7       52.0       48.0
comparator.clk_cin_ff               11.8       11.8       11.9
comparator.tail_ua                  97.9       99.6       97.0
=================================== ========== ========== ========== ==============

comparator_pole holds at every corner, with 10.6 % to spare at ss_cold. The
array and folder poles miss as they did on the schematics, and the folder
pole drops by about 30 MHz, because the drain wiring couples to the input
gates and raises the comparator input capacitance from 33 fF to about
50 fF at tt. comparator.tail_ua is now read from the supply of one comp_equal copy
and halved, since an extracted cell has no device names to probe.

The table below gives the interpolation figures, in LSB.

=================================== ========== ========== ========== ==============
Figure                              tt         ss_cold    ff_hot     Limit
=================================== ========== ========== ========== ==============
comparator_1_mean_lsb               +0.0443    -0.0203    +0.0717
comparator_3_mean_lsb               -0.0359    +0.0174    -0.0494
comparator_5_mean_lsb               +0.0359    -0.0175    +0.0494
comparator_7_mean_lsb               -0.0442    +0.0204    -0.0716
angle_22_error_lsb                  0.0443     0.0204     0.0717     at most 0.05
angle_45_error_lsb                  0.0044     0.0030     0.0125     at most 0.05
crossing_worst_lsb                  0.088      0.029      0.170
=================================== ========== ========== ========== ==============

angle_22_drift misses at ff_hot by 0.022 LSB. The weight of comp_weighted is
3/7, or 0.4286, against tan(22.5 degrees) = 0.4142, which puts the
22.5-degree crossing 0.7 degrees, or 0.031 LSB, toward its 45-degree
neighbour. The other whole-unit splits of ten units give 4/6 and 2/8, whose
crossings land 11.2 degrees (+0.50 LSB) and 8.5 degrees (-0.38 LSB) away,
an order of magnitude further than the corner spread measured above. They
were therefore not drawn, and the cells keep 7 and 3 units.

The table below gives the linearity rows, each the worst of 8 mismatch
samples, from ``signoff sim signoff/spanfold.toml linearity --corner CORNER
--samples 8 -j 1``. The three corners took 21, 20 and 15 minutes.

=================================== ========== ========== ========== ==============
Figure                              tt         ss_cold    ff_hot     Limit
=================================== ========== ========== ========== ==============
linearity.dnl_lsb                   0.482      0.510      0.518      at most 0.6
linearity.inl_lsb                   0.449      0.501      0.500      at most 0.8
linearity.coarse_margin_lsb         3.405      3.393      3.410      at least 0
linearity.latch_shift_peak_lsb      0.160      0.166      0.172
=================================== ========== ========== ========== ==============

At ss_cold and ff_hot the trim search of every sample ended at a rail and
restored code 1000. In sample 1 at ss_cold, comparator 1 stayed 3.9 to
5.7 mV below its threshold at every trial code.

7.7 Limitations
~~~~~~~~~~~~~~~

op and on carry 14.0 fF in comp_equal and 14.5 to 14.8 fF in comp_weighted,
above the 12 fF aimed at. The spines from the StrongARM lane to the two
drain channels, and the padding that keeps input row 1 halfway between the
outer rows, take most of the excess. In comp_weighted the two sides differ
by 2.0 %.

The tails sit under the latch, so sa and sb run past the latch rows on m3
and take 34 to 45 fF. The tail row is common centroid but not a mirror
image, so sa and sb differ by up to a third.

The latch is stacked under the input rows rather than beside them. The cells
are 27 um wide and 76 to 78 um tall, of which the loads take 30 um.
