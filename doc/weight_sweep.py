#!/usr/bin/env python3
# =============================================================================
# weight_sweep.py     Fine crossing error of the weighted cells by corner
# =============================================================================

import argparse
import concurrent.futures
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from spanfold import deck, sweep  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TARGET  = 0.05           # LSB, mean 22.5-degree error at tt

# A larger small-pair weight moves each 22.5-degree crossing toward its
# 45-degree neighbour, and more B amplitude moves the 45-degree crossings
# toward the B crossing (n = 4). These signs make both errors read positive
# in that direction, so they do not cancel across comparators.
TOWARD_45 = {1: 1, 3: -1, 5: 1, 7: -1}
TOWARD_B  = {2: 1, 6: -1}

# folds 1 to 6; the end folds have less folder amplitude
INNER = [k for k in range(1, sweep.THRESHOLDS + 1) if 8 < k < 56]


def crossing_errors(corner):
    """Error (LSB) of the 63 fine preamplifier crossings from k = 8j + n."""
    bench = deck.bench_setup("weight", corner)
    path = deck.write_deck(bench.folder, "weight.sp",
                           f"fine crossing error, {corner}", bench.header,
                           bench.netlist)
    session = Session(path, bench.folder, bench.environment)
    try:
        deck.save_vectors(session)
        crossings = sweep.sweep(session, "trim1000")
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return crossings.fine_error_lsb()


def summary(errors):
    """Signed means toward the neighbour, mean and worst magnitude, of the
    22.5-degree and 45-degree crossings in the inner folds, and the mean
    signed error of each comparator there."""
    inner = {n: [errors[k - 1] for k in INNER if k % 8 == n] for n in range(8)}
    toward_45 = [TOWARD_45[n] * e for n in TOWARD_45 for e in inner[n]]
    toward_b = [TOWARD_B[n] * e for n in TOWARD_B for e in inner[n]]
    quarter = [e for n in TOWARD_45 for e in inner[n]]
    half = [e for n in TOWARD_B for e in inner[n]]
    row = {
        "mean22_lsb":  np.mean(toward_45),
        "abs22_lsb":   np.mean(np.abs(quarter)),
        "worst22_lsb": np.max(np.abs(quarter)),
        "mean45_lsb":  np.mean(toward_b),
        "abs45_lsb":   np.mean(np.abs(half)),
        "worst45_lsb": np.max(np.abs(half)),
    }
    for n in range(8):
        row[f"f{n}_lsb"] = np.mean(inner[n])
    return row


def write_rows(path, title, key, rows):
    columns = list(next(iter(rows.values())).keys())
    with open(path, "w") as handle:
        handle.write(f"# written by doc/weight_sweep.py: {title}\n")
        handle.write(",".join([key] + columns) + "\n")
        for name, row in rows.items():
            values = [f"{row[c]:.4f}" for c in columns]
            handle.write(",".join([str(name)] + values) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args()
    here = os.path.dirname(os.path.abspath(__file__))

    with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
        drift = dict(zip(CORNERS, pool.map(
            lambda c: summary(crossing_errors(c)), CORNERS)))

    write_rows(os.path.join(here, "crossing_drift.csv"),
               "fine crossing error of the unit-count cells by corner, "
               "schematic", "corner", drift)

    for corner, row in drift.items():
        print(f"{corner}: 22.5 deg mean {row['mean22_lsb']:+.4f}, mean "
              f"magnitude {row['abs22_lsb']:.4f}, worst "
              f"{row['worst22_lsb']:.4f}; 45 deg mean "
              f"{row['mean45_lsb']:+.4f}, worst {row['worst45_lsb']:.4f} LSB")
    if abs(drift["tt"]["mean22_lsb"]) > TARGET:
        print(f"22.5-degree mean at tt is above {TARGET} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
