#!/usr/bin/env python3
# =============================================================================
# powerup.py     Calibration after power-up against a settled start
# =============================================================================
# Two transients of the core and logic (bench/powerup.spice) at one corner,
# each in its own ngspice process. The first starts from the settled
# operating point and releases rst_n after 52 ns, as every whole-circuit deck
# does. The second starts with every node at 0 V (uic), ramps the supplies and
# references from 0 V in 10 ns and releases rst_n the given wait after they
# reach their final values. The clock is held low in both until 4.7 periods
# before the release. The figures count the calibration codes of the second
# run that differ from the first (code_changes), the trims that differ
# (trim_changes, where a comparator trim of zero steps is the same with
# either sign), and the wrong codes of five dc inputs read after cal_done.
import argparse
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "bench"))
import codes_post  # noqa: E402
from spanfold import deck  # noqa: E402
from spanfold.codes import LSB, ideal_codes  # noqa: E402
from spanfold.session import Session, SimulationError, check_cosim  # noqa: E402

BODY     = os.path.join(ROOT, "bench", "powerup.spice")
TCLK     = 10e-9        # s
TRAMP    = 10e-9        # s, supplies and references from 0 V to final
TRST_DC  = 5.2 * TCLK   # s, release of the settled start, as in fixture.spice
READ     = 60           # edge after the release at which the dc inputs begin
HOLD     = 8            # cycles of each dc input
CENTRES  = (0, 23, 32, 44, 62)          # codes whose centres are applied
TAIL     = 3            # cycles run after the last input's hold
BIAS     = ("nbias_cmp", "nbias_t", "nbias_a", "nbias_pre")

CODES = ["v(vd)", "v(clk)", "v(code_a)", "v(done_a)", "v(trim_a)"]
TRIMS = ["v(zero_a)"] + [f"v(ctrim{n}_a)" for n in range(deck.FINE)]
NODES = [f"v(xcore.{node})" for node in BIAS]


def write_deck(bench, name, s0, trst):
    parameters = f".param tclk={TCLK:.6g} tramp={TRAMP:.6g} s0={s0:g} trst={trst:.9g}"
    with open(BODY) as handle:
        body = parameters + "\n" + handle.read()
    text = deck.bench_deck(f"* powerup {name}, {bench.corner}", bench, body,
                           os.path.dirname(BODY))
    folder = os.path.join(bench.folder, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "powerup.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return folder, path


def simulate(bench, name, s0, trst):
    """One transient to the end of the dc inputs; codes.dat, trims.dat and
    bias.dat on a 1 ns grid in the case's folder."""
    folder, path = write_deck(bench, name, s0, trst)
    stop = trst + (0.3 + READ + HOLD * len(CENTRES) + TAIL) * TCLK
    vectors = CODES + TRIMS + NODES
    session = Session(path, folder, bench.environment)
    try:
        session.send("save " + " ".join(vectors))
        # uic: every node starts at 0 V, with no operating point
        command = f"tran 1n {stop:.9g} 0 1n" + (" uic" if s0 == 0 else "")
        check_cosim(command, session.send(command))
        # the files as bench/codes_post.py reads them: time and value pairs
        session.send("unset wr_singlescale")
        session.send("unset wr_vecnames")
        session.send("linearize " + " ".join(vectors))
        session.send("wrdata codes.dat " + " ".join(CODES))
        session.send("wrdata trims.dat " + " ".join(TRIMS))
        session.send("wrdata bias.dat " + " ".join(NODES))
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError(f"{name}: ngspice exited with an error")
    return folder


def readings(time_, vd, clk, code, done):
    """Code of each applied centre, from the samples of the last half of its
    hold, and whether all of them agree."""
    sampled, values, valid = codes_post.samples(time_, vd, clk, code, done)
    found = []
    for centre in CENTRES:
        level = (centre - 31.5) * LSB
        held = np.nonzero(valid & (np.abs(sampled - level) < 1e-6))[0]
        if held.size < HOLD - 1:
            raise SimulationError(f"code {centre}'s input held for "
                                  f"{held.size} sampled edges")
        late = values[held[held.size // 2:]]
        found.append((int(late[-1]), bool(np.all(late == late[-1]))))
    return found


def figures(folder, trst):
    time_, vd, clk, code, done, trim = codes_post.load(folder)
    found = codes_post.calibration(trst, time_, clk, done, trim,
                                   codes_post.load_trims(folder))
    found["reads"] = readings(time_, vd, clk, code, done)
    bias = np.loadtxt(os.path.join(folder, "bias.dat"), ndmin=2)
    found["bias"] = [float(np.interp(trst, bias[:, 0], bias[:, 2 * k + 1]))
                     for k in range(len(BIAS))]
    return found


def trims(found):
    """Folder B's code and each comparator's trim in signed steps. Bit 5 of
    a comparator code is the sign, which at zero steps steers no current,
    so codes 0 and 32 are the same trim."""
    sign = 1 << (deck.CTRIM_BITS - 1)
    steps = [(-1 if code & sign else 1) * (code & codes_post.CTRIM_MAX)
             for code in found["ctrim_codes"]]
    return [found["trim_code"]] + steps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wait-us", type=float, required=True,
                        help="from the supplies' final values to the release "
                             "of rst_n, in us")
    parser.add_argument("corner", nargs="?", help="corner of a run by hand")
    args = parser.parse_args()
    began = time.time()
    bench = deck.bench_setup("powerup", args.corner)
    wait = args.wait_us * 1e-6
    trst = TRAMP + wait
    try:
        deck.check_cells(bench.netlist)
        settled = figures(simulate(bench, "settled", 1, TRST_DC), TRST_DC)
        ramped = figures(simulate(bench, "ramped", 0, trst), trst)
    except (SimulationError, SystemExit, ValueError, OSError) as problem:
        print(f"powerup: {problem}", file=sys.stderr)
        return 1

    # figures
    print(f"wait_us = {wait * 1e6:.3f}")
    for name, found in (("settled", settled), ("ramped", ramped)):
        print(f"{name}_cycles = {found['cycles']}")
        print(f"{name}_trim_code = {found['trim_code']}")
        for n, code in enumerate(found["ctrim_codes"]):
            print(f"{name}_ctrim_{n}_code = {code}")
        for centre, (read, steady) in zip(CENTRES, found["reads"]):
            print(f"{name}_read_{centre} = {read}")
        for node, level in zip(BIAS, found["bias"]):
            print(f"{name}_{node}_v = {level:.5f}")
    codes = [(found["trim_code"], *found["ctrim_codes"]) for found in (settled, ramped)]
    print(f"code_changes = {sum(a != b for a, b in zip(*codes))}")
    print(f"trim_changes = {sum(a != b for a, b in zip(trims(settled), trims(ramped)))}")
    for name, found in (("settled", settled), ("ramped", ramped)):
        wrong = sum(read != ideal or not steady for (read, steady), ideal in
                    zip(found["reads"], ideal_codes((np.array(CENTRES) - 31.5) * LSB)))
        print(f"{name}_read_errors = {wrong}")
    for k, node in enumerate(BIAS):
        print(f"{node}_error_mv = {(ramped['bias'][k] - settled['bias'][k]) * 1e3:+.3f}")
    print(f"run_time_s = {time.time() - began:.1f}")

    # what was run
    print(f"simulated = {bench.corner} transistor netlist with the logic in "
          f"d_cosim, {BODY} in two ngspice processes: a start from the settled "
          f"operating point with rst_n released at {TRST_DC * 1e9:.0f} ns, and a "
          f"start from 0 V (uic) with the supplies and references ramped in "
          f"{TRAMP * 1e9:.0f} ns and rst_n released {wait * 1e6:.3f} us after them; "
          "the clock held low until 4.7 periods before each release")
    return 0


if __name__ == "__main__":
    sys.exit(main())
