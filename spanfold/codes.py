# =============================================================================
# codes.py        Code-sequence checks for the 6-bit converter
# =============================================================================

import numpy as np

# -----------------------------------------------------------------------------
# Converter constants
# -----------------------------------------------------------------------------

BITS       = 6
N_CODES    = 64
MID_CODE   = 32
LSB        = 0.0125      # V differential
FULL_SCALE = 0.8         # V peak-to-peak differential


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def as_codes(codes, name="codes"):
    """Return `codes` as a 1-D int64 array of values in 0..63.

    Floats are accepted only when every value is a whole number, so codes read
    back from a text file pass. Empty, NaN, fractional or out-of-range input
    raises ValueError.
    """
    array = np.asarray(codes)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if array.dtype.kind == "b" or array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must hold integers, got dtype {array.dtype}")
    if array.dtype.kind == "f":
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} contains NaN or infinity")
        if not np.all(array == np.round(array)):
            raise ValueError(f"{name} contains non-integer values")
    if array.min() < 0 or array.max() > N_CODES - 1:
        raise ValueError(f"{name} must lie in 0..{N_CODES - 1}")
    return array.astype(np.int64)


def as_volts(values, name="vd"):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _same_length(codes, expected):
    if codes.size != expected.size:
        raise ValueError(
            f"length mismatch: {codes.size} codes, {expected.size} expected")


# -----------------------------------------------------------------------------
# Quantizers
# -----------------------------------------------------------------------------

def ideal_codes(vd, lsb=LSB):
    """Ideal code of every input voltage: clamp(floor(Vd/LSB) + 32, 0, 63)."""
    vd = as_volts(vd)
    # Nudge by 1e-9 LSB so that an input written as k*LSB in floating point,
    # which can divide out to k - 1e-16, still lands in code k + 32.
    steps = np.floor(vd / lsb + 1e-9).astype(np.int64)
    return np.clip(steps + MID_CODE, 0, N_CODES - 1)


def codes_from_thresholds(vd, thresholds):
    """Code of every input for a converter with the given 63 thresholds.

    The code is the number of thresholds at or below Vd, as a ones-count of
    the thermometer code gives, so the ideal set (k - 32) * LSB for k = 1..63
    reproduces ideal_codes(). thresholds[k-1] holds threshold k.
    """
    vd = as_volts(vd)
    thresholds = as_volts(thresholds, "thresholds")
    if thresholds.size != N_CODES - 1:
        raise ValueError(f"need {N_CODES - 1} thresholds, got {thresholds.size}")
    return np.searchsorted(np.sort(thresholds), vd, side="right").astype(np.int64)


# -----------------------------------------------------------------------------
# Sequence checks
# -----------------------------------------------------------------------------

def code_errors(codes, expected, tolerance=1):
    """Number of samples whose code is more than `tolerance` LSB off."""
    codes = as_codes(codes)
    expected = as_codes(expected, "expected")
    _same_length(codes, expected)
    if tolerance < 0:
        raise ValueError("tolerance must not be negative")
    return int(np.count_nonzero(np.abs(codes - expected) > tolerance))


def missing_codes(codes):
    """Sorted array of the codes in 0..63 that never occur."""
    seen = np.bincount(as_codes(codes), minlength=N_CODES)
    return np.flatnonzero(seen == 0)


def monotonic_errors(codes, direction="rising"):
    """Number of steps in which the code moves against the ramp direction."""
    codes = as_codes(codes)
    steps = np.diff(codes)
    if direction == "rising":
        return int(np.count_nonzero(steps < 0))
    if direction == "falling":
        return int(np.count_nonzero(steps > 0))
    raise ValueError("direction must be 'rising' or 'falling'")


def sparkles(codes):
    """Indices of sparkle samples.

    A sparkle differs by more than 1 LSB from both neighbours, on the same
    side of both, while the neighbours lie within 2 LSB of each other.
    """
    codes = as_codes(codes)
    if codes.size < 3:
        return np.zeros(0, dtype=np.int64)
    before, centre, after = codes[:-2], codes[1:-1], codes[2:]
    rise_before = centre - before
    rise_after = centre - after
    spike = ((np.abs(rise_before) > 1) & (np.abs(rise_after) > 1)
             & (np.sign(rise_before) == np.sign(rise_after))
             & (np.abs(after - before) <= 2))
    return np.flatnonzero(spike) + 1


# -----------------------------------------------------------------------------
# Latency
# -----------------------------------------------------------------------------

def find_latency(codes, expected, max_delay=16):
    """Delay d in samples (0..max_delay) for which codes[n] best matches
    expected[n - d].

    The match is the mean absolute code difference over the overlap, and a tie
    goes to the shorter delay. The stimulus must change within the record,
    because a constant record matches every delay.
    """
    codes = as_codes(codes)
    expected = as_codes(expected, "expected")
    _same_length(codes, expected)
    if not 0 <= max_delay < codes.size:
        raise ValueError(f"max_delay must lie in 0..{codes.size - 1}")

    size = codes.size
    mismatch = [np.mean(np.abs(codes[delay:] - expected[:size - delay]))
                for delay in range(max_delay + 1)]
    return int(np.argmin(mismatch))


def check_latency(codes, expected, latency, max_delay=16):
    """True when the best-matching delay equals the fixed `latency`."""
    if not 0 <= latency <= max_delay:
        raise ValueError("latency must lie in 0..max_delay")
    return find_latency(codes, expected, max_delay) == latency
