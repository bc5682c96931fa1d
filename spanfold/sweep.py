# =============================================================================
# sweep.py     Quasi-static sweep and preamplifier crossings
# =============================================================================

from dataclasses import dataclass

import numpy as np

from spanfold.codes import LSB, MID_CODE
from spanfold.deck import COARSE, FINE, coarse_node, fine_node, preamp_output
from spanfold.linearity import zero_crossings
from spanfold.session import SimulationError

THRESHOLDS    = 63
SWEEP_SPAN    = 0.44         # V either side of zero, k = -3.2 to 67.2
SWEEP_TIME    = 2e-6         # s each direction
SWEEP_STEP    = 10e-9        # s, largest time step
MATCH_WINDOW  = 4.0          # LSB, half a comparator's crossing spacing
COARSE_WINDOW = 8.0          # LSB, coarse comparators cross once


# -----------------------------------------------------------------------------
# Threshold owners
# -----------------------------------------------------------------------------

def ideal_vd(k):
    return (np.asarray(k, dtype=float) - MID_CODE) * LSB


def fine_comparator(k):
    """Fine comparator that places threshold k (k = 8j + n)."""
    return int(k) % FINE


def fine_thresholds(n):
    """Thresholds 1..63 placed by fine comparator n."""
    return [k for k in range(1, THRESHOLDS + 1) if k % FINE == n]


def coarse_thresholds():
    return [FINE * i for i in range(1, COARSE + 1)]


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossings:
    """Preamplifier zero crossings (V of Vd) and slopes (V/V) at them."""

    fine: np.ndarray             # threshold k at index k - 1
    fine_slope: np.ndarray
    coarse: np.ndarray           # coarse i at index i - 1
    coarse_slope: np.ndarray
    fine_lag: np.ndarray         # half the up/down difference, V

    def fine_error_lsb(self):
        return self.fine / LSB + MID_CODE - np.arange(1, THRESHOLDS + 1)

    def coarse_error_lsb(self):
        return self.coarse / LSB + MID_CODE - np.array(coarse_thresholds())


def sweep_points(span=SWEEP_SPAN, duration=SWEEP_TIME):
    return [0.0, -span, duration, span, 2 * duration, -span]


def match_crossings(vd, output, places, directions, window=MATCH_WINDOW):
    """Crossing of output(vd) nearest each ideal place k in the expected
    direction (+1 rising, -1 falling), with the slope there.

    vd must be monotonic. A place with no such crossing within window (LSB),
    or two places on one crossing, raise, since the transfer is broken."""
    positions, signs = zero_crossings(vd, output)
    order = np.argsort(vd)
    found, slopes = [], []
    for k, direction in zip(places, directions):
        candidates = positions[signs == direction]
        if candidates.size == 0:
            raise SimulationError(f"no crossing near threshold {k}")
        nearest = candidates[np.argmin(np.abs(candidates - ideal_vd(k)))]
        if abs(nearest - ideal_vd(k)) > window * LSB:
            raise SimulationError(f"no crossing within {window:g} LSB of "
                                  f"threshold {k}")
        right = np.searchsorted(vd[order], nearest)
        right = min(max(right, 1), vd.size - 1)
        left = right - 1
        slope = (output[order][right] - output[order][left]) / \
                (vd[order][right] - vd[order][left])
        found.append(nearest)
        slopes.append(slope)
    if len(set(found)) != len(found):
        raise SimulationError("two thresholds on one crossing")
    return np.array(found), np.array(slopes)


def fine_directions(places):
    """Fine crossings rise in even folds and fall in odd ones."""
    return [1 if (k // FINE) % 2 == 0 else -1 for k in places]


def split_sweep(vd):
    """Index ranges of the upward and downward halves of a sweep."""
    peak = int(np.argmax(vd))
    up = slice(0, peak + 1)
    down = slice(peak, vd.size)
    return up, down


def strictly_monotonic(vd, output):
    keep = np.concatenate(([True], np.diff(vd) != 0))
    return vd[keep], output[keep]


def both_directions(vd, output, places, directions, window=MATCH_WINDOW):
    """Mean crossing and slope of the up and down halves, and half their
    difference."""
    results = []
    for part in split_sweep(vd):
        x, y = strictly_monotonic(vd[part], output[part])
        results.append(match_crossings(x, y, places, directions, window))
    (up, slope_up), (down, slope_down) = results
    return (up + down) / 2, (slope_up + slope_down) / 2, (up - down) / 2


# -----------------------------------------------------------------------------
# Sweep
# -----------------------------------------------------------------------------

# A .dc sweep of the front end falls back to source or gmin stepping at every
# point at ss_cold and ff_hot, which takes minutes. A slow transient with the
# clock held low gives the same curves in seconds. It runs up and then down,
# and each crossing is the mean of both directions so the front end's lag
# cancels.

def sweep(session, label, span=SWEEP_SPAN, duration=SWEEP_TIME,
          step=SWEEP_STEP):
    """Quasi-static crossings of all 15 preamplifiers, clock held low."""
    session.alter("vd", pwl=sweep_points(span, duration))
    session.send(f"tran {step:g} {2 * duration:g} 0 {step:g}")
    nodes = [fine_node(n) for n in range(FINE)] + \
            [coarse_node(i) for i in range(1, COARSE + 1)]
    data = session.table(["v(vd)"] + [preamp_output(n) for n in nodes],
                         f"sweep_{label}.dat")
    vd = data[:, 1]

    fine = np.zeros(THRESHOLDS)
    fine_slope = np.zeros(THRESHOLDS)
    fine_lag = np.zeros(THRESHOLDS)
    for n in range(FINE):
        places = fine_thresholds(n)
        x, s, lag = both_directions(vd, data[:, 2 + n], places,
                                    fine_directions(places))
        index = np.array(places) - 1
        fine[index], fine_slope[index], fine_lag[index] = x, s, lag

    coarse, coarse_slope = np.zeros(COARSE), np.zeros(COARSE)
    for i in range(1, COARSE + 1):
        x, s, _ = both_directions(vd, data[:, 2 + FINE + i - 1], [FINE * i],
                                  [1], COARSE_WINDOW)
        coarse[i - 1], coarse_slope[i - 1] = x[0], s[0]
    return Crossings(fine, fine_slope, coarse, coarse_slope, fine_lag)


# -----------------------------------------------------------------------------
# Crossing errors by angle
# -----------------------------------------------------------------------------

ANGLE_22 = (1, 3, 5, 7)      # fine comparators at odd multiples of 22.5 deg
ANGLE_45 = (2, 6)


@dataclass(frozen=True)
class AngleErrors:
    """Mean crossing error (LSB) of each fine comparator, the signed mean of
    largest magnitude among the 22.5-degree and among the 45-degree ones, and
    the largest single crossing error."""

    means: np.ndarray            # comparator n at index n
    angle_22: float
    angle_45: float
    worst: float


def comparator_errors(crossings):
    """Errors (LSB) of the fine crossings, k = 8j + n, by comparator n.
    Comparator 0 places seven thresholds, the others eight."""
    fine = np.asarray(crossings.fine, dtype=float)
    if fine.shape != (THRESHOLDS,):
        raise ValueError(f"need {THRESHOLDS} fine crossings, got "
                         f"{fine.size}")
    if not np.all(np.isfinite(fine)):
        raise ValueError("a fine crossing is not finite")
    errors = fine / LSB + MID_CODE - np.arange(1, THRESHOLDS + 1)
    return {n: errors[np.array(fine_thresholds(n)) - 1] for n in range(FINE)}


def angle_errors(crossings):
    errors = comparator_errors(crossings)
    means = np.array([np.mean(errors[n]) for n in range(FINE)])
    worst_22 = max(ANGLE_22, key=lambda n: abs(means[n]))
    worst_45 = max(ANGLE_45, key=lambda n: abs(means[n]))
    worst = max(float(np.max(np.abs(e))) for e in errors.values())
    return AngleErrors(means, float(means[worst_22]), float(means[worst_45]),
                       worst)
