# =============================================================================
# test_linearity.py  DNL and INL on threshold sets with known errors
# =============================================================================

import numpy as np
import pytest

from spanfold.codes import LSB, codes_from_thresholds, ideal_codes
from spanfold.linearity import (code_histogram, linearity_from_ramp,
                                linearity_from_sine,
                                linearity_from_thresholds, zero_crossings)
from spanfold.spectrum import sine_wave

IDEAL = (np.arange(1, 64) - 32) * LSB


def moved(shifts):
    """Ideal thresholds with {threshold k: shift in LSB} applied."""
    thresholds = IDEAL.copy()
    for threshold, shift in shifts.items():
        thresholds[threshold - 1] += shift * LSB
    return thresholds


def expected_dnl(shifts):
    dnl = np.zeros(62)
    for threshold, shift in shifts.items():
        if threshold >= 2:
            dnl[threshold - 2] += shift
        if threshold <= 62:
            dnl[threshold - 1] -= shift
    return dnl


# -----------------------------------------------------------------------------
# From thresholds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("method", ["ideal", "endpoint"])
def test_one_threshold_up_by_0p3(method):
    result = linearity_from_thresholds(moved({20: 0.3}), method=method)
    assert result.dnl[20 - 2] == pytest.approx(0.3, abs=1e-9)
    assert result.dnl[20 - 1] == pytest.approx(-0.3, abs=1e-9)
    assert np.allclose(result.dnl, expected_dnl({20: 0.3}), atol=1e-9)
    assert result.inl[20 - 1] == pytest.approx(0.3, abs=1e-9)
    assert np.count_nonzero(np.abs(result.inl) > 1e-9) == 1
    assert result.dnl_peak == pytest.approx(0.3, abs=1e-9)
    assert result.inl_peak == pytest.approx(0.3, abs=1e-9)
    assert result.inl_worst_threshold == 20


def test_ideal_set_is_clean():
    result = linearity_from_thresholds(IDEAL)
    assert result.dnl_peak < 1e-9 and result.inl_peak < 1e-9


@pytest.mark.parametrize("shifts, worst_code, worst_threshold", [
    ({10: 0.2, 40: -0.45}, 40, 40),
    ({10: -0.45, 40: 0.2}, 10, 10),
])
def test_peaks_pick_the_larger_error_in_either_order(shifts, worst_code,
                                                     worst_threshold):
    result = linearity_from_thresholds(moved(shifts))
    assert result.dnl_peak == pytest.approx(0.45, abs=1e-9)
    assert result.inl_peak == pytest.approx(0.45, abs=1e-9)
    assert result.dnl_worst_code in (worst_code - 1, worst_code)
    assert result.inl_worst_threshold == worst_threshold


def test_offset_and_gain_count_only_in_ideal_method():
    thresholds = 1.02 * IDEAL + 0.5 * LSB
    ideal = linearity_from_thresholds(thresholds, method="ideal")
    endpoint = linearity_from_thresholds(thresholds, method="endpoint")
    assert ideal.inl[0] == pytest.approx(0.5 - 0.02 * 31, abs=1e-9)
    assert ideal.inl[-1] == pytest.approx(0.5 + 0.02 * 31, abs=1e-9)
    assert np.allclose(ideal.dnl, 0.02, atol=1e-9)
    assert endpoint.dnl_peak < 1e-9 and endpoint.inl_peak < 1e-9


# -----------------------------------------------------------------------------
# From histograms
# -----------------------------------------------------------------------------

def test_ramp_histogram_with_moved_threshold():
    vd = (np.arange(-34000, 34000) + 0.5) * (LSB / 1000)
    counts = code_histogram(codes_from_thresholds(vd, moved({20: 0.3})))
    result = linearity_from_ramp(counts)
    assert np.allclose(result.dnl, expected_dnl({20: 0.3}), atol=1e-9)
    assert result.inl[20 - 1] == pytest.approx(0.3, abs=1e-9)


def test_ramp_histogram_missing_code_reads_minus_one():
    counts = np.full(64, 100)
    counts[33] = 0
    result = linearity_from_ramp(counts)
    assert result.dnl[33 - 1] == pytest.approx(-1.0)
    assert result.dnl_worst_code == 33


def test_sine_histogram_analytic_moved_threshold():
    # Expected hits of an overdriven, offset sine, from the arcsine law
    amplitude, offset, total = 0.43, 0.004, 1e6
    edges = np.concatenate(([-np.inf], moved({20: 0.3}), [np.inf]))
    level = np.clip((edges - offset) / amplitude, -1.0, 1.0)
    counts = total * np.diff(0.5 + np.arcsin(level) / np.pi)
    result = linearity_from_sine(counts)
    assert np.allclose(result.dnl, expected_dnl({20: 0.3}), atol=1e-9)
    assert result.inl[20 - 1] == pytest.approx(0.3, abs=1e-9)


def test_sine_histogram_sampled_ideal_quantizer():
    counts = code_histogram(ideal_codes(sine_wave(1 << 16, 4099,
                                                  amplitude=0.42)))
    result = linearity_from_sine(counts)
    assert result.dnl_peak < 0.05
    assert result.inl_peak < 0.05


def test_sine_histogram_needs_overdrive():
    counts = np.full(64, 10.0)
    counts[0] = 0.0
    with pytest.raises(ValueError):
        linearity_from_sine(counts)


# -----------------------------------------------------------------------------
# Zero crossings
# -----------------------------------------------------------------------------

def test_zero_crossings_positions_and_signs():
    x = np.linspace(0.0, 1.0, 101)
    y = np.sin(2 * np.pi * 2 * (x - 0.123))
    positions, signs = zero_crossings(x, y)
    assert np.allclose(positions, [0.123, 0.373, 0.623, 0.873], atol=2e-4)
    assert list(signs) == [1, -1, 1, -1]


def test_zero_crossings_exact_zero_and_touch():
    positions, signs = zero_crossings([0, 1, 2, 3, 4], [-1, 0, 2, 0, 3])
    assert list(positions) == [1.0]
    assert list(signs) == [1]


def test_zero_crossings_falling_sweep_keeps_slope_sign():
    positions, signs = zero_crossings([3.0, 2.0, 1.0], [1.0, -1.0, -3.0])
    assert positions[0] == pytest.approx(2.5)
    assert list(signs) == [1]


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_wrong_threshold_count_or_nan_raises():
    with pytest.raises(ValueError):
        linearity_from_thresholds(IDEAL[:-1])
    with pytest.raises(ValueError):
        linearity_from_thresholds(np.where(np.arange(63) == 5, np.nan, IDEAL))
    with pytest.raises(ValueError):
        linearity_from_thresholds(IDEAL, method="best-fit")


def test_bad_histogram_raises():
    with pytest.raises(ValueError):
        linearity_from_ramp(np.ones(63))
    with pytest.raises(ValueError):
        linearity_from_ramp(np.where(np.arange(64) == 3, -1.0, 1.0))
    with pytest.raises(ValueError):
        linearity_from_ramp(np.where(np.arange(64) == 3, np.nan, 1.0))


def test_bad_sweep_raises():
    with pytest.raises(ValueError):
        zero_crossings([0.0, 2.0, 1.0], [-1.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        zero_crossings([0.0, 1.0, 2.0], [-1.0, np.nan, 2.0])
    with pytest.raises(ValueError):
        zero_crossings([0.0, 1.0, 2.0], [-1.0, 1.0])
