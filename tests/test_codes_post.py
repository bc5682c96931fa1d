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

# Reset is released between edges 4 and 5, so edge 5 is the logic's edge 0.
FIRST_EDGE = 5
DONE_EDGE  = 62
START_EDGE = 72
TRIM_CODES = [63, 31, 0, 32, 5, 40, 17, 31]


def record(folder, latency=2, damage=None, cycles=342, done_edge=DONE_EDGE,
           start_edge=START_EDGE, carry=False):
    """A ramp (or carry) record as the deck writes it: an ideal converter
    that outputs each sample's code `latency` edges later. damage(codes,
    sampled) may change the codes in place."""
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    clk = np.where(((time - PERIOD / 2) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    clk[time < PERIOD / 2] = 0.0
    start = start_edge * PERIOD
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


def trims_record(folder, codes=TRIM_CODES, zero_edges=32, cycles=80, columns=None):
    """trims.dat of the calibrate deck: zero high from the logic's edge 0
    for zero_edges cycles, every comparator code settled when zero falls."""
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    edge = lambda index: (index + 0.5) * PERIOD + 0.2e-9  # noqa: E731
    zero = ((time >= edge(FIRST_EDGE)) & (time < edge(FIRST_EDGE + zero_edges))).astype(float)
    data = [time, zero]
    for code in codes:
        data += [time, np.where(time >= edge(FIRST_EDGE + zero_edges), float(code), 0.0)]
    table = np.column_stack(data)
    if columns is not None:
        table = table[:, :columns]
    np.savetxt(os.path.join(folder, "trims.dat"), table)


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
    record(tmp_path, carry=True, cycles=132)
    status, values = figures(tmp_path, "carry")
    assert status == 0
    assert values["code_errors"] == 0


def test_carry_catches_wrong_latency(tmp_path):
    # the ramp's one-code tolerance hides a one-cycle slip, the carry's does not
    record(tmp_path, carry=True, cycles=132, latency=3)
    _, values = figures(tmp_path, "carry")
    assert values["code_errors"] >= 50


def test_calibration_length(tmp_path):
    record(tmp_path)
    trims_record(tmp_path)
    status, values = figures(tmp_path, "calibrate")
    assert status == 0
    assert values["cycles"] == 57
    assert values["trim_code"] == 8
    assert values["zero_cycles"] == 32
    assert [values[f"ctrim_{n}_code"] for n in range(8)] == TRIM_CODES
    assert values["ctrim_rails"] == 3


def test_calibration_length_of_the_earlier_sequence(tmp_path):
    record(tmp_path, done_edge=53, start_edge=60, cycles=330)
    trims_record(tmp_path, zero_edges=20)
    status, values = figures(tmp_path, "calibrate")
    assert status == 0
    assert values["cycles"] == 48
    assert values["zero_cycles"] == 20


@pytest.mark.parametrize("garble", ["missing", "columns", "zero stays high", "half code"])
def test_garbled_trims_fail(tmp_path, garble):
    record(tmp_path)
    if garble == "columns":
        trims_record(tmp_path, columns=16)
    elif garble == "zero stays high":
        trims_record(tmp_path, zero_edges=70)
    elif garble == "half code":
        trims_record(tmp_path, codes=[63, 31, 0, 32.5, 5, 40, 17, 31])
    status, values = figures(tmp_path, "calibrate")
    assert status != 0
    assert "ctrim_0_code" not in values


@pytest.mark.parametrize("garble", ["missing", "columns"])
def test_garbled_record_fails(tmp_path, garble):
    if garble == "columns":
        np.savetxt(os.path.join(tmp_path, "codes.dat"), np.ones((200, 4)))
    status, values = figures(tmp_path)
    assert status != 0
    assert "code_errors" not in values
