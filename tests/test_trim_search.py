# =============================================================================
# test_trim_search.py     Trim search and calibration decisions
# =============================================================================

import numpy as np
import pytest

from spanfold import deck, trim_search


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("target", range(2, 16))
def test_search_finds_code_below_target(target):
    code, rail, trials = trim_search.search_trim(lambda trial: trial < target)
    assert code == target - 1
    assert not rail
    assert [trial for trial, _ in trials][0] == 0b1000
    assert len(trials) == 4


@pytest.mark.parametrize("verdict", [True, False])
def test_rails_restore_middle_code(verdict):
    code, rail, trials = trim_search.search_trim(lambda trial: verdict)
    assert code == 0b1000
    assert rail
    expected = [0b1000, 0b1100, 0b1110, 0b1111] if verdict else \
        [0b1000, 0b0100, 0b0010, 0b0001]
    assert [trial for trial, _ in trials] == expected


def test_search_on_comparator_model():
    # comparator 1 threshold rises 0.2 mV a code from -1.5 mV at code 0,
    # the calibration input sits at 0, so codes up to 7 decide 1
    def decide(code):
        return trim_search.calibration_decision(0.0 - (-1.5e-3 + 0.2e-3 * code),
                                             0.0)
    code, rail, _ = trim_search.search_trim(decide)
    assert (code, rail) == (7, False)


@pytest.mark.parametrize("garbled", [None, 0.7, "1", np.float64(1.0)])
def test_search_rejects_garbled_decision(garbled):
    with pytest.raises(TypeError):
        trim_search.search_trim(lambda trial: garbled)


@pytest.mark.parametrize("output", [np.nan, np.inf])
def test_decision_rejects_garbled_output(output):
    with pytest.raises(ValueError):
        trim_search.calibration_decision(output, 1e-3)


def test_decision_adds_latch_offset():
    assert trim_search.calibration_decision(1e-3, 0.0)
    assert not trim_search.calibration_decision(1e-3, -2e-3)


def test_trim_levels():
    levels = deck.trim_levels(0b1001, 1.8)
    assert levels == {"vtrim0": 1.8, "vtrim1": 0.0, "vtrim2": 0.0,
                      "vtrim3": 1.8}
    with pytest.raises(ValueError):
        deck.trim_levels(16, 1.8)
