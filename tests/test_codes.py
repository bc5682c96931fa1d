# =============================================================================
# test_codes.py   Code-sequence checks against known sequences
# =============================================================================

import numpy as np
import pytest

from spanfold.codes import (LSB, check_latency, code_errors,
                            codes_from_thresholds, find_latency, ideal_codes,
                            missing_codes, monotonic_errors, sparkles)


def ramp_codes():
    return np.repeat(np.arange(64), 4)


# -----------------------------------------------------------------------------
# Ideal quantizer
# -----------------------------------------------------------------------------

def test_ideal_codes_edges_and_clamp():
    vd = np.array([-1.0, -0.4, -0.4 + LSB, -1e-6, 0.0, 1e-6, 3 * LSB,
                   3 * LSB - 1e-6, 0.4 - 1e-6, 0.4, 1.0])
    assert list(ideal_codes(vd)) == [0, 0, 1, 31, 32, 32, 35, 34, 63, 63, 63]


def test_codes_from_ideal_thresholds_match_ideal_codes():
    thresholds = (np.arange(1, 64) - 32) * LSB
    vd = (np.arange(-3600, 3600) + 0.5) * (LSB / 100)
    assert np.array_equal(codes_from_thresholds(vd, thresholds),
                          ideal_codes(vd))
    assert list(codes_from_thresholds(thresholds[[0, 31, 62]], thresholds)) \
        == [1, 32, 63]


# -----------------------------------------------------------------------------
# Sequence checks
# -----------------------------------------------------------------------------

def test_code_errors_counts_beyond_tolerance():
    expected = np.full(6, 30)
    codes = [30, 31, 29, 32, 28, 33]
    assert code_errors(codes, expected, tolerance=1) == 3
    assert code_errors(codes, expected, tolerance=0) == 5
    assert code_errors(expected, expected, tolerance=0) == 0


def test_missing_code():
    codes = ramp_codes()
    codes = codes[codes != 17]
    assert list(missing_codes(codes)) == [17]
    assert list(missing_codes(ramp_codes())) == []


def test_reversed_step_rising_and_falling():
    codes = ramp_codes()
    codes[101] = codes[100] - 1
    assert monotonic_errors(codes) == 1
    assert monotonic_errors(ramp_codes()) == 0

    falling = ramp_codes()[::-1].copy()
    assert monotonic_errors(falling, direction="falling") == 0
    assert monotonic_errors(falling, direction="rising") == 63
    falling[50] = falling[49] + 1
    assert monotonic_errors(falling, direction="falling") == 1


def test_one_sparkle_up_and_down():
    codes = ramp_codes()
    codes[130] = codes[130] + 8
    assert list(sparkles(codes)) == [130]

    codes = ramp_codes()
    codes[131] = codes[131] - 5
    assert list(sparkles(codes)) == [131]


def test_sparkle_rules_out_steps_and_one_sided_jumps():
    assert list(sparkles([10, 12, 10])) == [1]
    assert list(sparkles([10, 11, 10])) == []
    assert list(sparkles([10, 20, 30])) == []
    assert list(sparkles([10, 20, 13])) == []
    assert list(sparkles(ramp_codes())) == []


# -----------------------------------------------------------------------------
# Latency
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0, 1, 3, 7])
def test_latency_found(delay):
    expected = (np.arange(200) * 7) % 64
    codes = np.concatenate((np.full(delay, 5), expected[:200 - delay]))
    assert find_latency(codes, expected, max_delay=10) == delay
    assert check_latency(codes, expected, delay, max_delay=10)
    assert not check_latency(codes, expected, delay + 1, max_delay=10)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [
    [],
    [1.5, 2.0],
    [1, 64],
    [-1, 3],
    [np.nan, 3.0],
    ["a", "b"],
    [[1, 2], [3, 4]],
])
def test_bad_codes_raise(codes):
    with pytest.raises(ValueError):
        missing_codes(codes)


def test_length_mismatch_raises():
    with pytest.raises(ValueError):
        code_errors([1, 2, 3], [1, 2], tolerance=1)
    with pytest.raises(ValueError):
        find_latency([1, 2, 3], [1, 2], max_delay=1)


def test_bad_direction_and_nan_input_raise():
    with pytest.raises(ValueError):
        monotonic_errors([1, 2, 3], direction="up")
    with pytest.raises(ValueError):
        ideal_codes([0.0, np.nan])
