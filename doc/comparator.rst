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
