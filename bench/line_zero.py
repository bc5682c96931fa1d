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
POINT    = ["point", "a_mv", "b_mv"]
BAND_MV  = 0.1               # settling band either side of the final value
HELD     = 5e-9              # s before the zero edge, the value held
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


def residuals(path):
    """Difference (mV) on each pair at the operating point with zero high,
    by pair name."""
    raw = load_columns(path, POINT, 1)
    if raw.shape[0] != 1:
        raise ValueError(f"{path}: {raw.shape[0]} rows, expected one "
                         "operating point")
    return {"a": float(raw[0, 1]), "b": float(raw[0, 2])}


def settling(time, zero, lines):
    """Settling time (s) of each pair to BAND_MV after zero falls, and the
    step (mV) it settles through, by pair name."""
    time = np.asarray(time, dtype=float)
    edge = falling_edge(time, np.asarray(zero, dtype=float))
    if edge - time[0] < LEAST or time[-1] - edge < LEAST:
        raise ValueError("the record holds less than 10 ns on a side of the "
                         "zero edge")
    held = (time > edge - HELD) & (time < edge)
    settled = time > time[-1] - FINAL
    result = {}
    for name, line in lines.items():
        line = np.asarray(line, dtype=float)
        final = float(np.mean(line[settled]))
        initial = float(np.mean(line[held]))
        step = final - initial
        if abs(step) <= BAND_MV:
            raise ValueError(f"{name}: the line moves {step:.4f} mV when zero "
                             "falls, within the band, so nothing settles")
        settle = settling_time(time, line, edge, float(time[-1]), initial,
                               final, band=BAND_MV / abs(step))
        result[name] = (settle, step)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        held = residuals(os.path.join(folder, "line_zero_op.dat"))
        raw = load_columns(os.path.join(folder, "line_zero.dat"), COLUMNS, 100)
        found = settling(raw[:, 0], raw[:, 1], {"a": raw[:, 2], "b": raw[:, 3]})
    except (OSError, ValueError) as problem:
        print(f"line_zero: {problem}", file=sys.stderr)
        return 1

    print(f"residual_mv = {max(abs(r) for r in held.values()):.3e}")
    print(f"settle_ns = {max(s for s, _ in found.values()) * 1e9:.3f}")
    for name in found:
        print(f"residual_{name}_mv = {held[name]:.3e}")
        print(f"settle_{name}_ns = {found[name][0] * 1e9:.3f}")
        print(f"step_{name}_mv = {found[name][1]:.3f}")
    print(f"note: residual at the operating point with zero high, settling "
          f"to {BAND_MV} mV of the value over the last {FINAL * 1e9:.0f} ns, "
          "from the zero edge at the core input")
    return 0


if __name__ == "__main__":
    sys.exit(main())
