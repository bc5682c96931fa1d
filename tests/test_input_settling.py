# =============================================================================
# test_input_settling.py     Input residual and tap figures on known records
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "input_settling.py")
NAMES = ["time", "v(vd)", "din", "v(xcore.t4)", "v(xcore.t16)",
         "v(xcore.t32)", "v(xcore.t48)", "v(xcore.t60)"]
OMEGA = 2 * np.pi * 10e6
TAP_LEVELS = [0.875, 0.95, 1.05, 1.15, 1.225]


def record(din=None, periods=2, step=20e-12, start=100e-9):
    """Ideal source, core input din(time) (the source itself by default)
    and quiet taps."""
    time = start + np.arange(int(round(periods * 100e-9 / step)) + 1) * step
    vd = 0.4 * np.sin(OMEGA * time)
    inputs = vd.copy() if din is None else din(time)
    taps = [np.full(time.size, level) for level in TAP_LEVELS]
    return np.column_stack([time, vd, inputs] + taps)


def write(folder, data, names=NAMES):
    np.savetxt(os.path.join(folder, "input_settling.dat"), data,
               header=" ".join(names), comments=" ")


def figures(folder):
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True,
                            text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return result.returncode, values


def test_pure_delay_leaves_no_residual(tmp_path):
    delay, gain = 184e-12, 0.9991
    write(tmp_path, record(lambda t: gain * 0.4 * np.sin(OMEGA * (t - delay))
                           - 2e-3))
    status, values = figures(tmp_path)
    assert status == 0
    assert values["residual_mv"] < 1e-4
    assert values["delay_ps"] == pytest.approx(184.0, abs=0.01)
    assert values["gain"] == pytest.approx(gain, rel=1e-5)
    assert values["offset_mv"] == pytest.approx(-2.0, abs=1e-4)


@pytest.mark.parametrize("order", [2, 3, 5])
def test_harmonic_is_the_residual(tmp_path, order):
    harmonic = 0.41e-3
    write(tmp_path, record(lambda t: 0.4 * np.sin(OMEGA * (t - 150e-12)) +
                           harmonic * np.sin(order * OMEGA * t + 0.3)))
    status, values = figures(tmp_path)
    assert status == 0
    assert values["residual_mv"] == pytest.approx(0.41, rel=2e-3)
    assert values["residual_rms_mv"] == pytest.approx(0.41 / np.sqrt(2),
                                                      rel=2e-3)
    assert values["delay_ps"] == pytest.approx(150.0, abs=0.01)


def test_worst_tap_swing(tmp_path):
    data = record()
    time = data[:, 0]
    data[:, 5] += 0.6e-3 * np.sin(2 * OMEGA * time)
    data[:, 6] += 0.9e-3 * np.cos(OMEGA * time)
    write(tmp_path, data)
    status, values = figures(tmp_path)
    assert status == 0
    assert values["tap_t32_mvpp"] == pytest.approx(1.2, rel=1e-3)
    assert values["tap_t48_mvpp"] == pytest.approx(1.8, rel=1e-3)
    assert values["tap_t4_mvpp"] == pytest.approx(0.0, abs=1e-9)
    assert values["tap_mvpp"] == values["tap_t48_mvpp"]


def test_missing_record_fails(tmp_path):
    status, values = figures(tmp_path)
    assert status != 0 and not values


@pytest.mark.parametrize("garble", ["names", "nan", "short", "frequency",
                                    "time", "columns"])
def test_garbled_record_fails(tmp_path, garble):
    data, names = record(), NAMES
    if garble == "names":
        names = NAMES[:3] + ["v(xcore.t8)"] + NAMES[4:]
    elif garble == "nan":
        data[500, 2] = np.nan
    elif garble == "short":
        data = record(periods=0.6)
    elif garble == "frequency":
        data[:, 1] = 0.4 * np.sin(1.1 * OMEGA * data[:, 0])
    elif garble == "time":
        data[[10, 11]] = data[[11, 10]]
    else:
        data, names = data[:, :-1], NAMES[:-1]
    write(tmp_path, data, names)
    status, values = figures(tmp_path)
    assert status != 0
    assert not values
