# =============================================================================
# offset_trim.py     Comparator trim search on a clocked transient
# =============================================================================

from dataclasses import dataclass
from typing import Callable

import numpy as np

from spanfold.deck import CLOCK_PERIOD, CTRIM_BITS, STEP_START, STEP_TIME, set_clock
from spanfold.latch_offset import DISCARD, PAUSE, set_marks
from spanfold.session import SimulationError

SIGN      = 1 << (CTRIM_BITS - 1)
MAGNITUDE = SIGN - 1
BITS      = CTRIM_BITS - 1

# A trial is held for HOLD cycles and judged by its last decision. A code step
# from m = 0 takes up to 14 ns to settle at the comparator, and the logic's
# majority of three likewise reads a trial 10 to 30 ns after it is set. The
# transient has no noise, so one settled decision a trial is enough.
HOLD = 3


def signed(code):
    """Signed trim of a 6-bit code: +m with the sink on op, -m on on."""
    if not 0 <= int(code) <= SIGN | MAGNITUDE:
        raise ValueError(f"comparator trim code {code} outside 0..63")
    magnitude = int(code) & MAGNITUDE
    return magnitude if int(code) & SIGN else -magnitude


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

class TrimSearch:
    """The logic's search on one comparator at zero input.

    The sign is the decision at m = 0, since a comparator reading 1 needs
    its sink on op. Magnitude bits 4 to 0 are then tried from the MSB, and
    each is kept while the decision still equals the sign, so the search
    truncates and leaves a residual on the side of the sign."""

    def __init__(self, hold=HOLD):
        if int(hold) < 1:
            raise ValueError("a trial needs at least one decision")
        self.hold = int(hold)
        self.most = self.hold * (BITS + 1)
        self.sign = None
        self.magnitude = 0
        self.bit = None
        self.votes = []
        self.tests = []
        self.trials = []

    @property
    def done(self):
        return self.sign is not None and self.bit is None

    def value(self):
        """Code of the trial under way."""
        if self.done:
            raise ValueError("search already finished")
        if self.sign is None:
            return 0
        return (SIGN if self.sign else 0) | self.magnitude | 1 << self.bit

    def record(self, code, bit):
        if not isinstance(bit, (bool, np.bool_)):
            raise TypeError("a decision must be a bool")
        if code != self.value():
            raise ValueError(f"decision for code {code}, while "
                             f"{self.value()} is under trial")
        self.votes.append(bool(bit))
        if len(self.votes) < self.hold:
            return
        self.trials.append(self.votes)
        self.votes = []
        self.tests.append((code, bool(bit)))
        if self.sign is None:
            self.sign, self.bit = bool(bit), BITS - 1
            return
        if bool(bit) == self.sign:
            self.magnitude |= 1 << self.bit
        self.bit = self.bit - 1 if self.bit else None

    def code(self):
        if not self.done:
            raise ValueError("search not finished")
        return (SIGN if self.sign else 0) | self.magnitude

    def unsettled(self):
        """Trials whose majority of decisions differs from their last, where
        the logic's vote would have gone the other way."""
        return sum(1 for votes in self.trials
                   if (2 * sum(votes) > len(votes)) != votes[-1])


# -----------------------------------------------------------------------------
# Clocked run
# -----------------------------------------------------------------------------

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
