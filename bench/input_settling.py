#!/usr/bin/env python3
# =============================================================================
# input_settling.py     Input residual, delay and ladder tap disturbance
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.tables import load_columns  # noqa: E402

FREQUENCY = 10e6             # Hz
AMPLITUDE = 0.4              # V, differential peak
PURITY    = 1e-4             # of the amplitude, largest misfit of v(vd)
TAPS      = [4, 16, 32, 48, 60]
COLUMNS   = ["time", "v(vd)", "din"] + [f"v(xcore.t{k})" for k in TAPS]


def load(path):
    """Time, source, core input and tap columns of input_settling.dat."""
    raw = load_columns(path, COLUMNS, 100)
    time = raw[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time must rise from sample to sample")
    if time[-1] - time[0] < (1 - 1e-6) / FREQUENCY:
        raise ValueError(f"{path}: the record is shorter than one period")
    return time, raw[:, 1], raw[:, 2], raw[:, 3:]


def sine_fit(time, signal):
    """Amplitude, phase (rad) and dc of the least-squares sine at FREQUENCY,
    and what is left of the signal."""
    omega = 2 * np.pi * FREQUENCY
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time),
                             np.ones(time.size)])
    (sine, cosine, dc), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return (float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)),
            float(dc), signal - basis @ np.array([sine, cosine, dc]))


def figures(time, vd, din, taps):
    source, source_phase, _, misfit = sine_fit(time, vd)
    if abs(source / AMPLITUDE - 1) > 1e-3 or \
            np.max(np.abs(misfit)) > PURITY * AMPLITUDE:
        raise ValueError(f"v(vd) is not a {AMPLITUDE:g} V sine at "
                         f"{FREQUENCY / 1e6:g} MHz")
    amplitude, phase, dc, residual = sine_fit(time, din)
    lag = np.angle(np.exp(1j * (source_phase - phase)))
    values = {
        "residual_mv": np.max(np.abs(residual)) * 1e3,
        "residual_rms_mv": np.sqrt(np.mean(residual ** 2)) * 1e3,
        "delay_ps": lag / (2 * np.pi * FREQUENCY) * 1e12,
        "gain": amplitude / source,
        "offset_mv": dc * 1e3,
    }
    swings = (np.max(taps, axis=0) - np.min(taps, axis=0)) * 1e3
    for k, swing in zip(TAPS, swings):
        values[f"tap_t{k}_mvpp"] = swing
    values["tap_mvpp"] = np.max(swings)
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(*load(os.path.join(folder, "input_settling.dat")))
    except (OSError, ValueError) as problem:
        print(f"input_settling: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    worst = TAPS[int(np.argmax([values[f"tap_t{k}_mvpp"] for k in TAPS]))]
    print(f"note: residual after the fundamental's gain and phase and the dc "
          f"are removed; largest tap disturbance on T{worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
