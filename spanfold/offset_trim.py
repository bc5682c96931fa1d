# =============================================================================
# offset_trim.py     Comparator trim search on a clocked transient
# =============================================================================

import numpy as np

from spanfold.deck import CTRIM_BITS
from spanfold.latch_offset import Step, clocked_steps  # noqa: F401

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

