# =============================================================================
# test_ripple.py  Supply ripple referral to the input
# =============================================================================

import numpy as np
import pytest

from spanfold.ripple import refer_ripple


def test_referral_divides_by_gain():
    result = refer_ripple([2e-3, 1e-3, 6e-3], [4.0, 0.5, 2.0])
    assert np.allclose(result.input_mv, [0.5, 2.0, 3.0])
    assert result.worst_mv == pytest.approx(3.0)
    assert result.worst_index == 2
    assert result.worst_lsb == pytest.approx(3.0 / 12.5)


@pytest.mark.parametrize("ripple, gain, worst_index", [
    ([4e-3, 1e-3, 1e-3], [1.0, 1.0, 2.0], 0),
    ([1e-3, 1e-3, 4e-3], [2.0, 1.0, 1.0], 2),
])
def test_worst_path_in_either_order(ripple, gain, worst_index):
    result = refer_ripple(ripple, gain)
    assert result.worst_index == worst_index
    assert result.worst_mv == pytest.approx(4.0)


def test_amplitude_is_doubled_to_peak_to_peak():
    result = refer_ripple([1e-3], [2.0], amplitude=True)
    assert result.input_mv[0] == pytest.approx(1.0)


@pytest.mark.parametrize("ripple, gain", [
    ([1e-3, 1e-3], [1.0, 0.0]),
    ([1e-3, 1e-3], [1.0, -2.0]),
    ([1e-3, np.nan], [1.0, 1.0]),
    ([1e-3, 1e-3], [1.0, np.nan]),
    ([1e-3, 1e-3], [1.0]),
    ([], []),
    ([-1e-3], [1.0]),
])
def test_bad_input_raises(ripple, gain):
    with pytest.raises(ValueError):
        refer_ripple(ripple, gain)
