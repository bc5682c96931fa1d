# =============================================================================
# test_sweep.py     Crossing bookkeeping of the quasi-static sweep
# =============================================================================

import numpy as np
import pytest

from spanfold import sweep
from spanfold.codes import LSB
from spanfold.session import SimulationError


# -----------------------------------------------------------------------------
# Sweep bookkeeping
# -----------------------------------------------------------------------------

def test_both_directions_cancels_lag():
    up = np.linspace(-0.44, 0.44, 400)
    vd = np.concatenate([up, up[::-1][1:]])
    lag = 0.3e-3
    shifted = np.concatenate([up - lag, up[::-1][1:] + lag])
    output = 5 * np.sin(np.pi * (shifted / LSB + 32 - 3) / 8)
    places, slopes, half = sweep.both_directions(
        vd, output, sweep.fine_thresholds(3),
        sweep.fine_directions(sweep.fine_thresholds(3)))
    assert np.allclose(places, sweep.ideal_vd(sweep.fine_thresholds(3)),
                       atol=1e-6)
    assert np.allclose(np.abs(half), lag, atol=1e-6)
    assert np.all(np.abs(slopes) > 0)


def test_missing_crossing_raises():
    vd = np.linspace(-0.44, 0.44, 200)
    with pytest.raises(SimulationError):
        sweep.match_crossings(vd, np.ones_like(vd), [33], [1])


def test_far_crossing_found_in_its_direction():
    # a rising crossing 3 LSB late, with a falling one nearer the ideal place
    vd = np.linspace(-0.1, 0.1, 2001)
    k = vd / LSB + 32
    output = np.where(k < 34.5, k - 33.5, np.where(k < 35.5, 35.5 - k,
                                                   k - 36))
    places, _ = sweep.match_crossings(vd, output, [33], [1])
    assert places[0] / LSB + 32 == pytest.approx(33.5, abs=1e-6)
    places, _ = sweep.match_crossings(vd, output + 4.0, [33], [1],
                                         window=4.0)
    assert places.size == 1
    with pytest.raises(SimulationError, match="one crossing"):
        sweep.match_crossings(vd, output - 3.0, [33, 34], [1, 1],
                                 window=8.0)


def test_threshold_owners():
    assert sweep.fine_comparator(33) == 1
    assert sweep.fine_thresholds(0) == [8, 16, 24, 32, 40, 48, 56]
    assert len(sweep.fine_thresholds(5)) == 8
    assert sweep.coarse_thresholds() == [8, 16, 24, 32, 40, 48, 56]
