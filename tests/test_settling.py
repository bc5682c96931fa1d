# =============================================================================
# test_settling.py     Trim steps and tail current settling on known records
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from spanfold.settling import bus_codes, code_steps, settling_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "trim_dac.py")
VDDD = 1.8
EDGE = 100e-12
STEPS = [(100e-9, 0b1000, 0b1100), (600e-9, 0b1100, 0b1000),
         (1100e-9, 0b1000, 0b0111), (1600e-9, 0b0111, 0b1000)]
END = 2100e-9


def settled_currents():
    """A trim DAC of 1.8 uA a code on 350 uA."""
    return 350e-6 + 1.8e-6 * np.arange(16)


def bit_levels(time, steps, skew=0.0):
    """trim3..trim0 with 100 ps edges. Bit j switches skew * j later."""
    first = steps[0][1]
    columns = []
    for j, bit in enumerate(range(3, -1, -1)):
        level = np.full(time.size, VDDD * (first >> bit & 1))
        for start, before, after in steps:
            old, new = before >> bit & 1, after >> bit & 1
            if old != new:
                begin = start + skew * j
                ramp = np.clip((time - begin) / EDGE, 0, 1)
                moving = VDDD * (old + (new - old) * ramp)
                level = np.where(time >= begin, moving, level)
        columns.append(level)
    return np.column_stack(columns)


def record_time():
    coarse = np.arange(0, END + 1e-12, 1e-9)
    fine = np.concatenate([start + np.arange(0, 400e-12, 10e-12)
                           for start, _, _ in STEPS])
    return np.unique(np.concatenate([coarse, fine]))


def tail_current(time, steps, taus, settled):
    """Exponential settling from each step to the next code's current."""
    current = np.full(time.size, settled[steps[0][1]])
    for (start, before, after), tau in zip(steps, taus):
        later = time >= start
        current[later] = settled[after] + (settled[before] - settled[after]) \
            * np.exp(-(time[later] - start) / tau)
    return current


def write_record(folder, taus, settled=None, columns=None, current=None):
    time = record_time()
    settled = settled_currents() if settled is None else settled
    bits = bit_levels(time, STEPS)
    if current is None:
        current = tail_current(time, STEPS, taus, settled_currents())
    data = np.column_stack([time, current, bits, np.full(time.size, VDDD)])
    names = columns or ["time", "i(vtail)", "v(trim3_i)", "v(trim2_i)",
                        "v(trim1_i)", "v(trim0_i)", "v(vddd)"]
    np.savetxt(os.path.join(folder, "trim_steps.dat"), data,
               header=" ".join(names), comments=" ")
    np.savetxt(os.path.join(folder, "trim_codes.dat"),
               np.column_stack([np.arange(settled.size), settled]))


def figures(folder):
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True,
                            text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    return result.returncode, values, result.stderr


# -----------------------------------------------------------------------------
# Bus steps
# -----------------------------------------------------------------------------

def test_bus_codes_msb_first():
    bits = np.array([[1.8, 0, 0, 0], [0, 1.8, 1.8, 1.8], [1.8, 1.8, 0, 0.1]])
    assert list(bus_codes(bits, 0.9)) == [0b1000, 0b0111, 0b1100]


@pytest.mark.parametrize("skew", [0.0, 30e-12])
def test_code_steps_found_at_first_bit_edge(skew):
    time = record_time()
    steps = code_steps(time, bit_levels(time, STEPS, skew), VDDD / 2)
    assert [(s.before, s.after) for s in steps] == \
        [(before, after) for _, before, after in STEPS]
    for step, (start, before, after) in zip(steps, STEPS):
        first = min(j for j, bit in enumerate(range(3, -1, -1))
                    if (before ^ after) >> bit & 1)
        assert step.time == pytest.approx(start + skew * first + EDGE / 2,
                                          abs=1e-12)


def test_code_steps_reject_garbled_bus():
    time = record_time()
    bits = bit_levels(time, STEPS)
    with pytest.raises(ValueError):
        code_steps(time[:-5], bits, VDDD / 2)
    bits[300, 2] = np.nan
    with pytest.raises(ValueError):
        code_steps(time, bits, VDDD / 2)


# -----------------------------------------------------------------------------
# Settling time
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("initial, final", [(1.0, 2.0), (2.0, 1.0),
                                            (-3.0, -3.5)])
@pytest.mark.parametrize("tau", [4e-9, 40e-9])
def test_exponential_settles_in_tau_ln10(initial, final, tau):
    time = np.arange(0, 600e-9, 1e-9)
    start = 100e-9
    signal = np.where(time < start, initial, final + (initial - final)
                      * np.exp(-(time - start) / tau))
    value = settling_time(time, signal, start, time[-1], initial, final)
    assert value == pytest.approx(tau * np.log(10), rel=0.01)


def test_late_excursion_sets_the_time():
    time = np.arange(0, 600) * 1e-9
    signal = np.where(np.arange(600) <= 100, 0.0, 1.0)
    signal[200:230] = 0.8
    assert settling_time(time, signal, time[100], time[-1], 0.0, 1.0) == \
        pytest.approx(130e-9, abs=1e-9)


def test_step_from_wrong_value_fails():
    time = np.arange(0, 600) * 1e-9
    signal = np.where(np.arange(600) <= 100, 1.0, 2.0)
    with pytest.raises(ValueError, match="not the settled"):
        settling_time(time, signal, time[100], time[-1], 2.0, 1.0)


def test_unsettled_window_fails():
    time = np.arange(0, 600e-9, 1e-9)
    signal = np.where(time < 100e-9, 0.0,
                      1 - np.exp(-(time - 100e-9) / 300e-9))
    with pytest.raises(ValueError, match="not settled"):
        settling_time(time, signal, 100e-9, time[-1], 0.0, 1.0)


@pytest.mark.parametrize("initial, final", [(1.0, 1.0), (1.0, np.nan)])
def test_no_step_fails(initial, final):
    time = np.arange(0, 600e-9, 1e-9)
    with pytest.raises(ValueError):
        settling_time(time, np.ones(time.size), 100e-9, time[-1], initial,
                      final)


# -----------------------------------------------------------------------------
# Bench post-processing
# -----------------------------------------------------------------------------

def test_trim_settle_figures(tmp_path):
    taus = [40e-9, 30e-9, 20e-9, 10e-9]
    write_record(tmp_path, taus)
    status, values, _ = figures(tmp_path)
    assert status == 0
    assert values["trim_settle_ns"] == pytest.approx(40 * np.log(10),
                                                      rel=0.01)
    assert values["trim_settle_1100_1000_ns"] == \
        pytest.approx(30 * np.log(10), rel=0.01)
    assert values["trim_settle_1000_0111_ns"] == \
        pytest.approx(20 * np.log(10), rel=0.01)
    assert values["trim_settle_0111_1000_ns"] == \
        pytest.approx(10 * np.log(10), rel=0.01)


@pytest.mark.parametrize("taus, slowest", [
    ([10e-9, 50e-9, 10e-9, 25e-9], 50e-9),
    ([10e-9, 25e-9, 10e-9, 50e-9], 50e-9)])
def test_slowest_step_in_either_order(tmp_path, taus, slowest):
    write_record(tmp_path, taus)
    status, values, _ = figures(tmp_path)
    assert status == 0
    assert values["trim_settle_ns"] == \
        pytest.approx(slowest * 1e9 * np.log(10), rel=0.01)


def test_missing_record_fails(tmp_path):
    status, values, stderr = figures(tmp_path)
    assert status != 0
    assert "trim_settle_ns" not in values
    assert "trim_codes.dat" in stderr


@pytest.mark.parametrize("garble", ["columns", "nan", "codes", "swapped"])
def test_garbled_record_fails(tmp_path, garble):
    taus = [40e-9, 30e-9, 20e-9, 10e-9]
    if garble == "columns":
        write_record(tmp_path, taus, columns=["time", "i(vdac)", "a", "b",
                                              "c", "d", "e"])
    elif garble == "nan":
        current = tail_current(record_time(), STEPS, taus, settled_currents())
        current[900] = np.nan
        write_record(tmp_path, taus, current=current)
    elif garble == "codes":
        write_record(tmp_path, taus, settled=settled_currents()[:15])
    else:
        # a table running downward no longer matches the record
        write_record(tmp_path, taus, settled=settled_currents()[::-1].copy())
    status, values, _ = figures(tmp_path)
    assert status != 0
    assert "trim_settle_ns" not in values


def test_record_without_carry_step_fails(tmp_path):
    time = record_time()
    steps = STEPS[:2]
    settled = settled_currents()
    current = tail_current(time, steps, [20e-9, 20e-9], settled)
    bits = bit_levels(time, steps)
    data = np.column_stack([time, current, bits, np.full(time.size, VDDD)])
    np.savetxt(os.path.join(tmp_path, "trim_steps.dat"), data,
               header="time i(vtail) v(trim3_i) v(trim2_i) v(trim1_i) "
               "v(trim0_i) v(vddd)", comments=" ")
    np.savetxt(os.path.join(tmp_path, "trim_codes.dat"),
               np.column_stack([np.arange(16), settled]))
    status, _, stderr = figures(tmp_path)
    assert status != 0
    assert "0111 to 1000" in stderr
