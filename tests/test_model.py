# =============================================================================
# test_model.py     Real-number model against known answers
# =============================================================================

import math

import numpy as np
import pytest

from spanfold import model
from spanfold.codes import LSB, find_latency, ideal_codes
from spanfold.linearity import linearity_from_thresholds
from spanfold.spectrum import analyze_codes, ideal_sine_codes

# ideal quantizer, 409 periods in 4096 samples at -0.5 dBFS
IDEAL_SNDR_DB = 37.185

GRID = 1 / 64            # LSB, step of model.thresholds()


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def ideal_thresholds(folder):
    return model.thresholds(folder, model.IDEAL, name="ideal_thresholds")


def ideal_sndr(stimulus):
    codes = ideal_sine_codes(stimulus.samples, stimulus.cycles, stimulus.amplitude_v)
    return analyze_codes(codes, stimulus.cycles).sndr_db


def k_levels(k_values):
    """Vd at positions k (LSB above the bottom of the range)."""
    return model.levels((np.asarray(k_values, dtype=float) - 32) * LSB)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    params = dict(model.IDEAL, quad_offset_v_5=1.234e-4, folder_pole_hz=2.5e8,
                  seed=17)
    path = tmp_path / "round.params"
    model.write_params(path, params, comment="round trip")
    back = model.read_params(path)
    assert list(back) == list(model.PARAMETER_NAMES)
    assert back == model.check_params(params)
    assert back["array_pole_hz"] == math.inf


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "missing.params"
    model.write_params(path, model.IDEAL)
    lines = [line for line in path.read_text().splitlines()
             if not line.startswith("fine_offset_v_6")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fine_offset_v_6"):
        model.read_params(path)
    params = dict(model.IDEAL)
    del params["seed"]
    with pytest.raises(ValueError, match="seed"):
        model.write_params(tmp_path / "other.params", params)


@pytest.mark.parametrize("line, message", [
    ("folder_c_amp_v = 0.1", "unknown parameter"),
    ("noise_v = abc", "not a number"),
    ("noise_v 0.001", "name = value"),
    ("lsb_v = 0.0125", "twice"),
])
def test_garbled_parameter_file_fails(tmp_path, line, message):
    path = tmp_path / "garbled.params"
    model.write_params(path, model.IDEAL)
    text = path.read_text().replace("\nnoise_v ", "\n# noise_v ", 1)
    path.write_text(text + line + "\n")
    with pytest.raises(ValueError, match=message):
        model.read_params(path)


def test_trim_steps_follow_the_fine_offsets():
    names = list(model.PARAMETER_NAMES)
    place = names.index("fine_offset_v_7") + 1
    assert names[place:place + 8] == [f"ctrim_step_v_{n}" for n in range(8)]
    assert names[place + 8] == "coarse_offset_v_1"


@pytest.mark.parametrize("name, value", [
    ("folder_a_width_v", 0.0), ("noise_v", -1e-3), ("lsb_v", math.inf),
    ("seed", 1.5), ("trim_step", 0.2), ("quad_offset_v_3", math.nan),
    ("ctrim_step_v_3", 0.0), ("ctrim_step_v_6", -0.6e-3),
])
def test_unusable_value_fails(name, value):
    with pytest.raises(ValueError, match=name):
        model.check_params(dict(model.IDEAL, **{name: value}))


# -----------------------------------------------------------------------------
# Model equations
# -----------------------------------------------------------------------------

def test_folded_signal_signs():
    amp = model.IDEAL["folder_a_amp_v"]
    k = np.array([4.0, 12.0, 0.0, 8.0, -40.0, 104.0])
    a, b = model.folded_signals((k - 32) * LSB, model.IDEAL)

    # A like sin and B like -cos of the phase pi k / 8
    assert a[0] == pytest.approx(amp, rel=0.03)
    assert a[1] == pytest.approx(-amp, rel=0.03)
    assert b[2] == pytest.approx(-amp, rel=0.03)
    assert b[3] == pytest.approx(amp, rel=0.03)

    # beyond the range: A at -amp and +amp, B at -amp at both ends
    assert a[4] == pytest.approx(-amp, rel=1e-9)
    assert a[5] == pytest.approx(amp, rel=1e-9)
    assert b[4] == pytest.approx(-amp, rel=1e-9)
    assert b[5] == pytest.approx(-amp, rel=1e-9)


def test_trim_scales_folder_b_only():
    vd = np.array([-0.1, 0.05])
    a8, b8 = model.folded_signals(vd, model.IDEAL, trim=8)
    a12, b12 = model.folded_signals(vd, model.IDEAL, trim=12)
    assert np.array_equal(a8, a12)
    assert np.allclose(b12, b8 * (1 + 4 * model.IDEAL["trim_step"]))


def test_trimmed_offsets_of_both_signs():
    params = dict(model.IDEAL, fine_offset_v_2=2.1e-3, fine_offset_v_5=-4.5e-3,
                  ctrim_step_v_5=0.5e-3)
    # comparator 2 at sign 1, m 3 and comparator 5 at sign 0, m 7
    ctrim = [0, 0, 0b100011, 0, 0, 0b000111, 0b111111, 0b011111]
    left = model.trimmed_offsets(params, ctrim)
    assert left[2] == pytest.approx(0.3e-3, abs=1e-12)
    assert left[5] == pytest.approx(-1.0e-3, abs=1e-12)
    assert left[6] == pytest.approx(-31 * 0.6e-3, abs=1e-12)
    assert left[7] == pytest.approx(+31 * 0.6e-3, abs=1e-12)
    assert left[0] == 0.0

    vd = np.array([-0.1, 0.02])
    moved = model.fine_inputs(vd, params, ctrim=ctrim) - model.fine_inputs(vd, params)
    expected = left - np.array([params[f"fine_offset_v_{n}"] for n in range(8)])
    assert np.allclose(moved, expected[:, None], atol=1e-15)


@pytest.mark.parametrize("ctrim, message", [
    ([0] * 7, "7 comparator trim codes"),
    ([0] * 7 + [64], "not a 6-bit code"),
    ([0] * 7 + [-1], "not a 6-bit code"),
    ([0] * 7 + [2.5], "not a 6-bit code"),
    ([0] * 7 + [True], "not a 6-bit code"),
])
def test_garbled_trim_codes_fail(ctrim, message):
    with pytest.raises(ValueError, match=message):
        model.trimmed_offsets(model.IDEAL, ctrim)


def test_exact_angles_place_inner_thresholds():
    for n in range(1, 8):
        for k in (8 * 3 + n, 8 * 4 + n):
            inputs = model.fine_inputs((np.array([k - 1e-6, k + 1e-6]) - 32) * LSB,
                                       model.IDEAL)[n]
            assert inputs[0] * inputs[1] < 0, (n, k)
    assert model.exact_angles(1.5)[1] == pytest.approx(31.214, abs=1e-3)


# -----------------------------------------------------------------------------
# Ideal model
# -----------------------------------------------------------------------------

def test_ideal_model_sndr(folder):
    spectrum, result = model.sine_sndr(folder, model.IDEAL, 10e6, -0.5, 4096,
                                       name="ideal_sine")
    stimulus = model.coherent_sine(10e6, -0.5, 4096)
    assert stimulus.cycles == 409
    assert ideal_sndr(stimulus) == pytest.approx(IDEAL_SNDR_DB, abs=0.01)
    assert spectrum.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=0.1)
    assert result.calibration_cycles == 57
    assert result.trim in (7, 8)
    assert result.ctrim == (0,) * 8


def test_ideal_model_converts_fine_ramp_exactly(folder):
    # 1/16 LSB steps from 2 LSB below the range to 2 LSB above it,
    # 1/32 LSB off every threshold
    k = np.arange(-2 * 16, 66 * 16) / 16 + 1 / 32
    result = model.run(folder, model.IDEAL, k_levels(k), name="ideal_ramp")
    assert np.array_equal(result.codes, ideal_codes(result.vd))


def test_fixed_latency_in_record(folder):
    result = model.run(folder, model.IDEAL, k_levels(np.arange(64) + 0.5),
                       name="latency")
    lines = (folder / "latency.record").read_text().splitlines()
    edges = [line.split() for line in lines if line.startswith("edge")]
    after = [fields for fields in edges if int(fields[1]) >= result.start_edge]
    codes = np.array([int(fields[3], 2) for fields in after])
    vd = np.array([float(fields[2]) for fields in after])
    assert find_latency(codes, ideal_codes(vd), max_delay=6) == model.LATENCY


def test_ideal_thresholds(ideal_thresholds):
    # Comparator 2 reads exactly zero at 1000 on the ideal core, so the
    # truncating search ends at 0111. B 1 % low moves comparators 1 to 3
    # and 5 to 7 by up to 0.009 LSB, two grid steps after rounding.
    inl = linearity_from_thresholds(ideal_thresholds).inl
    assert np.max(np.abs(inl)) <= 2 * GRID + 1e-9


# -----------------------------------------------------------------------------
# Planted errors
# -----------------------------------------------------------------------------

def test_fine_offset_moves_its_thresholds(folder, ideal_thresholds):
    # The trim takes 31 steps off an offset beyond its range and leaves 10 mV.
    comparator, offset = 3, 0.01
    planted = offset + 31 * model.IDEAL[f"ctrim_step_v_{comparator}"]
    params = dict(model.IDEAL, **{f"fine_offset_v_{comparator}": planted})
    shift = (linearity_from_thresholds(model.thresholds(folder, params, name="offset")).inl
             - linearity_from_thresholds(ideal_thresholds).inl)

    mine = np.arange(comparator, 64, 8)
    expected = []
    for k in mine:
        vd = (k - 32) * LSB + np.array([-1e-6, 1e-6])
        slope = np.diff(model.fine_inputs(vd, model.IDEAL)[comparator])[0] / 2e-6 * LSB
        expected.append(-offset / slope)
    expected = np.array(expected)

    # down in even folds, up in odd folds, 0.25 LSB either way
    assert np.allclose(np.abs(expected), 0.25, atol=0.01)
    assert np.array_equal(np.sign(expected), np.where((mine // 8) % 2 == 0, -1, 1))

    # The folded signal bends at an interpolated crossing, so the shift is
    # 0.02 LSB larger on one side than the slope gives and smaller on the
    # other. The mean over even and odd folds cancels it.
    moved = shift[mine - 1]
    assert np.all(np.abs(moved - expected) <= 0.04)
    assert np.mean(np.abs(moved)) == pytest.approx(np.mean(np.abs(expected)),
                                                   abs=GRID / 2 + 0.003)

    others = np.setdiff1d(np.arange(1, 64), mine)
    assert np.max(np.abs(shift[others - 1])) <= GRID + 1e-9


def test_comparator_trims_follow_planted_offsets(folder):
    # in range of both signs and at zero, beyond it at both ends, and at a
    # step of its own
    offsets = [2.1e-3, -4.5e-3, 0.0, 30e-3, -30e-3, 0.3e-3, -0.3e-3, 7.32e-3]
    params = dict(model.IDEAL, ctrim_step_v_7=0.5e-3,
                  **{f"fine_offset_v_{n}": value for n, value in enumerate(offsets)})
    result = model.run(folder, params, k_levels([20.5, 40.5]), name="ctrim")
    assert [model.ctrim_fields(code) for code in result.ctrim] == [
        (1, 3), (0, 7), (0, 0), (1, 31), (0, 31), (1, 0), (0, 0), (1, 14)]

    left = model.trimmed_offsets(params, result.ctrim)
    steps = np.array([params[f"ctrim_step_v_{n}"] for n in range(8)])
    inside = [0, 1, 2, 5, 6, 7]
    signs = np.where(np.array(offsets) > 0, 1, -1)
    assert np.all(left[inside] * signs[inside] <= steps[inside])
    assert np.all((left[inside] > 0) == (np.array(offsets)[inside] > 0))
    assert left[3] == pytest.approx(30e-3 - 31 * 0.6e-3)
    assert left[4] == pytest.approx(-30e-3 + 31 * 0.6e-3)


def test_zero_mode_hides_the_folded_signals(folder):
    # On the calibration input at threshold 34 comparator 0 sees A at about
    # 87 mV, which would drive its trim to 111111 if zero did not remove it.
    result = model.run(folder, model.IDEAL, k_levels([32.5]), name="zero_mode")
    assert result.ctrim == (0,) * 8
    assert model.fine_inputs(np.array([model.IDEAL["cal_level_v"]]), model.IDEAL)[0, 0] > 0.05


def test_noise_acts_in_zero_mode(folder):
    noisy = dict(model.IDEAL, noise_v=0.6e-3)
    first = model.run(folder, noisy, k_levels([32.5]), name="zero_noise_a").ctrim
    again = model.run(folder, noisy, k_levels([32.5]), name="zero_noise_b").ctrim
    other = model.run(folder, dict(noisy, seed=2), k_levels([32.5]), name="zero_noise_c").ctrim
    assert first == again
    assert first != other
    assert first != (0,) * 8


def test_coarse_offset_within_and_beyond_correction(folder):
    k = np.array([30.5, 33.5, 35.5, 36.5, 37.5, 38.5, 40.5])
    within = dict(model.IDEAL, coarse_offset_v_4=3 * LSB)
    result = model.run(folder, within, k_levels(k), name="coarse_within")
    assert np.array_equal(result.codes, ideal_codes(result.vd))

    # coarse 4 at k = 38: positions 4 and 5 of fold 4 are put in fold 2
    beyond = dict(model.IDEAL, coarse_offset_v_4=6 * LSB)
    result = model.run(folder, beyond, k_levels(k), name="coarse_beyond")
    assert list(result.codes) == [30, 33, 35, 20, 21, 38, 40]


def test_folder_pole_costs_more_at_25_mhz(folder):
    params = dict(model.IDEAL, folder_pole_hz=250e6)
    drops = []
    for target in (10e6, 25e6):
        stimulus = model.coherent_sine(target, -0.5, 1024)
        spectrum, _ = model.sine_sndr(folder, params, target, -0.5, 1024,
                                      name=f"pole_{target / 1e6:.0f}")
        drops.append(ideal_sndr(stimulus) - spectrum.sndr_db)
    assert drops[0] > 0.2
    assert drops[1] > drops[0] + 1.0


def test_noise_is_seeded(folder):
    k = np.repeat(np.arange(1, 64), 4).astype(float)
    noisy = dict(model.IDEAL, noise_v=0.004)
    first = model.run(folder, noisy, k_levels(k), name="noise_a").codes
    again = model.run(folder, noisy, k_levels(k), name="noise_b").codes
    other = model.run(folder, dict(noisy, seed=2), k_levels(k), name="noise_c").codes
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)

    # at the threshold itself a decision is a coin toss
    flips = np.count_nonzero(first != ideal_codes((k - 32) * LSB))
    assert 0.2 * k.size < flips < 0.8 * k.size


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

def test_unknown_parameter_stops_icarus(folder):
    path = folder / "unknown.params"
    model.write_params(path, model.IDEAL)
    path.write_text(path.read_text() + "folder_c_amp_v = 0.1\n")
    (folder / "unknown.stimulus").write_text(k_levels([32.5]).text())
    with pytest.raises(model.ModelError, match="unknown parameter folder_c_amp_v"):
        model.simulate(folder, "unknown.params", "unknown.stimulus",
                       "unknown.record", 4)


# comparator 7 at 100011, comparator 1 at 011111, comparator 0 at 000101
TRIMS = "100011" + "000000" * 5 + "011111" + "000101"

RECORD = f"""release_edge 5
start_edge 7
edge 5 0.0 000000 1 0 1000 1 {"0" * 48}
edge 6 0.0 000000 0 1 1000 0 {TRIMS}
edge 7 0.0 {{code}} 0 1 1000 0 {TRIMS}
edge 8 0.0 100000 0 1 1000 0 {TRIMS}
edge 9 0.0 100000 0 1 1000 0 {TRIMS}
edge 10 0.0 100000 0 1 1000 0 {TRIMS}
end
"""


@pytest.mark.parametrize("text, message", [
    (RECORD.format(code="10000x"), "code is 10000x"),
    (RECORD.format(code="1000z0"), "code is 1000z0"),
    (RECORD.format(code="100000").replace("end\n", ""), "ends before"),
    (RECORD.format(code="100000").replace("edge 8 0.0", "edge 8 zero"), "unreadable"),
    (RECORD.format(code="100000").replace(f"edge 10 0.0 100000 0 1 1000 0 {TRIMS}\n", ""),
     "missing"),
    (RECORD.format(code="100000").replace(f"1000 0 {TRIMS}\nedge 9", f"1000 1 {TRIMS}\nedge 9"),
     "zero high after cal_done"),
    (RECORD.format(code="100000").replace(f"1000 0 {TRIMS}\nedge 10", "1000 0 " + "0" * 48 + "\nedge 10"),
     "comparator trim moved"),
    (RECORD.format(code="100000").replace(f"1000 0 {TRIMS}\nedge 8", "1000 0 " + "x" * 48 + "\nedge 8"),
     "ctrim is x"),
    (RECORD.format(code="100000").replace(f"1000 0 {TRIMS}\nedge 8", "1000 0 0101\nedge 8"),
     "not 48 known bits"),
])
def test_bad_record_fails(tmp_path, text, message):
    path = tmp_path / "bad.record"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.parse_record(path, 2)


def test_good_record_reads(tmp_path):
    path = tmp_path / "good.record"
    path.write_text(RECORD.format(code="100000"))
    result = model.parse_record(path, 2)
    assert list(result.codes) == [32, 32]
    assert result.calibration_cycles == 1
    assert result.trim == 8
    assert result.ctrim == (0b000101, 0b011111, 0, 0, 0, 0, 0, 0b100011)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no record"):
        model.parse_record(tmp_path / "absent.record", 4)
