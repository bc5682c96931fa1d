#!/usr/bin/env python3
# =============================================================================
# linearity.py     Thresholds, calibration and DNL of one sample
# =============================================================================

import os
import sys
import time
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck, sweep  # noqa: E402
from spanfold.codes import LSB, MID_CODE  # noqa: E402
from spanfold.latch_offset import with_latch_offsets  # noqa: E402
from spanfold.linearity import linearity_from_thresholds  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402
from spanfold.model import CTRIM_MAX  # noqa: E402
from spanfold.trim_search import (ComparatorTrim,  # noqa: E402
                                  FolderTrim, angle_45_reading, ba_reading,
                                  best_trim_code,
                                  calibrate, residuals_at_vd)

CORRECTION_WINDOW = 4.0      # LSB, coarse error the fold correction absorbs
RESIDUAL_FOLD     = 4        # fold whose slope refers a residual to Vd


@dataclass(frozen=True)
class Simulated:
    """What one session of the front end gave."""

    before: sweep.Crossings      # every ctrim 0, trim 1000
    final: sweep.Crossings       # final codes
    far: sweep.Crossings         # final ctrim codes, trim far_code
    far_code: int
    latch: np.ndarray            # latch offsets, V of preamplifier output
    cycles: int
    comparators: ComparatorTrim
    folder: FolderTrim
    times: dict                  # s by stage


# =============================================================================
# Session
# =============================================================================

def measure(bench):
    path = deck.write_deck(bench.folder, "linearity.sp",
                           f"linearity, {bench.corner}", bench.header,
                           bench.netlist)
    _, vddd = deck.supply_levels(bench.header)
    session = Session(path, bench.folder, bench.environment)
    times = {"sweeps": 0.0}
    try:
        deck.save_vectors(session)

        # untrimmed thresholds, every ctrim 0 and trim 1000
        began = time.time()
        before = sweep.sweep(session, "before")
        times["sweeps"] += time.time() - began

        # latch offsets, comparator trim and folder B search
        calibration = calibrate(session, before, vddd)
        times.update(calibration.times)

        # thresholds at the final codes and at a folder B code far from them
        began = time.time()
        final = sweep.sweep(session, "final")
        far_code = calibration.folder.code ^ deck.TRIM_MID
        deck.set_trim(session, far_code, vddd)
        far = sweep.sweep(session, f"trim{far_code:04b}")
        times["sweeps"] += time.time() - began
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return Simulated(before, final, far, far_code, calibration.latch,
                     calibration.cycles, calibration.comparators,
                     calibration.folder, times)


# =============================================================================
# Figures
# =============================================================================

def write_thresholds(path, simulated, before, after, far):
    with open(path, "w") as handle:
        handle.write("# written by bench/linearity.py\n")
        handle.write("k,comparator,preamp_before_mv,preamp_final_mv,"
                     "latch_shift_lsb,before_mv,after_mv,"
                     f"after_trim{simulated.far_code:04b}_mv\n")
        for k in range(1, sweep.THRESHOLDS + 1):
            i = k - 1
            shift = (after[i] - simulated.final.fine[i]) / LSB
            handle.write(f"{k},f{sweep.fine_comparator(k)},"
                         f"{simulated.before.fine[i] * 1e3:.4f},"
                         f"{simulated.final.fine[i] * 1e3:.4f},{shift:.4f},"
                         f"{before[i] * 1e3:.4f},{after[i] * 1e3:.4f},"
                         f"{far[i] * 1e3:.4f}\n")
        for i, place in enumerate(simulated.final.coarse, start=1):
            handle.write(f"{8 * i},c{i},,{place * 1e3:.4f},,,,\n")


def thresholds(simulated):
    """Thresholds (V) before calibration, after it, and after it with
    folder B at the far code, each with the latch offsets."""
    return tuple(with_latch_offsets(crossings, simulated.latch)
                 for crossings in (simulated.before, simulated.final,
                                   simulated.far))


def residuals_lsb(simulated):
    """Noiseless trimmed offset of each comparator at Vd (LSB)."""
    slopes = simulated.final.fine_slope[
        [deck.FINE * RESIDUAL_FOLD + n - 1 for n in range(deck.FINE)]]
    return residuals_at_vd(simulated.comparators.final_outputs,
                           simulated.latch, slopes) / LSB


def figures(simulated):
    """Figure lines of the bench, name = value."""
    before, after, far = thresholds(simulated)
    linearity_before = linearity_from_thresholds(before, method="ideal")
    linearity_after = linearity_from_thresholds(after, method="ideal")
    code, codes = simulated.folder.code, simulated.comparators.codes
    reading, reading_far = ba_reading(after), ba_reading(far)
    best, exact = best_trim_code((code, reading),
                                 (simulated.far_code, reading_far))
    averaged, _ = best_trim_code(
        (code, angle_45_reading(after)),
        (simulated.far_code, angle_45_reading(far)))
    residuals = residuals_lsb(simulated)
    shifts = (after - simulated.final.fine) / LSB
    margins = CORRECTION_WINDOW - np.abs(simulated.final.coarse_error_lsb())

    lines = [f"dnl_lsb = {linearity_after.dnl_peak:.4f}",
             f"inl_lsb = {linearity_after.inl_peak:.4f}",
             f"dnl_before_lsb = {linearity_before.dnl_peak:.4f}",
             f"inl_before_lsb = {linearity_before.inl_peak:.4f}",
             f"inl_change_lsb = "
             f"{linearity_after.inl_peak - linearity_before.inl_peak:+.4f}",
             f"trim_code = {code}",
             f"trim_rail = {int(simulated.folder.rail)}",
             f"best_trim_code = {best}",
             f"best_trim_exact = {exact:.2f}",
             f"trim_error = {abs(code - best)}",
             f"trim_error_averaged = {abs(averaged - best)}",
             f"threshold_34_error_lsb = "
             f"{after[33] / LSB + MID_CODE - 34:+.4f}",
             f"ba_error_lsb = {reading:+.4f}",
             f"ba_per_code_lsb = "
             f"{(reading_far - reading) / (simulated.far_code - code):+.5f}"]
    lines += [f"ctrim_{n}_code = {c}" for n, c in enumerate(codes)]
    lines += [f"ctrim_rails = "
              f"{sum(c & CTRIM_MAX == CTRIM_MAX for c in codes)}",
              f"comp_residual_lsb = {np.max(np.abs(residuals)):.4f}",
              f"coarse_margin_lsb = {np.min(margins):.4f}"]
    lines += [f"coarse_{i}_margin_lsb = {margin:.4f}"
              for i, margin in enumerate(margins, start=1)]
    lines += [f"latch_shift_peak_lsb = {np.max(np.abs(shifts)):.4f}",
              f"dnl_worst_code = {linearity_after.dnl_worst_code}",
              f"inl_worst_threshold = {linearity_after.inl_worst_threshold}"]
    return lines


def notes(simulated):
    trim = simulated.comparators
    untrimmed = trim.points[0][1] + simulated.latch
    trimmed = trim.final_outputs + simulated.latch
    residuals = residuals_lsb(simulated)
    lines = [
        "note: the comparator trim search is noiseless: each decision is "
        "the sign of the preamplifier output at an operating point with zero "
        "high plus the latch offset of the clocked latch search, so "
        "comp_residual_lsb holds the truncation of the search and no noise",
        "note: comparator totals at zero difference, preamplifier output "
        "plus latch offset in mV, untrimmed and trimmed (code, LSB at Vd): "
        + ", ".join(f"f{n} {u * 1e3:+.2f} {t * 1e3:+.2f} ({c:06b}, "
                    f"{r:+.3f})" for n, (u, t, c, r) in enumerate(
                        zip(untrimmed, trimmed, trim.codes, residuals))),
        "note: folder B trials (code, decision, comparator 2 output in mV) "
        + " ".join(f"{trial:04b} {int(kept)} {output * 1e3:+.2f},"
                   for trial, kept, output in simulated.folder.trials)
        + f" result {simulated.folder.code:04b}"
        + (" (rail, kept)" if simulated.folder.rail else ""),
        "note: best_trim_code nulls (e1 + e3 - e5 - e7) / 4, en the mean "
        "error of comparator n's thresholds in folds 1 to 6 after "
        f"calibration, linear between folder B codes "
        f"{simulated.folder.code:04b} and {simulated.far_code:04b}",
        "note: trim_error_averaged is how far from best_trim_code a search "
        "would end that nulled (e2 - e6) / 2 over folds 1 to 6, twelve "
        "45-degree thresholds in place of the one at threshold 34, "
        "emulated from the same two sweeps and not built",
        "note: coarse thresholds are preamplifier crossings without latch "
        "offset"]
    return lines


def main():
    began = time.time()
    bench = deck.bench_setup("linearity",
                             sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        simulated = measure(bench)
        lines = figures(simulated)
    except (SimulationError, ValueError) as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1

    write_thresholds(os.path.join(bench.folder, "thresholds.csv"),
                     simulated, *thresholds(simulated))
    for line in lines:
        print(line)
    times = simulated.times
    print(f"sweep_time_s = {times['sweeps']:.1f}")
    print(f"latch_time_s = {times['latch']:.1f}")
    print(f"trim_time_s = {times['trim']:.1f}")
    print(f"run_time_s = {time.time() - began:.1f}")
    print(f"simulated = {bench.corner} transistor netlist in one ngspice "
          f"session: quasi-static sweeps at every ctrim 0 and trim 1000, at "
          f"the final codes and at trim {simulated.far_code:04b}; "
          f"{simulated.cycles}-cycle latch search; "
          f"{len(simulated.comparators.points)} operating points with zero "
          f"high and {len(simulated.folder.trials)} with cal_en high for the "
          "trim searches, no clocked run")
    for line in notes(simulated):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
