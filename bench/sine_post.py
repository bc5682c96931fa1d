#!/usr/bin/env python3
# =============================================================================
# sine_post.py     Spectrum figures of the whole-circuit sine decks
# =============================================================================
import argparse
import importlib.util
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spanfold.codes import FULL_SCALE  # noqa: E402
from spanfold.spectrum import SAMPLE_RATE, analyze_codes, analyze_sine, coherent_frequency  # noqa: E402

RECORD          = 512
START           = 800e-9    # s, first sampling edge of the record at or after
HARMONICS       = 5
INPUT_DBFS      = -0.5
INPUT_TOLERANCE = 0.2       # dB


class PostError(Exception):
    pass


def codes_post():
    spec = importlib.util.spec_from_file_location(
        "codes_post", os.path.join(ROOT, "bench", "codes_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def load(folder):
    path = os.path.join(folder, "codes.dat")
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PostError(f"{path}: {error}") from error
    if raw.shape[1] != 8 or raw.shape[0] < 100:
        raise PostError(f"{path}: expected 8 columns of a transient, got {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise PostError(f"{path}: holds NaN or infinity")
    time = raw[:, 0]
    if np.any(np.diff(time) <= 0):
        raise PostError(f"{path}: time does not rise")
    for column in (2, 4, 6):
        if not np.array_equal(raw[:, column], time):
            raise PostError(f"{path}: vectors do not share one time scale")
    return time, raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7]


def record(time, vd, clk, code, done, start=START):
    """Inputs at the sampling edges from `start` on and the codes that the
    logic gives for them after its latency. Every one must be valid."""
    post = codes_post()
    try:
        sampled, values, valid = post.samples(time, vd, clk, code, done)
    except SystemExit as error:
        raise PostError(str(error)) from error
    edges = post.rising(time, clk, 0.5 * np.max(clk))[:sampled.size]
    taken = edges >= start
    if not np.all(valid[taken]):
        raise PostError(f"{np.count_nonzero(~valid[taken])} samples of the record "
                        "come before cal_done")
    if np.count_nonzero(taken) != RECORD:
        raise PostError(f"{np.count_nonzero(taken)} valid samples from "
                        f"{start * 1e9:.0f} ns on, {RECORD} expected")
    return sampled[taken], values[taken]


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def harmonic_bins(cycles, size=RECORD, count=HARMONICS):
    """Bins of harmonics 2..count, folded into 0..size/2."""
    bins = {}
    for order in range(2, count + 1):
        place = (order * cycles) % size
        bins[order] = min(place, size - place)
    return bins


def power_spectrum(codes):
    size = codes.size
    power = np.abs(np.fft.rfft(np.asarray(codes, dtype=float))) ** 2
    power[1:(size + 1) // 2] *= 2.0
    power[0] = 0.0
    return power


def plot(codes, cycles, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = power_spectrum(codes)
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / power[cycles])
    frequency = np.arange(power.size) * SAMPLE_RATE / codes.size / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(frequency[1:], np.maximum(level[1:], -100), linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-100, 5)
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def figures(folder, target_hz, start=START, png=None):
    frequency, cycles = coherent_frequency(target_hz, RECORD)
    time, vd, clk, code, done = load(folder)
    sampled, codes = record(time, vd, clk, code, done, start)

    # The sampled input must be the deck's sine, so that a deck and a post
    # that disagree on the cycle count fail here and not as a low SNDR.
    stimulus = analyze_sine(sampled)
    amplitude = np.sqrt(2 * stimulus.signal_power) / RECORD
    input_dbfs = 20 * np.log10(amplitude / (FULL_SCALE / 2))
    if stimulus.signal_bin != cycles:
        raise PostError(f"input peaks in bin {stimulus.signal_bin}, not {cycles}")
    if abs(input_dbfs - INPUT_DBFS) > INPUT_TOLERANCE:
        raise PostError(f"input at {input_dbfs:.2f} dBFS, not {INPUT_DBFS}")

    try:
        result = analyze_codes(codes, cycles)
    except ValueError as error:
        raise PostError(str(error)) from error
    power = power_spectrum(codes)

    # Delay from the sampling edge to the code, beyond the logic's latency,
    # from the phase of the signal bin against the sampled input's
    turn = np.angle(np.fft.rfft(codes - np.mean(codes))[cycles]
                    / np.fft.rfft(sampled)[cycles])
    delay = -turn / (2 * np.pi * frequency)

    print(f"samples = {codes.size}")
    print(f"cycles = {cycles}")
    print(f"input_mhz = {frequency / 1e6:.4f}")
    print(f"input_dbfs = {input_dbfs:.3f}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"enob = {result.enob:.3f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"delay_ns = {delay * 1e9:.3f}")

    # A harmonic that lands on an empty bin prints -200 dBc, not -inf
    for order, place in harmonic_bins(cycles).items():
        level = 10 * np.log10(max(power[place] / power[cycles], 1e-20))
        print(f"harmonic_{order}_dbc = {level:.2f}")

    if png:
        plot(codes, cycles, png, f"{codes.size} samples, {frequency / 1e6:.2f} MHz, "
                                 f"SNDR {result.sndr_db:.1f} dB")
        print(f"note: spectrum written to {png}")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target_hz", type=float, help="input frequency before coherent rounding")
    parser.add_argument("--start", type=float, default=START,
                        help="time from which the record's sampling edges count")
    parser.add_argument("--png", action="store_true", help="write spectrum.png in the run folder")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    png = os.path.join(folder, "spectrum.png") if args.png else None
    try:
        figures(folder, args.target_hz, args.start, png)
    except PostError as error:
        print(f"sine_post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
