# =============================================================================
# trim_search.py     Comparator trim and folder B searches
# =============================================================================

import time
from dataclasses import dataclass

import numpy as np

from spanfold import deck
from spanfold.codes import LSB, MID_CODE
from spanfold.deck import (FINE, TRIM_BITS, TRIM_MID, fine_node,
                           preamp_output, set_trim)
from spanfold.latch_offset import latch_offsets
from spanfold.model import CTRIM_MAX, ctrim_fields
from spanfold.sweep import THRESHOLDS

MAGNITUDE_BITS    = CTRIM_MAX.bit_length()  # comparator trim, sign above
BA_FOLDS          = range(1, 7)             # folds whose thresholds read B/A
SEARCH_COMPARATOR = 2        # 45 degrees, read by folder B's search at T34


# =============================================================================
# Decisions
# =============================================================================

def calibration_decision(output, offset):
    """A comparator's decision, noise left out: True when its preamplifier
    output plus its latch offset lies above zero."""
    total = float(output) + float(offset)
    if not np.isfinite(total):
        raise ValueError("comparator output or offset is not finite")
    return total > 0


def comparator_decisions(outputs, offsets):
    outputs = np.asarray(outputs, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if outputs.shape != (FINE,) or offsets.shape != (FINE,):
        raise ValueError(f"need {FINE} outputs and {FINE} latch offsets")
    return tuple(calibration_decision(o, l) for o, l in zip(outputs, offsets))


def ctrim_units(code):
    """Signed magnitude of a comparator trim code: -m with the sign bit set
    (units sunk from op), +m without it (units sunk from on)."""
    sign, magnitude = ctrim_fields(code)
    return -magnitude if sign else magnitude


def _verdict(value, what):
    if not isinstance(value, (bool, np.bool_)):
        raise TypeError(f"decision for {what} is not a bool")
    return bool(value)


# =============================================================================
# Searches
# =============================================================================

def search_comparators(decide, comparators=FINE, bits=MAGNITUDE_BITS):
    """Trim search of every fine comparator at once, as the logic runs it
    with one decision a trial.

    decide(codes) gives the decisions of all comparators with comparator n
    at codes[n]. Each sign is the decision at code 0. Magnitude bits are
    then tried from the MSB, all comparators together, and a bit is kept
    while the comparator still decides its sign. Returns (codes, rails,
    trials), where rails marks a magnitude that ended at its top."""
    codes = (0,) * comparators
    trials = []

    def ask(trial):
        verdicts = tuple(decide(trial))
        if len(verdicts) != comparators:
            raise ValueError(f"{len(verdicts)} decisions for {comparators} "
                             "comparators")
        verdicts = tuple(_verdict(v, f"comparator {n} at {trial[n]:06b}")
                         for n, v in enumerate(verdicts))
        trials.append((trial, verdicts))
        return verdicts

    # signs
    signs = ask(codes)
    codes = tuple(int(sign) << bits for sign in signs)

    # magnitude, MSB first
    for bit in reversed(range(bits)):
        trial = tuple(code | 1 << bit for code in codes)
        verdicts = ask(trial)
        codes = tuple(tried if verdict == sign else code for code, tried,
                      verdict, sign in zip(codes, trial, verdicts, signs))

    top = (1 << bits) - 1
    rails = tuple(code & top == top for code in codes)
    return codes, rails, trials


def search_trim(decide, bits=TRIM_BITS):
    """Folder B search, successive approximation from the MSB.

    decide(code) is True to keep the trial bit. Returns (code, rail,
    trials). A search ending at all zeros or all ones keeps that code and
    reports a rail."""
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        verdict = _verdict(decide(trial), f"{trial:0{bits}b}")
        trials.append((trial, verdict))
        if verdict:
            code = trial
    rail = code in (0, (1 << bits) - 1)
    return code, rail, trials


# =============================================================================
# Searches on the transistor netlist
# =============================================================================

# Neither search runs a clocked transient. A decision is the sign of the
# preamplifier output at an operating point plus the latch offset that the
# clocked latch search has already found, so both searches are noiseless.

def comparator_outputs(session):
    session.send("op")
    return np.array(session.point(
        [preamp_output(fine_node(n)) for n in range(FINE)]))


def search_comparator_at_calibration(session, code, vddd):
    """Preamplifier output (V) of the search's fine comparator on the
    calibration input, trim at code. cal_en must be high."""
    set_trim(session, code, vddd)
    session.send("op")
    return session.point([preamp_output(fine_node(SEARCH_COMPARATOR))])[0]


@dataclass(frozen=True)
class ComparatorTrim:
    """Codes of the comparator trim and the preamplifier outputs (V) at
    every operating point with zero high, the final codes last."""

    codes: tuple
    rails: tuple
    points: list                 # (codes, outputs)

    @property
    def final_outputs(self):
        return self.points[-1][1]


@dataclass(frozen=True)
class FolderTrim:
    code: int
    rail: bool
    trials: list                 # (code, kept, search comparator output)


def trim_comparators(session, latch, vddd):
    """Comparator trim with zero and cal_en high and folder B at 1000, as
    the logic's first steps. Leaves zero and cal_en high and every
    comparator at its final code."""
    applied = [0] * FINE
    points = []

    def apply(codes):
        for n, code in enumerate(codes):
            if code != applied[n]:
                deck.set_ctrim(session, n, code, vddd)
                applied[n] = code

    def decide(codes):
        apply(codes)
        outputs = comparator_outputs(session)
        points.append((tuple(codes), outputs))
        return comparator_decisions(outputs, latch)

    for n in range(FINE):
        deck.set_ctrim(session, n, 0, vddd)
    set_trim(session, TRIM_MID, vddd)
    session.alter("vcal", dc=vddd)
    deck.set_zero(session, True, vddd)
    codes, rails, _ = search_comparators(decide)

    # operating point at the final codes, for the residual
    apply(codes)
    points.append((codes, comparator_outputs(session)))
    return ComparatorTrim(codes, rails, points)


def trim_folder_b(session, latch, vddd, probe=None):
    """Folder B search on comparator 2 with zero low and cal_en high.
    probe(code), when given, runs after each trial's operating point.
    Leaves cal_en high and the trim at the last trial."""
    outputs = {}

    def decide(code):
        outputs[code] = search_comparator_at_calibration(session, code, vddd)
        if probe is not None:
            probe(code)
        return calibration_decision(outputs[code], latch[SEARCH_COMPARATOR])

    deck.set_zero(session, False, vddd)
    session.alter("vcal", dc=vddd)
    code, rail, trials = search_trim(decide)
    return FolderTrim(code, rail, [(trial, kept, outputs[trial])
                                   for trial, kept in trials])


@dataclass(frozen=True)
class Calibration:
    """Start-up calibration of one session, with the time of each stage."""

    latch: np.ndarray            # latch offsets, V of preamplifier output
    cycles: int                  # clocked cycles of the latch search
    comparators: ComparatorTrim
    folder: FolderTrim
    times: dict                  # s, "latch" and "trim"


def calibrate(session, untrimmed, vddd):
    """Latch offsets at the crossings of an untrimmed sweep, then the
    comparator trim and the folder B search as the logic runs them. Leaves
    cal_en and zero low, the comparators at their codes and folder B at its
    code, ready for a sweep of the calibrated front end."""
    began = time.time()
    latch, _, cycles = latch_offsets(session, untrimmed, vddd)
    latched = time.time()

    comparators = trim_comparators(session, latch, vddd)
    folder = trim_folder_b(session, latch, vddd)
    session.alter("vcal", dc=0.0)
    set_trim(session, folder.code, vddd)
    times = {"latch": latched - began, "trim": time.time() - latched}
    return Calibration(latch, cycles, comparators, folder, times)


# =============================================================================
# Figures of the trim
# =============================================================================

def residuals_at_vd(outputs, latch, slopes):
    """Threshold shift (V at Vd) that each comparator's trimmed offset
    leaves: preamplifier output at zero difference plus latch offset,
    through the local slope of its output against Vd."""
    outputs = np.asarray(outputs, dtype=float)
    latch = np.asarray(latch, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if not outputs.shape == latch.shape == slopes.shape == (FINE,):
        raise ValueError(f"need {FINE} outputs, latch offsets and slopes")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(latch))
            and np.all(np.isfinite(slopes))) or np.any(slopes == 0):
        raise ValueError("an output, latch offset or slope is not usable")
    return -(outputs + latch) / slopes


def comparator_mean_errors(thresholds, folds=BA_FOLDS):
    """Mean error (LSB) of each fine comparator's thresholds k = 8j + n
    over folds j."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (THRESHOLDS,):
        raise ValueError(f"need {THRESHOLDS} thresholds, got "
                         f"{thresholds.size}")
    if not np.all(np.isfinite(thresholds)):
        raise ValueError("a threshold is not finite")
    errors = thresholds / LSB + MID_CODE - np.arange(1, THRESHOLDS + 1)
    return np.array([np.mean([errors[FINE * j + n - 1] for j in folds])
                     for n in range(FINE)])


def ba_reading(thresholds):
    """(e1 + e3 - e5 - e7) / 4 in LSB. A B/A error moves comparators 1 and
    3 against 5 and 7, a weight error moves 1 and 5 against 3 and 7 and
    cancels here, and a comparator offset cancels over the six folds."""
    errors = comparator_mean_errors(thresholds)
    return float((errors[1] + errors[3] - errors[5] - errors[7]) / 4)


def angle_45_reading(thresholds):
    """(e2 - e6) / 2 in LSB, the 45-degree comparators over folds 1 to 6.
    A B/A error moves comparator 2 against comparator 6, and the
    interpolation's shape error leaves both nearly in place."""
    errors = comparator_mean_errors(thresholds)
    return float((errors[2] - errors[6]) / 2)


def best_trim_code(first, second, bits=TRIM_BITS):
    """Folder B code that nulls the B/A reading, from (code, reading) at two
    codes, linear in the code, clipped to the code range and rounded.
    Returns the code and the unclipped value."""
    (code_1, reading_1), (code_2, reading_2) = first, second
    if code_1 == code_2:
        raise ValueError("need the B/A reading at two different codes")
    if not (np.isfinite(reading_1) and np.isfinite(reading_2)):
        raise ValueError("a B/A reading is not finite")
    slope = (reading_2 - reading_1) / (code_2 - code_1)
    if slope == 0:
        raise ValueError("the B/A reading does not move with the code")
    exact = code_1 - reading_1 / slope
    top = (1 << bits) - 1
    return int(np.floor(np.clip(exact, 0, top) + 0.5)), float(exact)
