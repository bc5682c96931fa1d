#!/usr/bin/env python3
# =============================================================================
# codes_post.py     Code figures of the whole-circuit decks
# =============================================================================
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import codes as checks  # noqa: E402

LATENCY   = 2
FINE      = 8
CTRIM_MAX = 31


def load(folder):
    path = os.path.join(folder, "codes.dat")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 10 or raw.shape[0] < 100:
        raise SystemExit(f"{path}: expected 10 columns of a transient, got {raw.shape}")
    time = raw[:, 0]
    return time, raw[:, 1], raw[:, 3], raw[:, 5], raw[:, 7], raw[:, 9]


def rising(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def samples(time, vd, clk, code, done):
    """Input at each sampling edge and the code that the logic gives for it
    LATENCY edges later, read mid-cycle, with the cal_done flag."""
    edges = rising(time, clk, 0.5 * np.max(clk))
    if edges.size < LATENCY + 3:
        raise SystemExit("clock has too few edges")
    period = np.median(np.diff(edges))
    read = edges[LATENCY:] + period / 2
    keep = read < time[-1]
    read = read[keep]
    count = read.size
    sampled = np.interp(edges[:count], time, vd)
    values = np.interp(read, time, code)
    if np.any(np.abs(values - np.round(values)) > 0.05):
        raise SystemExit("code bus not settled at a read instant")
    valid = np.interp(read, time, done) > 0.5
    return sampled, np.round(values).astype(int), valid


def valid_samples(minimum, time, vd, clk, code, done):
    """Sampled inputs and codes from cal_done on, at least `minimum` of them."""
    sampled, values, valid = samples(time, vd, clk, code, done)
    if np.count_nonzero(valid) < minimum:
        raise SystemExit(f"only {np.count_nonzero(valid)} valid codes after cal_done")
    return sampled[valid], values[valid]


def ramp_figures(args, time, vd, clk, code, done):
    sampled, values = valid_samples(256, time, vd, clk, code, done)
    ideal = checks.ideal_codes(sampled)
    span = np.abs(sampled) <= checks.FULL_SCALE / 2

    # code_errors lets each sample be 1 LSB off the ideal code of its input,
    # which a threshold error below 1 LSB can cause. code_errors_exact counts
    # every sample off at all.
    print(f"code_errors = {checks.code_errors(values, ideal, 1)}")
    print(f"code_errors_exact = {checks.code_errors(values, ideal, 0)}")
    if args.kind == "ramp":
        # Only samples inside the span count, because the overdriven ones
        # always give codes 0 and 63.
        print(f"missing_codes = {len(checks.missing_codes(values[span]))}")
        print(f"monotonic_errors = {checks.monotonic_errors(values[span])}")
        print(f"sparkles = {len(checks.sparkles(values))}")
        print(f"overdrive_low_code = {int(np.max(values[sampled < -0.4]))}")
        print(f"overdrive_high_code = {int(np.min(values[sampled > 0.4]))}")
    if args.codes:
        np.savetxt(args.codes, np.column_stack([sampled, values, ideal]),
                   fmt=["%.6f", "%d", "%d"], header="vd code ideal")


def carry_figures(args, time, vd, clk, code, done):
    sampled, values = valid_samples(32, time, vd, clk, code, done)
    expected = checks.ideal_codes(sampled)
    if set(expected) != {31, 32}:
        raise SystemExit(f"carry input reaches codes {sorted(set(expected))}, not 31 and 32")
    print(f"code_errors = {checks.code_errors(values, expected, 0)}")


def load_trims(folder):
    """zero and the eight comparator trim codes, each against time."""
    path = os.path.join(folder, "trims.dat")
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * (FINE + 1) or raw.shape[0] < 100:
        raise SystemExit(f"{path}: expected {2 * (FINE + 1)} columns of a transient, "
                         f"got {raw.shape}")
    return raw[:, 0], raw[:, 1], raw[:, 3::2]


def code_at(time, signal, moment, name):
    value = float(np.interp(moment, time, signal))
    if abs(value - round(value)) > 0.05:
        raise SystemExit(f"{name} reads {value:.3f} after cal_done, not a whole code")
    return int(round(value))


def calibration(trst, time, clk, done, trim, trims):
    """Clock periods from the first edge after the reset release at trst to
    cal_done, the periods that zero was high, and the folder B and eight
    comparator trim codes one period after cal_done."""
    edges = rising(time, clk, 0.5 * np.max(clk))
    finish = rising(time, done, 0.5)
    if finish.size != 1:
        raise SystemExit(f"cal_done rose {finish.size} times, once expected")
    first = edges[edges > trst][0]
    period = np.median(np.diff(edges))
    settled = finish[0] + period
    trim_code = code_at(time, trim, settled, "trim")

    trim_time, zero, ctrim = trims
    if trim_time[-1] < settled:
        raise SystemExit("trims.dat ends before cal_done")
    zero_on = rising(trim_time, zero, 0.5)
    zero_off = rising(trim_time, -zero, -0.5)
    if zero_on.size != 1 or zero_off.size != 1 or not first - period / 2 < zero_on[0] \
            < zero_off[0] < finish[0]:
        raise SystemExit(f"zero rose {zero_on.size} and fell {zero_off.size} times, "
                         "once each before cal_done expected")

    codes = [code_at(trim_time, ctrim[:, n], settled, f"ctrim{n}") for n in range(FINE)]
    if any(not 0 <= code < 64 for code in codes):
        raise SystemExit(f"comparator trim codes {codes} outside 0 to 63")
    return {"cycles": int(round((finish[0] - first) / period)),
            "trim_code": trim_code,
            "zero_cycles": int(round((zero_off[0] - zero_on[0]) / period)),
            "ctrim_codes": codes}


def calibrate_figures(args, time, clk, done, trim, trims):
    found = calibration(args.trst, time, clk, done, trim, trims)
    print(f"cycles = {found['cycles']}")
    print(f"trim_code = {found['trim_code']}")
    print(f"zero_cycles = {found['zero_cycles']}")
    for n, code in enumerate(found["ctrim_codes"]):
        print(f"ctrim_{n}_code = {code}")
    print(f"ctrim_rails = "
          f"{sum(code & CTRIM_MAX == CTRIM_MAX for code in found['ctrim_codes'])}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["ramp", "ramp150", "carry", "calibrate"])
    parser.add_argument("--trst", type=float, default=52e-9)
    parser.add_argument("--codes", help="also write sampled input and codes here")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, vd, clk, code, done, trim = load(folder)
    if args.kind == "calibrate":
        calibrate_figures(args, time, clk, done, trim, load_trims(folder))
    elif args.kind == "carry":
        carry_figures(args, time, vd, clk, code, done)
    else:
        ramp_figures(args, time, vd, clk, code, done)


if __name__ == "__main__":
    main()
