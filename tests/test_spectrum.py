# =============================================================================
# test_spectrum.py  SNDR, SFDR and ENOB on sines with known answers
# =============================================================================

import numpy as np
import pytest

from spanfold.spectrum import (analyze_codes, analyze_sine,
                               coherent_frequency, ideal_sine_codes,
                               sine_wave)

N_SAMPLES = 4096
CYCLES = 409
THEORY_DB = 6.02 * 6 + 1.76


def tone(cycles, amplitude=1.0, phase=0.0):
    return sine_wave(N_SAMPLES, cycles, amplitude=amplitude, phase=phase)


# -----------------------------------------------------------------------------
# Ideal quantizer
# -----------------------------------------------------------------------------

def test_ideal_quantizer_full_scale():
    result = analyze_codes(ideal_sine_codes(N_SAMPLES, CYCLES), CYCLES)
    assert result.sndr_db == pytest.approx(THEORY_DB, abs=0.2)
    assert result.enob == pytest.approx(6.0, abs=0.04)
    assert result.signal_bin == CYCLES


def test_peak_search_finds_the_signal_bin():
    codes = ideal_sine_codes(N_SAMPLES, CYCLES)
    assert analyze_codes(codes).signal_bin == CYCLES
    assert analyze_codes(codes).sndr_db == analyze_codes(codes, CYCLES).sndr_db


# -----------------------------------------------------------------------------
# Known distortion
# -----------------------------------------------------------------------------

def test_added_third_harmonic():
    samples = tone(CYCLES) + tone(3 * CYCLES, amplitude=0.01, phase=0.7)
    result = analyze_sine(samples, CYCLES)
    assert result.sndr_db == pytest.approx(40.0, abs=1e-6)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.enob == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-6)
    assert result.spur_bin == 3 * CYCLES


@pytest.mark.parametrize("second, third, spur_harmonic", [
    (0.01, 0.003, 2),
    (0.003, 0.01, 3),
])
def test_two_spurs_in_either_order(second, third, spur_harmonic):
    samples = (tone(CYCLES) + tone(2 * CYCLES, amplitude=second)
               + tone(3 * CYCLES, amplitude=third) + 0.25)
    result = analyze_sine(samples, CYCLES)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.sndr_db == pytest.approx(
        -10 * np.log10(second ** 2 + third ** 2), abs=1e-6)
    assert result.spur_bin == spur_harmonic * CYCLES


def test_nyquist_bin_counts_once():
    samples = tone(CYCLES) + 0.01 * (-1.0) ** np.arange(N_SAMPLES)
    result = analyze_sine(samples, CYCLES)
    assert result.sndr_db == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=1e-6)


# -----------------------------------------------------------------------------
# Coherent frequency
# -----------------------------------------------------------------------------

def test_coherent_frequency_picks_nearest_prime():
    frequency, cycles = coherent_frequency(10e6, 4096, 100e6)
    assert cycles == 409
    assert frequency == pytest.approx(409 * 100e6 / 4096)
    assert coherent_frequency(1.05e6, 1000, 100e6)[1] == 11
    assert coherent_frequency(0.02e6, 1000, 100e6)[1] == 3
    assert coherent_frequency(0.9e6, 1000, 100e6)[1] == 7


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_bad_input_raises():
    with pytest.raises(ValueError):
        analyze_sine([])
    with pytest.raises(ValueError):
        analyze_sine(np.where(np.arange(64) == 9, np.nan, 1.0))
    with pytest.raises(ValueError):
        analyze_sine(tone(CYCLES), cycles=N_SAMPLES // 2)
    with pytest.raises(ValueError):
        analyze_sine(tone(CYCLES), cycles=12.5)
    with pytest.raises(ValueError):
        analyze_codes(np.full(64, 64))
    with pytest.raises(ValueError):
        coherent_frequency(60e6, 4096, 100e6)
