# =============================================================================
# test_sine_post.py     Sine deck figures on synthetic records
# =============================================================================
import importlib.util
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from spanfold.spectrum import analyze_codes, coherent_frequency

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "sine_post.py")
CASES  = os.path.join(ROOT, "tests", "cases")
PERIOD = 10e-9


def generator():
    spec = importlib.util.spec_from_file_location(
        "make_sine_records", os.path.join(CASES, "make_sine_records.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(folder, target="10e6"):
    result = subprocess.run([sys.executable, SCRIPT, target, "--png"], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return result.returncode, values, result.stderr


def case(tmp_path, name):
    shutil.copy(os.path.join(CASES, name), tmp_path / "codes.dat")
    return tmp_path


def ideal_sndr(cycles):
    """SNDR of the ideal quantizer at the record's own sampling instants."""
    records = generator()
    edges = (np.arange(80, 592) + 0.5) * PERIOD + records.CROSSING
    angle = 2 * np.pi * cycles / (512 * PERIOD) * (edges - records.SINE_START)
    codes = np.clip(np.floor(records.AMPLITUDE * np.sin(angle) / 12.5e-3 + 1e-9) + 32, 0, 63)
    return analyze_codes(codes, cycles).sndr_db


# -----------------------------------------------------------------------------
# Committed cases
# -----------------------------------------------------------------------------

def test_ideal_quantizer_gives_ideal_sndr(tmp_path):
    status, values, _ = figures(case(tmp_path, "sine_ideal.dat"))
    assert status == 0
    assert values["samples"] == 512
    assert values["cycles"] == 53
    assert values["sndr_db"] == pytest.approx(ideal_sndr(53), abs=0.002)
    # 6.02 N + 1.76 dB less the 0.5 dB back-off, within the spread of a
    # 512-sample record
    assert values["sndr_db"] == pytest.approx(37.38, abs=0.3)
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02, abs=0.002)
    assert values["sfdr_db"] > 45
    assert values["input_dbfs"] == pytest.approx(-0.5, abs=0.01)
    assert abs(values["delay_ns"]) < 0.2
    assert (tmp_path / "spectrum.png").stat().st_size > 0


def test_one_sample_short_fails(tmp_path):
    status, values, error = figures(case(tmp_path, "sine_short.dat"))
    assert status != 0
    assert "511 valid samples" in error
    assert "sndr_db" not in values


def test_cases_match_their_generator(tmp_path):
    records = generator()
    records.sine_record(tmp_path / "ideal.dat")
    written = np.loadtxt(tmp_path / "ideal.dat")
    assert np.array_equal(written, np.loadtxt(os.path.join(CASES, "sine_ideal.dat")))


# -----------------------------------------------------------------------------
# Records made here
# -----------------------------------------------------------------------------

def test_25mhz_record(tmp_path):
    _, cycles = coherent_frequency(25e6, 512)
    generator().sine_record(tmp_path / "codes.dat", cycles=cycles)
    status, values, _ = figures(tmp_path, "25e6")
    assert status == 0
    assert values["cycles"] == 127
    assert values["sndr_db"] == pytest.approx(ideal_sndr(127), abs=0.002)


def test_one_sample_long_fails(tmp_path):
    generator().sine_record(tmp_path / "codes.dat", last_edge=594)
    status, values, error = figures(tmp_path)
    assert status != 0
    assert "513 valid samples" in error
    assert "sndr_db" not in values


def test_late_calibration_fails(tmp_path):
    generator().sine_record(tmp_path / "codes.dat", done_edge=85)
    status, values, error = figures(tmp_path)
    assert status != 0
    assert "before cal_done" in error


def test_wrong_frequency_fails(tmp_path):
    # a 10 MHz record read as the 25 MHz bench
    generator().sine_record(tmp_path / "codes.dat")
    status, values, error = figures(tmp_path, "25e6")
    assert status != 0
    assert "bin 53" in error


def test_extra_latency_shows_as_delay(tmp_path):
    generator().sine_record(tmp_path / "codes.dat", latency=3)
    status, values, _ = figures(tmp_path)
    assert status == 0
    assert values["delay_ns"] == pytest.approx(10, abs=0.2)


def test_third_harmonic_is_read(tmp_path):
    # 20 log(24 mV / 378 mV) is -23.9 dBc, far above the quantization spurs
    generator().sine_record(tmp_path / "codes.dat", third=0.024)
    status, values, _ = figures(tmp_path)
    assert status == 0
    assert values["harmonic_3_dbc"] == pytest.approx(-23.9, abs=1.0)
    assert values["harmonic_3_dbc"] > values["harmonic_5_dbc"] + 10
    assert values["sfdr_db"] == pytest.approx(-values["harmonic_3_dbc"], abs=0.01)
    assert values["sndr_db"] < 25


@pytest.mark.parametrize("garble", ["missing", "columns", "text", "nan"])
def test_garbled_record_fails(tmp_path, garble):
    if garble != "missing":
        generator().sine_record(tmp_path / "codes.dat")
        table = np.loadtxt(tmp_path / "codes.dat")
        if garble == "columns":
            np.savetxt(tmp_path / "codes.dat", table[:, :6])
        elif garble == "text":
            with open(tmp_path / "codes.dat", "a") as stream:
                stream.write("Message: library failed to load\n")
        else:
            table[400, 5] = np.nan
            np.savetxt(tmp_path / "codes.dat", table)
    status, values, error = figures(tmp_path)
    assert status != 0
    assert "codes.dat" in error
    assert "sndr_db" not in values
