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


# -----------------------------------------------------------------------------
# Crossing errors by angle
# -----------------------------------------------------------------------------

def crossings_with(errors_lsb):
    """Crossings whose fine thresholds sit errors_lsb[k - 1] off k."""
    k = np.arange(1, sweep.THRESHOLDS + 1)
    fine = sweep.ideal_vd(k) + np.asarray(errors_lsb, dtype=float) * LSB
    return sweep.Crossings(fine, np.ones(63), np.zeros(7), np.ones(7),
                           np.zeros(63))


def comparator_offsets(means):
    """Every threshold of comparator n off by means[n]."""
    return np.array([means[k % 8] for k in range(1, 64)])


def test_angle_errors_known_means():
    means = [0.0, 0.03, -0.02, -0.07, 0.0, 0.01, 0.04, 0.02]
    errors = sweep.angle_errors(crossings_with(comparator_offsets(means)))
    assert np.allclose(errors.means, means, atol=1e-9)
    assert errors.angle_22 == pytest.approx(-0.07, abs=1e-9)
    assert errors.angle_45 == pytest.approx(0.04, abs=1e-9)
    assert errors.worst == pytest.approx(0.07, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.03, -0.07), (-0.07, 0.03)])
def test_angle_22_takes_larger_magnitude_in_either_order(first, second):
    means = [0.0, first, 0.0, second, 0.0, 0.0, 0.0, 0.0]
    errors = sweep.angle_errors(crossings_with(comparator_offsets(means)))
    assert errors.angle_22 == pytest.approx(-0.07, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.01, -0.045), (-0.045, 0.01)])
def test_angle_45_takes_larger_magnitude_in_either_order(first, second):
    means = [0.0, 0.0, first, 0.0, 0.0, 0.0, second, 0.0]
    errors = sweep.angle_errors(crossings_with(comparator_offsets(means)))
    assert errors.angle_45 == pytest.approx(-0.045, abs=1e-9)
    assert errors.angle_22 == pytest.approx(0.0, abs=1e-9)


def test_comparators_0_and_4_stay_out_of_the_angles():
    errors = sweep.angle_errors(crossings_with(comparator_offsets(
        [0.3, 0.01, 0.0, 0.0, -0.2, 0.0, 0.02, 0.0])))
    assert errors.angle_22 == pytest.approx(0.01, abs=1e-9)
    assert errors.angle_45 == pytest.approx(0.02, abs=1e-9)
    assert errors.worst == pytest.approx(0.3, abs=1e-9)


def test_comparator_0_averages_its_seven_thresholds():
    offsets = np.zeros(63)
    offsets[8 - 1] = 0.7                 # threshold 8 of comparator 0
    offsets[33 - 1] = -0.4               # threshold 33 of comparator 1
    errors = sweep.angle_errors(crossings_with(offsets))
    assert errors.means[0] == pytest.approx(0.1, abs=1e-9)
    assert errors.means[1] == pytest.approx(-0.05, abs=1e-9)
    assert errors.worst == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "inf"])
def test_angle_errors_reject_garbled_crossings(garble):
    fine = sweep.ideal_vd(np.arange(1, 64))
    if garble == "nan":
        fine[40] = np.nan
    elif garble == "inf":
        fine[3] = np.inf
    else:
        fine = fine[:62]
    crossings = sweep.Crossings(fine, np.ones(fine.size), np.zeros(7),
                                np.ones(7), np.zeros(fine.size))
    with pytest.raises(ValueError):
        sweep.angle_errors(crossings)

