# =============================================================================
# model_params.py     Model parameters from front-end simulations
# =============================================================================

import re

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from spanfold.codes import LSB
from spanfold.sweep import THRESHOLDS, both_directions
from spanfold.trim_search import ctrim_units

QUADS       = 17
FOLD        = 8
QUAD_STEP   = 4              # LSB between quad thresholds
A_PLACES    = list(range(0, 65, FOLD))
B_PLACES    = list(range(QUAD_STEP, 64, FOLD))
B_BALANCE   = -1.0           # balance pair, one saturated pair held low
WIDTH_RANGE = (0.2 * LSB, 40 * LSB)
FIT_WINDOW  = 1.0            # LSB either side of a comparator crossing


def quad_place(quad):
    return QUAD_STEP * quad


def alternating(places):
    """Directions of folded crossings: rising at the first, then
    alternating."""
    return [1 if j % 2 == 0 else -1 for j in range(len(places))]


def _as_curve(vd, values, name):
    vd = np.asarray(vd, dtype=float)
    values = np.asarray(values, dtype=float)
    if vd.ndim != 1 or values.shape != vd.shape or vd.size < 8:
        raise ValueError(f"{name}: need equal 1-D arrays of 8 points or more")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(values))):
        raise ValueError(f"{name} is not finite")
    return vd, values


# =============================================================================
# Ladder and quad crossings
# =============================================================================

def ladder_thresholds(taps):
    """Threshold of each quad K (V) from the tap voltages, taps[k] for
    k = 0, 4, ..., 64 with refb at 0 and reft at 64. Quad K compares with
    taps 4K and 64 - 4K."""
    thresholds = np.zeros(QUADS)
    for quad in range(QUADS):
        top, bottom = quad_place(quad), 64 - quad_place(quad)
        if top not in taps or bottom not in taps:
            raise ValueError(f"no tap voltage for quad {quad}")
        thresholds[quad] = float(taps[top]) - float(taps[bottom])
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("a tap voltage is not finite")
    if not np.all(np.diff(thresholds) > 0):
        raise ValueError("ladder thresholds do not rise with the quad")
    return thresholds


def quad_crossings(vd, a, b):
    """Zero crossings (V of Vd) of A at quads 0, 2, ..., 16 and of B at
    quads 1, 3, ..., 15, the mean of the sweep's two directions. Each holds
    its quad's and its folding pair's offsets."""
    vd, a = _as_curve(vd, a, "A")
    _, b = _as_curve(vd, b, "B")
    crossings = np.zeros(QUADS)
    for signal, places in ((a, A_PLACES), (b, B_PLACES)):
        found, _, _ = both_directions(vd, signal, places,
                                      alternating(places))
        crossings[np.array(places) // QUAD_STEP] = found
    return crossings


# =============================================================================
# Folded signals
# =============================================================================

def folded_shape(vd, centres, width, balance=0.0):
    """sum_j (-1)^j tanh((vd - centre_j) / width) + balance."""
    vd = np.asarray(vd, dtype=float)
    shape = np.full(vd.shape, float(balance))
    for j, centre in enumerate(centres):
        shape += (-1) ** j * np.tanh((vd - centre) / width)
    return shape


def folded_zeros(centres, width, near, balance=0.0, reach=2.0 * LSB):
    """Zero of the tanh sum nearest each place in near (V)."""
    zeros = []
    for place in near:
        low, high = place - reach, place + reach
        shape = folded_shape(np.array([low, high]), centres, width, balance)
        if np.sign(shape[0]) == np.sign(shape[1]):
            raise ValueError(f"tanh sum has no zero near {place * 1e3:.2f} mV")
        zeros.append(brentq(lambda v: folded_shape(np.array([v]), centres,
                                                   width, balance)[0],
                            low, high, xtol=1e-12))
    return np.array(zeros)


def fit_folded(vd, signal, crossings, balance=0.0, rounds=40,
               tolerance=1e-5 * LSB):
    """Amplitude, step width (V of Vd) and tanh centres of a folded signal,
    least squares over the whole sweep, and the rms residual.

    A neighbouring step that has not fully switched pulls a tanh sum's zero
    off its centre when the centres are unevenly spaced, so the centres are
    moved until the sum crosses zero exactly where the signal does."""
    vd, signal = _as_curve(vd, signal, "folded signal")
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2 or not np.all(np.isfinite(crossings)):
        raise ValueError("need two or more finite crossings")

    centres = crossings.copy()
    for _ in range(rounds):
        amp, width, residual = _fit_shape(vd, signal, centres, balance)
        error = folded_zeros(centres, width, crossings, balance) - crossings
        centres = centres - error
        if np.max(np.abs(error)) < tolerance:
            break
    else:
        raise ValueError("tanh centres did not settle on the crossings")
    return amp, width, centres, residual


def _fit_shape(vd, signal, centres, balance):
    def amplitude(width):
        shape = folded_shape(vd, centres, width, balance)
        return float(np.dot(shape, signal) / np.dot(shape, shape)), shape

    def residual(log_width):
        amp, shape = amplitude(np.exp(log_width))
        return float(np.mean((signal - amp * shape) ** 2))

    low, high = np.log(WIDTH_RANGE[0]), np.log(WIDTH_RANGE[1])
    coarse = np.linspace(low, high, 41)
    start = int(np.argmin([residual(w) for w in coarse]))
    result = minimize_scalar(residual, method="bounded",
                             bounds=(coarse[max(start - 1, 0)],
                                     coarse[min(start + 1, coarse.size - 1)]),
                             options={"xatol": 1e-6})
    width = float(np.exp(result.x))
    if np.isclose(width, WIDTH_RANGE[0], rtol=1e-3) or \
            np.isclose(width, WIDTH_RANGE[1], rtol=1e-3):
        raise ValueError("folded step width at the end of its range")
    amp, _ = amplitude(width)
    if not amp > 0:
        raise ValueError("folded signal has the wrong sign")
    return amp, width, float(np.sqrt(result.fun))


# =============================================================================
# Fine comparators
# =============================================================================

def comparator_fit(vd, a, b, output, crossings, window=FIT_WINDOW):
    """Interpolation angle (degrees), gain and offset (V of folded signal)
    of one fine comparator, from its preamplifier output against A and B.

    The output is fit as gain * (cos(angle) A + sin(angle) B + offset) on
    the sweep points within window (LSB) of its crossings, where the
    decision is made and the pairs' compression away from zero matters
    least."""
    vd, a = _as_curve(vd, a, "A")
    _, b = _as_curve(vd, b, "B")
    _, output = _as_curve(vd, output, "preamplifier output")
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2 or not np.all(np.isfinite(crossings)):
        raise ValueError("need two or more finite comparator crossings")
    near = np.zeros(vd.size, dtype=bool)
    for place in crossings:
        near |= np.abs(vd - place) <= window * LSB
    if np.count_nonzero(near) < 8:
        raise ValueError("too few sweep points near the crossings")
    basis = np.column_stack([a[near], b[near], np.ones(np.count_nonzero(near))])
    (weight_a, weight_b, constant), *_ = np.linalg.lstsq(basis, output[near],
                                                         rcond=None)
    gain = float(np.hypot(weight_a, weight_b))
    if not gain > 0:
        raise ValueError("preamplifier output does not follow A or B")
    angle = float(np.degrees(np.arctan2(weight_b, weight_a)))
    return angle, gain, float(constant / gain)


def angle_errors(angles):
    """Deviation (degrees) of each comparator's angle from 22.5 n, wrapped
    to -180..180."""
    angles = np.asarray(angles, dtype=float)
    if angles.shape != (FOLD,) or not np.all(np.isfinite(angles)):
        raise ValueError(f"need {FOLD} finite angles")
    error = angles - 22.5 * np.arange(FOLD)
    return (error + 180.0) % 360.0 - 180.0


def largest_angle_error(angles):
    """Signed deviation (degrees) of largest magnitude and its comparator."""
    errors = angle_errors(angles)
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), worst


# =============================================================================
# Comparator trim
# =============================================================================

def ctrim_steps(points, gains):
    """Step (V at the comparator input, positive) of each fine comparator's
    trim per magnitude unit.

    points holds (codes, outputs) of operating points with zero high, the
    preamplifier output of comparator n at codes[n] in outputs[n]. Each
    output is fit as a straight line in the signed units of its code, and
    the slope is divided by the comparator's gain."""
    gains = np.asarray(gains, dtype=float)
    comparators = gains.size
    if gains.ndim != 1 or not np.all(np.isfinite(gains)) or \
            not np.all(gains > 0):
        raise ValueError("comparator gains must be finite and positive")
    units = np.zeros((len(points), comparators))
    outputs = np.zeros((len(points), comparators))
    for row, (codes, values) in enumerate(points):
        values = np.asarray(values, dtype=float)
        if len(codes) != comparators or values.shape != (comparators,):
            raise ValueError(f"need {comparators} codes and outputs a point")
        units[row] = [ctrim_units(code) for code in codes]
        outputs[row] = values
    if not np.all(np.isfinite(outputs)):
        raise ValueError("a preamplifier output is not finite")

    steps = np.zeros(comparators)
    for n in range(comparators):
        if np.unique(units[:, n]).size < 2:
            raise ValueError(f"comparator {n} has outputs at one trim "
                             "code only")
        slope, _ = np.polyfit(units[:, n], outputs[:, n], 1)
        if not slope > 0:
            raise ValueError(f"the trim of comparator {n} moves its output "
                             "the wrong way")
        steps[n] = slope / gains[n]
    return steps


# =============================================================================
# Folder trim, poles and noise
# =============================================================================

def trim_step(levels, middle=8):
    """Fractional change of folder B per trim step, from B's level at the
    same input at two or more codes (levels[code]), fit as
    level(code) = level(middle) * (1 + step * (code - middle))."""
    codes = np.array(sorted(levels), dtype=float)
    values = np.array([levels[c] for c in sorted(levels)], dtype=float)
    if np.unique(codes).size < 2:
        raise ValueError("need B at two trim codes or more")
    if not np.all(np.isfinite(values)) or \
            not (np.all(values > 0) or np.all(values < 0)):
        raise ValueError("B levels must be finite and of one sign")
    slope, intercept = np.polyfit(codes - middle, values, 1)
    return float(slope / intercept)


def first_order_pole(frequency, response, highest):
    """Pole (Hz) and dc gain of the first-order response closest to a
    complex response up to frequency highest, fit as
    1 / H = (1 + j f / pole) / gain."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise ValueError("frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("response is not finite")
    band = (frequency > 0) & (frequency <= highest)
    if np.count_nonzero(band) < 4 or np.any(response[band] == 0):
        raise ValueError("need four non-zero points in the band")
    basis = np.column_stack([np.ones(np.count_nonzero(band)),
                             1j * frequency[band]])
    (inverse_gain, inverse_slope), *_ = np.linalg.lstsq(
        basis, 1.0 / response[band], rcond=None)
    pole = (inverse_gain / inverse_slope).real
    if not pole > 0:
        raise ValueError("response has no left-half-plane pole")
    return float(pole), float(abs(1.0 / inverse_gain))


def corner_frequency(frequency, response):
    """-3 dB frequency (Hz) of a response against its lowest-frequency
    point, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequency.ndim != 1 or magnitude.shape != frequency.shape or \
            frequency.size < 4:
        raise ValueError("frequency and response differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ValueError("response is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or \
            not magnitude[0] > 0:
        raise ValueError("need a non-zero response on rising frequencies")
    level = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("response does not fall by 3 dB in the run")
    high = below[0]
    low = high - 1
    fraction = np.log(magnitude[low] / level) / \
        np.log(magnitude[low] / magnitude[high])
    return float(frequency[low] * (frequency[high] / frequency[low]) ** fraction)


def resistor_loads(netlist, cell, nodes=("op", "on"),
                   model="sky130_fd_pr__res_high_po"):
    """Instance names (lower case) of the resistors of one model in a cell
    that touch any of nodes. Extraction renumbers devices, so the loads are
    found by their nets and not by name."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    inside, found = False, []
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            inside = words[1] == cell.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x") and model in words and \
                set(words[1:3]) & {node.lower() for node in nodes}:
            found.append(words[0])
    if not found:
        raise ValueError(f"no {model} on {' or '.join(nodes)} in {cell}")
    return found


def device_totals(values, prefix="onoise_total"):
    """Integrated output noise (V rms) of each device from ngspice's
    integrated-noise plot. A device's total is the vector whose name heads the names of its
    noise sources (MOSFETs add '.id', '.1overf', ..., resistors '_thermal',
    '_1overf'), so a name that heads no other name is a source."""
    names = {name for name in values
             if name.startswith(prefix) and name != prefix}
    if not names:
        raise ValueError(f"no {prefix} vectors in the noise run")
    totals = set()
    for name in names:
        for position, character in enumerate(name):
            if character in "._" and position > len(prefix) and \
                    name[:position] in names:
                totals.add(name[:position])
    if not totals:
        raise ValueError("no device totals among the noise vectors")
    result = {name: float(values[name]) for name in totals}
    if not all(np.isfinite(v) and v >= 0 for v in result.values()):
        raise ValueError("a device noise total is negative or not finite")
    return result


def noise_of(totals, part):
    """rms sum (V) of the device totals whose name holds part."""
    chosen = [value for name, value in totals.items() if part in name]
    if not chosen:
        raise ValueError(f"no noisy device matches {part}")
    return float(np.sqrt(np.sum(np.square(chosen))))


# =============================================================================
# Thresholds
# =============================================================================

def threshold_error_lsb(model, transistors):
    """Largest difference of two sets of 63 thresholds, in LSB."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != (THRESHOLDS,) or transistors.shape != (THRESHOLDS,):
        raise ValueError(f"need {THRESHOLDS} thresholds in each set")
    difference = (model - transistors) / LSB
    if not np.all(np.isfinite(difference)):
        raise ValueError("a threshold is not finite")
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), worst + 1

