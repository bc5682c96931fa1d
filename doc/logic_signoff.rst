.. =============================================================================
.. logic_signoff.rst     Reset test and stock flow of the logic
.. =============================================================================

=====================
Logic Sign-off
=====================

1 Description
=============

The converter logic (``spanfold_logic``) is placed and routed by the kit's
stock OpenROAD flow on the sky130hd platform (sky130_fd_sc_hd cells), and the
routed block is timed in OpenSTA at a slow and a fast corner with a 5 %
derate. Its reset is checked in Icarus at every phase of the clock and at
every step of the start-up calibration. Both run as command benches of
``signoff/spanfold.toml``, ``flow`` (``flow/flow.py``) and ``reset``
(``bench/reset.py``), each once and with no corner of the converter.

The figures in this document come from
``signoff sim signoff/spanfold.toml flow`` and
``signoff sim signoff/spanfold.toml reset`` on the RTL with the comparator
offset trim (``zero`` and ``ctrim``, 57-cycle calibration). The input delays
come from ``signoff sim signoff/spanfold.toml comparator --corner
tt,ss_cold,ff_hot`` on the commit that first added this document, with the
comparators extracted from ``make layout``. They have not been measured
again since the trim devices were added to the comparator cells.

2 Stock Flow
============

2.1 Settings
------------

``flow/flow.py`` runs the flow's ``route`` target with ``flow/config.mk`` in
its output folder, then extracts and times the routed database at each corner
with ``flow/timing.tcl``. Metal fill, the final report, GDS, DRC and LVS are
not run, because no figure needs them. The settings are listed below.

======================== ====================================================
Setting                  Value
======================== ====================================================
Platform                 sky130hd, sky130_fd_sc_hd
Synthesis                Yosys ``read_slang``, adders mapped by ABC
Die                      116.2 um x 116.2 um (13511 um2)
Core utilisation         40 % of the synthesised area, 49 % after routing
Placement density        0.60
Repair corners           slow and fast (CORNERS), hold margin 0.1 ns
Clock                    clk, 10 ns (100 MHz), propagated after the tree
Derate                   0.95 early, 1.05 late, on cells and nets (in the SDC)
Threads                  1 for every step
======================== ====================================================

In a first run with the platform's adder map, the full-adder cells of the
ones count left the decode's register path 0.04 ns short at the slow corner
before any derate, so the adders are now mapped by ABC (``ADDER_MAP_FILE``
empty).

The corners of the timing are given in the following table.

========= ==================== ==================================== ================
Corner    Library              RC rules (OpenRCX)                   Used for
========= ==================== ==================================== ================
slow      ss_n40C_1v60         rules.openrcx.sky130A.max.calibre    slack_slow_ns
fast      ff_n40C_1v95         rules.openrcx.sky130A.min.calibre    slack_fast_ns
typical   tt_025C_1v80         rules.openrcx.sky130A.nom.calibre    power_uw
========= ==================== ==================================== ================

ss_n40C_1v60 is the slowest library below the 1.7 V of ss_cold. ff_n40C_1v95
is faster than ff_100C_1v95, so it covers ff_hot.

2.2 Constraints
---------------

The logic and the core's clock buffer share the ``clk`` pin. The comparators
decide on the buffered clock and reach the logic through digital buffers, so
the input delays count from ``clk`` ahead of the clock buffer, and the logic's
own clock-tree latency enters every check. The port constraints of
``flow/spanfold_logic.sdc`` are listed below.

=============== ========== ========== ============ =====================================
Port            Delay min  Delay max  Edge / load  Source
=============== ========== ========== ============ =====================================
fine, coarse    0.96 ns    2.15 ns    133 ps       Comparator bench, see below
rst_n           7.0 ns     7.0 ns     100 ps       Release 0.7 period after an edge
clk             none       none       100 ps       Benches' clock source
code, cal_done  0 ns       5.0 ns     10 fF        Benches read half a period later
trim, cal_en,   0 ns       5.0 ns     10 fF        Half a period, DACs, mux and fold
zero, ctrim                                        lines settle in the other half
=============== ========== ========== ============ =====================================

The comparator bench prints delays from its clock source, ahead of the clock
buffer, to the digital buffer's output (source_delay_ns and
source_min_delay_ns). The input delay takes the shortest and the longest of
them over the three corners, rounded outward. The bench's delay_ns and
min_delay_ns count from the buffered clock, and delay_ns ends at the SR latch
ahead of the digital buffer, so neither serves here. The bench measures
comp_equal and comp_weighted only, and the coarse comparators are not
measured. The figures are given in the following table.

=============================== ========== ========== ==========
Figure                          tt         ss_cold    ff_hot
=============================== ========== ========== ==========
comparator.source_min_delay_ns  1.265      1.954      0.966
comparator.source_delay_ns      1.524      2.147      1.295
comparator.min_delay_ns         1.046      1.683      0.778
comparator.delay_ns             1.139      1.666      0.968
=============================== ========== ========== ==========

The input transition is the digital buffer's slowest edge into 50 fF
(buffer_rise_ps of 133 ps at ss_cold). A trial set on one edge is first
decided by the comparators on the next, so trim, cal_en, zero and ctrim are
given the same half period as the codes, and the trim DACs, the input mux
and the fold-line gates the other half.

2.3 Results
-----------

The bench's figures are given below. Each slack is the worst over every path
group, recovery and removal included, with the derate.

==================== ========== =============== ============ ==============================
Figure               Value      Row             Limit        Worst path
==================== ========== =============== ============ ==============================
route_violations     0          flow_violations at most 0    DRC and antenna nets
slack_slow_ns        0.633 ns   flow_slack_slow at least 0   hold, fine[7] to fine_q[7]
slack_fast_ns        0.283 ns   flow_slack_fast at least 0   hold, ctrim[20] register
derate_pct           5.0 %      flow_derate     at least 5   register paths, both corners
power_uw             899.6 uW   none                         typical corner
==================== ========== =============== ============ ==============================

The setup slack is 1.84 ns at slow (fine_q[5] to code[5]) and 2.84 ns at
fast (rst_n recovery). The clock tree adds 0.74 ns at slow and 0.25 to
0.27 ns at fast.

derate_pct is measured rather than copied from the SDC. The worst register
paths are timed again with the derate removed, and the ratio of their
arrival times gives 5.000 % late and 5.000 % early at both corners.
route_violations adds the detailed router's DRC count, which must agree with
its report, and the nets it leaves with antenna violations.

2.4 Cells, Area and Power
-------------------------

The routed block is summarised below. Fill and tap cells are not counted.

==================== ==========================================
Figure               Value
==================== ==========================================
Cells                576 (504 after synthesis)
Cell area            6242 um2 (5220 um2 after synthesis)
Flip-flops           104
Die                  13511 um2
Power at typical     899.6 uW (clock 336, registers 444, logic 120)
==================== ==========================================

The power is OpenSTA's at tt_025C_1v80 and 100 MHz, with its default input
activity (0.1 transitions a clock period, duty 0.5) and the parasitics of the nominal
rules. It is the logic alone. The power row of the converter covers the core
on transistors.

2.5 Run
-------

``make flow`` runs the same script into ``build/flow``. The signoff sim run
of the flow bench took about 4 min 30 s on one core, of which global routing
took 35 s and detailed routing 3 min 21 s (pin access included). Before the
trim, two runs gave the same routed database, byte for byte, and the trim's
RTL was routed once. The script fails when a flow step fails, when a report
line or metric is missing, when ``check_setup`` warns, or when a loaded net
has no parasitics.

3 Reset Test
============

3.1 Cases
---------

``tests/logic/tb_spanfold_reset.sv`` starts with ``rst_n``, fine and coarse
unknown for three cycles. Each case then asserts ``rst_n`` for two cycles,
clear of both clock edges, and lets the calibration run from its release to a
chosen edge. It asserts ``rst_n`` again at a chosen phase of that edge, holds
it for at least one or at least three cycles, and releases it at a chosen
phase. The inputs are unknown while ``rst_n`` is low and take fixed-seed
random values from the release on. The cases are given in the following
table, and every combination is run (1920 cases).

========================= ======================================================
Parameter                 Values
========================= ======================================================
Calibration edge          1 (wake), 5 (sign voting), 7 (sign decided),
                          10 (magnitude bit 4 voting), 12 (bit 4 decided),
                          25 (bit 1 voting), 32 (bit 0 decided, zero falls),
                          33 (reconnect), 36 (trim bit 3 voting), 38 (trim bit
                          3 decided), 45 (trim bit 1 voting), 53 (trim bit 0
                          decided, flush starts), 55 (flush), 57 (cal_done
                          rises), 62 (done)
Assertion phase (ns)      -0.1, 0, +0.1, 2.5, 4.9, 5.0, 5.1, 7.5 from the rising edge
Release phase (ns)        the same eight
Hold                      1 or 3 cycles at least
========================= ======================================================

Edge 0 is the first rising edge with ``rst_n`` high. The phases cover both
clock levels and each edge from just before to just after.

3.2 Checks
----------

From the first assertion on, every cycle is checked. code, trim, cal_en,
cal_done, zero and all 48 bits of ctrim are sampled 0.5, 3, 5.5 and 8 ns
after each rising edge, so that a sample follows every phase of the table. A
cycle counts once for each output that is x or z in any of its samples, and
ctrim counts as one output whichever of its bits is unknown. After the
second release of each case the check runs for 64 cycles before the next
reset, which covers the whole 57-cycle calibration and the done state.
While ``rst_n`` is low every sample must also give the reset values (code 0,
trim 1000, cal_en 0, cal_done 0, zero 0, ctrim all 0).

3.3 Results
-----------

The figures of the reset bench are given below.

==================== ========== ===================================
Figure               Value      Row
==================== ========== ===================================
unknown_outputs      0          logic_reset, at most 0
cycles_checked       195048
cases                1920
releases             3840
reset_value_errors   0
==================== ========== ===================================

No output was unknown. The pytest tests of the bench force trim to x, cal_en
to z, zero to x and ctrim[47] to x for three cycles each and count exactly
twelve. Copies of the RTL in which cal_done, zero, the comparator signs or
the comparator magnitudes are not reset each give unknown outputs and wrong
reset values.
