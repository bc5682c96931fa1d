#!/usr/bin/env python3
# =============================================================================
# line_zero.py     Zero-high residual and settling of the fold lines
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.settling import rising_and_falling, settling_time  # noqa: E402
from spanfold.tables import load_columns  # noqa: E402

COLUMNS  = ["time", "v(zero)", "a_mv", "b_mv", "a_folder_mv", "b_folder_mv"]
BAND_MV  = 0.1               # settling band either side of the final value
RESIDUAL = 5e-9              # s before the zero edge over which it is read
FINAL    = 5e-9              # s at the end of the record, the settled value
LEAST    = 10e-9             # s of record needed on each side of the edge


def falling_edge(time, zero):
    """Time (s) at which zero falls through half its high level. Exactly
    one falling edge and no rising one must be in the record."""
    high = float(np.max(zero))
    if not high > 0:
        raise ValueError("zero never rises above ground")
    edges = rising_and_falling(time, zero, high / 2)
    if edges.size != 1 or not zero[0] > high / 2:
        raise ValueError(f"expected one falling edge of zero, found "
                         f"{edges.size} crossings")
    return float(edges[0])


def figures(time, zero, lines):
    """Residual (mV) of each pair while zero is high and its settling time
    (s) to BAND_MV after zero falls, by pair name."""
    time = np.asarray(time, dtype=float)
    edge = falling_edge(time, np.asarray(zero, dtype=float))
    if edge - time[0] < LEAST or time[-1] - edge < LEAST:
        raise ValueError("the record holds less than 10 ns on a side of the "
                         "zero edge")
    held = (time > edge - RESIDUAL) & (time < edge)
    settled = time > time[-1] - FINAL
    result = {}
    for name, line in lines.items():
        line = np.asarray(line, dtype=float)
        residual = float(np.max(np.abs(line[held])))
        final = float(np.mean(line[settled]))
        initial = float(np.mean(line[held]))
        step = final - initial
        if abs(step) <= BAND_MV:
            raise ValueError(f"{name}: the line moves {step:.4f} mV when zero "
                             "falls, within the band, so nothing settles")
        settle = settling_time(time, line, edge, float(time[-1]), initial,
                               final, band=BAND_MV / abs(step))
        result[name] = (residual, settle, step)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        raw = load_columns(os.path.join(folder, "line_zero.dat"), COLUMNS, 100)
        found = figures(raw[:, 0], raw[:, 1], {"a": raw[:, 2], "b": raw[:, 3]})
    except (OSError, ValueError) as problem:
        print(f"line_zero: {problem}", file=sys.stderr)
        return 1

    print(f"residual_mv = {max(r for r, _, _ in found.values()):.6f}")
    print(f"settle_ns = {max(s for _, s, _ in found.values()) * 1e9:.3f}")
    for name, (residual, settle, step) in found.items():
        print(f"residual_{name}_mv = {residual:.6f}")
        print(f"settle_{name}_ns = {settle * 1e9:.3f}")
        print(f"step_{name}_mv = {step:.3f}")
    print(f"note: residual over the last {RESIDUAL * 1e9:.0f} ns with zero "
          f"high, settling to {BAND_MV} mV of the value over the last "
          f"{FINAL * 1e9:.0f} ns, from the zero edge at the core input")
    return 0


if __name__ == "__main__":
    sys.exit(main())
