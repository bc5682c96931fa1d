# =============================================================================
# ripple.py       Supply ripple referred to the converter input
# =============================================================================

from dataclasses import dataclass

import numpy as np

from spanfold.codes import LSB


@dataclass(frozen=True)
class RippleReferral:
    """Input-referred ripple of every threshold path, mV peak-to-peak."""

    input_mv: np.ndarray
    worst_mv: float
    worst_index: int

    @property
    def worst_lsb(self):
        return self.worst_mv / (LSB * 1e3)


def refer_ripple(node_ripple, gain, amplitude=False):
    """Refer comparator-input ripple back to the input Vd.

    node_ripple holds the ripple (V) that the supply ripple leaves at each
    path's comparator input, peak-to-peak unless amplitude=True, and gain the
    path's differential gain (V/V) from Vd to that node. Every path's result
    is node_ripple / gain in mV peak-to-peak, and the worst is the largest.
    """
    ripple = np.asarray(node_ripple, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if ripple.ndim != 1 or ripple.size == 0:
        raise ValueError("node_ripple must be a non-empty 1-D sequence")
    if gain.shape != ripple.shape:
        raise ValueError("node_ripple and gain differ in length")
    if not (np.all(np.isfinite(ripple)) and np.all(np.isfinite(gain))):
        raise ValueError("node_ripple or gain contains NaN or infinity")
    if np.any(gain <= 0):
        raise ValueError("every path gain must be positive")
    if np.any(ripple < 0):
        raise ValueError("ripple must not be negative")

    scale = 2.0 if amplitude else 1.0
    input_mv = scale * ripple / gain * 1e3
    worst_index = int(np.argmax(input_mv))
    return RippleReferral(input_mv=input_mv,
                          worst_mv=float(input_mv[worst_index]),
                          worst_index=worst_index)
