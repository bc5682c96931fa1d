#!/usr/bin/env python3
# =============================================================================
# interpolation.py     Crossing errors of the fine comparators by angle
# =============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.linearity import zero_crossings  # noqa: E402

LSB = 12.5e-3
ANGLE_22 = (1, 3, 5, 7)
ANGLE_45 = (2, 6)


def comparator_errors(vd, signal, n):
    """Mean of the up and down sweep crossings of comparator n, against
    k = 8j + n, over the thresholds inside the range (comparator 0 has
    seven, because k = 0 and 64 are no thresholds)."""
    turn = int(np.argmax(vd))
    found = []
    for part in (slice(0, turn + 1), slice(turn, None)):
        places, _ = zero_crossings(vd[part], signal[part])
        found.append(np.sort(places / LSB + 32))
    if found[0].size != found[1].size:
        raise SystemExit(f"comparator {n}: {found[0].size} crossings up, {found[1].size} down")
    places = (found[0] + found[1]) / 2
    ideal = np.round((places - n) / 8) * 8 + n
    inner = (ideal >= 1) & (ideal <= 63)
    expected = 7 if n == 0 else 8
    if np.count_nonzero(inner) != expected:
        raise SystemExit(f"comparator {n}: {np.count_nonzero(inner)} crossings in range, "
                         f"{expected} expected")
    return (places - ideal)[inner]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw = np.loadtxt(os.path.join(folder, "interpolation.dat"))
    if raw.ndim != 2 or raw.shape[1] != 18:
        raise SystemExit(f"interpolation.dat: unexpected shape {raw.shape}")
    vd = raw[:, 1]
    errors = {n: comparator_errors(vd, raw[:, 3 + 2 * n], n) for n in range(8)}
    means = {n: float(np.mean(errors[n])) for n in range(8)}

    # systematic part: each comparator's mean error over its eight crossings
    worst_22 = max(ANGLE_22, key=lambda n: abs(means[n]))
    worst_45 = max(ANGLE_45, key=lambda n: abs(means[n]))
    print(f"angle_22_error_lsb = {abs(means[worst_22]):.4f}")
    print(f"angle_45_error_lsb = {abs(means[worst_45]):.4f}")
    print(f"angle_22_signed_lsb = {means[worst_22]:+.4f}")
    print(f"angle_45_signed_lsb = {means[worst_45]:+.4f}")
    print(f"crossing_worst_lsb = {max(np.max(np.abs(e)) for e in errors.values()):.4f}")
    for n in range(8):
        print(f"comparator_{n}_mean_lsb = {means[n]:+.4f}")


if __name__ == "__main__":
    main()
