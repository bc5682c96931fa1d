# =============================================================================
# test_model_params.py     Model parameter extraction on known answers
# =============================================================================

import dataclasses
import importlib.util
import math
import os

import numpy as np
import pytest

from spanfold import model, sweep, trim_search
from spanfold import model_params as mp
from spanfold.codes import LSB
from spanfold.session import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load_bench():
    spec = importlib.util.spec_from_file_location(
        "model_bench", os.path.join(ROOT, "bench", "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def sweep_vd(points=400, span=0.44):
    up = np.linspace(-span, span, points)
    return np.concatenate([up, up[::-1][1:]])


def known_params(**changes):
    """Parameters with offsets, unequal folders and angles off nominal."""
    params = dict(model.IDEAL)
    offsets = 0.4 * LSB * np.sin(np.arange(17) * 1.7)
    for quad in range(17):
        params[f"quad_offset_v_{quad}"] = offsets[quad]
    params.update({"folder_a_amp_v": 0.11, "folder_b_amp_v": 0.104,
                   "folder_a_width_v": 3.0 * LSB,
                   "folder_b_width_v": 2.7 * LSB})
    for n in range(8):
        params[f"fine_angle_deg_{n}"] = 22.5 * n + 0.8 * math.sin(n)
        params[f"fine_offset_v_{n}"] = 0.6e-3 * math.cos(2 * n)
        params[f"ctrim_step_v_{n}"] = (0.5 + 0.05 * n) * 1e-3
    params.update(changes)
    return model.check_params(params)


# -----------------------------------------------------------------------------
# Ladder and quad crossings
# -----------------------------------------------------------------------------

def ideal_taps(bottom=0.85, step=6.25e-3):
    return {k: bottom + k * step for k in range(0, 65, 4)}


def test_ladder_thresholds_ideal():
    thresholds = mp.ladder_thresholds(ideal_taps())
    assert np.allclose(thresholds, (4 * np.arange(17) - 32) * LSB, atol=1e-12)


def test_ladder_threshold_takes_top_less_bottom():
    taps = ideal_taps()
    taps[12] += 1e-3                    # quad 3 against tap 52
    thresholds = mp.ladder_thresholds(taps)
    assert thresholds[3] == pytest.approx(-20 * LSB + 1e-3, abs=1e-12)
    assert thresholds[13] == pytest.approx(20 * LSB - 1e-3, abs=1e-12)


@pytest.mark.parametrize("garble", ["missing", "nan", "swapped"])
def test_ladder_thresholds_reject_garbled_taps(garble):
    taps = ideal_taps()
    if garble == "missing":
        del taps[36]
    elif garble == "nan":
        taps[8] = math.nan
    else:
        taps[0], taps[64] = taps[64], taps[0]
    with pytest.raises(ValueError):
        mp.ladder_thresholds(taps)


def test_quad_crossings_find_the_zeros():
    params = known_params()
    vd = sweep_vd()
    a, b = model.folded_signals(vd, params)
    crossings = mp.quad_crossings(vd, a, b)
    x = model.crossings(params)
    zeros = np.zeros(17)
    zeros[0::2] = mp.folded_zeros(x[0::2], 3.0 * LSB, x[0::2])
    zeros[1::2] = mp.folded_zeros(x[1::2], 2.7 * LSB, x[1::2], mp.B_BALANCE)
    assert np.allclose(crossings, zeros, atol=2e-3 * LSB)
    # uneven steps pull the zeros off the centres
    assert np.max(np.abs(zeros - x)) > 0.01 * LSB


def test_quad_crossings_reject_inverted_a():
    vd = sweep_vd()
    a, b = model.folded_signals(vd, known_params())
    with pytest.raises(SimulationError):
        mp.quad_crossings(vd, -a, b)


def test_quad_crossings_reject_garbled_signal():
    vd = sweep_vd()
    a, b = model.folded_signals(vd, known_params())
    a[100] = math.nan
    with pytest.raises(ValueError):
        mp.quad_crossings(vd, a, b)
    with pytest.raises(ValueError):
        mp.quad_crossings(vd, a[:-1], b)


# -----------------------------------------------------------------------------
# Folded signals
# -----------------------------------------------------------------------------

def test_fit_folded_a_known_amplitude_and_width():
    params = known_params()
    vd = sweep_vd()
    a, _ = model.folded_signals(vd, params)
    centres = model.crossings(params)[0::2]
    crossings = mp.folded_zeros(centres, 3.0 * LSB, centres)
    amp, width, found, residual = mp.fit_folded(vd, a, crossings)
    assert amp == pytest.approx(0.11, rel=1e-5)
    assert width == pytest.approx(3.0 * LSB, rel=1e-4)
    assert np.allclose(found, centres, atol=1e-4 * LSB)
    assert residual < 1e-7


def test_fit_folded_b_needs_its_balance_term():
    params = known_params()
    vd = sweep_vd()
    _, b = model.folded_signals(vd, params)
    centres = model.crossings(params)[1::2]
    crossings = mp.folded_zeros(centres, 2.7 * LSB, centres, mp.B_BALANCE)
    amp, width, found, _ = mp.fit_folded(vd, b, crossings, mp.B_BALANCE)
    assert amp == pytest.approx(0.104, rel=1e-5)
    assert width == pytest.approx(2.7 * LSB, rel=1e-4)
    assert np.allclose(found, centres, atol=1e-4 * LSB)
    with pytest.raises(ValueError):
        mp.fit_folded(vd, b, crossings)


def test_fit_folded_settles_on_wide_uneven_steps():
    # wide steps and end quads 0.6 LSB out pull the zeros by 0.1 LSB
    params = known_params(folder_a_width_v=3.6 * LSB, quad_offset_v_0=-0.6 * LSB,
                          quad_offset_v_2=0.5 * LSB, quad_offset_v_16=0.6 * LSB)
    vd = sweep_vd()
    a, _ = model.folded_signals(vd, params)
    centres = model.crossings(params)[0::2]
    crossings = mp.folded_zeros(centres, 3.6 * LSB, centres)
    assert np.max(np.abs(crossings - centres)) > 0.05 * LSB
    _, width, found, _ = mp.fit_folded(vd, a, crossings)
    assert width == pytest.approx(3.6 * LSB, rel=1e-4)
    assert np.allclose(found, centres, atol=1e-4 * LSB)
    with pytest.raises(ValueError, match="settle"):
        mp.fit_folded(vd, a, crossings, rounds=2)


def test_fit_folded_rejects_wrong_sign_and_garble():
    params = known_params()
    vd = sweep_vd()
    a, _ = model.folded_signals(vd, params)
    centres = model.crossings(params)[0::2]
    with pytest.raises(ValueError):
        mp.fit_folded(vd, -a, centres)
    broken = a.copy()
    broken[5] = math.inf
    with pytest.raises(ValueError):
        mp.fit_folded(vd, broken, centres)
    with pytest.raises(ValueError):
        mp.fit_folded(vd, a, [math.nan, 0.0])


# -----------------------------------------------------------------------------
# Fine comparators
# -----------------------------------------------------------------------------

def preamp_output(vd, params, angle, offset, gain):
    a, b = model.folded_signals(vd, params)
    radians = math.radians(angle)
    return a, b, gain * (math.cos(radians) * a + math.sin(radians) * b
                         + offset)


@pytest.mark.parametrize("n, angle, offset", [(1, 23.2, 0.8e-3),
                                              (5, 113.2, -1.1e-3),
                                              (7, 156.8, 0.3e-3),
                                              (0, -0.6, -0.5e-3)])
def test_comparator_fit_known_angle_offset_and_gain(n, angle, offset):
    params = known_params()
    vd = sweep_vd()
    a, b, output = preamp_output(vd, params, angle, offset, 1.95)
    places = sweep.ideal_vd(sweep.fine_thresholds(n))
    found, gain, found_offset = mp.comparator_fit(vd, a, b, output, places)
    assert found == pytest.approx(angle, abs=1e-6)
    assert gain == pytest.approx(1.95, rel=1e-6)
    assert found_offset == pytest.approx(offset, abs=1e-9)


def test_comparator_fit_rejects_missing_crossings_and_garble():
    params = known_params()
    vd = sweep_vd()
    a, b, output = preamp_output(vd, params, 45.0, 0.0, 1.8)
    with pytest.raises(ValueError):
        mp.comparator_fit(vd, a, b, output, [1.0, 1.2])
    with pytest.raises(ValueError):
        mp.comparator_fit(vd, a, b, output[:-3], [0.0, 0.1])
    with pytest.raises(ValueError):
        mp.comparator_fit(vd, a, b, np.zeros_like(output), [0.0, 0.1])


def test_angle_errors_wrap_and_sign():
    angles = 22.5 * np.arange(8)
    angles[7] = -179.0                  # 181 degrees, 23.5 past 157.5
    angles[2] = 44.0
    errors = mp.angle_errors(angles)
    assert errors[7] == pytest.approx(23.5)
    assert errors[2] == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        mp.angle_errors(angles[:7])


@pytest.mark.parametrize("first, second", [(0.9, -1.3), (-1.3, 0.9)])
def test_largest_angle_error_in_either_order(first, second):
    angles = 22.5 * np.arange(8)
    angles[1] += first
    angles[5] += second
    error, comparator = mp.largest_angle_error(angles)
    assert error == pytest.approx(-1.3)
    assert comparator == (5 if second == -1.3 else 1)


# -----------------------------------------------------------------------------
# Comparator trim
# -----------------------------------------------------------------------------

CTRIM_GAINS   = np.array([2.6, 1.95, 1.8, 1.95, 2.6, 1.95, 1.8, 1.95])
CTRIM_OFFSETS = np.array([2.1, -0.4, 6.9, -4.6, 0.05, -11.0, 3.3, -1.2]) * 1e-3
CTRIM_STEPS   = np.array([0.5, 0.45, 0.62, 0.4, 0.55, 0.38, 0.6, 0.5]) * 1e-3


def zero_high_points(offsets=CTRIM_OFFSETS, steps=CTRIM_STEPS,
                     gains=CTRIM_GAINS, latch=np.zeros(8)):
    """Operating points of a comparator trim search on comparators whose
    input offset is offsets[n] + units * steps[n]."""
    points = []

    def decide(codes):
        units = np.array([trim_search.ctrim_units(c) for c in codes])
        outputs = gains * (offsets + units * steps)
        points.append((codes, outputs))
        return trim_search.comparator_decisions(outputs, latch)
    codes, _, _ = trim_search.search_comparators(decide)
    return codes, points


def test_ctrim_steps_from_the_search_points():
    codes, points = zero_high_points()
    assert mp.ctrim_steps(points, CTRIM_GAINS) == \
        pytest.approx(CTRIM_STEPS, rel=1e-9)
    # both signs among the results
    assert any(code >= 32 for code in codes) and \
        any(code < 32 for code in codes)


def test_ctrim_steps_reject_one_code_wrong_way_and_garble():
    _, points = zero_high_points()
    with pytest.raises(ValueError, match="one trim code"):
        mp.ctrim_steps(points[:1], CTRIM_GAINS)
    _, backwards = zero_high_points(steps=-CTRIM_STEPS)
    with pytest.raises(ValueError, match="wrong way"):
        mp.ctrim_steps(backwards, CTRIM_GAINS)
    garbled = [(codes, np.where(np.arange(8) == 3, np.nan, outputs))
               for codes, outputs in points]
    with pytest.raises(ValueError):
        mp.ctrim_steps(garbled, CTRIM_GAINS)
    with pytest.raises(ValueError):
        mp.ctrim_steps(points, CTRIM_GAINS[:7])
    with pytest.raises(ValueError):
        mp.ctrim_steps([((0,) * 8 + (64,), np.zeros(9))], np.ones(9))


def test_search_codes_leave_the_model_within_a_step():
    params = {f"fine_offset_v_{n}": CTRIM_OFFSETS[n] for n in range(8)}
    params.update({f"ctrim_step_v_{n}": CTRIM_STEPS[n] for n in range(8)})
    found, _ = zero_high_points()
    residual = model.trimmed_offsets(params, found)
    signs = np.sign(CTRIM_OFFSETS)
    assert np.all(signs * residual >= 0)
    assert np.all(signs * residual < CTRIM_STEPS)


# -----------------------------------------------------------------------------
# Folder trim, poles and noise
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [-0.09, 0.07])
def test_trim_step_known_answer(level):
    levels = {code: level * (1 + 0.0047 * (code - 8))
              for code in (8, 4, 6, 5, 0, 15)}
    assert mp.trim_step(levels) == pytest.approx(0.0047, rel=1e-9)
    assert mp.trim_step({0: levels[0], 15: levels[15]}) == \
        pytest.approx(0.0047, rel=1e-9)


def test_trim_step_rejects_one_code_and_mixed_signs():
    with pytest.raises(ValueError):
        mp.trim_step({8: 0.1})
    with pytest.raises(ValueError):
        mp.trim_step({0: 0.1, 15: -0.1})
    with pytest.raises(ValueError):
        mp.trim_step({0: 0.1, 15: math.nan})


def first_order(frequency, pole, gain=2.5):
    return gain / (1 + 1j * frequency / pole)


def test_first_order_pole_known_answer():
    frequency = np.logspace(6, 9, 61)
    pole, gain = mp.first_order_pole(frequency,
                                     first_order(frequency, 140e6), 200e6)
    assert pole == pytest.approx(140e6, rel=1e-9)
    assert gain == pytest.approx(2.5, rel=1e-9)


def test_first_order_pole_of_a_ratio():
    frequency = np.logspace(6, 9, 61)
    array = first_order(frequency, 120e6, 3.4)
    comparator = array * first_order(frequency, 140e6, 2.6)
    pole, gain = mp.first_order_pole(frequency, comparator / array, 200e6)
    assert pole == pytest.approx(140e6, rel=1e-9)
    assert gain == pytest.approx(2.6, rel=1e-9)


def test_first_order_pole_rejects_bad_responses():
    frequency = np.logspace(6, 9, 61)
    rising = 2.5 / (1 - 1j * frequency / 140e6)
    with pytest.raises(ValueError):
        mp.first_order_pole(frequency, rising, 200e6)
    response = first_order(frequency, 140e6)
    response[3] = np.nan
    with pytest.raises(ValueError):
        mp.first_order_pole(frequency, response, 200e6)
    with pytest.raises(ValueError):
        mp.first_order_pole(frequency, first_order(frequency, 1e8), 1.2e6)


def test_corner_frequency_first_and_second_order():
    frequency = np.logspace(6, 10, 801)
    assert mp.corner_frequency(frequency, first_order(frequency, 200e6)) == \
        pytest.approx(200e6, rel=1e-4)
    twice = first_order(frequency, 300e6) ** 2
    assert mp.corner_frequency(frequency, twice) == \
        pytest.approx(300e6 * math.sqrt(math.sqrt(2) - 1), rel=1e-4)


def test_corner_frequency_rejects_flat_and_garbled():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(ValueError):
        mp.corner_frequency(frequency, first_order(frequency, 5e9))
    response = first_order(frequency, 2e8)
    response[10] = np.nan
    with pytest.raises(ValueError):
        mp.corner_frequency(frequency, response)
    with pytest.raises(ValueError):
        mp.corner_frequency(frequency[::-1], first_order(frequency, 2e8))


NOISE = {
    "onoise_total": 2e-3,
    "onoise_total.m.xcore.xf1.xma1_0.msky130_fd_pr__nfet_01v8": 3e-4,
    "onoise_total.m.xcore.xf1.xma1_0.msky130_fd_pr__nfet_01v8.id": 2.9e-4,
    "onoise_total.m.xcore.xf1.xma1_0.msky130_fd_pr__nfet_01v8.1overf": 7e-5,
    "onoise_total_r.xcore.xf1.xrp.rbody": 4e-4,
    "onoise_total_r.xcore.xf1.xrp.rbody_thermal": 4e-4,
    "onoise_total_r.xcore.xf1.xrp.rbody_1overf": 0.0,
    "onoise_total_r.xcore.xf1.xrn.rbody": 4e-4,
    "onoise_total_r.xcore.xf1.xrn.rbody_thermal": 4e-4,
    "onoise_total_r.xcore.xfa.xrl1.rbody": 1.6e-4,
    "onoise_total_r.xcore.xfa.xrl1.rbody_thermal": 1.6e-4,
    "inoise_total_r.xcore.xf1.xrp.rbody": 0.19,
}


def test_device_totals_and_noise_of():
    totals = mp.device_totals(NOISE)
    assert set(totals) == {
        "onoise_total.m.xcore.xf1.xma1_0.msky130_fd_pr__nfet_01v8",
        "onoise_total_r.xcore.xf1.xrp.rbody",
        "onoise_total_r.xcore.xf1.xrn.rbody",
        "onoise_total_r.xcore.xfa.xrl1.rbody"}
    assert mp.noise_of(totals, ".xcore.xf1.") == \
        pytest.approx(math.sqrt(3e-4 ** 2 + 2 * 4e-4 ** 2))
    assert mp.noise_of(totals, ".xcore.xf1.xrp.") == pytest.approx(4e-4)


def test_resistor_loads_by_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt comp_equal vdda vss op on\n"
        "X1 vdda on vss sky130_fd_pr__res_high_po w=2 l=24\n"
        ".ends\n"
        ".subckt comp_weighted vdda vddd vss ap an bp bn clk nbias out outb\n"
        "X6 vdda op vss sky130_fd_pr__res_high_po w=2 l=24\n"
        "X7 vss vss vss sky130_fd_pr__res_high_po w=2 l=24\n"
        "X9 vss nbias sb vss sky130_fd_pr__nfet_01v8 w=7.6 l=1\n"
        "X11 vdda\n+ on vss sky130_fd_pr__res_high_po w=2 l=24\n"
        ".ends\n")
    assert mp.resistor_loads(netlist, "comp_weighted") == ["x6", "x11"]
    assert mp.resistor_loads(os.path.join(ROOT, "spice", "comp_weighted.spice"),
                             "comp_weighted") == ["xrp", "xrn"]
    with pytest.raises(ValueError):
        mp.resistor_loads(netlist, "comp_coarse")


def test_noise_rejects_missing_and_negative():
    totals = mp.device_totals(NOISE)
    with pytest.raises(ValueError):
        mp.noise_of(totals, ".xcore.xf7.")
    with pytest.raises(ValueError):
        mp.device_totals({"onoise_total": 1e-3})
    broken = dict(NOISE)
    broken["onoise_total_r.xcore.xf1.xrn.rbody"] = -1e-4
    with pytest.raises(ValueError):
        mp.device_totals(broken)


# -----------------------------------------------------------------------------
# Thresholds
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.12, -0.2), (-0.2, 0.12)])
def test_threshold_error_in_either_order(first, second):
    ideal = sweep.ideal_vd(np.arange(1, 64))
    model_thresholds = ideal.copy()
    model_thresholds[9] += first * LSB
    model_thresholds[40] += second * LSB
    error, k = mp.threshold_error_lsb(model_thresholds, ideal)
    assert error == pytest.approx(-0.2)
    assert k == (41 if second == -0.2 else 10)
    assert mp.threshold_error_lsb(ideal, model_thresholds)[0] == \
        pytest.approx(0.2)


def test_threshold_error_rejects_short_set():
    ideal = sweep.ideal_vd(np.arange(1, 64))
    with pytest.raises(ValueError):
        mp.threshold_error_lsb(ideal[:62], ideal[:62])


# -----------------------------------------------------------------------------
# The bench's extraction on a made-up session
# -----------------------------------------------------------------------------

def made_up_session(bench, params, latch):
    """What a session would give for a front end that is exactly the model
    with these parameters."""
    vd = sweep_vd(800)
    a, b = model.folded_signals(vd, params)
    gains = np.array([2.6, 1.95, 1.8, 1.95, 2.6, 1.95, 1.8, 1.95])
    # the latch adds its offset after the preamplifier
    inputs = model.fine_inputs(vd, params)
    outputs = gains[:, None] * inputs - np.asarray(latch)[:, None]
    folded = np.column_stack([np.arange(vd.size), vd, a, b, outputs.T])

    # crossings of the outputs, as the sweep finds them
    fine = np.zeros(63)
    for n in range(8):
        places = sweep.fine_thresholds(n)
        found, _, _ = sweep.both_directions(vd, outputs[n], places,
                                            sweep.fine_directions(places))
        fine[np.array(places) - 1] = found
    crossing = model.crossings(params)
    coarse = np.array([crossing[2 * i] + params[f"coarse_offset_v_{i}"]
                       for i in range(1, 8)])
    start = sweep.Crossings(fine, np.ones(63), coarse, np.ones(7),
                            np.zeros(63))

    taps = {k: 1.05 + 0.5 * params[f"ladder_threshold_v_{k // 4}"]
            for k in range(0, 65, 4)}
    level = -0.08
    b_levels = {code: level * (1 + params["trim_step"] * (code - 8))
                for code in (8, 4, 2, 1, 0, 15)}
    frequency = np.logspace(6, 9.3, 661)
    array = first_order(frequency, 120e6, 3.4)
    ac = {"frequency": frequency, "p32": array,
          "a": array * first_order(frequency, 150e6, 0.75),
          "fine": array * first_order(frequency, params["folder_pole_hz"],
                                      1.9),
          "coarse": array * first_order(frequency, params["array_pole_hz"],
                                        2.4)}
    # zero-high operating points of the comparator trim, latch included
    def decide(codes):
        offsets = model.trimmed_offsets(params, codes)
        found = gains * offsets - np.asarray(latch)
        points.append((codes, found))
        return trim_search.comparator_decisions(found, latch)
    points = []
    codes, rails, _ = trim_search.search_comparators(decide)
    decide(codes)
    comparators = trim_search.ComparatorTrim(codes, rails, points)
    folder = trim_search.FolderTrim(8, False, [(8, True, 1e-3)])
    return bench.Simulated(taps, start, start, folded, np.asarray(latch), 30,
                           comparators, folder, b_levels,
                           [params["cal_level_v"]] * 6, ac, NOISE), gains


def test_bench_extraction_recovers_known_parameters():
    bench = load_bench()
    params = known_params(folder_pole_hz=140e6, array_pole_hz=142e6,
                          trim_step=0.0047, cal_level_v=12.4e-3,
                          coarse_offset_v_3=1.7e-3, coarse_offset_v_6=-2e-3)
    latch = np.array([0.5, -1.0, 0.2, 0.0, 0.7, -0.3, 1.1, -0.6]) * 1e-3
    simulated, gains = made_up_session(bench, params, latch)
    extracted = bench.extract(simulated, ["xrp", "xrn"]).params

    for name in ("lsb_v", "trim_step", "cal_level_v"):
        assert extracted[name] == pytest.approx(params[name], rel=1e-6)
    for name in ("folder_pole_hz", "array_pole_hz"):
        assert extracted[name] == pytest.approx(params[name], rel=1e-4)
    for quad in range(17):
        assert extracted[f"ladder_threshold_v_{quad}"] == \
            pytest.approx(params[f"ladder_threshold_v_{quad}"], abs=1e-9)
        assert extracted[f"quad_offset_v_{quad}"] == \
            pytest.approx(params[f"quad_offset_v_{quad}"], abs=3e-3 * LSB)
    for name in ("folder_a_amp_v", "folder_b_amp_v", "folder_a_width_v",
                 "folder_b_width_v"):
        assert extracted[name] == pytest.approx(params[name], rel=1e-3)
    for n in range(8):
        assert extracted[f"fine_angle_deg_{n}"] == \
            pytest.approx(params[f"fine_angle_deg_{n}"], abs=1e-3)
        assert extracted[f"fine_offset_v_{n}"] == \
            pytest.approx(params[f"fine_offset_v_{n}"], abs=1e-7)
        assert extracted[f"ctrim_step_v_{n}"] == \
            pytest.approx(params[f"ctrim_step_v_{n}"], rel=1e-3)
    for i in range(1, 8):
        assert extracted[f"coarse_offset_v_{i}"] == \
            pytest.approx(params[f"coarse_offset_v_{i}"], abs=2e-3 * LSB)
    own = math.sqrt(3e-4 ** 2 + 2 * 4e-4 ** 2)
    assert extracted["noise_v"] == pytest.approx(own / gains[1], rel=1e-3)


def test_bench_extraction_fails_on_a_trim_that_moves_the_wrong_way():
    bench = load_bench()
    params = known_params(folder_pole_hz=140e6, array_pole_hz=142e6)
    simulated, _ = made_up_session(bench, params, np.zeros(8))
    trim = simulated.comparators
    backwards = [(codes, np.where(np.arange(8) == 6,
                                  -outputs, outputs))
                 for codes, outputs in trim.points]
    with pytest.raises(ValueError, match="comparator 6"):
        bench.extract(dataclasses.replace(
            simulated, comparators=dataclasses.replace(trim, points=backwards)),
            ["xrp", "xrn"])
    with pytest.raises(ValueError, match="one trim code"):
        bench.extract(dataclasses.replace(
            simulated, comparators=dataclasses.replace(
                trim, points=trim.points[:1])), ["xrp", "xrn"])


def test_bench_extraction_fails_on_silent_loads():
    bench = load_bench()
    params = known_params(folder_pole_hz=140e6, array_pole_hz=142e6)
    simulated, _ = made_up_session(bench, params, np.zeros(8))
    noise = {name: (0.0 if ".xrp." in name or ".xrn." in name else value)
             for name, value in NOISE.items()}
    with pytest.raises(ValueError, match="loads"):
        bench.extract(dataclasses.replace(simulated, noise=noise),
                      ["xrp", "xrn"])


def test_bench_reads_noise_vectors():
    bench = load_bench()
    values = bench.read_vectors(["ngspice 1 -> print all",
                                 "onoise_total = 1.9e-03",
                                 "inoise_total = 7.1e-04"])
    assert values == {"onoise_total": 1.9e-3, "inoise_total": 7.1e-4}
    with pytest.raises(SimulationError):
        bench.read_vectors(["onoise_total = garbled"])


def test_coarse_pole_keeps_the_transistor_skew():
    bench = load_bench()
    params = known_params(folder_pole_hz=140e6, array_pole_hz=142e6)
    latch = np.zeros(8)
    simulated, _ = made_up_session(bench, params, latch)
    frequency = simulated.ac["frequency"]
    # a second coarse pole at 300 MHz delays the coarse path by 0.53 ns more
    # than its -3 dB point alone would say
    ac = dict(simulated.ac)
    ac["coarse"] = ac["coarse"] * first_order(frequency, 300e6, 1.0)
    simulated = dataclasses.replace(simulated, ac=ac)
    extracted = bench.extract(simulated, ["xrp", "xrn"])
    delays = extracted.delays
    skew_model = (1 / extracted.params["folder_pole_hz"]
                  - 1 / extracted.params["array_pole_hz"]) / (2 * np.pi)
    assert skew_model == pytest.approx(delays["fine"] - delays["coarse"],
                                       abs=1e-12)
    assert delays["coarse"] - delays["fine"] == pytest.approx(
        1 / (2 * np.pi) * (1 / 142e6 + 1 / 300e6 - 1 / 140e6), rel=0.02)
