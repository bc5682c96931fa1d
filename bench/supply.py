#!/usr/bin/env python3
# =============================================================================
# supply.py     Supply ripple referred to every threshold path
# =============================================================================

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck, sweep  # noqa: E402
from spanfold.ripple import refer_ripple  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402

RIPPLE     = 0.025        # V amplitude on vdda, 50 mV peak-to-peak
FREQUENCY  = 20e6         # Hz
GAIN_MATCH = 0.1          # ac gain against the sweep's slope


def threshold_paths(crossings):
    """(name, comparator node, input Vd, slope) of the 63 fine and 7 coarse
    threshold paths, in that order."""
    paths = []
    for k in range(1, sweep.THRESHOLDS + 1):
        n = sweep.fine_comparator(k)
        paths.append((f"threshold {k} (fine comparator {n})",
                      deck.fine_node(n), crossings.fine[k - 1],
                      crossings.fine_slope[k - 1]))
    for i in range(1, deck.COARSE + 1):
        paths.append((f"threshold {8 * i} (coarse comparator {i})",
                      deck.coarse_node(i), crossings.coarse[i - 1],
                      crossings.coarse_slope[i - 1]))
    return paths


def path_ripple(session, node, vd):
    """Ripple amplitude (V) at the path's preamplifier output at FREQUENCY,
    with the input held at the path's threshold."""
    output = deck.preamp_output(node)
    session.alter("vd", dc=vd)
    session.alter("vd", acmag=0.0)
    session.alter("vdda", acmag=RIPPLE)
    session.send(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    ripple = session.point([f"mag({output})"])[0]
    session.alter("vdda", acmag=0.0)
    return ripple


def path_gain(session, node, vd):
    """Gain (V/V) from Vd to the path's preamplifier output at FREQUENCY."""
    output = deck.preamp_output(node)
    session.alter("vd", dc=vd)
    session.alter("vdda", acmag=0.0)
    session.alter("vd", acmag=1.0)
    session.send(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    gain = session.point([f"mag({output})"])[0]
    session.alter("vd", acmag=0.0)
    return gain


# Every ac run solves its own operating point in gmin stepping, about a
# second each, so each path gets one run with the ripple alone. Its gain is
# the sweep's slope, scaled by the ac gain measured at the worst path. That
# run also checks the worst path's operating point, since an input off the
# threshold or another state would give a gain unlike the sweep's slope.

def measure(bench):
    path = deck.write_deck(
        bench.folder, "supply.sp", f"supply ripple, {bench.corner}",
        bench.header, bench.netlist)
    session = Session(path, bench.folder, bench.environment)
    try:
        deck.save_vectors(session)
        crossings = sweep.sweep(session, "trim1000")
        paths = threshold_paths(crossings)
        ripples = np.array([path_ripple(session, node, vd)
                            for _, node, vd, _ in paths])
        slopes = np.abs([slope for *_, slope in paths])
        worst = int(np.argmax(ripples / slopes))
        _, node, vd, _ = paths[worst]
        gain = path_gain(session, node, vd)
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    if abs(gain / slopes[worst] - 1) > GAIN_MATCH:
        raise SimulationError(
            f"gain of {node} at {vd * 1e3:.3f} mV is {gain:.3f}, the sweep "
            f"gave {slopes[worst]:.3f}")
    gains = slopes * gain / slopes[worst]
    return paths, np.column_stack([ripples, gains]), gain / slopes[worst]


def main():
    began = time.time()
    bench = deck.bench_setup("supply",
                             sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        paths, responses, rolloff = measure(bench)
    except (SimulationError, ValueError) as problem:
        print(f"supply: {problem}", file=sys.stderr)
        return 1

    referral = refer_ripple(responses[:, 0], responses[:, 1], amplitude=True)
    with open(os.path.join(bench.folder, "ripple.csv"), "w") as handle:
        handle.write("# written by bench/supply.py\n")
        handle.write("index,path,input_mv,ripple_mv,gain,input_mvpp\n")
        for index, ((name, _, vd, _), (ripple, gain), referred) in \
                enumerate(zip(paths, responses, referral.input_mv)):
            handle.write(f"{index},{name},{vd * 1e3:.4f},{ripple * 1e3:.5f},"
                         f"{gain:.4f},{referred:.5f}\n")

    print(f"ripple_mvpp = {referral.worst_mv:.4f}")
    print(f"ripple_worst_index = {referral.worst_index}")
    print(f"ripple_lsb = {referral.worst_lsb:.4f}")
    print(f"gain_ratio = {rolloff:.4f}")
    print(f"run_time_s = {time.time() - began:.1f}")
    print(f"simulated = {bench.corner} transistor netlist, quasi-static sweep "
          f"at trim 1000, one {FREQUENCY / 1e6:g} MHz ac run at each of "
          f"{len(paths)} thresholds and one more for the worst path's gain")
    print("note: path gains are the sweep's slopes times gain_ratio, the ac "
          "gain over the slope at the worst path")
    print(f"note: worst path {referral.worst_index} is "
          f"{paths[referral.worst_index][0]}; indices 0 to 62 are thresholds "
          f"1 to 63, 63 to 69 the coarse comparators 1 to 7")
    return 0


if __name__ == "__main__":
    sys.exit(main())
