# =============================================================================
# latch_offset.py     Latch offsets of the fine comparators, clocked search
# =============================================================================

import numpy as np

from spanfold.codes import LSB
from spanfold.deck import (CLOCK_EDGE, CLOCK_PERIOD, FINE, MARK_WIDTH,
                           STEP_START, STEP_TIME, set_clock)
from spanfold.session import SimulationError
from spanfold.sweep import THRESHOLDS, fine_comparator

# A ramp of 40 decisions across fold 4 quantizes every flip to a quarter LSB,
# which read as up to 0.1 LSB of latch offset on a run without mismatch. The
# input is instead set cycle by cycle. The run pauses early in each reset
# phase, the last decision is read, and the next test value of a search
# around the comparator's preamplifier crossing is appended to the input.
#
# Every input step starts 300 ps after the falling edge and lasts 200 ps, which
# leaves 4.5 ns for a 1 LSB step to settle to 0.02 LSB at ss_cold. A
# flat pulse on a spare node (Vmark) places breakpoints at those corners,
# because ngspice registers none for corners added to a PWL while paused. Its
# other two corners fall on the clock's own rising-edge breakpoints, and the
# run pauses on the first corner, so neither adds time steps. A breakpoint on
# a clock edge moved single decisions by more than 0.1 mV at ff_hot, so every
# corner of the input lies inside the reset phase.
#
# The first decisions after the operating point differ from the periodic
# steady state, so the first test value is held for DISCARD cycles and those
# decisions are dropped.

DISCARD    = 3
FIRST_STEP = 0.125       # LSB, first step out from the crossing
RESOLUTION = 0.015625    # LSB, final bracket
REACH      = 2.0         # LSB, farthest test from the crossing
MOST       = 16          # decisions per comparator
PAUSE      = STEP_START - 1e-12


# -----------------------------------------------------------------------------
# Flip search
# -----------------------------------------------------------------------------

class FlipSearch:
    """Input at which one comparator's decisions change, near its
    preamplifier crossing (centre, V).

    The first test is at the centre. Tests then step outward, doubling, until
    the decision changes, and the bracket is halved down to the resolution.
    rising is True where the decision goes from 0 to 1 as the input rises."""

    def __init__(self, centre, rising, lsb=LSB, first_step=FIRST_STEP,
                 resolution=RESOLUTION, reach=REACH, most=MOST):
        self.centre = centre
        self.rising = bool(rising)
        self.step = first_step * lsb
        self.resolution = resolution * lsb
        self.reach = reach * lsb
        self.most = most
        self.low = self.high = None
        self.tests = []

    @property
    def done(self):
        return self.low is not None and self.high is not None and \
            self.high - self.low <= self.resolution * (1 + 1e-9)

    def value(self):
        if self.done:
            raise ValueError("search already finished")
        if not self.tests:
            return self.centre
        if self.low is not None and self.high is not None:
            return (self.low + self.high) / 2
        if self.high is None:
            test = self.low + self.step
        else:
            test = self.high - self.step
        self.step *= 2
        if abs(test - self.centre) > self.reach:
            raise SimulationError("latch flip farther than "
                                  f"{self.reach * 1e3:.1f} mV from the "
                                  "preamplifier crossing")
        return test

    def record(self, test, bit):
        if not isinstance(bit, (bool, np.bool_)):
            raise TypeError("a decision must be a bool")
        if len(self.tests) >= self.most:
            raise SimulationError(f"no flip found in {self.most} decisions")
        self.tests.append((test, bool(bit)))
        if bool(bit) == self.rising:
            self.high = test if self.high is None else min(self.high, test)
        else:
            self.low = test if self.low is None else max(self.low, test)
        if self.low is not None and self.high is not None and \
                self.low >= self.high:
            raise SimulationError("decisions do not change monotonically")

    def place(self):
        if not self.done:
            raise ValueError("search not finished")
        return (self.low + self.high) / 2


# -----------------------------------------------------------------------------
# Clocked run
# -----------------------------------------------------------------------------

def set_marks(session, running):
    delay = CLOCK_PERIOD + STEP_START if running else 1.0
    session.alter("vmark", pulse=[0.0, 0.0, delay, STEP_TIME, CLOCK_EDGE,
                                  MARK_WIDTH, CLOCK_PERIOD])


def latch_offsets(session, crossings, vddd):
    """Latch offset of each fine comparator as the preamplifier output (V)
    it adds, found at its crossing in fold 4 (k = 32 + n).

    Decision 1 means op - on + offset > 0, so the decisions change where the
    preamplifier output equals minus the offset. Returns the offsets, the
    searches and the number of cycles run."""
    searches = [FlipSearch(crossings.fine[31 + n],
                           crossings.fine_slope[31 + n] > 0)
                for n in range(FINE)]
    longest = DISCARD + FINE * MOST

    n = 0
    current = searches[0].value()
    points = [0.0, current]
    session.alter("vd", pwl=points)
    set_clock(session, True, vddd)
    set_marks(session, True)
    session.send(f"stop when time > {CLOCK_PERIOD + PAUSE:g}")
    session.send(f"tran 1n {longest * CLOCK_PERIOD:g} 0 1n", pausing=True)
    cycle = 0
    while True:
        if cycle >= DISCARD:
            level = session.last([f"v(fine{n})"])[0]
            searches[n].record(current, level > vddd / 2)
            if searches[n].done:
                n += 1
        if n == FINE:
            break
        following = searches[n].value() if cycle + 1 >= DISCARD else current
        start = (cycle + 1) * CLOCK_PERIOD + STEP_START
        points += [start, current, start + STEP_TIME, following]
        session.alter("vd", pwl=points)
        current = following
        cycle += 1
        session.send("delete all")
        session.send(f"stop when time > "
                     f"{(cycle + 1) * CLOCK_PERIOD + PAUSE:g}")
        session.send("resume", pausing=True)
    session.send("delete all")
    set_marks(session, False)
    set_clock(session, False, vddd)

    offsets = np.array([-crossings.fine_slope[31 + n] *
                        (search.place() - crossings.fine[31 + n])
                        for n, search in enumerate(searches)])
    return offsets, searches, cycle + 1


def with_latch_offsets(crossings, offsets):
    """Thresholds (V) of the 63 fine crossings moved by each comparator's
    latch offset through the local preamplifier slope."""
    thresholds = crossings.fine.copy()
    for k in range(1, THRESHOLDS + 1):
        n = fine_comparator(k)
        thresholds[k - 1] -= offsets[n] / crossings.fine_slope[k - 1]
    return thresholds
