#!/usr/bin/env python3
# =============================================================================
# comparator.py     Preamplifier gain, pole, weight and pin capacitances
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.tables import load_columns  # noqa: E402

SOURCE    = 2.5e3            # ohm in front of every preamplifier gate
AT        = 100e6            # Hz, pin capacitance frequency
COLUMNS   = ["frequency", "h_both", "h_both", "h_large", "h_large",
             "h_small", "h_small", "v(drive_p)", "v(drive_p)", "v(both_ap)",
             "v(both_ap)", "i(vclock)", "i(vclock)"]


def load(path):
    """Frequency and the complex responses of comparator_ac.dat."""
    raw = load_columns(path, COLUMNS, 10)
    frequency = raw[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rise")
    vectors = raw[:, 1::2] + 1j * raw[:, 2::2]
    return frequency, vectors


def pole(frequency, response):
    """-3 dB frequency of a low-pass response, interpolated on the log
    frequency grid, against its value at the first point."""
    magnitude = np.abs(response)
    level = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0:
        raise ValueError("the response never falls by 3 dB")
    i = below[0]
    share = (magnitude[i - 1] - level) / (magnitude[i - 1] - magnitude[i])
    return frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** share


def capacitance_point(frequency):
    i = int(np.argmin(np.abs(frequency - AT)))
    if abs(frequency[i] / AT - 1) > 1e-3:
        raise ValueError(f"no point at {AT / 1e6:g} MHz")
    return i


def figures(frequency, vectors):
    both, large, small, drive, gate, clock = vectors.T
    i = capacitance_point(frequency)
    omega = 2 * np.pi * frequency[i]
    admittance = (drive[i] - gate[i]) / SOURCE / gate[i]
    return {
        "gain":       abs(both[0]),
        "weight":     abs(small[0]) / abs(large[0]),
        "gain_large": abs(large[0]),
        "gain_small": abs(small[0]),
        "pole_mhz":   pole(frequency, both) / 1e6,
        "cin_ff":     admittance.imag / omega * 1e15,
        # ngspice gives a source's current into its positive node, so a
        # capacitive load draws a negative imaginary part
        "clk_cin_ff": -clock[i].imag / omega * 1e15,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(*load(os.path.join(folder, "comparator_ac.dat")))
    except (OSError, ValueError) as problem:
        print(f"comparator: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
