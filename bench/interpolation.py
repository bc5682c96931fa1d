#!/usr/bin/env python3
# =============================================================================
# interpolation.py     Crossing errors of the fine comparators by angle
# =============================================================================

import dataclasses
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck, sweep  # noqa: E402
from spanfold.codes import LSB  # noqa: E402
from spanfold.latch_offset import with_latch_offsets  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402
from spanfold.trim_search import calibrate  # noqa: E402

# The sweep's default 10 ns step moved the mean crossings by up to 0.003 LSB
# at ss_cold. A 2 ns step agrees with a sweep four times slower to 0.0005 LSB,
# which these 0.05 LSB rows need.
STEP = 2e-9


@dataclasses.dataclass(frozen=True)
class Simulated:
    before: sweep.Crossings      # every ctrim 0, trim 1000
    final: sweep.Crossings       # codes of the calibration
    calibration: object          # trim_search.Calibration
    times: dict                  # s by stage


# =============================================================================
# Session
# =============================================================================

def measure(bench):
    path = deck.write_deck(bench.folder, "interpolation.sp",
                           f"interpolation, {bench.corner}", bench.header,
                           bench.netlist)
    _, vddd = deck.supply_levels(bench.header)
    session = Session(path, bench.folder, bench.environment)
    times = {}
    try:
        deck.save_vectors(session)

        # untrimmed
        began = time.time()
        before = sweep.sweep(session, "before", step=STEP)
        times["sweeps"] = time.time() - began

        # start-up calibration, then the calibrated sweep
        calibration = calibrate(session, before, vddd)
        times.update(calibration.times)
        began = time.time()
        final = sweep.sweep(session, "final", step=STEP)
        times["sweeps"] += time.time() - began
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return Simulated(before, final, calibration, times)


# =============================================================================
# Figures
# =============================================================================

def angle_errors(crossings, latch):
    """Errors by angle of the thresholds that the latches see: each
    preamplifier crossing moved by its comparator's latch offset."""
    thresholds = with_latch_offsets(crossings, latch)
    return sweep.angle_errors(dataclasses.replace(crossings, fine=thresholds))


def figures(simulated):
    """Printed lines. The rows read the figures after calibration, and the
    same figures before it carry _before in their names."""
    latch = simulated.calibration.latch
    after = angle_errors(simulated.final, latch)
    before = angle_errors(simulated.before, latch)
    folder = simulated.calibration.folder
    lines = []
    for errors, tag in ((after, ""), (before, "_before")):
        lines += [f"angle_22{tag}_error_lsb = {abs(errors.angle_22):.4f}",
                  f"angle_45{tag}_error_lsb = {abs(errors.angle_45):.4f}",
                  f"angle_22{tag}_signed_lsb = {errors.angle_22:+.4f}",
                  f"angle_45{tag}_signed_lsb = {errors.angle_45:+.4f}",
                  f"crossing_worst{tag}_lsb = {errors.worst:.4f}"]
        lines += [f"comparator_{n}{tag}_mean_lsb = {mean:+.4f}"
                  for n, mean in enumerate(errors.means)]
    lines += [f"trim_code = {folder.code}",
              f"trim_rail = {int(folder.rail)}"]
    lines += [f"ctrim_{n}_code = {code}" for n, code
              in enumerate(simulated.calibration.comparators.codes)]
    return lines


def notes(simulated):
    calibration = simulated.calibration
    slopes = simulated.before.fine_slope[[31 + n for n in range(deck.FINE)]]
    shifts = -calibration.latch / slopes / LSB
    trials = " ".join(f"{trial:04b} {int(kept)} {output * 1e3:+.3f},"
                      for trial, kept, output in calibration.folder.trials)
    return ["note: errors are thresholds against their ideal places, each "
            "preamplifier crossing moved by its comparator's latch offset, "
            "before calibration (every ctrim 0, trim 1000) and after it",
            "note: latch offsets at fold 4 in LSB at Vd: "
            + " ".join(f"f{n} {shift:+.4f}" for n, shift in enumerate(shifts)),
            f"note: folder B trials (code, decision, comparator 2 output in "
            f"mV) {trials} result {calibration.folder.code:04b}"
            + (" at a rail" if calibration.folder.rail else "")]


def main():
    began = time.time()
    bench = deck.bench_setup("interpolation",
                             sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        simulated = measure(bench)
        lines = figures(simulated)
    except (SimulationError, ValueError) as problem:
        print(f"interpolation: {problem}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    times = simulated.times
    print(f"sweep_time_s = {times['sweeps']:.1f}")
    print(f"latch_time_s = {times['latch']:.1f}")
    print(f"trim_time_s = {times['trim']:.1f}")
    print(f"run_time_s = {time.time() - began:.1f}")
    calibration = simulated.calibration
    print(f"simulated = {bench.corner} transistor netlist in one ngspice "
          f"session: quasi-static sweeps up and down with a {STEP * 1e9:g} ns "
          f"step and the clock held low, at every ctrim 0 and trim 1000 and "
          f"at the codes of the calibration; {calibration.cycles}-cycle "
          f"latch search; {len(calibration.comparators.points)} operating "
          f"points with zero high and {len(calibration.folder.trials)} with "
          "cal_en high for the trim searches, no clocked run")
    for line in notes(simulated):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
