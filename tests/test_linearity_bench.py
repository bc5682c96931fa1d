# =============================================================================
# test_linearity_bench.py     Figures of the linearity bench, made-up session
# =============================================================================

import importlib.util
import os

import numpy as np
import pytest

from spanfold import sweep
from spanfold.codes import LSB
from spanfold.trim_search import ComparatorTrim, FolderTrim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SLOPE = 2.0                  # V/V, preamplifier output against Vd


def load_bench():
    spec = importlib.util.spec_from_file_location(
        "linearity_bench", os.path.join(ROOT, "bench", "linearity.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def crossings(b_over_a=0.0, moved=None):
    """Ideal crossings, comparators 1 to 3 moved by b_over_a LSB and 5 to
    7 by minus that, as a B/A error moves them, and any threshold k by
    moved[k] LSB."""
    fine = sweep.ideal_vd(np.arange(1, 64))
    for k in range(1, 64):
        sign = {1: 1, 2: 1, 3: 1, 5: -1, 6: -1, 7: -1}.get(k % 8, 0)
        fine[k - 1] += (sign * b_over_a + (moved or {}).get(k, 0.0)) * LSB
    slopes = np.array([SLOPE if (k // 8) % 2 == 0 else -SLOPE
                       for k in range(1, 64)])
    coarse = sweep.ideal_vd(np.arange(8, 64, 8))
    return sweep.Crossings(fine, slopes, coarse, np.ones(7), np.zeros(63))


def made_up(code=6, far_code=14, ba_at_code=0.012, ba_per_code=0.003,
            codes=(37, 2, 63, 31, 32, 0, 40, 9), final_outputs=None,
            latch=None):
    latch = np.zeros(8) if latch is None else latch
    outputs = np.zeros(8) if final_outputs is None else final_outputs
    points = [((0,) * 8, np.full(8, 1e-3)), (codes, outputs)]
    return load_bench().Simulated(
        before=crossings(moved={20: 0.3}),
        final=crossings(ba_at_code),
        far=crossings(ba_at_code + ba_per_code * (far_code - code)),
        far_code=far_code, latch=latch, cycles=40,
        comparators=ComparatorTrim(codes, tuple(c & 31 == 31 for c in codes),
                                   points),
        folder=FolderTrim(code, False, [(8, False, -1e-4)]),
        times={"sweeps": 1.0, "latch": 2.0, "trim": 3.0})


def printed(simulated):
    lines = load_bench().figures(simulated)
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    return dict(line.split(" = ") for line in lines)


def test_figures_before_and_after():
    values = printed(made_up())
    # threshold 20 moved 0.3 LSB before calibration only
    assert float(values["dnl_before_lsb"]) == pytest.approx(0.3, abs=1e-4)
    assert float(values["inl_before_lsb"]) == pytest.approx(0.3, abs=1e-4)
    # after calibration only the B/A error of 0.012 LSB is left
    assert float(values["inl_lsb"]) == pytest.approx(0.012, abs=1e-4)
    assert float(values["inl_change_lsb"]) == pytest.approx(-0.288, abs=1e-4)
    assert values["trim_code"] == "6"
    assert values["ctrim_2_code"] == "63"
    assert values["ctrim_rails"] == "2"


@pytest.mark.parametrize("code, far_code, ba_at_code, best", [
    (6, 14, 0.012, 2),          # null 4 codes below
    (14, 6, -0.006, 15),        # null at 16 clips to 15
    (9, 1, 0.0, 9),             # already nulled
])
def test_trim_error(code, far_code, ba_at_code, best):
    values = printed(made_up(code, far_code, ba_at_code))
    assert values["best_trim_code"] == str(best)
    assert values["trim_error"] == str(abs(code - best))
    # the 45-degree comparators read the same B/A error
    assert values["trim_error_averaged"] == "0"
    assert float(values["ba_error_lsb"]) == pytest.approx(ba_at_code,
                                                          abs=1e-4)


def test_residual_through_fold_4_slope():
    outputs = np.array([0.2, -0.1, 0.0, 0.0, 0.0, 0.0, 0.0, -0.3]) * 1e-3
    latch = np.array([0.1, 0.0, 0.0, 0.0, 0.0, 0.0, -0.2, -0.4]) * 1e-3
    values = printed(made_up(final_outputs=outputs, latch=latch))
    # comparator 7: 0.7 mV through 2 V/V is 0.35 mV at Vd
    assert float(values["comp_residual_lsb"]) == \
        pytest.approx(0.35e-3 / LSB, abs=1e-4)


def test_garbled_session_fails():
    simulated = made_up()
    outputs = simulated.comparators.final_outputs.copy()
    outputs[4] = np.nan
    broken = made_up(final_outputs=outputs)
    with pytest.raises(ValueError):
        load_bench().figures(broken)
    with pytest.raises(ValueError):
        printed(made_up(far_code=6))


def test_inl_change_when_calibration_makes_it_worse():
    simulated = made_up()
    worse = made_up(ba_at_code=0.4, ba_per_code=0.001)
    assert float(printed(simulated)["inl_change_lsb"]) < 0
    # 0.4 LSB of B/A after against the 0.3 LSB threshold before
    assert float(printed(worse)["inl_change_lsb"]) == \
        pytest.approx(0.1, abs=1e-4)
