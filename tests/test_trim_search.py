# =============================================================================
# test_trim_search.py     Trim searches, decisions and B/A reading
# =============================================================================

import math

import numpy as np
import pytest

from spanfold import deck, model, sweep, trim_search
from spanfold.codes import LSB
from spanfold.session import SimulationError

STEP = 0.8e-3                # V of preamplifier output a unit


def comparators(offsets, steps=None):
    """decide() of comparators whose output is offset + units * step."""
    steps = [STEP] * len(offsets) if steps is None else steps

    def decide(codes):
        return [offset + trim_search.ctrim_units(code) * step > 0
                for offset, step, code in zip(offsets, steps, codes)]
    return decide


def left_over(offsets, codes, steps=None):
    steps = [STEP] * len(offsets) if steps is None else steps
    return [offset + trim_search.ctrim_units(code) * step
            for offset, step, code in zip(offsets, steps, codes)]


# -----------------------------------------------------------------------------
# Comparator trim search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("units, code", [(5.3, 0b100101), (-5.3, 0b000101),
                                         (0.2, 0b100000), (-0.2, 0b000000),
                                         (17.9, 0b110001), (-30.5, 0b011110)])
def test_comparator_search_known_codes(units, code):
    codes, rails, _ = trim_search.search_comparators(
        comparators([units * STEP] * 8))
    assert codes == (code,) * 8
    assert rails == (False,) * 8


def test_comparator_at_zero_reads_zero_sign():
    # a decision of 0 at exactly zero sets the sign 0, and every unit on on
    # raises the output, so no bit is kept
    codes, rails, _ = trim_search.search_comparators(comparators([0.0] * 8))
    assert codes == (0,) * 8
    assert rails == (False,) * 8


@pytest.mark.parametrize("units, code", [(40.0, 0b111111), (-40.0, 0b011111),
                                         (31.5, 0b111111), (-31.5, 0b011111)])
def test_comparator_rails(units, code):
    # out of range, and in range at the top magnitude, both end at 31
    codes, rails, _ = trim_search.search_comparators(
        comparators([units * STEP] * 8))
    assert codes == (code,) * 8
    assert rails == (True,) * 8


def test_unequal_offsets_and_steps():
    offsets = np.array([2.1, -0.4, 13.9, -9.2, 0.05, -40.0, 25.3, -4.1]) * 1e-3
    steps = np.array([0.8, 0.7, 0.85, 0.6, 0.75, 0.8, 0.82, 0.65]) * 1e-3
    codes, rails, trials = trim_search.search_comparators(
        comparators(offsets, steps))
    expected = [32 + int(o / s) if o > 0 else int(-o / s)
                for o, s in zip(offsets, steps)]
    expected[5] = 31
    assert codes == tuple(expected)
    assert rails == (False,) * 5 + (True,) + (False,) * 2

    # truncation: every residual between zero and one step on its sign side
    residual = left_over(offsets, codes, steps)
    for n in range(8):
        if n == 5:
            continue
        sign = 1 if offsets[n] > 0 else -1
        assert 0 <= sign * residual[n] < steps[n]

    # sign first, then bits 4 to 0 on all comparators together
    assert [t for t, _ in trials][0] == (0,) * 8
    assert len(trials) == 6
    assert all(code & 0b11111 == 0b10000 for code in trials[1][0])


def test_comparator_search_in_either_order():
    offsets = [3.3e-3, -6.1e-3]
    forward, _, _ = trim_search.search_comparators(comparators(offsets),
                                                   comparators=2)
    backward, _, _ = trim_search.search_comparators(
        comparators(offsets[::-1]), comparators=2)
    assert forward == backward[::-1] == (32 + 4, 7)


@pytest.mark.parametrize("garbled", [[True] * 7, [True] * 7 + [1],
                                     [True] * 7 + [None]])
def test_comparator_search_rejects_garbled_decisions(garbled):
    with pytest.raises((TypeError, ValueError)):
        trim_search.search_comparators(lambda codes: garbled)


@pytest.mark.parametrize("code, units", [(0, 0), (31, 31), (32, 0), (37, -5),
                                         (63, -31), (5, 5)])
def test_ctrim_units(code, units):
    assert trim_search.ctrim_units(code) == units


@pytest.mark.parametrize("code", [-1, 64, 2.5, True, "7"])
def test_ctrim_units_rejects_garbled_code(code):
    with pytest.raises((TypeError, ValueError)):
        trim_search.ctrim_units(code)


# -----------------------------------------------------------------------------
# Folder B search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target", range(2, 16))
def test_search_finds_code_below_target(target):
    code, rail, trials = trim_search.search_trim(lambda trial: trial < target)
    assert code == target - 1
    assert rail == (code == 15)
    assert [trial for trial, _ in trials][0] == 0b1000
    assert len(trials) == 4


@pytest.mark.parametrize("verdict, code", [(True, 0b1111), (False, 0b0000)])
def test_rails_keep_their_code(verdict, code):
    found, rail, trials = trim_search.search_trim(lambda trial: verdict)
    assert (found, rail) == (code, True)
    expected = [0b1000, 0b1100, 0b1110, 0b1111] if verdict else \
        [0b1000, 0b0100, 0b0010, 0b0001]
    assert [trial for trial, _ in trials] == expected


def test_search_on_comparator_model():
    # the search comparator's threshold rises 0.2 mV a code from -1.5 mV,
    # the calibration input sits at 0, so codes up to 7 decide 1
    def decide(code):
        return trim_search.calibration_decision(0.0 - (-1.5e-3 + 0.2e-3 * code),
                                                0.0)
    code, rail, _ = trim_search.search_trim(decide)
    assert (code, rail) == (7, False)


@pytest.mark.parametrize("garbled", [None, 0.7, "1", np.float64(1.0)])
def test_search_rejects_garbled_decision(garbled):
    with pytest.raises(TypeError):
        trim_search.search_trim(lambda trial: garbled)


@pytest.mark.parametrize("output", [np.nan, np.inf])
def test_decision_rejects_garbled_output(output):
    with pytest.raises(ValueError):
        trim_search.calibration_decision(output, 1e-3)


def test_decision_adds_latch_offset():
    assert trim_search.calibration_decision(1e-3, 0.0)
    assert not trim_search.calibration_decision(1e-3, -2e-3)
    assert trim_search.comparator_decisions(
        [1e-3] * 4 + [-1e-3] * 4, [0, -2e-3, 0, 0, 2e-3, 0, 0, 0]) == \
        (True, False, True, True, True, False, False, False)
    with pytest.raises(ValueError):
        trim_search.comparator_decisions([1e-3] * 7, [0.0] * 8)


def test_trim_levels():
    levels = deck.trim_levels(0b1001, 1.8)
    assert levels == {"vtrim0": 1.8, "vtrim1": 0.0, "vtrim2": 0.0,
                      "vtrim3": 1.8}
    with pytest.raises(ValueError):
        deck.trim_levels(16, 1.8)


# -----------------------------------------------------------------------------
# Residual at Vd
# -----------------------------------------------------------------------------

def test_residual_through_local_slope():
    outputs = np.array([0.4, -0.2, 0.0, 0.1, 0.3, -0.5, 0.2, 0.0]) * 1e-3
    latch = np.array([0.1, 0.0, -0.3, 0.0, 0.0, 0.1, -0.2, 0.0]) * 1e-3
    slopes = np.array([2.0, -2.5, 2.0, -2.5, 2.0, -2.5, 2.0, -2.5])
    shifts = trim_search.residuals_at_vd(outputs, latch, slopes)
    # a positive total reads 1 below the crossing on a rising output, so the
    # threshold moves down by total / slope
    assert shifts[0] == pytest.approx(-0.25e-3)
    assert shifts[1] == pytest.approx(-0.08e-3)
    assert shifts[2] == pytest.approx(0.15e-3)
    assert shifts[5] == pytest.approx(-0.16e-3)


@pytest.mark.parametrize("garble", ["nan", "short", "flat"])
def test_residual_rejects_garble(garble):
    outputs, latch, slopes = np.zeros(8), np.zeros(8), np.ones(8)
    if garble == "nan":
        outputs[3] = np.nan
    elif garble == "short":
        slopes = slopes[:7]
    else:
        slopes[2] = 0.0
    with pytest.raises(ValueError):
        trim_search.residuals_at_vd(outputs, latch, slopes)


# -----------------------------------------------------------------------------
# B/A reading and best folder B code
# -----------------------------------------------------------------------------

def thresholds_with(errors_by_comparator):
    """Ideal thresholds moved by errors_by_comparator[n](j) LSB, k = 8j + n."""
    thresholds = sweep.ideal_vd(np.arange(1, 64))
    for k in range(1, 64):
        thresholds[k - 1] += errors_by_comparator[k % 8](k // 8) * LSB
    return thresholds


def test_mean_errors_over_folds_1_to_6():
    # fold 0 and fold 7 carry large errors that must be left out
    def error(n):
        return lambda j: 0.05 * n if 1 <= j <= 6 else 9.0
    means = trim_search.comparator_mean_errors(
        thresholds_with([error(n) for n in range(8)]))
    assert means == pytest.approx(0.05 * np.arange(8), abs=1e-9)


def test_reading_takes_b_over_a_and_leaves_weight_and_offset():
    b_over_a = 0.03
    weight = 0.07
    offsets = [0.1, -0.2, 0.15, 0.3, -0.1, 0.25, -0.3, 0.2]
    pattern = {1: (b_over_a, weight), 3: (b_over_a, -weight),
               5: (-b_over_a, weight), 7: (-b_over_a, -weight)}

    def error(n):
        ba, w = pattern.get(n, (0.0, 0.0))
        # a comparator offset alternates with the fold direction
        return lambda j: ba + w + offsets[n] * (-1) ** j
    reading = trim_search.ba_reading(thresholds_with([error(n)
                                                      for n in range(8)]))
    assert reading == pytest.approx(b_over_a, abs=1e-9)


def test_45_degree_reading_leaves_shape_and_offset():
    b_over_a = -0.02
    shape = 0.045
    offsets = [0.1, -0.2, 0.15, 0.3, -0.1, 0.25, -0.3, 0.2]
    # a shape error moves 1 and 5 against 3 and 7, B/A moves 1 to 3
    # against 5 to 7
    pattern = {1: (b_over_a, shape), 2: (b_over_a, 0.0),
               3: (b_over_a, -shape), 5: (-b_over_a, shape),
               6: (-b_over_a, 0.0), 7: (-b_over_a, -shape)}

    def error(n):
        ba, s = pattern.get(n, (0.0, 0.0))
        return lambda j: ba + s + offsets[n] * (-1) ** j
    reading = trim_search.angle_45_reading(
        thresholds_with([error(n) for n in range(8)]))
    assert reading == pytest.approx(b_over_a, abs=1e-9)


def test_reading_rejects_garbled_thresholds():
    thresholds = sweep.ideal_vd(np.arange(1, 64))
    with pytest.raises(ValueError):
        trim_search.ba_reading(thresholds[:62])
    thresholds[20] = np.nan
    with pytest.raises(ValueError):
        trim_search.ba_reading(thresholds)


@pytest.mark.parametrize("first, second, best", [
    ((9, 0.012), (1, -0.012), 5),       # null at 5.0
    ((1, -0.012), (9, 0.012), 5),       # the same, codes in the other order
    ((12, 0.0042), (4, -0.0198), 11),   # null at 10.6 rounds up
    ((3, 0.05), (11, 0.026), 15),       # null at 19.7 clips to 15
    ((8, 0.03), (0, 0.006), 0),         # null at -2.0 clips to 0
])
def test_best_code_known_answers(first, second, best):
    code, _ = trim_search.best_trim_code(first, second)
    assert code == best


def test_best_code_exact_value_and_garble():
    _, exact = trim_search.best_trim_code((10, 0.009), (2, -0.015))
    assert exact == pytest.approx(7.0)
    with pytest.raises(ValueError):
        trim_search.best_trim_code((8, 0.01), (8, 0.02))
    with pytest.raises(ValueError):
        trim_search.best_trim_code((8, 0.01), (0, 0.01))
    with pytest.raises(ValueError):
        trim_search.best_trim_code((8, np.nan), (0, 0.01))


# A planted error on the model's own equations: thresholds are the zero
# crossings of its comparator inputs at a folder B code.

def model_thresholds(params, trim):
    vd = np.linspace(-0.42, 0.42, 40001)
    inputs = model.fine_inputs(vd, params, trim)
    thresholds = np.zeros(63)
    for n in range(8):
        places = sweep.fine_thresholds(n)
        found, _ = sweep.match_crossings(vd, inputs[n], places,
                                         sweep.fine_directions(places))
        thresholds[np.array(places) - 1] = found
    return thresholds


def best_from_model(params, final):
    far = final ^ 0b1000
    return trim_search.best_trim_code(
        (final, trim_search.ba_reading(model_thresholds(params, final))),
        (far, trim_search.ba_reading(model_thresholds(params, far))))


@pytest.mark.parametrize("null", [3, 11])
def test_best_code_on_planted_b_over_a(null):
    # folder B matches A at code null, about 2 % off at code 8
    step = model.IDEAL["trim_step"]
    params = dict(model.IDEAL,
                  folder_b_amp_v=model.IDEAL_AMP_V / (1 + step * (null - 8)))
    for final in (null, 6, 13):
        code, exact = best_from_model(params, final)
        assert code == null
        assert exact == pytest.approx(null, abs=0.15)


def test_best_code_ignores_planted_weight_error():
    step = model.IDEAL["trim_step"]
    params = dict(model.IDEAL,
                  folder_b_amp_v=model.IDEAL_AMP_V / (1 + step * 3))
    _, clean = best_from_model(params, 11)

    # 7:3 cells at 7.3:2.7 turn 1 and 5 one way, 3 and 7 the other
    turn = math.degrees(math.atan(3 / 7) - math.atan(2.7 / 7.3))
    for n, sign in ((1, -1), (3, 1), (5, -1), (7, 1)):
        params[f"fine_angle_deg_{n}"] += sign * turn
    reading = trim_search.ba_reading(model_thresholds(params, 11))
    code, weighted = best_from_model(params, 11)
    assert abs(turn) > 1.0
    assert code == 11
    assert weighted == pytest.approx(clean, abs=0.05)
    # the same turn moves each comparator by far more than it moves B/A
    means = trim_search.comparator_mean_errors(model_thresholds(params, 11))
    assert abs(means[1]) > 10 * abs(reading)


# -----------------------------------------------------------------------------
# Searches on a made-up session
# -----------------------------------------------------------------------------

class Session:
    """Answers op and print as a front end whose comparator n has output
    offsets[n] + units * STEP with zero high, and whose comparator 2 output
    on the calibration input falls 0.2 mV a folder B code."""

    def __init__(self, offsets):
        self.offsets = offsets
        self.codes = [0] * 8
        self.zero = False
        self.trim = 8
        self.cal = 0.0
        self.ops = 0
        self.log = []

    def alter(self, source, **values):
        self.log.append((source, values))
        if source == "vcal":
            self.cal = values["dc"]

    def send(self, command, pausing=False):
        if command == "op":
            self.ops += 1
        else:
            raise AssertionError(f"unexpected command {command}")
        return []

    def point(self, expressions):
        outputs = [self.offsets[n] + trim_search.ctrim_units(self.codes[n])
                   * STEP for n in range(8)]
        if self.zero:
            assert self.cal > 0 and self.trim == 8
            return outputs[:len(expressions)]
        assert self.cal > 0 and len(expressions) == 1
        return [outputs[2] + 1.5e-3 - 0.2e-3 * self.trim]


@pytest.fixture
def made_up(monkeypatch):
    def set_ctrim(session, n, code, vddd):
        session.codes[n] = code

    def set_zero(session, on, vddd):
        session.zero = on

    def set_trim(session, code, vddd):
        session.trim = code
    monkeypatch.setattr(deck, "set_ctrim", set_ctrim)
    monkeypatch.setattr(deck, "set_zero", set_zero)
    monkeypatch.setattr(trim_search, "set_trim", set_trim)
    return Session


def test_comparator_trim_on_session(made_up):
    offsets = np.array([2.1, -0.4, 13.9, -9.2, 0.05, -40.0, 25.3, -4.1]) * 1e-3
    latch = np.array([0.25, 0.0, 0.0, -0.5, 0.0, 0.0, 0.0, 0.0]) * 1e-3
    session = made_up(offsets)
    found = trim_search.trim_comparators(session, latch, 1.8)
    expected, rails, _ = trim_search.search_comparators(
        comparators(offsets + latch))
    assert found.codes == expected
    assert found.rails == rails
    # sign, five bits and the final codes, all with zero high
    assert session.ops == len(found.points) == 7
    assert found.points[-1][0] == expected
    assert tuple(session.codes) == expected
    assert found.final_outputs == pytest.approx(left_over(offsets, expected))
    assert session.zero


def test_folder_search_on_session(made_up):
    session = made_up(np.zeros(8))
    session.zero = True
    seen = []
    found = trim_search.trim_folder_b(session, np.zeros(8), 1.8, seen.append)
    # comparator 2 reads 1 up to code 7
    assert (found.code, found.rail) == (7, False)
    assert not session.zero
    assert seen == [trial for trial, _, _ in found.trials]
    assert found.trials[0][2] == pytest.approx(1.5e-3 - 0.2e-3 * 8)


# -----------------------------------------------------------------------------
# Whole calibration on a made-up session
# -----------------------------------------------------------------------------

def test_calibration_sequence(made_up, monkeypatch):
    offsets = np.array([2.1, 13.9, -0.4, -9.2, 0.05, -40.0, 25.3, -4.1]) * 1e-3
    latch = np.array([0.25, 0.0, -2.35, -0.5, 0.0, 0.0, 0.0, 0.0]) * 1e-3
    untrimmed = object()
    monkeypatch.setattr(trim_search, "latch_offsets",
                        lambda session, crossings, vddd:
                        (latch, [], 41) if crossings is untrimmed else None)
    session = made_up(offsets)
    found = trim_search.calibrate(session, untrimmed, 1.8)

    # comparator trim on output plus latch offset, as its own search
    expected, _, _ = trim_search.search_comparators(
        comparators(offsets + latch))
    assert found.comparators.codes == expected
    assert found.cycles == 41
    assert found.latch is latch

    # comparator 2 keeps -0.35 mV with its latch offset, and on the
    # calibration input reads 1.15 - 0.2 mV a code, so 1 up to code 5
    assert (found.folder.code, found.folder.rail) == (5, False)

    # left ready for the calibrated sweep
    assert session.cal == 0.0 and not session.zero
    assert session.trim == found.folder.code
    assert set(found.times) == {"latch", "trim"}


def test_calibration_stops_on_a_failed_latch_search(made_up, monkeypatch):
    def failing(session, crossings, vddd):
        raise SimulationError("no flip found in 16 decisions")
    monkeypatch.setattr(trim_search, "latch_offsets", failing)
    session = made_up(np.zeros(8))
    with pytest.raises(SimulationError):
        trim_search.calibrate(session, None, 1.8)
    assert session.ops == 0
