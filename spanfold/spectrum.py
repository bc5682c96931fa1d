# =============================================================================
# spectrum.py     SNDR of a coherently sampled sine
# =============================================================================

from dataclasses import dataclass
from math import gcd

import numpy as np

from spanfold.codes import FULL_SCALE, as_codes, as_volts, ideal_codes

SAMPLE_RATE = 100e6      # Hz


@dataclass(frozen=True)
class SineSpectrum:
    """Figures of one coherent record, powers in squared input units."""

    sndr_db: float
    sfdr_db: float
    enob: float
    signal_bin: int
    spur_bin: int
    signal_power: float
    noise_power: float


# -----------------------------------------------------------------------------
# Coherent stimulus
# -----------------------------------------------------------------------------

def _primes_below(limit):
    sieve = np.ones(limit, dtype=bool)
    sieve[:2] = False
    for number in range(2, int(limit ** 0.5) + 1):
        if sieve[number]:
            sieve[number * number::number] = False
    return np.flatnonzero(sieve)


def coherent_frequency(target_hz, n_samples=4096, sample_rate=SAMPLE_RATE):
    """Coherent input frequency near `target_hz`.

    Returns (frequency_hz, cycles) with cycles the prime count M of whole
    periods in n_samples, coprime to n_samples and below n_samples / 2. The
    nearest prime wins, the lower one on a tie.
    """
    if n_samples < 8:
        raise ValueError("need at least 8 samples")
    if not 0 < target_hz < sample_rate / 2:
        raise ValueError("target must lie between 0 and fs/2")

    primes = [int(p) for p in _primes_below((n_samples + 1) // 2)
              if gcd(int(p), n_samples) == 1]
    if not primes:
        raise ValueError("no prime cycle count fits this record")
    wanted = target_hz * n_samples / sample_rate
    cycles = min(primes, key=lambda p: (abs(p - wanted), p))
    return cycles * sample_rate / n_samples, cycles


def sine_wave(n_samples, cycles, amplitude=FULL_SCALE / 2, offset=0.0,
              phase=0.0):
    """Differential input Vd of a coherent sine, in volts."""
    index = np.arange(n_samples)
    return offset + amplitude * np.sin(2 * np.pi * cycles * index / n_samples
                                       + phase)


def ideal_sine_codes(n_samples, cycles, amplitude=FULL_SCALE / 2, offset=0.0,
                     phase=0.0):
    """Codes of the ideal 6-bit quantizer for a coherent sine."""
    return ideal_codes(sine_wave(n_samples, cycles, amplitude, offset, phase))


# -----------------------------------------------------------------------------
# Analysis
# -----------------------------------------------------------------------------

def analyze_sine(samples, cycles=None):
    """SNDR, SFDR and ENOB of a coherently sampled sine.

    The FFT is taken with no window. DC is excluded, the signal is the bin
    `cycles` (or the largest bin when cycles is None), and every other bin up
    to fs/2 counts as noise and distortion. SFDR is taken against the largest
    of those bins.
    """
    samples = as_volts(samples, "samples")
    size = samples.size
    if size < 8:
        raise ValueError("need at least 8 samples")

    # One-sided power, every bin but DC and Nyquist doubled
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:(size + 1) // 2] *= 2.0
    power[0] = 0.0

    if cycles is None:
        signal_bin = int(np.argmax(power))
    else:
        signal_bin = int(cycles)
        if signal_bin != cycles or not 1 <= signal_bin < size / 2:
            raise ValueError(f"cycles must be an integer in 1..{size // 2 - 1}")
    signal_power = power[signal_bin]
    if signal_power <= 0:
        raise ValueError("record carries no signal")

    rest = power.copy()
    rest[signal_bin] = 0.0
    noise_power = float(rest.sum())
    spur_bin = int(np.argmax(rest))

    with np.errstate(divide="ignore"):
        sndr_db = float(10 * np.log10(signal_power / noise_power))
        sfdr_db = float(10 * np.log10(signal_power / rest[spur_bin]))
    return SineSpectrum(
        sndr_db=sndr_db,
        sfdr_db=sfdr_db,
        enob=(sndr_db - 1.76) / 6.02,
        signal_bin=signal_bin,
        spur_bin=spur_bin,
        signal_power=float(signal_power),
        noise_power=noise_power,
    )


def analyze_codes(codes, cycles=None):
    """analyze_sine() on an output code sequence, checked to lie in 0..63."""
    return analyze_sine(as_codes(codes).astype(float), cycles)
