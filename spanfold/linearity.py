# =============================================================================
# linearity.py    DNL and INL from thresholds or histograms
# =============================================================================

from dataclasses import dataclass

import numpy as np

from spanfold.codes import LSB, MID_CODE, N_CODES, as_codes, as_volts

N_THRESHOLDS = N_CODES - 1


@dataclass(frozen=True)
class Linearity:
    """DNL per code 1..62 and INL per threshold 1..63, both in LSB.

    dnl[i] belongs to code i + 1 and inl[i] to threshold i + 1. Codes 0 and 63
    are open-ended and carry no DNL.
    """

    dnl: np.ndarray
    inl: np.ndarray

    @property
    def dnl_codes(self):
        return np.arange(1, N_CODES - 1)

    @property
    def inl_thresholds(self):
        return np.arange(1, N_CODES)

    @property
    def dnl_peak(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_peak(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_worst_code(self):
        return int(np.argmax(np.abs(self.dnl))) + 1

    @property
    def inl_worst_threshold(self):
        return int(np.argmax(np.abs(self.inl))) + 1


# -----------------------------------------------------------------------------
# From transition thresholds
# -----------------------------------------------------------------------------

def _as_thresholds(thresholds):
    thresholds = as_volts(thresholds, "thresholds")
    if thresholds.size != N_THRESHOLDS:
        raise ValueError(
            f"need {N_THRESHOLDS} thresholds, got {thresholds.size}")
    return thresholds


def _endpoint_linearity(thresholds):
    widths = np.diff(thresholds)
    step = (thresholds[-1] - thresholds[0]) / (N_THRESHOLDS - 1)
    if not step > 0:
        raise ValueError("first and last thresholds give no positive LSB")
    dnl = widths / step - 1.0
    inl = (thresholds - thresholds[0]) / step - np.arange(N_THRESHOLDS)
    return Linearity(dnl=dnl, inl=inl)


def linearity_from_thresholds(thresholds, method="ideal", lsb=LSB):
    """DNL and INL from the 63 transition thresholds (V), threshold k first.

    method="ideal" divides every code width by the nominal 12.5 mV LSB and
    measures INL from the ideal threshold (k - 32) LSB, so offset and gain
    error count as INL. This is the figure the project quotes.
    method="endpoint" takes the LSB and the reference line from thresholds 1
    and 63, which removes offset and gain error.
    """
    thresholds = _as_thresholds(thresholds)
    if method == "endpoint":
        return _endpoint_linearity(thresholds)
    if method != "ideal":
        raise ValueError("method must be 'ideal' or 'endpoint'")

    ideal = (np.arange(1, N_CODES) - MID_CODE) * lsb
    dnl = np.diff(thresholds) / lsb - 1.0
    inl = (thresholds - ideal) / lsb
    return Linearity(dnl=dnl, inl=inl)


# -----------------------------------------------------------------------------
# From code histograms
# -----------------------------------------------------------------------------

def code_histogram(codes):
    """Hit count of every code 0..63."""
    return np.bincount(as_codes(codes), minlength=N_CODES)


def _as_histogram(counts):
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (N_CODES,):
        raise ValueError(f"histogram must have {N_CODES} bins")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("histogram counts must be finite and not negative")
    return counts


def linearity_from_ramp(counts):
    """DNL and INL from the code histogram of a uniform ramp.

    Codes 0 and 63 are left out because the ramp overdrives them. The average
    count of codes 1..62 is the LSB, so INL is endpoint based and a missing
    code reads DNL = -1.
    """
    counts = _as_histogram(counts)
    inner = counts[1:-1]
    if inner.sum() <= 0:
        raise ValueError("ramp histogram has no hits in codes 1..62")
    dnl = inner / inner.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return Linearity(dnl=dnl, inl=inl)


def linearity_from_sine(counts):
    """DNL and INL from the code histogram of a sine (arcsine corrected).

    Threshold k is placed at -cos(pi * H_k / N) sine amplitudes, where H_k is
    the number of samples below code k, and the result is taken endpoint based
    over codes 1..62. The sine must overdrive both ends, so that codes 0 and
    63 are hit.
    """
    counts = _as_histogram(counts)
    if counts[0] <= 0 or counts[-1] <= 0:
        raise ValueError("sine does not overdrive codes 0 and 63")
    below = np.cumsum(counts)[:-1]
    thresholds = -np.cos(np.pi * below / counts.sum())
    return _endpoint_linearity(thresholds)


# -----------------------------------------------------------------------------
# Threshold extraction from a sweep
# -----------------------------------------------------------------------------

def zero_crossings(x, y):
    """Every zero crossing of the sampled curve y(x), linearly interpolated.

    Returns (positions, signs) where signs holds the sign of dy/dx at each
    crossing (+1 rising, -1 falling). x must be strictly increasing or
    strictly decreasing. A run of exact zeros counts as one crossing at its
    middle when y changes sign across it, and as none when y only touches zero.
    """
    x = as_volts(x, "x")
    y = as_volts(y, "y")
    if x.size != y.size:
        raise ValueError("x and y differ in length")
    if x.size < 2:
        raise ValueError("need at least two points")
    steps = np.diff(x)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("x must be strictly monotonic")
    slope_sign = 1 if steps[0] > 0 else -1

    signs = np.sign(y)
    nonzero = np.flatnonzero(signs)
    positions, directions = [], []
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if signs[left] == signs[right]:
            continue
        if right == left + 1:
            fraction = y[left] / (y[left] - y[right])
            positions.append(x[left] + fraction * (x[right] - x[left]))
        else:
            positions.append(0.5 * (x[left + 1] + x[right - 1]))
        directions.append(int(signs[right]) * slope_sign)
    return np.array(positions, dtype=float), np.array(directions, dtype=int)
