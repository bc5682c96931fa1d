.. =============================================================================
.. logic.rst     Digital block datasheet section
.. =============================================================================

=============
Digital Block
=============

1 Description
=============

The digital block (``spanfold_logic``) converts the decisions of the eight
fine comparators and the seven coarse comparators into the 6-bit output code.
It also runs the start-up calibration that sets the 4-bit trim of folder B.
The block has one clock domain, is clocked on the rising edge of ``clk`` and
is reset asynchronously by ``rst_n``, which is active low.

The ports of the block are listed below.

=========== ===== ===== ======================================================
Port        Dir   Width Function
=========== ===== ===== ======================================================
clk         in    1     Sample clock, 100 MHz
rst_n       in    1     Asynchronous reset, active low
fine        in    8     Fine comparator n on ``fine[n]``
coarse      in    7     Coarse comparator i (1 to 7) on ``coarse[i-1]``
code        out   6     Output code
trim        out   4     Trim DAC code for folder B
cal_en      out   1     Input multiplexer set to the calibration tap pair
cal_done    out   1     Calibration finished, codes valid
=========== ===== ===== ======================================================

2 Pipeline
==========

The comparators sample on rising edge N, and their SR latches hold the
decision until after edge N+1. The block registers ``fine`` and ``coarse`` on
edge N+1 and registers the decoded code on edge N+2. The latency from the
sampling edge to a new value on ``code`` is therefore two cycles, and it does
not depend on the input or on the calibration state.

3 Decode
========

3.1 Fine Position
-----------------

The fine comparators form a circular thermometer code. The number of ones
(p) and ``fine[0]`` give the position within the fold and the fold parity, as
shown in the following table.

========== ============ ================== ==================================
fine[0]    Fold parity  Position           Ideal pattern at position q
========== ============ ================== ==================================
1          even         p - 1              ``fine[n]`` = 1 for n <= q
0          odd          7 - p              ``fine[n]`` = 1 for n > q
========== ============ ================== ==================================

The position is found by counting ones rather than by locating the
transition. A single wrong decision in ``fine[7:1]``, or in ``fine[0]`` next
to a fold boundary, then moves the code by at most one LSB.

3.2 Fold Correction
-------------------

The fold index f is the number of ones in ``coarse``. When the parity of f
differs from the fine parity, the coarse transition was early or late and f
is moved by one toward the fine position. It is decreased for positions 4 to
7 and increased for positions 0 to 3. The output code is 8f plus the
position, clamped to the range 0 to 63. A coarse decision up to half a fold
early or late is corrected in this way.

3.3 Overrange
-------------

Below full scale the fine comparators read position 5 or 6 of an odd fold
while every coarse comparator reads 0. The correction gives f = -1 and the
clamp gives code 0. Above full scale the fine comparators read position 1 or 2
of an even fold with every coarse comparator at 1, which gives f = 8 and
code 63.

4 Start-up Calibration
======================

4.1 Sequence
------------

Calibration starts when ``rst_n`` is released. Edge 0 is the first rising
edge of ``clk`` with ``rst_n`` high. The trim search is a successive
approximation from the MSB, with a majority vote over seven registered
decisions of ``fine[1]`` for each bit. The sequence is given in the following
table.

========= ============= =====================================================
Step      Edges         Action
========= ============= =====================================================
Wake      0 to 3        ``cal_en`` is asserted on edge 0, ``trim`` is 1000
Bit 3     4 to 13       Trial bit set on edge 4, decided on edge 14
Bit 2     14 to 23      Trial bit set on edge 14, decided on edge 24
Bit 1     24 to 33      Trial bit set on edge 24, decided on edge 34
Bit 0     34 to 43      Trial bit set on edge 34, decided on edge 44
Flush     44 to 47      ``cal_en`` is deasserted on edge 44
Done      48            ``cal_done`` is asserted and stays high until reset
========= ============= =====================================================

A trial bit set on edge E is kept when at least four of the seven
``fine[1]`` decisions registered on edges E+3 to E+9 are 1. Those decisions
come from comparator samples taken on edges E+2 to E+8, so the trim DAC and
folder B have two cycles to settle after each step. A search that ends at
0000 or 1111 has hit a rail, and ``trim`` is restored to 1000 on edge 44.

After ``cal_en`` falls on edge 44, the input needs two cycles to settle and
the pipeline needs two more to flush. The first code with ``cal_done`` high
(after edge 48) therefore comes from the sample taken on edge 46. Every
later code also comes from a sample taken after the input settled. While
``cal_done`` is low, ``code`` follows the decode of the calibration input.

4.2 Reset State
---------------

The outputs take the following values while ``rst_n`` is low. Every register
is reset, so no output is unknown after reset.

========= ========
Output    Value
========= ========
code      0
trim      1000
cal_en    0
cal_done  0
========= ========

5 Co-simulation
===============

The wrapper ``spanfold_cosim`` packs every port into one input vector and
one output vector, because ``ngspice vlnggen`` does not keep the port order
of the top module. In the node list of a d_cosim A-element the first node is
the MSB of the vector. The bit assignment is shown below.

========== ============ =====================================================
Vector     Bits         Signal
========== ============ =====================================================
din        16           clk
din        15           rst_n
din        14 to 7      fine[7:0]
din        6 to 0       coarse[6:0]
dout       11           cal_done
dout       10           cal_en
dout       9 to 6       trim[3:0]
dout       5 to 0       code[5:0]
========== ============ =====================================================

``make cosim`` builds the library ``build/cosim/spanfold_cosim.so`` with
Verilator. A deck loads it with a model line such as the following.

.. code-block:: text

   .model cosim_model d_cosim simulation="build/cosim/spanfold_cosim.so"
   + delay=100p

Verilator starts every register at zero and detects no falling edge on a
reset that is already low at time zero. ``rst_n`` must therefore stay low
across at least one rising edge of ``clk`` so that the reset branch runs. If
the library cannot be loaded, ngspice reports it with a ``Message:`` line
only and carries on with every output at zero.

6 Verification
==============

The block is verified by the Icarus testbench ``tests/logic/tb_spanfold_logic.sv``
(``make logic-test``) and by the ngspice smoke deck
``tests/cases/cosim_smoke.sp``. The checks are listed below.

====================== ======================================================
Check                  Condition
====================== ======================================================
Ideal codes            Every code 0 to 63 from its ideal pattern
Coarse skew            Coarse one fold late in the lower half of each fold
                       and one fold early in the upper half
Overrange              Codes 0 and 63 from the two overrange patterns
Bubbles                Single-bit errors move the code by one LSB at most
Latency                New code exactly two cycles after the sample
Calibration timing     ``cal_done`` on edge 48, ``cal_en`` low on edge 44
Settled input          No code after ``cal_done`` from a sample before edge 46
Trim rails             ``fine[1]`` held at 1 or 0 restores 1000
Trim search            Comparator deciding 1 for trim < T gives T - 1
Vote window            Wrong decisions outside the window are ignored
Reset                  Every output known and at its reset value
Co-simulation          Library loads, ``cal_done`` after 48 cycles, code 42
====================== ======================================================

The logic bench (``bench/logic.py``, row logic_bench) also runs the block
around the real-number model of the core, from reset and calibration to
codes across the whole range (see ``doc/model.rst``, section 7).

Generic synthesis with Yosys (``read_slang``, ``synth``) gives 194 cells,
of which 39 are flip-flops.
