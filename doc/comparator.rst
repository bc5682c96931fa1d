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
top of the script, and both cells are redrawn from it. Each transistor is a
set of one-finger pieces on diffusions of their own, and each load is a
chain of res_high_po segments.

7.1 Floorplan
~~~~~~~~~~~~~

The preamplifier is the left column of each cell, with the tail row at the
bottom, the two input rows above it and the load row at the top. The second
input row is drawn upside down, so the drains of both rows face each other,
and the loads have their outputs at their lower heads. The StrongARM row and
the SR latch row form a second column to the right, level with the upper
input row. ``doc/comparators_layout.png`` shows both cells, drawn by
``make layout-png`` from the GDS of ``make layout`` at the commit named in
section 7.5.

Every row has a channel of m2 lanes below and above it, and each terminal
reaches its lane through an m1 stub. Nets in more than one channel run on
m3 spines over their own column, and op, on and vss cross between the
columns on m4. A substrate tap runs across the preamplifier between rows, so
that long input units keep every n-diffusion within the 15 um of LU.2.

7.2 Sizes
~~~~~~~~~

The table below gives the size table of the script as drawn. The latch
devices keep the sizes of section 3, one finger each.

======================== ======================================= ==================
Entry                    comp_equal                              comp_weighted
======================== ======================================= ==================
Input unit               nfet_01v8_lvt, W 2, L 0.25, two fingers same
Units, pair a / pair b   2 / 2                                   3 / 1
Tail unit                nfet_01v8, W 3, L 1, two fingers        same
Load, each side          res_high_po, w 1, two segments of l 11  same
======================== ======================================= ==================

A pair of n units has n units on each side and n tail units, so both cells
have four tail units and draw the same current, 57 uA at tt. comp_weighted
replaces small_units with whole units, and its gm ratio of pair b to pair a
is 1/3 at every corner, since both pairs use the same fingers at the same
current. This is below the 0.413 that small_units = 1.83 gave, so the
22.5-degree crossings of the core move until the redesigned table sets the
counts (five and two units give 0.4). The two-segment load is 7.9 kohm at tt against
7.5 kohm for one l = 22 segment. Both figures come from an operating point
of the schematics, run by hand in ngspice with the tt header of the run in
section 7.5.

7.3 Matching
~~~~~~~~~~~~

The input array has two rows. The first row is a half row followed by its
mirror image with the sides of each pair swapped, and the second row is the
first with the sides swapped. Every side of both pairs then has its centroid
at the centre of the array, and each row is its own mirror image with the
sides swapped. The tails and the loads are one row each, a half row followed
by its mirror image. A shorted dummy stands at both ends of every matched
row, and the loads have a dummy resistor with both heads on vss at each
end. The table below gives the order of the pieces from left to right (D is
a dummy).

============== ========== ================================================
Cell           Row        Pieces
============== ========== ================================================
comp_equal     loads      D RP RN RN RP D
comp_equal     input 2    D MA2 MB2 MA1 MB1 MB2 MA2 MB1 MA1 D
comp_equal     input 1    D MA1 MB1 MA2 MB2 MB1 MA1 MB2 MA2 D
comp_equal     tails      D TA TB TA TB TB TA TB TA D
comp_weighted  loads      D RP RN RN RP D
comp_weighted  input 2    D MA2 MA1 MB2 MA2 MA1 MB1 MA2 MA1 D
comp_weighted  input 1    D MA1 MA2 MB1 MA1 MA2 MB2 MA1 MA2 D
comp_weighted  tails      D TA TA TB TA TA TB TA TA D
============== ========== ================================================

``tests/test_layout.py`` checks for both cells, and for three tables the
redesign may choose, that all four input sides share one centroid to 1 nm,
as do the tails and the loads, that the drawn widths add up to the table and
that every matched row ends in dummies. The script refuses a count whose
pieces cannot be placed this way (an odd number of pieces on a side) and a
finger below the kit's model bins.

7.4 Symmetric wiring
~~~~~~~~~~~~~~~~~~~~

The StrongARM row and the SR latch row are each their own mirror image with
p and n swapped, like the input rows. The wiring follows the same mirror. A
lane for a pair holds one side left of the column's axis and the other side
right of it, and a second lane the reverse where both sides have terminals
on both halves. Each such lane lies between vss shields, and every spine has
its mirror image. The table below gives the capacitance of both sides of
each pair in the netlists that the run of section 7.5 extracted.

============= ================== ==================
Net pair      comp_equal (fF)    comp_weighted (fF)
============= ================== ==================
op / on       23.42 / 23.58      23.31 / 23.36
dp / dn       4.02 / 3.99        4.03 / 3.99
lp / ln       14.50 / 14.42      14.50 / 14.42
lpi / lni     7.25 / 7.23        7.25 / 7.23
lpb / lnb     8.52 / 8.49        8.52 / 8.49
out / outb    11.06 / 11.11      11.06 / 11.11
============= ================== ==================

The rest of the difference on op and on comes from the load row, where the
two output heads have different neighbours, and from the m4 crossing to the
latch. The rising clock kicks op and on by a large common-mode step, which a
difference of a few percent in their capacitance turns into a differential
step larger than a 0.1 LSB input. The wiring is mirrored to avoid that.

7.5 Sign-off
~~~~~~~~~~~~

The figures in this section come from one whole run,
``signoff run signoff/comparators.toml -j 2``, on commit dec0ea4 (14 s on
two cores), whose last line was SIGNOFF PASS. The table below gives the
checks on each cell.

============================== ========================== ==========================
Check                          comp_equal                 comp_weighted
============================== ========================== ==========================
Size                           44.88 um x 51.25 um        44.88 um x 49.57 um
Area (area_um2)                2300                       2225
DRC, Magic full rules          no violation               no violation
DRC, KLayout deck              no violation               no violation
LVS                            55 devices, 11 ports match 55 devices, 11 ports match
Extracted wiring (wiring_fF)   238.3 fF                   230.6 fF
============================== ========================== ==========================

Each cell has one row on its own bench, ``bench/comp_equal_delay.sp`` and
``bench/comp_weighted_delay.sp``. The bench clocks the extracted cell alone
at 100 MHz with 100 ps edges, feeds its tails from a 10 uA bias diode and
applies +4 mV or -4 mV (0.1 LSB at 40 mV per LSB) to pair a through
2.5 kohm, with pair b at zero. The sign turns in every reset phase, and
delay_ns is the longest of four clock-to-out delays, each from clk at half
the supply to out at half the supply. A wrong decision counts as 10 ns. The
table below gives the rows from the same run, and the same bench on the
schematics from ``signoff sim ... --schematic`` on the same commit.

========================== ========== ========== ========== ==========
Figure                     tt         ss_cold    ff_hot     Limit
========================== ========== ========== ========== ==========
equal_delay, extracted     0.831 ns   1.083 ns   0.694 ns   2.0 ns
weighted_delay, extracted  0.815 ns   1.053 ns   0.682 ns   2.0 ns
equal_delay, schematic     0.393 ns   0.519 ns   0.327 ns
weighted_delay, schematic  0.383 ns   0.498 ns   0.320 ns
========================== ========== ========== ========== ==========

The planted fault ``tests/faults/tail_b_on_sa.patch`` straps the drains of
tail B to sa in the script. The same run planted it in a copy of the
project, rebuilt the GDS with ``make layout`` and found LVS failing on
comp_equal, where pair b was left without a tail.

7.6 Limitations
~~~~~~~~~~~~~~~

The drawn latch decides in about twice the time of the schematic. lp and ln
each carry 14.5 fF of wiring, 8.9 fF of it to the vss shields, because their
lanes span the latch rows. A more compact latch would recover much of this.
The channel wiring also leaves the cells loose, at about 2300 um2 each.

``signoff/spanfold.toml`` still simulates the schematics of both cells.
