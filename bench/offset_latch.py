#!/usr/bin/env python3
# =============================================================================
# offset_latch.py     Comparator offsets before and after the start-up trim
# =============================================================================

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck  # noqa: E402
from spanfold.latch_offset import FlipSearch  # noqa: E402
from spanfold.offset_trim import (CTRIM_BITS, Step, TrimSearch,  # noqa: E402
                                  clocked_steps, signed)
from spanfold.session import Session, SimulationError  # noqa: E402

CELLS       = ("comp_equal", "comp_weighted", "comp_trim", "clock_buffer",
               "digital_buffer", "bias", "trim_dac")
UNDER_TEST  = {"equal": "comp_equal", "weighted": "comp_weighted"}

COMMON_MODE = 1.61           # V, folder output common mode
SPAN        = 20e-3          # V either side of zero, preamplifier crossing
SECANT_STEP = 2e-3           # V, second operating point of the crossing
TOLERANCE   = 0.1e-6         # V, last secant step
POINTS      = 10             # operating points per crossing
OTHER_PINS  = 13             # comparators on clk_i beside the two under test
PIN_CAP     = 6.7e-15        # F, clk pin of one comparator at tt
WIRE_CAP    = 100e-15        # F, clock spine

# search, in mV at the comparator input
MILLIVOLT   = 1e-3
FIRST_STEP  = 0.25
RESOLUTION  = 0.025
REACH       = 16.0
MOST        = 16


# =============================================================================
# Deck
# =============================================================================

CELL_UNDER_TEST = """\
* {name}: both pairs on one differential source, with its own trim DAC
V{name} x_{name} 0 dc 0 pwl(0 0 1 0)
E{name}p {name}_p cmf x_{name} 0 0.5
E{name}n {name}_n cmf x_{name} 0 -0.5
X{name} vdda vddd 0 {name}_p {name}_n {name}_p {name}_n clk_i nbias_cmp
+ {name} {name}_b trim_{name} sign_p_{name} sign_n_{name} {cell}
Xbuf_{name} vddd 0 {name} {name}_out digital_buffer
cw_{name} {name}_out 0 50f
Xtrim_{name} vdda vddd 0 nbias_cmp trim_{name} sign_p_{name} sign_n_{name}
+ {bits} comp_trim
cw_trim_{name}   trim_{name}   0 5f
cw_sign_p_{name} sign_p_{name} 0 5f
cw_sign_n_{name} sign_n_{name} 0 5f
"""

# trim bits through the core's digital buffers
TRIM_BIT = """\
V{name}_c{bit} {name}_c{bit} 0 dc 0 pwl(0 0 1 0)
Xbuf_{name}_c{bit} vddd 0 {name}_c{bit} {name}_t{bit} digital_buffer
cw_{name}_t{bit} {name}_t{bit} 0 5f
"""

DECK = """\
* {title}
.include {header}
.include {netlist}
.include {sources}

* With the default reltol of 1e-3 the flip moved by up to 0.14 mV at ff_hot.
* At 1e-4 it lands where 1e-5 puts it, within the search's resolution.
.options reltol=1e-4

* -----------------------------------------------------------------------------
* Bias and trim at code 1000
* -----------------------------------------------------------------------------
* Vd idles the input network of the sources file. It must stay, because
* Session.last takes the length of the record from v(vd).
Vd   vd 0 0
Xbias vdda 0 ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref t3 t2 t1 t0 nbias_t trim_dac
Vt3 t3 0 {{vddd}}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* -----------------------------------------------------------------------------
* Clock through the comparator row's buffer, held low until the search
* -----------------------------------------------------------------------------
* Vmark drives nothing and only places breakpoints at the input steps.
Vclk  clk  0 pulse(0 0 1 {edge:g} {edge:g} {high:g} {period:g})
Vmark mark 0 pulse(0 0 1 {step:g} {edge:g} {mark:g} {period:g})
Xclk vddd 0 clk clk_i clock_buffer
cw_clk clk_i 0 {wire:g}
* clk pins of the other comparators on the spine
cpins clk_i 0 {pins:g}

* -----------------------------------------------------------------------------
* Comparators at the folder common mode
* -----------------------------------------------------------------------------
Vcmf cmf 0 {common_mode:g}
{cells}
.end
"""


def deck_text(title, header, netlist):
    deck.check_cells(netlist, CELLS)
    cells = "\n".join(
        CELL_UNDER_TEST.format(name=name, cell=cell, bits=" ".join(
            f"{name}_t{bit}" for bit in reversed(range(CTRIM_BITS))))
        + "".join(TRIM_BIT.format(name=name, bit=bit)
                  for bit in reversed(range(CTRIM_BITS)))
        for name, cell in UNDER_TEST.items())
    return DECK.format(title=title, header=os.path.abspath(header),
                       netlist=os.path.abspath(netlist),
                       sources=deck.BENCH_SOURCES, edge=deck.CLOCK_EDGE,
                       high=deck.CLOCK_PERIOD / 2 - deck.CLOCK_EDGE,
                       period=deck.CLOCK_PERIOD, step=deck.STEP_TIME,
                       mark=deck.MARK_WIDTH, wire=WIRE_CAP,
                       pins=OTHER_PINS * PIN_CAP, common_mode=COMMON_MODE,
                       cells=cells)


# =============================================================================
# Measurement
# =============================================================================

def preamp_output(name):
    return f"v(x{name}.op)-v(x{name}.on)"


def preamp_output_at(session, name, level):
    session.alter(f"v{name}", dc=level)
    session.send("op")
    return session.point([preamp_output(name)])[0]


# A .dc sweep of these cells falls back to gmin stepping at every point at
# ss_cold, so the crossing is found by secant steps on a few operating points.

def preamp_crossing(session, name):
    """Input (V) at which the preamplifier output of one cell crosses zero,
    clock held low."""
    points = [(0.0, preamp_output_at(session, name, 0.0)),
              (SECANT_STEP, preamp_output_at(session, name, SECANT_STEP))]
    while len(points) <= POINTS:
        (x0, y0), (x1, y1) = points[-2:]
        if not (y1 - y0) / (x1 - x0) > 0:
            raise SimulationError(f"{name}: the preamplifier output does "
                                  "not rise with the input")
        x2 = x1 - y1 * (x1 - x0) / (y1 - y0)
        if abs(x2) > SPAN:
            raise SimulationError(f"{name}: no preamplifier crossing within "
                                  f"{SPAN * 1e3:g} mV")
        if abs(x2 - x1) < TOLERANCE:
            return float(x2)
        points.append((x2, preamp_output_at(session, name, x2)))
    raise SimulationError(f"{name}: no preamplifier crossing in {POINTS} "
                          "operating points")


def code_levels(name, code, vddd):
    return {f"v{name}_c{bit}": vddd if code >> bit & 1 else 0.0
            for bit in range(CTRIM_BITS)}


def flip_search(centre):
    return FlipSearch(centre, True, lsb=MILLIVOLT, first_step=FIRST_STEP,
                      resolution=RESOLUTION, reach=REACH, most=MOST)


def steps(name, crossing, vddd):
    """Untrimmed flip, trim search at zero input, trimmed flip, in turn."""
    output = f"{name}_out"

    def on_input(level):
        return {f"v{name}": level}

    def on_code(code):
        return {f"v{name}": 0.0, **code_levels(name, int(code), vddd)}

    # the last trial may have been refused, so the code found is set again
    trim = TrimSearch()

    def on_trimmed_input(level):
        return {**code_levels(name, trim.code(), vddd), f"v{name}": level}

    return [Step(flip_search(crossing), on_input, output),
            Step(trim, on_code, output),
            Step(flip_search(0.0), on_trimmed_input, output)]


def measure(bench):
    path = os.path.join(bench.folder, "offset_latch.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(f"offset_latch, {bench.corner}", bench.header,
                               bench.netlist))
    _, vddd = deck.supply_levels(bench.header)
    session = Session(path, bench.folder, bench.environment)
    try:
        vectors = ["v(vd)"]
        for name in UNDER_TEST:
            vectors += [f"v(x{name}.op)", f"v(x{name}.on)", f"v({name}_out)"]
        session.send("save " + " ".join(vectors))

        # preamplifier crossings at code 0, latches in reset
        crossings = {name: preamp_crossing(session, name)
                     for name in UNDER_TEST}

        # clocked searches on both cells at once
        lanes = {name: steps(name, crossings[name], vddd)
                 for name in UNDER_TEST}
        cycles = clocked_steps(session, list(lanes.values()), vddd)
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return crossings, lanes, cycles


def main():
    began = time.time()
    bench = deck.bench_setup("offset_latch",
                             sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        crossings, lanes, cycles = measure(bench)
    except (SimulationError, ValueError) as problem:
        print(f"offset_latch: {problem}", file=sys.stderr)
        return 1

    found = {}
    for name, (untrimmed, trim, trimmed) in lanes.items():
        found[name] = (untrimmed.search.place(), trim.search.code(),
                       trimmed.search.place())
    for name, (flip, _, _) in found.items():
        print(f"latch_{name}_mv = {(flip - crossings[name]) * 1e3:.4f}")
    for name in UNDER_TEST:
        print(f"preamp_{name}_mv = {crossings[name] * 1e3:.4f}")
    for name, (flip, _, _) in found.items():
        print(f"untrimmed_{name}_mv = {flip * 1e3:.4f}")
    for name, (_, _, flip) in found.items():
        print(f"trimmed_{name}_mv = {flip * 1e3:.4f}")
    for name, (_, code, _) in found.items():
        print(f"code_{name} = {signed(code)}")
    for name, lane in lanes.items():
        print(f"unsettled_{name} = {lane[1].search.unsettled()}")
    decisions = max(len(step.search.tests) for lane in lanes.values()
                    for step in (lane[0], lane[2]))
    print(f"decisions = {decisions}")
    print(f"cycles = {cycles}")
    print(f"run_time_s = {time.time() - began:.1f}")
    print(f"simulated = {bench.corner} transistor netlist, operating points "
          f"of both preamplifiers, then a {cycles}-cycle clocked transient "
          f"at {COMMON_MODE:g} V common mode: flip search at trim code 0, "
          "the trim search at zero input (a settled decision a trial, no "
          "noise) and a flip search at the trim code found")
    print("note: tests (mV, decision) untrimmed, trim codes, trimmed: "
          + "; ".join(f"{name} " + " ".join(
              f"{test * 1e3:+.3f} {int(bit)}"
              for test, bit in lane[0].search.tests) + " | " + " ".join(
              f"{signed(code):+d} {int(bit)}"
              for code, bit in lane[1].search.tests) + " | " + " ".join(
              f"{test * 1e3:+.3f} {int(bit)}"
              for test, bit in lane[2].search.tests)
              for name, lane in lanes.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
