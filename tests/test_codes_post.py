# =============================================================================
# test_codes_post.py     Whole-circuit deck figures on synthetic records
# =============================================================================
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "codes_post.py")
PERIOD = 10e-9
LSB = 12.5e-3


def record(folder, latency=2, damage=None, cycles=330, done_edge=53, carry=False):
    """A ramp (or carry) record as the deck writes it: an ideal converter
    that outputs each sample's code `latency` edges later. damage(codes,
    sampled) may change the codes in place."""
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    clk = np.where(((time - PERIOD / 2) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    clk[time < PERIOD / 2] = 0.0
    start = 60 * PERIOD
    if carry:
        vd = np.where(np.floor((time - start) / PERIOD) % 2 == 0, 6.25e-3, -6.25e-3)
        vd[time < start] = -6.25e-3
    else:
        vd = np.clip(-0.4 + (time - start) * 0.8 / (256 * PERIOD), -0.4, 0.4)
        vd[time < start] = -0.45
        vd[time >= start + 256 * PERIOD] = 0.45
    edges = PERIOD / 2 + PERIOD * np.arange(cycles)
    sampled = np.interp(edges, time, vd)
    codes = np.clip(np.floor(sampled / LSB + 1e-9) + 32, 0, 63)
    if damage:
        damage(codes, sampled)
    code = np.zeros_like(time)
    done = np.zeros_like(time)
    for n, value in enumerate(codes):
        live = time >= edges[n] + latency * PERIOD + 0.2e-9
        code[live] = value
        done[live] = 1.0 if n + latency >= done_edge else 0.0
    trim = np.full_like(time, 8.0)
    columns = []
    for vector in (vd, clk, code, done, trim):
        columns += [time, vector]
    np.savetxt(os.path.join(folder, "codes.dat"), np.column_stack(columns))


def figures(folder, kind="ramp"):
    result = subprocess.run([sys.executable, SCRIPT, kind], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result.returncode, values


def test_clean_ramp(tmp_path):
    record(tmp_path)
    status, values = figures(tmp_path)
    assert status == 0
    assert values["code_errors"] == 0
    assert values["code_errors_exact"] == 0
    assert values["missing_codes"] == 0
    assert values["monotonic_errors"] == 0
    assert values["sparkles"] == 0
    assert values["overdrive_low_code"] == 0
    assert values["overdrive_high_code"] == 63


def test_sparkle_is_counted(tmp_path):
    def sparkle(codes, sampled):
        codes[200] = codes[200] + 5
    record(tmp_path, damage=sparkle)
    status, values = figures(tmp_path)
    assert status == 0
    assert values["code_errors"] == 1
    assert values["sparkles"] == 1
    assert values["monotonic_errors"] == 1


def test_missing_code_is_counted(tmp_path):
    def drop(codes, sampled):
        codes[codes == 40] = 41
    record(tmp_path, damage=drop)
    _, values = figures(tmp_path)
    assert values["missing_codes"] == 1
    assert values["code_errors"] == 0


def test_one_code_errors_count_only_without_tolerance(tmp_path):
    def nudge(codes, sampled):
        codes[150] += 1
        codes[151] += 1
        codes[230] -= 1
    record(tmp_path, damage=nudge)
    status, values = figures(tmp_path)
    assert status == 0
    assert values["code_errors"] == 0
    assert values["code_errors_exact"] == 3


def test_two_code_error_counts_in_both(tmp_path):
    def jump(codes, sampled):
        codes[120] -= 2
        codes[121] += 1
    record(tmp_path, damage=jump)
    _, values = figures(tmp_path)
    assert values["code_errors"] == 1
    assert values["code_errors_exact"] == 2


@pytest.mark.parametrize("end, neighbour", [(0, 1), (63, 62)])
def test_end_code_missing_inside_span(tmp_path, end, neighbour):
    # the overdriven samples still give the end code, which must not hide it
    def lose_end(codes, sampled):
        inside = (np.abs(sampled) <= 0.4) & (codes == end)
        assert np.count_nonzero(inside) == 4
        codes[inside] = neighbour
    record(tmp_path, damage=lose_end)
    _, values = figures(tmp_path)
    assert values["missing_codes"] == 1
    assert values["overdrive_low_code"] == 0
    assert values["overdrive_high_code"] == 63


def test_carry_at_fixed_latency(tmp_path):
    record(tmp_path, carry=True, cycles=120)
    status, values = figures(tmp_path, "carry")
    assert status == 0
    assert values["code_errors"] == 0


def test_carry_catches_wrong_latency(tmp_path):
    # the ramp's one-code tolerance hides a one-cycle slip, the carry's does not
    record(tmp_path, carry=True, cycles=120, latency=3)
    _, values = figures(tmp_path, "carry")
    assert values["code_errors"] >= 50


def test_calibration_length(tmp_path):
    record(tmp_path, done_edge=53)
    status, values = figures(tmp_path, "calibrate")
    assert status == 0
    assert values["cycles"] == 48


@pytest.mark.parametrize("garble", ["missing", "columns"])
def test_garbled_record_fails(tmp_path, garble):
    if garble == "columns":
        np.savetxt(os.path.join(tmp_path, "codes.dat"), np.ones((200, 4)))
    status, values = figures(tmp_path)
    assert status != 0
    assert "code_errors" not in values
