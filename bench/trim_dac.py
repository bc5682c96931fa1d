#!/usr/bin/env python3
# =============================================================================
# trim_dac.py     Settling of folder B's tail current after trim steps
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold.settling import code_steps, settling_time  # noqa: E402
from spanfold.tables import load_columns  # noqa: E402

BAND     = 0.1               # of the step, either side of the final value
REQUIRED = [(0b1000, 0b1100), (0b1100, 0b1000), (0b0111, 0b1000)]
GUARD    = 1e-9              # s, switching glitch around a bit edge
COLUMNS  = ["time", "i(vtail)", "v(trim3_i)", "v(trim2_i)", "v(trim1_i)",
            "v(trim0_i)", "v(vddd)"]


def load_settled(path):
    """Settled tail current (A) of each of the 16 codes."""
    raw = np.loadtxt(path, ndmin=2)
    if raw.shape != (16, 2) or not np.array_equal(raw[:, 0], np.arange(16)):
        raise ValueError(f"{path}: expected codes 0 to 15, got shape "
                         f"{raw.shape}")
    if not np.all(np.isfinite(raw[:, 1])) or np.any(raw[:, 1] <= 0):
        raise ValueError(f"{path}: a settled current is not positive")
    return raw[:, 1]


def load_steps(path):
    raw = load_columns(path, COLUMNS, 100)
    return raw[:, 0], raw[:, 1], raw[:, 2:6], float(np.median(raw[:, 6]))


def settling(time, current, bits, vddd, settled):
    """Settling time (s) of every code step, in order, as
    ((before, after), time)."""
    steps = code_steps(time, bits, vddd / 2)
    found = [(step.before, step.after) for step in steps]
    absent = [pair for pair in REQUIRED if pair not in found]
    if absent:
        raise ValueError("no trim step " + ", ".join(
            f"{a:04b} to {b:04b}" for a, b in absent) + " in the record")
    # The bit edge kicks the tail current for a few tens of ps, so the record
    # before a step is judged a guard time ahead of the next edge.
    ends = [step.time - GUARD for step in steps[1:]] + [float(time[-1])]
    return [((step.before, step.after),
             settling_time(time, current, step.time, end,
                           settled[step.before], settled[step.after], BAND,
                           lead=GUARD))
            for step, end in zip(steps, ends)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settled = load_settled(os.path.join(folder, "trim_codes.dat"))
        results = settling(*load_steps(os.path.join(folder,
                                                    "trim_steps.dat")),
                           settled)
    except (OSError, ValueError) as problem:
        print(f"trim_dac: {problem}", file=sys.stderr)
        return 1

    (before, after), worst = max(results, key=lambda result: result[1])
    print(f"trim_settle_ns = {worst * 1e9:.2f}")
    for (a, b), value in results:
        print(f"trim_settle_{a:04b}_{b:04b}_ns = {value * 1e9:.2f}")
    print(f"note: slowest step {before:04b} to {after:04b}, settled to "
          f"{BAND:.0%} of the step from the first trim bit edge at the DAC")
    return 0


if __name__ == "__main__":
    sys.exit(main())
