# =============================================================================
# test_powerup.py     Readings and times of the power-up bench
# =============================================================================
import importlib.util
import os

import numpy as np
import pytest

from spanfold.codes import LSB
from spanfold.session import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location(
    "powerup_bench", os.path.join(ROOT, "bench", "powerup.py"))
powerup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(powerup)

PERIOD = powerup.TCLK


def record(hold=powerup.HOLD, flip=None):
    """Clock, input, code and cal_done as the deck writes them: the centres
    of powerup.CENTRES from edge powerup.READ on, each for `hold` cycles,
    coded by an ideal converter two edges later. flip = (centre, edge in
    its hold) gives that sample the code one higher."""
    cycles = powerup.READ + hold * len(powerup.CENTRES) + powerup.TAIL
    time = np.arange(0, cycles * PERIOD, 0.25e-9)
    clk = np.where(((time - PERIOD / 2) % PERIOD) < PERIOD / 2, 1.8, 0.0)
    clk[time < PERIOD / 2] = 0.0
    edges = PERIOD / 2 + PERIOD * np.arange(cycles)
    vd = np.zeros_like(time)
    for k, centre in enumerate(powerup.CENTRES):
        start = edges[powerup.READ + k * hold] - PERIOD / 2
        vd[time >= start] = (centre - 31.5) * LSB
    sampled = np.interp(edges, time, vd)
    codes = np.clip(np.floor(sampled / LSB + 1e-9) + 32, 0, 63)
    if flip:
        centre, index = flip
        k = powerup.CENTRES.index(centre)
        codes[powerup.READ + k * hold + index] += 1
    code = np.zeros_like(time)
    for n, value in enumerate(codes):
        code[time >= edges[n] + 2 * PERIOD + 0.2e-9] = value
    done = (time > edges[57]).astype(float)
    return time, vd, clk, code, done


def test_each_centre_reads_its_code():
    found = powerup.readings(*record())
    assert found == [(centre, True) for centre in powerup.CENTRES]


def test_a_late_sample_off_its_code_is_unsteady():
    found = powerup.readings(*record(flip=(44, powerup.HOLD - 2)))
    assert found[powerup.CENTRES.index(44)][1] is False
    assert all(steady for centre, (_, steady) in zip(powerup.CENTRES, found)
               if centre != 44)


def test_an_early_sample_of_a_hold_is_not_read():
    found = powerup.readings(*record(flip=(23, 0)))
    assert found[powerup.CENTRES.index(23)] == (23, True)


def test_a_short_hold_fails():
    with pytest.raises(SimulationError, match="held for"):
        powerup.readings(*record(hold=4))


def test_a_zero_trim_is_the_same_with_either_sign():
    settled = {"trim_code": 3, "ctrim_codes": [32, 0, 33, 1, 0, 0, 0, 0]}
    ramped = {"trim_code": 3, "ctrim_codes": [0, 32, 1, 33, 0, 0, 0, 0]}
    changes = [a != b for a, b in zip(powerup.trims(settled), powerup.trims(ramped))]
    assert changes == [False, False, False, True, True] + [False] * 4
