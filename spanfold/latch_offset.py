# =============================================================================
# latch_offset.py     Latch offsets of the fine comparators, clocked search
# =============================================================================

from dataclasses import dataclass
from typing import Callable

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


@dataclass(frozen=True)
class Channel:
    """An input source and the searches run on it one after another, each
    reading its decision from its own output node."""

    source: str
    searches: list
    outputs: list


@dataclass(frozen=True)
class Step:
    """A search, the source levels that one of its values sets, and the
    node its decisions are read from."""

    search: object
    levels: Callable
    output: str


def clocked_steps(session, lanes, vddd):
    """Runs each lane's steps one after another on one clocked transient,
    the lanes side by side, one value a cycle. Every source starts at 0 and
    holds its level until a step sets another, so a step after a search
    must set what that search left on trial. Returns the cycles run."""
    if not lanes or any(not lane for lane in lanes):
        raise ValueError("every lane needs at least one step")
    longest = DISCARD + max(sum(step.search.most for step in lane)
                            for lane in lanes)
    index = [0] * len(lanes)
    current = [lane[0].search.value() for lane in lanes]
    points, levels = {}, {}

    def move(source, level, at):
        if source not in points:
            points[source], levels[source] = [0.0, 0.0], 0.0
        if level == levels[source]:
            return
        if at:
            points[source] += [at, levels[source], at + STEP_TIME, level]
        else:
            points[source] = [0.0, level]
        levels[source] = level
        session.alter(source, pwl=points[source])

    for lane, value in zip(lanes, current):
        for source, level in lane[0].levels(value).items():
            move(source, level, 0.0)
    set_clock(session, True, vddd)
    set_marks(session, True)
    session.send(f"stop when time > {CLOCK_PERIOD + PAUSE:g}")
    session.send(f"tran 1n {longest * CLOCK_PERIOD:g} 0 1n", pausing=True)

    cycle = 0
    while True:
        for i, lane in enumerate(lanes):
            if cycle < DISCARD or index[i] == len(lane):
                continue
            step = lane[index[i]]
            level = session.last([f"v({step.output})"])[0]
            step.search.record(current[i], level > vddd / 2)
            if step.search.done:
                index[i] += 1
        if all(n == len(lane) for n, lane in zip(index, lanes)):
            break
        if cycle + 1 > longest:
            raise SimulationError(f"searches unfinished after {longest} "
                                  "cycles")
        start = (cycle + 1) * CLOCK_PERIOD + STEP_START
        for i, lane in enumerate(lanes):
            if index[i] == len(lane) or cycle + 1 < DISCARD:
                continue
            step = lane[index[i]]
            current[i] = step.search.value()
            for source, level in step.levels(current[i]).items():
                move(source, level, start)
        cycle += 1
        session.send("delete all")
        session.send(f"stop when time > "
                     f"{(cycle + 1) * CLOCK_PERIOD + PAUSE:g}")
        session.send("resume", pausing=True)
    session.send("delete all")
    set_marks(session, False)
    set_clock(session, False, vddd)
    return cycle + 1


def clocked_search(session, channels, vddd):
    """Runs the searches of every channel on one clocked transient, the
    channels side by side and one test value a cycle on each. A channel
    whose searches are done holds its last input. Returns the number of
    cycles run."""
    for channel in channels:
        if not channel.searches or \
                len(channel.searches) != len(channel.outputs):
            raise ValueError(f"{channel.source}: need one output a search")
    lanes = [[Step(search, lambda value, source=channel.source:
                   {source: value}, output)
              for search, output in zip(channel.searches, channel.outputs)]
             for channel in channels]
    return clocked_steps(session, lanes, vddd)


def latch_offsets(session, crossings, vddd):
    """Latch offset of each fine comparator as the preamplifier output (V)
    it adds, found at its crossing in fold 4 (k = 32 + n).

    Decision 1 means op - on + offset > 0, so the decisions change where the
    preamplifier output equals minus the offset. Returns the offsets, the
    searches and the number of cycles run."""
    searches = [FlipSearch(crossings.fine[31 + n],
                           crossings.fine_slope[31 + n] > 0)
                for n in range(FINE)]
    channel = Channel("vd", searches, [f"fine{n}" for n in range(FINE)])
    cycles = clocked_search(session, [channel], vddd)

    offsets = np.array([-crossings.fine_slope[31 + n] *
                        (search.place() - crossings.fine[31 + n])
                        for n, search in enumerate(searches)])
    return offsets, searches, cycles


def with_latch_offsets(crossings, offsets):
    """Thresholds (V) of the 63 fine crossings moved by each comparator's
    latch offset through the local preamplifier slope."""
    thresholds = crossings.fine.copy()
    for k in range(1, THRESHOLDS + 1):
        n = fine_comparator(k)
        thresholds[k - 1] -= offsets[n] / crossings.fine_slope[k - 1]
    return thresholds
