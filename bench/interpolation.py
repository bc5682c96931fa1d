#!/usr/bin/env python3
# =============================================================================
# interpolation.py     Crossing errors of the fine comparators by angle
# =============================================================================

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck, sweep  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402

# The sweep's default 10 ns step moved the mean crossings by up to 0.003 LSB
# at ss_cold. A 2 ns step agrees with a sweep four times slower to 0.0005 LSB,
# which these 0.05 LSB rows need.
STEP = 2e-9


def measure(bench):
    path = deck.write_deck(bench.folder, "interpolation.sp",
                           f"interpolation, {bench.corner}", bench.header,
                           bench.netlist)
    session = Session(path, bench.folder, bench.environment)
    try:
        deck.save_vectors(session)
        crossings = sweep.sweep(session, "trim1000", step=STEP)
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return crossings


def figures(errors):
    """Printed lines, the systematic part first: each comparator's mean error
    over its crossings."""
    lines = [f"angle_22_error_lsb = {abs(errors.angle_22):.4f}",
             f"angle_45_error_lsb = {abs(errors.angle_45):.4f}",
             f"angle_22_signed_lsb = {errors.angle_22:+.4f}",
             f"angle_45_signed_lsb = {errors.angle_45:+.4f}",
             f"crossing_worst_lsb = {errors.worst:.4f}"]
    lines += [f"comparator_{n}_mean_lsb = {mean:+.4f}"
              for n, mean in enumerate(errors.means)]
    return lines


def main():
    began = time.time()
    bench = deck.bench_setup("interpolation",
                             sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        errors = sweep.angle_errors(measure(bench))
    except (SimulationError, ValueError) as problem:
        print(f"interpolation: {problem}", file=sys.stderr)
        return 1

    for line in figures(errors):
        print(line)
    print(f"run_time_s = {time.time() - began:.1f}")
    print(f"simulated = {bench.corner} transistor netlist, quasi-static sweep "
          f"up and down at trim 1000 with a {STEP * 1e9:g} ns step, clock "
          f"held low")
    return 0


if __name__ == "__main__":
    sys.exit(main())
