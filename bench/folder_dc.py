#!/usr/bin/env python3
# =============================================================================
# folder_dc.py     Folded amplitude, slope and crossing errors
# =============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.linearity import zero_crossings  # noqa: E402

LSB = 12.5e-3


def crossings(vd, signal):
    """Zero crossings of one sweep direction, in k."""
    places, _ = zero_crossings(vd, signal)
    return places / LSB + 32


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = np.loadtxt(os.path.join(folder, "folder_dc.dat"))
    if raw.ndim != 2 or raw.shape[1] != 10:
        raise SystemExit(f"folder_dc.dat: unexpected shape {raw.shape}")
    vd, a, b, p32, acm = raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7], raw[:, 9]
    turn = int(np.argmax(vd))
    sweeps = [slice(0, turn + 1), slice(turn, None)]

    # crossings, mean of the up and down sweeps
    errors = []
    slopes = []
    for name, signal, ideal in (("a", a, np.arange(0, 65, 8)), ("b", b, np.arange(4, 61, 8))):
        found = []
        for part in sweeps:
            places = crossings(vd[part], signal[part])
            if places.size != ideal.size:
                raise SystemExit(f"folder {name}: {places.size} crossings, {ideal.size} expected")
            found.append(np.sort(places))
        errors.append((found[0] + found[1]) / 2 - ideal)
        up = sweeps[0]
        slope = np.gradient(signal[up], vd[up]) * LSB
        slopes.append(np.interp(ideal, vd[up] / LSB + 32, np.abs(slope)))
    errors = np.concatenate(errors)
    slopes = np.concatenate(slopes)
    up = sweeps[0]
    inner = np.abs(vd[up]) < 0.35

    print(f"amplitude_a_mv = {np.max(np.abs(a[up][inner])) * 1e3:.2f}")
    print(f"amplitude_b_mv = {np.max(np.abs(b[up][inner])) * 1e3:.2f}")
    print(f"slope_min_mv = {np.min(slopes) * 1e3:.2f}")
    print(f"array_gain = {np.interp(0, vd[up], np.gradient(p32[up], vd[up])):.3f}")
    print(f"crossing_error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"end_crossing_error_lsb = {max(abs(errors[0]), abs(errors[8])):.4f}")
    print(f"folder_cm_v = {np.min(acm[up]):.3f}")


if __name__ == "__main__":
    main()
