# =============================================================================
# test_latch_offset.py     Flip search and latch offsets on thresholds
# =============================================================================

import numpy as np
import pytest

from spanfold import deck, latch_offset, sweep
from spanfold.codes import LSB
from spanfold.session import SimulationError


# -----------------------------------------------------------------------------
# Flip search
# -----------------------------------------------------------------------------

def run_search(flip, rising, centre=0.0):
    search = latch_offset.FlipSearch(centre, rising)
    while not search.done:
        test = search.value()
        search.record(test, bool(test > flip) == rising)
    return search


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("flip_lsb", [-1.3, -0.4, -0.01, 0.02, 0.26, 0.9])
def test_flip_search_brackets_flip(flip_lsb, rising):
    search = run_search(flip_lsb * LSB, rising)
    assert abs(search.place() - flip_lsb * LSB) <= \
        latch_offset.RESOLUTION * LSB / 2 + 1e-12
    assert len(search.tests) <= 12


def test_flip_search_small_offset_takes_five_decisions():
    assert len(run_search(0.1 * LSB, True).tests) == 5


def test_flip_search_gives_up_beyond_reach():
    with pytest.raises(SimulationError):
        run_search(3 * LSB, True)


def test_flip_search_rejects_contradicting_decisions():
    search = latch_offset.FlipSearch(0.0, True)
    search.record(0.0, True)
    search.record(-0.25 * LSB, False)
    search.record(-0.2 * LSB, True)
    with pytest.raises(SimulationError):
        search.record(-0.1 * LSB, False)


def test_latch_offset_moves_threshold_by_slope():
    fine = sweep.ideal_vd(np.arange(1, 64))
    slope = np.where(np.arange(1, 64) % 2, 8.0, -4.0)
    crossings = sweep.Crossings(fine, slope, np.zeros(7), np.ones(7),
                                   np.zeros(63))
    offsets = np.zeros(8)
    offsets[1] = 0.1 * LSB * 8.0
    moved = latch_offset.with_latch_offsets(crossings, offsets)
    shift = (moved - fine) / LSB
    assert shift[32] == pytest.approx(-0.1)
    assert np.count_nonzero(shift) == 8


# -----------------------------------------------------------------------------
# Clocked search on a stand-in session
# -----------------------------------------------------------------------------

class ClockedComparators:
    """Stands in for an ngspice session. Each output decides on the input
    of its source at the last rising clock edge before the pause, against
    its own flip point."""

    def __init__(self, outputs, vddd=1.8):
        self.outputs = outputs           # node: (source, flip, rising)
        self.vddd = vddd
        self.waves = {}
        self.now = 0.0
        self.pause = None
        self.commands = []

    def send(self, command, pausing=False):
        self.commands.append(command)
        if command.startswith("stop when time >"):
            self.pause = float(command.split(">")[1])
        elif command.startswith("tran") or command == "resume":
            self.now = self.pause
        return []

    def alter(self, source, **values):
        for key, value in values.items():
            if key == "pwl":
                self.waves[source] = list(value)

    def level(self, source, at):
        # a deck's sources start at 0 V until a pwl is set
        wave = self.waves.get(source, [0.0, 0.0])
        return float(np.interp(at, wave[0::2], wave[1::2]))

    def last(self, expressions):
        node = expressions[0][2:-1]
        source, flip, rising = self.outputs[node]
        period = deck.CLOCK_PERIOD
        edge = np.floor((self.now - period / 2) / period) * period + \
            period / 2
        value = self.level(source, edge)
        assert value == self.level(source, self.now)
        return [self.vddd if (value > flip) == rising else 0.0]


def test_clocked_search_runs_channels_side_by_side():
    flips = {"out_a": 1.37e-3, "out_b": -4.1e-3}
    session = ClockedComparators({"out_a": ("va", flips["out_a"], True),
                                  "out_b": ("vb", flips["out_b"], True)})
    searches = {node: latch_offset.FlipSearch(0.0, True, lsb=1e-3,
                                              first_step=0.25,
                                              resolution=0.025, reach=16,
                                              most=16)
                for node in flips}
    channels = [latch_offset.Channel("va", [searches["out_a"]], ["out_a"]),
                latch_offset.Channel("vb", [searches["out_b"]], ["out_b"])]
    cycles = latch_offset.clocked_search(session, channels, 1.8)
    for node, flip in flips.items():
        assert searches[node].place() == pytest.approx(flip, abs=12.5e-6)
    longest = max(len(search.tests) for search in searches.values())
    assert cycles == latch_offset.DISCARD + longest


def test_finished_channel_holds_its_input():
    session = ClockedComparators({"out_a": ("va", 0.01 * LSB, True),
                                  "out_b": ("vb", -1.7 * LSB, False)})
    short = latch_offset.FlipSearch(0.0, True)
    long = latch_offset.FlipSearch(0.0, False)
    latch_offset.clocked_search(
        session, [latch_offset.Channel("va", [short], ["out_a"]),
                  latch_offset.Channel("vb", [long], ["out_b"])], 1.8)
    assert len(short.tests) < len(long.tests)
    assert len(session.waves["va"]) < len(session.waves["vb"])
    assert session.waves["va"][-1] == short.tests[-1][0]
    assert long.place() == pytest.approx(-1.7 * LSB,
                                         abs=latch_offset.RESOLUTION * LSB)


def test_channel_needs_one_output_a_search():
    session = ClockedComparators({})
    channel = latch_offset.Channel("va", [latch_offset.FlipSearch(0.0, True)],
                                   [])
    with pytest.raises(ValueError):
        latch_offset.clocked_search(session, [channel], 1.8)


def test_latch_offsets_searches_comparators_in_turn():
    fine = sweep.ideal_vd(np.arange(1, 64)) + 0.2e-3
    slope = np.where((np.arange(1, 64) // 8) % 2 == 0, 5.0, -5.0)
    crossings = sweep.Crossings(fine, slope, np.zeros(7), np.ones(7),
                                np.zeros(63))
    shifts = [0.3, -0.7, 0.05, 1.2, -0.02, 0.6, -1.4, 0.0]
    session = ClockedComparators({
        f"fine{n}": ("vd", fine[31 + n] + shift * LSB, slope[31 + n] > 0)
        for n, shift in enumerate(shifts)})
    offsets, searches, cycles = latch_offset.latch_offsets(session, crossings,
                                                           1.8)
    expected = -slope[31:39] * np.array(shifts) * LSB
    assert offsets == pytest.approx(
        expected, abs=5.0 * latch_offset.RESOLUTION * LSB / 2 + 1e-12)
    assert cycles == latch_offset.DISCARD + sum(len(search.tests)
                                                for search in searches)
