Comparators and buffers
=======================

1. Design
---------

Each of the eight fine comparators is a resistively loaded two-pair
preamplifier followed by a StrongARM latch and a NAND SR latch. Both pairs
are built from one unit: a W 0.7 L 0.7 nfet_01v8 on each side and a W 7.6 L 1
nfet_01v8 tail of its own on nbias. The units of a pair share their drains
and their source node (sa or sb), and both pairs share one res_high_po load
pair on vdda. The preamplifier output op - on is then proportional to
n_a (ap - an) + n_b (bp - bn), where n_a and n_b are the unit counts of the
two pairs, and the weight n_b / n_a is a ratio of whole units at every
corner.

comp_equal has five units in each pair. comp_weighted has seven units in
pair a and three in pair b, a weight of 3/7 (0.4286) against
tan(22.5 degrees) = 0.4142. Both cells have ten tail units, so they draw the
same current and their outputs sit at the same common mode.

Two trim cascodes, XTP from op to trim gated by sp and XTN from on to trim
gated by sn, let the comparator's comp_trim sink a current from one
preamplifier output and so trim the offset (doc/blocks.rst). They are the
only devices added on op and on. The on cascode works in saturation, so the
trim wire and the DAC stay behind it, and op and on carry only the drain of
a W 0.42 device. Both cells have ten input units, so one DAC size gives the
same step in both.

The StrongARM latch runs on vddd. It evaluates while clk is high and resets
while clk is low. Its outputs lp and ln reach the NAND SR latch through two
inverters on each side. A NAND input loads its net with a gate capacitance
that depends on the latch state, and on lp and ln directly this imbalance
repeated the previous decision against a small input. The SR latch holds the
decision through the reset phase until the next evaluation replaces it. out
is high when the weighted input sum is positive.

Each of the seven coarse comparators (comp_coarse) decides on one array
output P(8i). Its preamplifier is a single regular-Vt pair on one tail with
long res_high_po loads. Offset and bandwidth are relaxed there, because a
coarse threshold may sit up to 4 LSB off before the fold correction fails.
Gate capacitors on op and on delay the coarse path to match the folder delay
of the fine path. Its latches are those of comp_equal with smaller StrongARM
devices. comp_dummy is the input pair and tail of comp_coarse with its
drains on vdda. It loads the ten array outputs that have no coarse
comparator (P0, P64 and P4, P12 ... P60), so every array output carries the
same input load.

digital_buffer is two inverters between a core net and an XSPICE bridge.
clock_buffer is a four-stage tapered chain. In the core it drives the clk
pins of the fifteen comparators and 100 fF of spine wire.

2. Ports
--------

The table below lists the ports of the six cells.

=============== ================================================
Cell            Ports
=============== ================================================
comp_equal      vdda vddd vss ap an bp bn clk nbias out outb trim sp sn
comp_weighted   vdda vddd vss ap an bp bn clk nbias out outb trim sp sn
comp_coarse     vdda vddd vss inp inn clk nbias out outb
comp_dummy      vdda vss inp inn nbias
digital_buffer  vddd vss in out
clock_buffer    vddd vss in out
=============== ================================================

The comparator pins are described in the table below.

=============== ============================================================
Pin             Function
=============== ============================================================
vdda            Preamplifier loads
vddd            StrongARM latch, inverters and SR latch
vss             Ground and substrate
ap, an          Pair a inputs (inp, inn in comp_coarse and comp_dummy)
bp, bn          Pair b inputs
clk             High evaluates, low resets
nbias           Tail gates, on the bias cell's nbias_cmp line in the core
out, outb       SR latch outputs, out high when the weighted sum is positive
trim            Trim current, to the comparator's comp_trim
sp, sn          Sign cascode gates, sp high to sink from op, sn from on
=============== ============================================================

3. Device sizes
---------------

The table below gives the devices of comp_equal and comp_weighted. Widths
and lengths are in um. The two cells differ only in the unit counts of their
pairs.

============== ================== =========== =========================================
Device         Type               W / L       Role
============== ================== =========== =========================================
XRP, XRN       res_high_po        2 / 24      Loads, one segment a side
XMA1_i, XMA2_i nfet_01v8          1 / 1       Pair a, 5 units (comp_weighted 7)
XMB1_i, XMB2_i nfet_01v8          1 / 1       Pair b, 5 units (comp_weighted 3)
XTA_i, XTB_i   nfet_01v8          7.6 / 1     One tail for each unit, on nbias
XS0            nfet_01v8          4 / 0.15    Clock switch
XS1, XS2       nfet_01v8          8 / 0.5     Latch input pair, regular Vt for matching
XS3, XS4       nfet_01v8          4 / 0.5     nmos cross pair, sized for offset
XS5, XS6       pfet_01v8          2 / 0.3     pmos cross pair
XS7 to XS10    pfet_01v8          0.6 / 0.15  Reset
XI1, XI3       nfet_01v8          0.42 / 0.15 First isolation inverter
XI2, XI4       pfet_01v8          0.84 / 0.15 First isolation inverter
XI5, XI7       nfet_01v8          0.84 / 0.15 Second isolation inverter
XI6, XI8       pfet_01v8          1.68 / 0.15 Second isolation inverter
XL1 to XL8     nfet and pfet_01v8 1 / 0.15    NAND SR latch
XTP, XTN       nfet_01v8          0.42 / 0.52 Trim cascodes from op and on to trim
============== ================== =========== =========================================

The nmos cross pair moves the threshold nearly as much as the latch input
pair, so it is sized for offset as well. The pmos cross pair has no
measurable effect on the offset. The trim cascodes are drawn with L 0.52 so
that their gate and drain stubs clear each other in one channel (section
7.7). With the full 31-unit sink their source still sits near 0.6 V at
ss_cold.

The coarse gate capacitors were W 3 until the fold-line gates of line_zero
added about 0.27 ns to the fine path at ss_cold. At W 4.5 the skew is 0.11
to 0.19 ns over the sign-off corners (doc/blocks.rst).

comp_coarse and comp_dummy differ from comp_equal as given in the table
below. The reset devices, isolation inverters and SR latch of comp_coarse
are those of comp_equal.

============ =========== ======== =================================================
Device       Type        W / L    Role
============ =========== ======== =================================================
XRP, XRN     res_high_po 1 / 58   Loads
XMA1, XMA2   nfet_01v8   2 / 0.5  Input pair, also in comp_dummy
XTA          nfet_01v8   8 / 1    Tail of two bias diode widths, also in comp_dummy
XCP, XCN     nfet_01v8   1.2 / 2  Gate capacitors for the delay match
cw_op, cw_on capacitor   2 fF     Wire to the latch
XS0          nfet_01v8   2 / 0.15 Clock switch
XS1, XS2     nfet_01v8   4 / 0.5  Latch input pair
XS3, XS4     nfet_01v8   2 / 0.3  nmos cross pair
XS5, XS6     pfet_01v8   1 / 0.15 pmos cross pair
============ =========== ======== =================================================

The buffers use nfet_01v8 and pfet_01v8 at L 0.15 um. Their widths are given
in the table below. The pmos is 2.4 to 2.8 times the nmos, and three times
in the last stage of clock_buffer, whose wider pmos speeds the rising edge
that starts evaluation.

============== ===================================== ==============================
Cell           nmos / pmos widths by stage (um)      Load in the core
============== ===================================== ==============================
digital_buffer 0.6 / 1.5, 2.5 / 7                    XSPICE bridge input
clock_buffer   0.6 / 1.5, 1.8 / 4.5, 5 / 12, 12 / 36 15 clk pins and 100 fF of wire
============== ===================================== ==============================

4. Performance
--------------

The figures in this section come from the sign-off run of ``.ci/run`` on
commit 133a52a (``signoff run signoff/spanfold.toml``). That configuration
simulates comp_equal and comp_weighted extracted from their layout with
capacitance (section 7.6) and every other cell as its schematic.

The comparator bench (bench/comparator.sp, reduced by bench/comparator.py)
holds four small-signal copies with clk low beside two clocked cells.

* An operating point gives the tail current of one comp_equal pair (half the
  supply current of its copy), the supply current of one comp_weighted and
  the output common mode of comp_equal.
* An .ac run from 1 MHz to 100 GHz drives the copies from 2.5 kohm sources
  at 1.31 V. gain and pole_mhz are those of comp_equal with one input on
  both pairs, the pole being the -3 dB frequency of op - on against the
  source. gain_large and gain_small are those of comp_weighted with only
  pair a or only pair b driven, and weight is their ratio. cin_ff is the
  capacitance of one comp_equal input node (ten unit gates) and clk_cin_ff
  that of a clk pin with clk low, both at 100 MHz.
* A transient clocks comp_equal and comp_weighted at 100 MHz through
  clock_buffer, with thirteen more comparators and 100 fF on clk. Pair a
  gets +1.4 mV or -1.4 mV through 2.5 kohm in the order ``+ + - - + - + -``,
  with pair b at zero, and each out drives a digital_buffer into 50 fF.
  correct requires every decision to be right 3 ns after its rising edge,
  and hold_ok requires out to stay within 10 % of its rail from then until
  100 ps after the next edge. delay_ns is the longest delay from clk at half
  the supply to out at half the supply, and min_delay_ns the shortest to the
  buffer output.

stage_ac gives the comparator pole inside the core: the ratio of comparator
0's op - on to the folded signal A at its input pins, with clk low. Unlike
the comparator bench, it leaves out the source resistance in front of the
gates.

The table below gives the figures at the three corners.

============================ ======== ======== ======== ==============
Figure                       tt       ss_cold  ff_hot   Limit
============================ ======== ======== ======== ==============
stage_ac.pole_comp_mhz       1284     1111     1510     at least 1000
stage_ac.gain_comp           2.57     2.83     2.34
comparator.gain              2.55     3.26     2.06
comparator.pole_mhz          812      731      900
comparator.gain_large        1.79     2.28     1.44
comparator.gain_small        0.765    0.978    0.618
comparator.weight            0.4286   0.4286   0.4286
comparator.tail_ua           97.5     99.1     96.6
comparator.tails_weighted_ua 194.9    198.3    193.2
comparator.out_cm (V)        1.40     1.25     1.55
comparator.cin_ff            49.7     52.0     48.0
comparator.clk_cin_ff        11.8     11.8     11.9
comparator.delay_ns          1.139    1.666    0.968    at most 2.0
comparator.min_delay_ns      1.046    1.683    0.778
comparator.correct           1        1        1        at least 1
comparator.hold_ok           1        1        1        at least 1
comparator.clk_rise_ps       112      139      103
comparator.clk_fall_ps       99       103      100
comparator.buffer_rise_ps    107      133      96
comparator.buffer_fall_ps    94       101      89
============================ ======== ======== ======== ==============

The edges are 10 to 90 %. The weight is 3/7 at every corner to four places.
The cells are not characterised at 150 MHz on their own. The stretch row
ramp_150msps of the same run converts its ramp without a code error at every
corner.

5. Offset
---------

Offsets are referred to the comparator input as a differential voltage on
both pairs together, at the folded-signal level. Each fine comparator's
preamplifier and latch offset is trimmed at start-up by its own comp_trim
(doc/calibration.rst), so the rows judge the offset left after the trim, as
a sigma over 24 mismatch samples with fixed seeds at each corner.

offset_latch (bench/offset_latch.py) clocks comp_equal and comp_weighted at
100 MHz through clock_buffer at 1.31 V, with the other thirteen clk pins as
a capacitor. Each cell has its own comp_trim on nbias_cmp, whose six bits
come from sources through digital buffers, and both pairs of the cell on
one source. The bench first finds the preamplifier crossing at trim code 0
from operating points with clk low. One clocked transient then runs three
searches on each cell in turn, the two cells side by side:

* the flip of the decisions at trim code 0, stepping out from the crossing
  by 0.25 mV, doubling, and halving the bracket to 0.025 mV;
* the logic's trim search at zero input, the sign from the decision at
  m = 0 and then magnitude bits 4 to 0, each kept while the decision still
  equals the sign;
* the flip of the decisions at the code found, from zero outward.

Each trial code is held for three cycles and judged by its last decision,
25 ns after the code step, because a step from m = 0 takes up to 14 ns to
settle. The transient has no noise, so one settled decision a trial is
enough. unsettled counts the trials whose majority of three decisions would
have differed from the settled one. The latch offset is the untrimmed flip
less the crossing, and the trimmed offset is the flip at the code found.

The table below gives the sigma of each figure over 24 samples from
``signoff sim signoff/spanfold.toml offset_latch --corner tt,ss_cold,ff_hot
-j 2`` on commit db0b651, with comp_equal, comp_weighted and comp_trim
extracted.

================================ ======== ======== ======== ============
Figure (sigma, mV)               tt       ss_cold  ff_hot   Limit
================================ ======== ======== ======== ============
trimmed_equal_mv                 0.302    0.250    0.381    at most 0.6
trimmed_weighted_mv              0.328    0.282    0.373    at most 0.6
preamp_equal_mv                  2.46     2.34     2.60
preamp_weighted_mv               1.76     1.75     1.80
latch_equal_mv                   1.51     1.34     1.74
latch_weighted_mv                1.15     1.03     1.29
untrimmed_equal_mv               3.16     2.92     3.46
untrimmed_weighted_mv            2.33     2.20     2.45
================================ ======== ======== ======== ============

The trimmed offsets lie within one step of zero on the side of their sign,
at most 0.62 mV at ff_hot, and their sigma is close to step / sqrt(3) for
the steps of the comp_trim bench (doc/blocks.rst, section 7). The codes
found span -9 to +13, well inside the 31 steps. No trial in the 72 samples
had a majority that differed from its settled decision. A sample took 29 to
35 s at tt, 33 to 44 s at ss_cold and 30 to 42 s at ff_hot, two samples at a
time.

The untrimmed rows (preamp_offset and latch_offset, 2.0 and 1.5 mV) missed
at ff_hot and were replaced by the two trimmed rows. offset_comparator, the
.dc sweep of both cells with clk low and the trim cascodes off, no longer
feeds a row, so signoff does not run it.

The linearity bench also measures the latch offset of every comparator in
the whole front end with a flip search of the same kind.

6. Limitations
--------------

Untrimmed, the preamplifier offset of comp_equal is 2.3 to 2.6 mV sigma and
its latch offset 1.3 to 1.7 mV, so the cells rely on the start-up trim. The
trimmed rows come from a noiseless transient, and the comparator's own noise
at each decision is left to the model's comp_residual row.

The weight of 3/7 puts each 22.5-degree crossing 0.7 degrees, or 0.031 LSB,
toward its 45-degree neighbour at every corner. The corner spread of the
folded shape adds to it, and angle_22_drift misses at ff_hot (section 7.6).

clock_buffer was sized for 5 fF a clk pin. The extracted fine comparator pin
is 11.8 fF at tt, and the clk edges at the pins are 99 to 139 ps.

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
``doc/comparators_layout.png`` shows both cells beside comp_trim, drawn by
``make layout-png`` from the GDS of ``make layout`` at commit e1a1c48.

Every row but the tail row is its own mirror image about the axis with the
two sides of each pair swapped, and so is its wiring. Each row has a channel of m2 lanes below
and above it, and two rows that face each other share one channel. A
terminal reaches its lane through an m1 stub. A lane for a pair holds one
side left of the axis and the other side right of it, and a second lane the
reverse where both sides have terminals on both halves. Nets in more than
one lane run on m3 spines that mirror each other, and the left and right
spines of a net are joined on m4. The lanes of every channel, the spines
and the m4 joins are written out for each cell as tables in the script,
which refuses a terminal that finds no lane of its net. op and on reach the
StrongARM gates on spines that mirror each other, so the cell needs no
crossing between columns. Every dummy has its drain and source shorted to its gate on li, so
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
XTP, XTN                 nfet_01v8, W 0.42, L 0.52, one finger   same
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

The arrangement of each cell is written in the script as a table
(``INPUT_HALVES`` and ``TAIL_ORDER``). Of those that meet these conditions,
it was chosen with the least op and on lane length and padding, and with
shared channels that can be wired without two stubs meeting. The tail row holds its units on the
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

``tests/test_layout.py`` checks for both cells, and for both again with the
W 1 L 1 units of the untrimmed design, that all four input sides share one
centroid to 1 nm, as do the two tails,
that RP and RN mirror each other, that the drawn widths add up to the table,
that every matched row ends in dummies, that row 1 lies halfway where it must
and that op and on have mirror-image lanes. The script refuses a written
arrangement whose pairs or tails are off centre or whose counts differ from
the cell's, a unit drawn as several fingers and a unit below the kit's model
bins.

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

The figures in this section come from the first part of the sign-off run of
``.ci/run`` on commit 133a52a, ``signoff run signoff/comparators.toml``,
whose last line was SIGNOFF PASS. The configuration is of kind analog and
repeats the three corners of ``signoff/spanfold.limits.toml``. The table
below gives the checks on each cell.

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
weighted_delay --schematic`` on commit 133a52a.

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

The figures below come from the second part of the sign-off run of section
7.5, ``signoff run signoff/spanfold.toml`` on commit 133a52a, whose
comparator cells are those of section 7.5. The comparator pole of the
schematics, which carry no wire estimate, is given for reference from
``signoff sim signoff/spanfold.toml stage_ac --schematic`` on the same
commit.

The table below gives the rows and the small-signal figures.

=================================== ========== ========== ========== ==============
Figure                              tt         ss_cold    ff_hot     Limit
=================================== ========== ========== ========== ==============
stage_ac.pole_comp_mhz              1284       1111       1510       at least 1000
pole_comp_mhz, schematic            2917       2304       3863
stage_ac.gain_comp                  2.57       2.83       2.34
stage_ac.pole_array_mhz             152.9      133.9      177.3      at least 700
stage_ac.pole_folder_mhz            151.7      139.6      154.0      at least 700
comparator.delay_ns                 1.139      1.666      0.968      at most 2
comparator.correct                  1          1          1          at least 1
comparator.hold_ok                  1          1          1          at least 1
comparator.pole_mhz                 812        731        900
comparator.gain                     2.55       3.26       2.06
comparator.weight                   0.4286     0.4286     0.4286
comparator.cin_ff                   49.7       52.0       48.0
comparator.clk_cin_ff               11.8       11.8       11.9
comparator.tail_ua                  97.5       99.1       96.6
=================================== ========== ========== ========== ==============

comparator_pole holds at every corner, with 11.1 % to spare at ss_cold. The
array and folder poles miss as they did on the schematics, and the folder
pole drops by about 30 MHz (184.6 MHz at tt with ``--schematic``), because
the drain wiring couples to the input gates and raises the comparator input
capacitance from 32.6 fF (``signoff sim signoff/spanfold.toml comparator
--schematic`` on 133a52a) to 49.7 fF at tt. comparator.tail_ua is read from
the supply of one comp_equal copy and halved, since an extracted cell has no
device names to probe.

The table below gives the interpolation figures, in LSB.

=================================== ========== ========== ========== ==============
Figure                              tt         ss_cold    ff_hot     Limit
=================================== ========== ========== ========== ==============
comparator_1_mean_lsb               +0.0451    -0.0101    +0.0713
comparator_3_mean_lsb               -0.0357    +0.0084    -0.0477
comparator_5_mean_lsb               +0.0357    -0.0084    +0.0478
comparator_7_mean_lsb               -0.0451    +0.0103    -0.0713
angle_22_error_lsb                  0.0451     0.0103     0.0713     at most 0.05
angle_45_error_lsb                  0.0050     0.0023     0.0133     at most 0.05
crossing_worst_lsb                  0.092      0.021      0.174      at most 0.1
=================================== ========== ========== ========== ==============

angle_22_drift misses at ff_hot by 0.021 LSB, and crossing_worst misses at
ff_hot by 0.074 LSB. The weight of comp_weighted is 3/7, or 0.4286, against
tan(22.5 degrees) = 0.4142, which puts the 22.5-degree crossing 0.7 degrees,
or 0.031 LSB, toward its 45-degree neighbour. The other whole-unit splits of
ten units give 4/6 and 2/8, whose crossings land 11.2 degrees (+0.50 LSB)
and 8.5 degrees (-0.38 LSB) away, five to six times the 0.081 LSB corner
spread of comparator 1 measured above. They were therefore not drawn, and
the cells keep 7 and 3 units.

The table below gives the linearity rows of the same run, each the worst of
8 mismatch samples (the smallest for the coarse margin).

=================================== ========== ========== ========== ==============
Figure                              tt         ss_cold    ff_hot     Limit
=================================== ========== ========== ========== ==============
linearity.dnl_lsb                   0.450      0.560      0.473      at most 0.6
linearity.inl_lsb                   0.504      0.552      0.547      at most 0.8
linearity.coarse_margin_lsb         3.334      3.311      3.339      at least 0
linearity.latch_shift_peak_lsb      0.124      0.141      0.139
=================================== ========== ========== ========== ==============

The trim search ended at a rail and restored code 1000 in 7 of the 8 samples
at tt and at ss_cold, and in all 8 at ff_hot.

7.7 Trim cascodes
~~~~~~~~~~~~~~~~~

XTP and XTN sit in the StrongARM row beside the latch input pair, XTP next
to XS1 and XTN next to XS2 as its mirror image. Unlike the other latch
devices, their drains and sources face the input array, so all three
terminals reach the channel that already holds the op and on lanes of the
StrongARM gates. The drains then add no lane or spine to op and on. trim
runs the whole width of that channel, and sp and sn share one lane, each on
its own half. Gate and drain stubs of one device meet the 0.14 um m1 space
only at L 0.52 or more, hence the length.

The cells grew to 28.25 um x 77.36 um (comp_equal) and 28.25 um x 79.46 um
(comp_weighted). ``signoff run signoff/comparators.toml`` on commit e8222dd
passed with no DRC error in Magic or KLayout, an LVS match on both cells,
the delay rows and the planted tail fault, whose patch was regenerated for
the moved lines. The table below compares the extracted capacitance of
``signoff extract signoff/comparators.toml`` before the cascodes (commit
d59ee40) and after (commit 907f069), summed over every capacitor on the net.

============= ============= ============= ============= =============
Net           comp_equal    comp_equal    comp_weighted comp_weighted
              before (fF)   after (fF)    before (fF)   after (fF)
============= ============= ============= ============= =============
op            13.95         14.58         14.46         15.40
on            13.98         14.62         14.75         15.70
trim                        2.21                        2.21
sp, sn                      1.30                        1.36
============= ============= ============= ============= =============

The wiring adds 0.64 fF to op in comp_equal and 0.95 fF in comp_weighted,
of which 0.44 and 0.52 fF is coupling from the sp stub beside the drain. The
cascode's own drain adds about 0.34 fF in an ngspice .ac of the device, so
op and on carry 1.0 to 1.3 fF more in all. comparator_pole in stage_ac is
1244, 1078 and 1452 MHz at tt, ss_cold and ff_hot (1284, 1111 and 1510 MHz
before), and 1014 MHz at the range crossing of ff, 85 C, 1.7 V with
resistors high.

7.8 Trim DAC cell
~~~~~~~~~~~~~~~~~

comp_trim is the third cell of the comparator library. It is drawn by
``layout/comp_trim.py``, a short hand-wired gdstk script that takes its
contact and layer rules from ``layout/devices.py`` as the comparators do,
and ``make layout`` writes ``build/layout/comp_trim.gds`` beside the
comparators. One comp_trim is placed next to each fine comparator.

The 31 units form one column of 33 rows at a pitch of 2.4 um. Each row is
one unit, a W 2 diffusion crossed by two shared poly plates of L 10, so the
two devices of a unit are in series with no contact between them and every
unit sees the same gates. The rows differ only in the m2 lane that their
drain reaches on m1. The row at place p from the centre row belongs to bit
4 when p is odd, to bit 3 when p is 2 mod 4, to bit 2 when p is 4 mod 8 and
to bit 1 at p = 8, and the centre row is bit 0. Every bit is then symmetric
about the centre row, so all five share one centroid, and no two
neighbouring rows belong to the same bit. The end rows are dummies, with
drain, middle and source on vss and their gates on the plates. Netgen drops
only dummies shorted to their gate, so the schematic lists these four
devices (XD0a to XD1b) as loads on nbias. A substrate tap column runs on
each side of the unit column, which keeps every unit within the 15 um of
rule LU.2.

The switches and inverters sit below the units in one slice a bit (trim,
tk, uk, bark, vdda on one diffusion, and the inverter's nfet and pfet on
the shared tk poly), and the sign slice holds the two inverters from t5 to
sn and sp. trim and vdda run on m3 across the slices, and every port is
labelled on metal in the top cell. ``doc/comparators_layout.png`` shows the
cell beside the comparators.

The cell is signed off with the comparators by ``signoff run
signoff/comparators.toml``, on commit e1a1c48 by hand (not in CI), whose
last line was SIGNOFF PASS. The table below gives its checks.

============================== ==================================================
Check                          comp_trim
============================== ==================================================
Size                           22.56 um x 87.18 um
Area (area_um2)                1967
DRC, Magic full rules          no violation
DRC, KLayout deck              no violation
LVS                            87 devices (90 before the dummies merge), 13 ports
Extracted wiring (wiring_fF)   116.5 fF
============================== ==================================================

Its rows come from ``bench/comp_trim_steps.sp``, which holds the extracted
cell's trim node at 0.7 V, feeds nbias from a 10 uA diode of W 4 L 1 as the
delay benches do, and steps the code from 0 to 31 with the sign bit low on
operating points. dnl_lsb is the largest error of one step against the mean
step, so a unit left off its lane reads -1 and a unit on the wrong bit at
least 0.5. sign_ok is 1 when sn is high with t5 low and sp high with t5
high. The table below gives the figures of the same run.

=============== ====== ========= ========= ========= ==================
Figure          Unit   tt        ss_cold   ff_hot    Limit
=============== ====== ========= ========= ========= ==================
dnl_lsb         LSB    0.0071    0.0185    0.0039    at most 0.25
sign_ok         flag   1         1         1         at least 1
unit_ua         uA     0.368     0.388     0.356
full_ua         uA     11.39     12.04     11.05
=============== ====== ========= ========= ========= ==================

The planted fault ``tests/faults/tail_b_on_sa.patch`` was still caught by
the comparators' LVS in that run.

The table below gives the extracted capacitance of ``signoff run
signoff/comparators.toml`` on the same commit, summed over every capacitor
on the net, against the wire loads that the schematic carried.

============= ============== ==============
Net           Extracted (fF) Schematic (fF)
============= ============== ==============
trim          3.78           2
sp, sn        0.39, 1.05
u4            18.28          8
u3            15.57          4
u2            12.33          2
u1            9.31           1
u0            6.20           1
nbias         76.87
============= ============== ==============

The unit lanes run the height of the column, so the small bits carry more
wire than the schematic assumed. A bit that switches its units from vdda to
trim moves its lane by about 0.4 V, which the units then pull back with
their own current, about 7 ns for bit 0 (an estimate from the extracted
capacitance, not simulated on its own). The offset_latch bench counts the
trials in which a majority of three decisions would have differed from the
settled one, and found none (section 5).

7.9 Smaller input units
~~~~~~~~~~~~~~~~~~~~~~~

For the 25 MHz input (design note 49) the input units went from W 1 L 1 to
W 0.7 L 0.7 (``UNIT_INPUT`` in ``layout/comparators.py``) and each comp_trim
unit from two W 2 L 10 to two W 2 L 9 devices (design note 52). Only the
device shapes changed, and the cells shrank to 28.25 by 76.46 um
(comp_equal, 2160 um2), 28.25 by 78.56 um (comp_weighted, 2219 um2) and
20.56 by 87.18 um (comp_trim, 1792 um2). ``signoff run
signoff/comparators.toml`` on branch fast with both changes passed: no DRC
error in Magic or KLayout, an LVS match on all three cells, the planted
tail fault caught, and the rows listed in the table below. The delay decks
now hold the inputs at the fold-line level of 1.61 V with 1.1 mV (0.1 LSB
at the new folded slope) on pair a.

=============================== ======= ================ ============ ======
Row                             Least   Worst (ss_cold)  Limit        Status
=============================== ======= ================ ============ ======
equal_delay (ns)                1.00    1.82             at most 2    met
weighted_delay (ns)             0.93    1.81             at most 2    met
comp_trim step error (LSB)      0.004   0.020            at most 0.25 met
=============================== ======= ================ ============ ======

7.10 Limitations
~~~~~~~~~~~~~~~~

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
