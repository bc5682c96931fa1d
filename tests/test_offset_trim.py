# =============================================================================
# test_offset_trim.py     Comparator trim search and its clocked run
# =============================================================================

import numpy as np
import pytest

from spanfold import deck, latch_offset, offset_trim
from spanfold.latch_offset import FlipSearch
from spanfold.offset_trim import SIGN, Step, TrimSearch, clocked_steps, signed

STEP = 0.6e-3                 # V of comparator input a trim unit
VDDD = 1.8


def run_trim(offset, hold=1, step=STEP):
    """Trim search on a comparator whose flip lies at offset (V) at code 0.
    The sink on op (sign 1) moves the flip up by m steps."""
    search = TrimSearch(hold=hold)
    while not search.done:
        code = search.value()
        flip = offset + signed(code) * step
        search.record(code, bool(0.0 > flip))
    return search


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [(-4.1e-3, 6), (4.1e-3, -6), (-0.5e-3, 0),
                                              (0.7e-3, -1), (-18.3e-3, 30), (11.0e-3, -18)])
def test_trim_search_truncates_on_the_side_of_the_sign(offset, expected):
    search = run_trim(offset)
    assert signed(search.code()) == expected
    residual = offset + signed(search.code()) * STEP
    assert 0 < np.sign(offset) * residual < STEP


def test_trim_search_stops_at_the_rail_beyond_its_range():
    assert signed(run_trim(-25e-3).code()) == 31
    assert signed(run_trim(25e-3).code()) == -31


def test_trim_search_reads_a_trial_by_its_last_decision():
    search = TrimSearch(hold=3)
    for _ in range(2):
        search.record(0, False)
    search.record(0, True)
    assert search.sign is True and search.value() == SIGN | 16
    assert search.tests == [(0, True)]
    assert search.most == 18
    assert search.unsettled() == 1
    for bit in (True, True, False):
        search.record(SIGN | 16, bit)
    assert search.unsettled() == 2
    assert search.value() == SIGN | 8


def test_trim_search_takes_six_trials():
    search = run_trim(-7.3e-3, hold=2)
    assert len(search.tests) == 6
    assert [code for code, _ in search.tests][:2] == [0, SIGN | 16]


def test_trim_search_refuses_bad_input():
    search = TrimSearch()
    with pytest.raises(TypeError):
        search.record(0, 1)
    with pytest.raises(ValueError):
        search.record(5, True)
    with pytest.raises(ValueError):
        TrimSearch(hold=0)
    with pytest.raises(ValueError):
        search.code()
    with pytest.raises(ValueError):
        signed(64)


# -----------------------------------------------------------------------------
# Clocked run on a stand-in session
# -----------------------------------------------------------------------------

class TrimmedComparators:
    """Stands in for an ngspice session. Each output decides on its input
    source at the last rising edge, against a flip moved by the signed trim
    code that its six bit sources held then."""

    def __init__(self, comparators):
        self.comparators = comparators       # node: (prefix, flip at code 0)
        self.waves = {}
        self.now = 0.0
        self.pause = None

    def send(self, command, pausing=False):
        if command.startswith("stop when time >"):
            self.pause = float(command.split(">")[1])
        elif command.startswith("tran") or command == "resume":
            self.now = self.pause
        return []

    def alter(self, source, **values):
        if "pwl" in values:
            self.waves[source] = list(values["pwl"])

    def level(self, source, at):
        # a source never altered holds the deck's 0
        wave = self.waves.get(source, [0.0, 0.0])
        return float(np.interp(at, wave[0::2], wave[1::2]))

    def last(self, expressions):
        prefix, flip = self.comparators[expressions[0][2:-1]]
        period = deck.CLOCK_PERIOD
        edge = np.floor((self.now - period / 2) / period) * period + period / 2
        code = sum(1 << bit for bit in range(6) if self.level(f"{prefix}_c{bit}", edge) > VDDD / 2)
        value = self.level(prefix, edge)
        return [VDDD if value > flip + signed(code) * STEP else 0.0]


def lane(prefix, centre):
    def on_input(level):
        return {prefix: level}

    def on_code(code):
        return {prefix: 0.0, **{f"{prefix}_c{bit}": VDDD if int(code) >> bit & 1 else 0.0
                                for bit in range(6)}}

    def flip():
        return FlipSearch(centre, True, lsb=1e-3, first_step=0.25, resolution=0.025, reach=16, most=16)

    trim = TrimSearch()

    def on_trimmed_input(level):
        return {**on_code(trim.code()), prefix: level}

    node = f"{prefix}_out"
    return [Step(flip(), on_input, node), Step(trim, on_code, node), Step(flip(), on_trimmed_input, node)]


def test_clocked_steps_trim_both_cells_side_by_side():
    flips = {"va": -4.43e-3, "vb": 2.71e-3}
    session = TrimmedComparators({f"{prefix}_out": (prefix, flip) for prefix, flip in flips.items()})
    lanes = [lane(prefix, 0.0) for prefix in flips]
    cycles = clocked_steps(session, lanes, VDDD)
    for (prefix, flip), (untrimmed, trim, trimmed) in zip(flips.items(), lanes):
        assert untrimmed.search.place() == pytest.approx(flip, abs=13e-6)
        m = int(abs(flip) // STEP)
        assert signed(trim.search.code()) == (m if flip < 0 else -m)
        assert trimmed.search.place() == pytest.approx(flip + signed(trim.search.code()) * STEP, abs=13e-6)
    longest = max(sum(len(step.search.tests) * getattr(step.search, "hold", 1) for step in one)
                  for one in lanes)
    assert cycles == latch_offset.DISCARD + longest


def test_clocked_steps_hold_the_input_at_zero_during_the_trim():
    session = TrimmedComparators({"va_out": ("va", 3.3e-3)})
    steps = lane("va", 3.0e-3)
    clocked_steps(session, [steps], VDDD)
    untrimmed = len(steps[0].search.tests)
    period = deck.CLOCK_PERIOD
    trim_cycles = range(latch_offset.DISCARD + untrimmed, latch_offset.DISCARD + untrimmed + 18)
    for cycle in trim_cycles:
        assert session.level("va", cycle * period + period / 2) == 0.0


def test_clocked_steps_need_steps():
    with pytest.raises(ValueError):
        clocked_steps(TrimmedComparators({}), [[]], VDDD)
    with pytest.raises(ValueError):
        clocked_steps(TrimmedComparators({}), [], VDDD)


def test_hold_covers_the_slow_first_code_step():
    # 14 ns from m = 0 at the comparator must fit before the last decision
    assert (offset_trim.HOLD - 1) * deck.CLOCK_PERIOD + deck.CLOCK_PERIOD / 2 > 14e-9
