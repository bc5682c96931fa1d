# =============================================================================
# test_latch_offset.py     Flip search and latch offsets on thresholds
# =============================================================================

import numpy as np
import pytest

from spanfold import latch_offset, sweep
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
