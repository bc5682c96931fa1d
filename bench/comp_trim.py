#!/usr/bin/env python3
# =============================================================================
# comp_trim.py     Offset trim of both comparator cells over its codes
# =============================================================================

import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from spanfold import deck  # noqa: E402
from spanfold.session import Session, SimulationError  # noqa: E402

CELLS       = ("comp_equal", "comp_weighted", "comp_trim", "bias", "trim_dac")
UNDER_TEST  = {"equal": "comp_equal", "weighted": "comp_weighted"}

CODES       = 64
MAGNITUDE   = 31
SIGN        = 32
COMMON_MODE = 1.61           # V, folder output common mode
FIRST_STEP  = 2e-3           # V, second point of the first crossing
SPAN        = 45e-3          # V either side of zero
TOLERANCE   = 0.1e-6         # V, last secant step
POINTS      = 12             # operating points per crossing
DACS        = 8              # trim DACs in the core


# =============================================================================
# Deck
# =============================================================================

CELL_UNDER_TEST = """\
* {name}: both pairs on one differential source, with its own DAC
V{name} x_{name} 0 0
E{name}p {name}_p cmf x_{name} 0 0.5
E{name}n {name}_n cmf x_{name} 0 -0.5
X{name} vdda vddd 0 {name}_p {name}_n {name}_p {name}_n clk nbias_cmp
+ {name} {name}_b trim_{name} sign_p_{name} sign_n_{name} {cell}
Xtrim_{name} vdda vddd sink_{name} nbias_cmp trim_{name} sign_p_{name}
+ sign_n_{name} c5 c4 c3 c2 c1 c0 comp_trim
Vsink_{name} sink_{name} 0 0
cw_trim_{name}   trim_{name}   0 5f
cw_sign_p_{name} sign_p_{name} 0 5f
cw_sign_n_{name} sign_n_{name} 0 5f
"""

DECK = """\
* {title}
.include {header}
.include {netlist}
.include {sources}

* Each crossing is found from operating points, which converge well inside
* the default tolerances. 1e-5 keeps a 0.5 mV step free of solver noise.
.options reltol=1e-5

* -----------------------------------------------------------------------------
* Bias, folder B trim at code 1000, latches held in reset
* -----------------------------------------------------------------------------
Vd   vd 0 0
Vclk clk 0 0
Xbias vdda 0 ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xfolder_trim vdda vddd 0 itref t3 t2 t1 t0 nbias_t trim_dac
Vt3 t3 0 {{vddd}}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* -----------------------------------------------------------------------------
* Trim code, shared by both DACs, bit 5 the sign
* -----------------------------------------------------------------------------
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

* -----------------------------------------------------------------------------
* Comparators at the folder common mode
* -----------------------------------------------------------------------------
Vcmf cmf 0 {common_mode:g}
{cells}
.end
"""


def deck_text(title, header, netlist):
    deck.check_cells(netlist, CELLS)
    cells = "\n".join(CELL_UNDER_TEST.format(name=name, cell=cell)
                      for name, cell in UNDER_TEST.items())
    return DECK.format(title=title, header=os.path.abspath(header),
                       netlist=os.path.abspath(netlist),
                       sources=deck.BENCH_SOURCES, common_mode=COMMON_MODE,
                       cells=cells)


# =============================================================================
# Codes
# =============================================================================

def signed(code):
    """Signed trim of a DAC code: +m with the sink on op, -m on on."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    magnitude = code & MAGNITUDE
    return magnitude if code & SIGN else -magnitude


def search_order():
    """Codes from the negative end through both zeros to the positive end,
    so each crossing starts next to the one before."""
    return [MAGNITUDE - m for m in range(MAGNITUDE + 1)] + \
        [SIGN + m for m in range(MAGNITUDE + 1)]


def code_levels(code, vddd):
    return {f"vc{bit}": vddd if code >> bit & 1 else 0.0 for bit in range(6)}


# =============================================================================
# Figures
# =============================================================================

def figures(crossings):
    """Step, range and monotonicity of {cell: 64 crossings (V) by code}.
    Each side of the sign is judged apart from m = 0 to m = 31, and the
    worst cell and side is kept. The largest step is taken by size, so a
    step of the wrong sign still counts there."""
    result, steps, ranges, flags = {}, [], [], []
    for name, values in crossings.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{name}: expected {CODES} finite crossings")
        positive = values[SIGN:SIGN + MAGNITUDE + 1]
        negative = values[:MAGNITUDE + 1]
        sides = {"positive": np.diff(positive), "negative": -np.diff(negative)}
        for side, step in sides.items():
            reach = float(np.sum(step))
            steps.append(step)
            ranges.append(reach)
            flags.append(bool(np.all(step > 0)))
            result[f"range_{name}_{side}_mv"] = reach * 1e3
            result[f"step_max_{name}_{side}_mv"] = \
                float(np.max(np.abs(step))) * 1e3
        result[f"zero_gap_{name}_mv"] = float(positive[0] - negative[0]) * 1e3
        result[f"untrimmed_{name}_mv"] = float(negative[0]) * 1e3
    steps = np.concatenate(steps)
    result["step_max_mv"] = float(np.max(np.abs(steps))) * 1e3
    result["step_min_mv"] = float(np.min(steps)) * 1e3
    result["range_mv"] = float(min(ranges)) * 1e3
    result["monotonic"] = int(all(flags))
    return result


# =============================================================================
# Measurement
# =============================================================================

def outputs(session):
    session.send("op")
    return session.point([f"v(x{name}.op)-v(x{name}.on)"
                          for name in UNDER_TEST])


def set_inputs(session, levels):
    for name, level in zip(UNDER_TEST, levels):
        session.alter(f"v{name}", dc=level)


def crossings_at(session, starts, slopes):
    """Inputs (V) at which every cell's preamplifier output crosses zero,
    by secant steps on operating points shared by the cells."""
    count = len(UNDER_TEST)
    xs = [[starts[k]] for k in range(count)]
    set_inputs(session, starts)
    ys = [[y] for y in outputs(session)]
    done = [False] * count
    for _ in range(POINTS):
        following = []
        for k in range(count):
            x, y = xs[k][-1], ys[k][-1]
            if len(xs[k]) < 2:
                slope = slopes[k]
            else:
                slope = (y - ys[k][-2]) / (x - xs[k][-2])
            if not slope > 0:
                raise SimulationError(f"{list(UNDER_TEST)[k]}: the "
                                      "preamplifier output does not rise "
                                      "with the input")
            step = -y / slope
            done[k] = done[k] or abs(step) < TOLERANCE
            following.append(x if done[k] else x + step)
        if all(done):
            return [x[-1] for x in xs], [
                (ys[k][-1] - ys[k][-2]) / (xs[k][-1] - xs[k][-2])
                if len(xs[k]) > 1 else slopes[k] for k in range(count)]
        if any(abs(x) > SPAN for x in following):
            raise SimulationError(f"no preamplifier crossing within "
                                  f"{SPAN * 1e3:g} mV")
        set_inputs(session, following)
        for k, y in enumerate(outputs(session)):
            if not done[k]:
                xs[k].append(following[k])
                ys[k].append(y)
    raise SimulationError(f"no preamplifier crossing in {POINTS} operating "
                          "points")


def measure(bench):
    path = os.path.join(bench.folder, "comp_trim.sp")
    with open(path, "w") as handle:
        handle.write(deck_text(f"comp_trim, {bench.corner}", bench.header,
                               bench.netlist))
    _, vddd = deck.supply_levels(bench.header)
    session = Session(path, bench.folder, bench.environment)
    count = len(UNDER_TEST)
    found = {name: np.full(CODES, np.nan) for name in UNDER_TEST}
    sink = np.full(CODES, np.nan)
    try:
        # first crossing and the slope that starts every later search
        set_inputs(session, [0.0] * count)
        low = outputs(session)
        set_inputs(session, [FIRST_STEP] * count)
        high = outputs(session)
        slopes = [(b - a) / FIRST_STEP for a, b in zip(low, high)]
        starts = [0.0] * count
        for code in search_order():
            if code == SIGN:
                starts = [found[name][0] for name in UNDER_TEST]
            for source, level in code_levels(code, vddd).items():
                session.alter(source, dc=level)
            places, slopes = crossings_at(session, starts, slopes)
            for name, place in zip(UNDER_TEST, places):
                found[name][code] = place
            sink[code] = np.mean(session.point(
                [f"i(vsink_{name})" for name in UNDER_TEST]))
            starts = places
    except BaseException:
        session.abort()
        raise
    if session.close() != 0:
        raise SimulationError("ngspice exited with an error")
    return found, sink


def main():
    began = time.time()
    bench = deck.bench_setup("comp_trim",
                             sys.argv[1] if len(sys.argv) > 1 else None)
    try:
        found, sink = measure(bench)
        result = figures(found)
    except (SimulationError, ValueError) as problem:
        print(f"comp_trim: {problem}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float)
              else f"{name} = {value}")
    print(f"dac_ua = {np.max(np.abs(sink)) * 1e6:.3f}")
    print(f"dacs_ma = {DACS * np.max(np.abs(sink)) * 1e3:.4f}")
    print(f"run_time_s = {time.time() - began:.1f}")
    print(f"simulated = {bench.corner} transistor netlist, operating points "
          f"of both cells with their own trim DAC at every one of the "
          f"{CODES} codes, {COMMON_MODE:g} V common mode")
    print("note: crossings (mV) by signed trim, equal then weighted: "
          + "; ".join(name + " " + " ".join(
              f"{signed(code):+d}:{found[name][code] * 1e3:.3f}"
              for code in search_order()) for name in UNDER_TEST))
    return 0


if __name__ == "__main__":
    sys.exit(main())
