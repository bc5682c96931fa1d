#!/usr/bin/env python3
# =============================================================================
# linearity.py     Thresholds, calibration and DNL of one sample
# =============================================================================

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import frontend  # noqa: E402
from spanfold.codes import LSB  # noqa: E402
from spanfold.linearity import linearity_from_thresholds  # noqa: E402

CORRECTION_WINDOW = 4.0      # LSB, coarse error the fold correction absorbs


def write_thresholds(path, start, final, before, after):
    with open(path, "w") as handle:
        handle.write("# written by bench/linearity.py\n")
        handle.write("k,comparator,preamp_start_mv,preamp_final_mv,"
                     "latch_shift_lsb,before_mv,after_mv\n")
        for k in range(1, frontend.THRESHOLDS + 1):
            shift = (after[k - 1] - final.fine[k - 1]) / LSB
            handle.write(f"{k},f{frontend.fine_comparator(k)},"
                         f"{start.fine[k - 1] * 1e3:.4f},"
                         f"{final.fine[k - 1] * 1e3:.4f},{shift:.4f},"
                         f"{before[k - 1] * 1e3:.4f},"
                         f"{after[k - 1] * 1e3:.4f}\n")
        for i, place in enumerate(final.coarse, start=1):
            handle.write(f"{8 * i},c{i},,{place * 1e3:.4f},,,\n")


def measure(bench):
    deck, missing = frontend.write_deck(
        bench.folder, "linearity.sp", f"linearity, {bench.corner}",
        bench.header, bench.netlist)
    _, vddd = frontend.supply_levels(bench.header)
    session = frontend.Session(deck, bench.folder, bench.environment)
    try:
        frontend.save_vectors(session)

        # thresholds at trim 1000
        start = frontend.sweep(session, "trim1000")

        # latch offsets
        offsets, searches, cycles = frontend.latch_offsets(session, start,
                                                           vddd)

        # trim search on the calibration input
        session.alter("vcal", dc=vddd)
        outputs = {}

        def decide(code):
            outputs[code] = frontend.comparator1_at_calibration(
                session, code, vddd)
            return frontend.calibration_decision(outputs[code], offsets[1])

        code, rail, trials = frontend.search_trim(decide)
        session.alter("vcal", dc=0.0)
        frontend.set_trim(session, code, vddd)

        # thresholds at the final code, where 1000 needs no second sweep
        if code == frontend.TRIM_MID:
            final = start
        else:
            final = frontend.sweep(session, "trim_final")
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise frontend.SimulationError("ngspice exited with an error")
    trials = [(trial, kept, outputs[trial]) for trial, kept in trials]
    return missing, start, final, offsets, cycles, code, rail, trials


def main():
    began = time.time()
    bench = frontend.bench_setup("linearity",
                                 sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        missing, start, final, offsets, cycles, code, rail, trials = \
            measure(bench)
    except (frontend.SimulationError, ValueError) as problem:
        print(f"linearity: {problem}", file=sys.stderr)
        return 1

    before = frontend.with_latch_offsets(start, offsets)
    after = frontend.with_latch_offsets(final, offsets)
    write_thresholds(os.path.join(bench.folder, "thresholds.csv"),
                     start, final, before, after)
    linearity_before = linearity_from_thresholds(before, method="ideal")
    linearity_after = linearity_from_thresholds(after, method="ideal")
    shifts = (after - final.fine) / LSB
    coarse_margins = CORRECTION_WINDOW - np.abs(final.coarse_error_lsb())

    print(f"dnl_lsb = {linearity_after.dnl_peak:.4f}")
    print(f"inl_lsb = {linearity_after.inl_peak:.4f}")
    print(f"dnl_before_lsb = {linearity_before.dnl_peak:.4f}")
    print(f"inl_before_lsb = {linearity_before.inl_peak:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_rail = {int(rail)}")
    print(f"coarse_margin_lsb = {np.min(coarse_margins):.4f}")
    for i, margin in enumerate(coarse_margins, start=1):
        print(f"coarse_{i}_margin_lsb = {margin:.4f}")
    print(f"latch_shift_peak_lsb = {np.max(np.abs(shifts)):.4f}")
    print(f"dnl_worst_code = {linearity_after.dnl_worst_code}")
    print(f"inl_worst_threshold = {linearity_after.inl_worst_threshold}")
    print(f"run_time_s = {time.time() - began:.1f}")
    sweeps = "sweep at trim 1000" if code == frontend.TRIM_MID else \
        f"sweeps at trim 1000 and {code:04b}"
    print(f"simulated = {bench.corner} transistor netlist, quasi-static "
          f"{sweeps}, {cycles}-cycle latch search, "
          f"{len(trials)} operating points of the trim search")
    print("note: trim trials (code, decision, comparator 1 output in mV) "
          + " ".join(f"{trial:04b} {int(kept)} {output * 1e3:+.2f},"
                     for trial, kept, output in trials)
          + f" result {code:04b}" + (" (rail, restored)" if rail else ""))
    print("note: coarse thresholds are preamplifier crossings without latch "
          "offset")
    frontend.note_missing_cells(missing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
