# =============================================================================
# trim_search.py     Folder B trim search on the calibration input
# =============================================================================

import numpy as np

from spanfold.deck import TRIM_BITS, fine_node, preamp_output, set_trim


def calibration_decision(output, offset):
    """Comparator 1 at the calibration input: True when the input lies above
    its threshold."""
    total = float(output) + float(offset)
    if not np.isfinite(total):
        raise ValueError("comparator output or offset is not finite")
    return total > 0


def comparator1_at_calibration(session, code, vddd):
    """Preamplifier output (V) of fine comparator 1 on the calibration
    input, trim at code. cal_en must be high."""
    set_trim(session, code, vddd)
    session.send("op")
    return session.point([preamp_output(fine_node(1))])[0]


def search_trim(decide, bits=TRIM_BITS):
    """Successive approximation from the MSB as the logic runs it.

    decide(code) is True to keep the trial bit. Returns (code, rail, trials),
    where a search ending at all zeros or all ones gives the middle code."""
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        verdict = decide(trial)
        if not isinstance(verdict, (bool, np.bool_)):
            raise TypeError(f"decision for {trial:04b} is not a bool")
        trials.append((trial, bool(verdict)))
        if verdict:
            code = trial
    rail = code in (0, (1 << bits) - 1)
    return (1 << bits - 1 if rail else code), rail, trials
