# =============================================================================
# test_line_zero.py     Fold-line residual and settling figures
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "line_zero.py")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import line_zero  # noqa: E402

EDGE = 12e-9
TIME = np.arange(0, 42e-9, 20e-12)


def zero(edge=EDGE, high=1.8):
    return np.where(TIME < edge, high, 0.0)


def line(residual, step, tau, edge=EDGE):
    """Residual while zero is high, then an exponential step."""
    after = TIME >= edge
    value = np.full(TIME.size, float(residual))
    value[after] = residual + step * (1 - np.exp(-(TIME[after] - edge) / tau))
    return value


def settle(step, tau):
    return tau * math.log(abs(step) / line_zero.BAND_MV)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def test_known_settling_and_step():
    found = line_zero.settling(TIME, zero(), {
        "a": line(0.004, -31.0, 1.4e-9), "b": line(-0.002, -76.0, 1.4e-9)})
    assert found["a"][0] == pytest.approx(settle(-31.0, 1.4e-9), abs=30e-12)
    assert found["b"][0] == pytest.approx(settle(-76.0, 1.4e-9), abs=30e-12)
    assert found["b"][1] == pytest.approx(-76.0, abs=0.01)


def test_twice_the_time_constant_doubles_the_settling():
    one = line_zero.settling(TIME, zero(), {"a": line(0, 50.0, 1e-9)})
    two = line_zero.settling(TIME, zero(), {"a": line(0, 50.0, 2e-9)})
    assert two["a"][0] == pytest.approx(2 * one["a"][0], rel=0.02)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_each_pair_keeps_its_own_settling_in_either_order(order):
    lines = {"a": line(0, 30.0, 1e-9), "b": line(0, -80.0, 2e-9)}
    found = line_zero.settling(TIME, zero(), {n: lines[n] for n in order})
    assert found["b"][0] > found["a"][0]
    assert found["a"][1] == pytest.approx(30.0, abs=0.01)


@pytest.mark.parametrize("signal", [
    np.full(TIME.size, 1.8),                          # never falls
    np.zeros(TIME.size),                              # never high
    np.where((TIME < EDGE) | (TIME > 30e-9), 1.8, 0)  # rises again
])
def test_zero_without_one_falling_edge_fails(signal):
    with pytest.raises(ValueError):
        line_zero.settling(TIME, signal, {"a": line(0, 30.0, 1e-9)})


def test_edge_too_near_the_record_end_fails():
    with pytest.raises(ValueError):
        line_zero.settling(TIME, zero(edge=36e-9),
                           {"a": line(0, 30.0, 1e-9, edge=36e-9)})


def test_line_that_does_not_move_fails():
    with pytest.raises(ValueError):
        line_zero.settling(TIME, zero(), {"a": line(0, 0.05, 1e-9)})


def test_line_still_moving_at_the_end_fails():
    with pytest.raises(ValueError):
        line_zero.settling(TIME, zero(), {"a": line(0, 30.0, 20e-9)})


# -----------------------------------------------------------------------------
# Residual
# -----------------------------------------------------------------------------

def write(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.9g}" for v in row) + "\n")


def test_residual_of_each_pair(tmp_path):
    path = tmp_path / "line_zero_op.dat"
    write(path, line_zero.POINT, [[0, 1.5e-5, -0.03]])
    assert line_zero.residuals(str(path)) == {"a": 1.5e-5, "b": -0.03}


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("rows", [[], [[0, 1e-5, 1e-5], [1, 1e-5, 1e-5]]])
def test_residual_needs_exactly_one_point(tmp_path, rows):
    path = tmp_path / "line_zero_op.dat"
    write(path, line_zero.POINT, rows)
    with pytest.raises(ValueError):
        line_zero.residuals(str(path))


# -----------------------------------------------------------------------------
# Script
# -----------------------------------------------------------------------------

def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def records(folder, a_residual, b_residual):
    a, b = line(0, -31.0, 1e-9), line(0, -76.0, 1.5e-9)
    write(folder / "line_zero.dat", line_zero.COLUMNS,
          np.column_stack([TIME, zero(), a, b, a, b]))
    write(folder / "line_zero_op.dat", line_zero.POINT,
          [[0, a_residual, b_residual]])


@pytest.mark.parametrize("residual", [(1e-5, -0.004), (-0.004, 1e-5)])
def test_script_prints_the_worst_pair(tmp_path, residual):
    records(tmp_path, *residual)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines()
                   if " = " in line)
    assert float(printed["residual_mv"]) == pytest.approx(0.004, rel=1e-3)
    assert float(printed["settle_ns"]) == pytest.approx(
        settle(-76.0, 1.5e-9) * 1e9, abs=0.03)


def test_script_fails_without_its_operating_point(tmp_path):
    records(tmp_path, 0, 0)
    (tmp_path / "line_zero_op.dat").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "residual_mv" not in result.stdout


def test_script_fails_on_other_columns(tmp_path):
    records(tmp_path, 0, 0)
    write(tmp_path / "line_zero.dat", ["time", "v(zero)", "a_mv", "b_mv"],
          np.column_stack([TIME, zero(), TIME, TIME]))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr
