# =============================================================================
# test_interpolation_bench.py     Angle figures before and after calibration
# =============================================================================

import importlib.util
import os

import numpy as np
import pytest

from spanfold import sweep
from spanfold.codes import LSB
from spanfold.trim_search import Calibration, ComparatorTrim, FolderTrim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOPE = 2.0                  # V/V, preamplifier output against Vd


def load_bench():
    spec = importlib.util.spec_from_file_location(
        "interpolation_bench", os.path.join(ROOT, "bench", "interpolation.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def crossings(means):
    """Crossings whose thresholds of comparator n sit means[n] LSB off,
    rising in even folds and falling in odd ones."""
    k = np.arange(1, sweep.THRESHOLDS + 1)
    fine = sweep.ideal_vd(k) + np.array([means[i % 8] for i in k]) * LSB
    slopes = np.where((k // 8) % 2 == 0, SLOPE, -SLOPE)
    return sweep.Crossings(fine, slopes, np.zeros(7), np.ones(7),
                           np.zeros(63))


def made_up(before, after, latch=None, code=3, rail=False):
    latch = np.zeros(8) if latch is None else np.asarray(latch)
    codes = (37, 2, 63, 31, 32, 0, 40, 9)
    calibration = Calibration(
        latch=latch, cycles=40,
        comparators=ComparatorTrim(codes, (False,) * 8,
                                   [(codes, np.zeros(8))]),
        folder=FolderTrim(code, rail, [(8, False, -1e-4)]),
        times={"latch": 1.0, "trim": 2.0})
    return load_bench().Simulated(crossings(before), crossings(after),
                                  calibration, {"sweeps": 3.0})


def printed(simulated):
    lines = load_bench().figures(simulated)
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    return dict(line.split(" = ") for line in lines)


# weight-like error before, turned by folder B after
BEFORE = [0.0, 0.045, 0.005, -0.036, 0.0, 0.036, -0.005, -0.044]
AFTER  = [0.0, 0.021, -0.029, -0.060, 0.0, 0.060, 0.029, -0.021]


def test_rows_read_after_calibration():
    values = printed(made_up(BEFORE, AFTER))
    assert values["angle_22_error_lsb"] == "0.0600"
    assert values["angle_22_signed_lsb"] == "-0.0600"
    assert values["angle_45_error_lsb"] == "0.0290"
    assert values["crossing_worst_lsb"] == "0.0600"
    assert values["comparator_1_mean_lsb"] == "+0.0210"
    assert values["angle_22_before_error_lsb"] == "0.0450"
    assert values["angle_22_before_signed_lsb"] == "+0.0450"
    assert values["angle_45_before_error_lsb"] == "0.0050"
    assert values["comparator_3_before_mean_lsb"] == "-0.0360"


def test_before_and_after_in_either_order():
    values = printed(made_up(AFTER, BEFORE))
    assert values["angle_22_error_lsb"] == "0.0450"
    assert values["angle_22_before_error_lsb"] == "0.0600"


def test_codes_and_rail():
    values = printed(made_up(BEFORE, AFTER, code=0, rail=True))
    assert values["trim_code"] == "0"
    assert values["trim_rail"] == "1"
    assert values["ctrim_2_code"] == "63"
    assert printed(made_up(BEFORE, AFTER, code=9))["trim_rail"] == "0"


def test_latch_offsets_move_thresholds():
    # comparator 6 at +1 mV of preamplifier output: every threshold moves
    # 0.5 mV at Vd, down where its output rises, up where it falls
    latch = np.zeros(8)
    latch[6] = 1e-3
    values = printed(made_up([0.0] * 8, [0.0] * 8, latch=latch))
    shift = 1e-3 / SLOPE / LSB
    assert float(values["crossing_worst_lsb"]) == pytest.approx(shift,
                                                                abs=1e-4)
    assert float(values["crossing_worst_before_lsb"]) == \
        pytest.approx(shift, abs=1e-4)
    # four falling and four rising thresholds leave no mean
    assert float(values["comparator_6_mean_lsb"]) == pytest.approx(0.0,
                                                                   abs=1e-4)


def test_garbled_crossings_fail():
    broken = list(AFTER)
    broken[3] = np.nan
    with pytest.raises(ValueError):
        printed(made_up(BEFORE, broken))
