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
It also runs the start-up calibration, which trims the offset of each fine
comparator and then sets the 4-bit trim of folder B. The block has one clock
domain, is clocked on the rising edge of ``clk`` and is reset asynchronously
by ``rst_n``, which is active low.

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
zero        out   1     Fold lines cut from the folders and shorted
ctrim       out   48    Comparator n's trim on ``ctrim[6n+5:6n]``, bit 5 sign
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

Calibration starts when ``rst_n`` is released, which after power-up must
wait as long as the reset release row of the converter datasheet's operating
conditions (section 3) asks. Edge 0 is the first rising edge of ``clk`` with
``rst_n`` high. While ``zero`` is high the fold lines
are shorted, so that every fine comparator sees zero difference, and the
eight comparator trims are found by successive approximation in parallel.
The fold lines are then reconnected, and the folder B trim is found on
comparator 2 (45 degrees) with the calibration input applied. The sequence is given in
the following table.

=============== ========== ===================================================
Step            Edges      Action
=============== ========== ===================================================
Wake            0 to 1     ``cal_en`` and ``zero`` asserted on edge 0, every
                           ``ctrim`` 000000, ``trim`` 1000
Sign            2 to 6     Trial m = 0 of every comparator, signs set on
                           edge 7
Magnitude bit 4 7 to 11    Trial set on edge 7, decided on edge 12
Magnitude bit 3 12 to 16   Trial set on edge 12, decided on edge 17
Magnitude bit 2 17 to 21   Trial set on edge 17, decided on edge 22
Magnitude bit 1 22 to 26   Trial set on edge 22, decided on edge 27
Magnitude bit 0 27 to 31   Trial set on edge 27, decided on edge 32, when
                           ``zero`` is deasserted
Reconnect       32         The fold lines settle
Trim bit 3      33 to 37   Trial 1000 from reset, decided on edge 38
Trim bit 2      38 to 42   Trial set on edge 38, decided on edge 43
Trim bit 1      43 to 47   Trial set on edge 43, decided on edge 48
Trim bit 0      48 to 52   Trial set on edge 48, decided on edge 53, when
                           ``cal_en`` is deasserted
Flush           53 to 56   Input settles and the pipeline flushes
Done            57         ``cal_done`` is asserted and stays high until reset
=============== ========== ===================================================

Every step of a search takes five cycles. A trial set on edge E is first
decided by the comparators on edge E+1, reaches ``fine_q`` on edge E+2 and
is voted on from ``fine_q`` on edges E+3, E+4 and E+5. The trial is decided
on edge E+5 by the majority of those three decisions, the last taken from
``fine_q`` directly. The comparator samples of edges E+4 and E+5 are not
counted. Each trim DAC has the cycle from edge E to edge E+1 to settle, and
the fold lines have two cycles after ``zero`` falls, because the first
counted decision of the folder B search is taken on edge 34.

A comparator whose decision is 1 at m = 0 has its offset on the side of op,
and its sign bit is set to that majority, which steers the trim current onto
op. A magnitude bit is kept while the majority still equals the sign, so the
search leaves the residual offset between zero and one step on the side of
the sign. An offset beyond the range ends at magnitude 31. The folder B trim
bit is kept when the majority of ``fine[2]`` is 1. A search that ends at
0000 or 1111 keeps its code, because comparator 2's own offset is trimmed
before the folder B search.

After ``cal_en`` falls on edge 53, the input needs two cycles to settle and
the pipeline needs two more to flush. The first code with ``cal_done`` high
(after edge 57) therefore comes from the sample taken on edge 55. Every later
code also comes from a sample taken after the input settled. While
``cal_done`` is low, ``code`` follows the decode of whatever the comparators
see, which is meaningless while ``zero`` is high.

4.2 Registers
-------------

The calibration registers are listed below. Every register has an
asynchronous reset.

=============== ======== ======================================================
Register        Width    Content
=============== ======== ======================================================
state           3        Step of the sequence
timer           3        Cycles spent in the step, 1 to 5
bit_index       3        Magnitude bit (4 to 0) or trim bit (3 to 0) on trial
fine_d1,        8, 8     ``fine_q`` one and two cycles back, the first two
fine_d2                  votes, shifted while ``cal_en`` is high
sign            8        Sign bit of each comparator trim
magnitude       8 x 5    Magnitude of each comparator trim
trim            4        Folder B trim code
zero, cal_en,   1 each   Output flags
cal_done
=============== ======== ======================================================

4.3 Reset State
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
zero      0
ctrim     all 0
========= ========

5 Co-simulation
===============

The wrapper ``spanfold_cosim`` packs every input into one vector ``din`` and
every output into one vector ``dout``, because ``ngspice vlnggen`` does not
keep the port order of the top module. In the node list of a d_cosim
A-element the first node is the MSB of the vector. The bit assignment is
shown below.

========== ============ =====================================================
Vector     Bits         Signal
========== ============ =====================================================
din        16           clk
din        15           rst_n
din        14 to 7      fine[7:0]
din        6 to 0       coarse[6:0]
dout       60 to 13     ctrim[47:0]
dout       12           zero
dout       11           cal_done
dout       10           cal_en
dout       9 to 6       trim[3:0]
dout       5 to 0       code[5:0]
========== ============ =====================================================

The d_cosim shim of ngspice 45 tests each output bit with an ``int`` mask
(``1 << i``), which fails from bit 32 up. ``dout`` therefore leaves the
wrapper through two ports, ``dout_high`` (``dout[60:31]``) and ``dout_low``
(``dout[30:0]``), each below 32 bits. vlnggen lists them in declaration
order, so an A-element still takes the 61 nodes of ``dout``, MSB first.
``make cosim`` fails if the generated port list is in any other order.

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
(``make logic-test``), by the reset test ``tests/logic/tb_spanfold_reset.sv``
and by the ngspice smoke deck ``tests/cases/cosim_smoke.sp``. In the
testbench each comparator model decides on its planted offset, counted in
trim steps, while ``zero`` is high, and ``fine[2]`` follows a folder B
threshold afterwards. The checks are listed below.

====================== ======================================================
Check                  Condition
====================== ======================================================
Ideal codes            Every code 0 to 63 from its ideal pattern
Coarse skew            Coarse one fold late in the lower half of each fold
                       and one fold early in the upper half
Overrange              Codes 0 and 63 from the two overrange patterns
Bubbles                Single-bit errors move the code by one LSB at most
Latency                New code exactly two cycles after the sample
Calibration timing     ``cal_done`` on edge 57, ``cal_en`` low on edge 53
Zero window            ``zero`` high after edges 0 to 31 only, with
                       ``cal_en`` high
Settled input          No code after ``cal_done`` from a sample before edge 55
Comparator trims       Offsets of both signs, zero, beyond the range at both
                       ends and unequal across comparators give the
                       truncated code of each comparator
Fixed decisions        A comparator that never changes its decision ends at
                       magnitude 31 on its own sign
Trim rails             ``fine[2]`` held at 1 or 0 gives 1111 or 0000, kept
Trim search            Comparator deciding 1 for trim < T gives T - 1, for
                       T = 0 to 16
Vote window            One wrong vote in three and every wrong decision
                       outside the window are ignored
Held after done        No trim, ``ctrim`` or ``zero`` change after
                       ``cal_done``
Reset                  Every output known and at its reset value
Reset at any phase     No output x or z after resets at eight clock phases
                       and fifteen calibration steps (Logic Sign-off,
                       section 3)
Co-simulation          Library loads, ``cal_done`` after 57 cycles,
                       ``zero`` high 32 cycles, code 42, trim 0000, and
                       comparator trims 111111 and 011111 for fixed
                       decisions of 1 and 0
====================== ======================================================

The logic bench (``bench/logic.py``, row logic_bench) also runs the block
around the real-number model of the core, from reset and calibration to
codes across the whole range (see ``doc/model.rst``, section 7).

Generic synthesis with Yosys (``read_slang``, ``synth``) gives 454 cells,
of which 104 are flip-flops.
