# =============================================================================
# test_frontend.py     Trim search, flip search and sweep bookkeeping
# =============================================================================

import numpy as np
import pytest

from spanfold import frontend
from spanfold.codes import LSB


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target", range(2, 16))
def test_search_finds_code_below_target(target):
    code, rail, trials = frontend.search_trim(lambda trial: trial < target)
    assert code == target - 1
    assert not rail
    assert [trial for trial, _ in trials][0] == 0b1000
    assert len(trials) == 4


@pytest.mark.parametrize("verdict", [True, False])
def test_rails_restore_middle_code(verdict):
    code, rail, trials = frontend.search_trim(lambda trial: verdict)
    assert code == 0b1000
    assert rail
    expected = [0b1000, 0b1100, 0b1110, 0b1111] if verdict else \
        [0b1000, 0b0100, 0b0010, 0b0001]
    assert [trial for trial, _ in trials] == expected


def test_search_on_comparator_model():
    # comparator 1 threshold rises 0.2 mV a code from -1.5 mV at code 0,
    # the calibration input sits at 0, so codes up to 7 decide 1
    def decide(code):
        return frontend.calibration_decision(0.0 - (-1.5e-3 + 0.2e-3 * code),
                                             0.0)
    code, rail, _ = frontend.search_trim(decide)
    assert (code, rail) == (7, False)


@pytest.mark.parametrize("garbled", [None, 0.7, "1", np.float64(1.0)])
def test_search_rejects_garbled_decision(garbled):
    with pytest.raises(TypeError):
        frontend.search_trim(lambda trial: garbled)


@pytest.mark.parametrize("output", [np.nan, np.inf])
def test_decision_rejects_garbled_output(output):
    with pytest.raises(ValueError):
        frontend.calibration_decision(output, 1e-3)


def test_decision_adds_latch_offset():
    assert frontend.calibration_decision(1e-3, 0.0)
    assert not frontend.calibration_decision(1e-3, -2e-3)


def test_trim_levels():
    levels = frontend.trim_levels(0b1001, 1.8)
    assert levels == {"vtrim0": 1.8, "vtrim1": 0.0, "vtrim2": 0.0,
                      "vtrim3": 1.8}
    with pytest.raises(ValueError):
        frontend.trim_levels(16, 1.8)


# -----------------------------------------------------------------------------
# Flip search
# -----------------------------------------------------------------------------

def run_search(flip, rising, centre=0.0):
    search = frontend.FlipSearch(centre, rising)
    while not search.done:
        test = search.value()
        search.record(test, bool(test > flip) == rising)
    return search


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("flip_lsb", [-1.3, -0.4, -0.01, 0.02, 0.26, 0.9])
def test_flip_search_brackets_flip(flip_lsb, rising):
    search = run_search(flip_lsb * LSB, rising)
    assert abs(search.place() - flip_lsb * LSB) <= \
        frontend.RESOLUTION * LSB / 2 + 1e-12
    assert len(search.tests) <= 10


def test_flip_search_small_offset_takes_three_decisions():
    assert len(run_search(0.1 * LSB, True).tests) == 3


def test_flip_search_gives_up_beyond_reach():
    with pytest.raises(frontend.SimulationError):
        run_search(3 * LSB, True)


def test_flip_search_rejects_contradicting_decisions():
    search = frontend.FlipSearch(0.0, True)
    search.record(0.0, True)
    search.record(-0.25 * LSB, False)
    search.record(-0.2 * LSB, True)
    with pytest.raises(frontend.SimulationError):
        search.record(-0.1 * LSB, False)


def test_latch_offset_moves_threshold_by_slope():
    fine = frontend.ideal_vd(np.arange(1, 64))
    slope = np.where(np.arange(1, 64) % 2, 8.0, -4.0)
    crossings = frontend.Crossings(fine, slope, np.zeros(7), np.ones(7),
                                   np.zeros(63))
    offsets = np.zeros(8)
    offsets[1] = 0.1 * LSB * 8.0
    moved = frontend.with_latch_offsets(crossings, offsets)
    shift = (moved - fine) / LSB
    assert shift[32] == pytest.approx(-0.1)
    assert np.count_nonzero(shift) == 8


# -----------------------------------------------------------------------------
# Sweep bookkeeping
# -----------------------------------------------------------------------------

def test_both_directions_cancels_lag():
    up = np.linspace(-0.44, 0.44, 400)
    vd = np.concatenate([up, up[::-1][1:]])
    lag = 0.3e-3
    shifted = np.concatenate([up - lag, up[::-1][1:] + lag])
    output = 5 * np.sin(np.pi * (shifted / LSB + 32 - 3) / 8)
    places, slopes, half = frontend.both_directions(
        vd, output, frontend.fine_thresholds(3),
        frontend.fine_directions(frontend.fine_thresholds(3)))
    assert np.allclose(places, frontend.ideal_vd(frontend.fine_thresholds(3)),
                       atol=1e-6)
    assert np.allclose(np.abs(half), lag, atol=1e-6)
    assert np.all(np.abs(slopes) > 0)


def test_missing_crossing_raises():
    vd = np.linspace(-0.44, 0.44, 200)
    with pytest.raises(frontend.SimulationError):
        frontend.match_crossings(vd, np.ones_like(vd), [33], [1])


def test_far_crossing_found_in_its_direction():
    # a rising crossing 3 LSB late, with a falling one nearer the ideal place
    vd = np.linspace(-0.1, 0.1, 2001)
    k = vd / LSB + 32
    output = np.where(k < 34.5, k - 33.5, np.where(k < 35.5, 35.5 - k,
                                                   k - 36))
    places, _ = frontend.match_crossings(vd, output, [33], [1])
    assert places[0] / LSB + 32 == pytest.approx(33.5, abs=1e-6)
    places, _ = frontend.match_crossings(vd, output + 4.0, [33], [1],
                                         window=4.0)
    assert places.size == 1
    with pytest.raises(frontend.SimulationError, match="one crossing"):
        frontend.match_crossings(vd, output - 3.0, [33, 34], [1, 1],
                                 window=8.0)


def test_threshold_owners():
    assert frontend.fine_comparator(33) == 1
    assert frontend.fine_thresholds(0) == [8, 16, 24, 32, 40, 48, 56]
    assert len(frontend.fine_thresholds(5)) == 8
    assert frontend.coarse_thresholds() == [8, 16, 24, 32, 40, 48, 56]


# -----------------------------------------------------------------------------
# Deck text
# -----------------------------------------------------------------------------

def test_deck_fills_missing_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vddd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt preamp vdda vss inp inn tp tn nbias outp "
                       "outn\n.ends preamp\n")
    text, missing = frontend.deck_text("t", str(header), str(netlist), 1.9)
    assert "preamp" not in missing and len(missing) == 11
    # header, netlist, core, the bench sources and one file per missing cell
    assert text.count(".include") == 4 + len(missing)
    assert f".include {frontend.BENCH_SOURCES}" in text
    assert "small_units=1.9" in text
    assert frontend.supply_levels(str(header)) == (1.8, 1.8)


def test_unknown_core_port_stops_deck(tmp_path, monkeypatch):
    core = tmp_path / "core.spice"
    core.write_text(".subckt spanfold_core vdda vss vinp vinn extra\n"
                    "+ params: small_units=1.83\n.ends\n")
    monkeypatch.setattr(frontend, "CORE", str(core))
    with pytest.raises(ValueError, match="extra"):
        frontend.core_instance()
