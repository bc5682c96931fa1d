# =============================================================================
# test_comparator_post.py     Small-signal comparator figures on known responses
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "comparator.py")
NAMES = ["frequency", "h_both", "h_both", "h_large", "h_large", "h_small",
         "h_small", "v(drive_p)", "v(drive_p)", "v(both_ap)", "v(both_ap)",
         "i(vclock)", "i(vclock)"]


def responses(gain=3.9, pole=1.7e9, large=2.7, small=1.2, cin=10e-15,
              clock=5e-15, points=40):
    """Single-pole preamplifiers, a gate of cin behind 2.5 kohm and a clock
    pin of clock, on the deck's grid of 1 MHz to 100 GHz."""
    frequency = 1e6 * 10 ** (np.arange(5 * points + 1) / points)
    s = 2j * np.pi * frequency
    drive = np.full(frequency.size, 0.5 + 0j)
    return frequency, [gain / (1 + s / (2 * np.pi * pole)),
                       large / (1 + s / (2 * np.pi * 2 * pole)),
                       small / (1 + s / (2 * np.pi * 2 * pole)),
                       drive, drive / (1 + s * 2.5e3 * cin),
                       -s * clock * 1.0]


def write(folder, frequency, vectors, names=NAMES):
    columns = [frequency]
    for vector in vectors:
        columns += [vector.real, vector.imag]
    np.savetxt(os.path.join(folder, "comparator_ac.dat"),
               np.column_stack(columns), header=" ".join(names), comments=" ")


def figures(folder):
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True,
                            text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result.returncode, values


def test_known_responses(tmp_path):
    write(tmp_path, *responses())
    status, values = figures(tmp_path)
    assert status == 0
    assert values["gain"] == pytest.approx(3.9, rel=1e-3)
    assert values["pole_mhz"] == pytest.approx(1700, rel=5e-3)
    assert values["gain_large"] == pytest.approx(2.7, rel=1e-3)
    assert values["gain_small"] == pytest.approx(1.2, rel=1e-3)
    assert values["weight"] == pytest.approx(1.2 / 2.7, rel=1e-3)
    assert values["cin_ff"] == pytest.approx(10.0, rel=1e-3)
    assert values["clk_cin_ff"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("pole", [0.3e9, 4.2e9])
def test_pole_follows_the_response(tmp_path, pole):
    write(tmp_path, *responses(pole=pole))
    _, values = figures(tmp_path)
    assert values["pole_mhz"] == pytest.approx(pole / 1e6, rel=5e-3)


def test_weight_is_small_over_large(tmp_path):
    write(tmp_path, *responses(large=1.0, small=2.0))
    _, values = figures(tmp_path)
    assert values["weight"] == pytest.approx(2.0, rel=1e-3)


def test_missing_record_fails(tmp_path):
    status, values = figures(tmp_path)
    assert status != 0 and not values


@pytest.mark.parametrize("garble", ["names", "nan", "flat", "grid"])
def test_garbled_record_fails(tmp_path, garble):
    frequency, vectors = responses()
    names = NAMES
    if garble == "names":
        names = NAMES[:-2] + ["v(clk)", "v(clk)"]
    elif garble == "nan":
        vectors[0][30] = np.nan
    elif garble == "flat":
        vectors[0] = np.full(frequency.size, 3.9 + 0j)
    else:
        # no point at 100 MHz for the pin capacitances
        frequency = frequency * 1.3
    write(tmp_path, frequency, vectors, names)
    status, values = figures(tmp_path)
    assert status != 0
    assert "gain" not in values
