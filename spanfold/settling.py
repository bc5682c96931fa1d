# =============================================================================
# settling.py     Code steps of a bus and settling after each
# =============================================================================

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class CodeStep:
    time: float              # s, first bit crossing of the step
    before: int
    after: int


# -----------------------------------------------------------------------------
# Bus steps
# -----------------------------------------------------------------------------

def bus_codes(bits, level):
    """Code of every sample of a bus whose columns hold the bits, MSB first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] == 0:
        raise ValueError("bits must be a 2-D array, one column a bit")
    weights = 1 << np.arange(bits.shape[1] - 1, -1, -1)
    return (bits > level).astype(int) @ weights


def rising_and_falling(time, signal, level):
    """Times at which signal crosses level, linearly interpolated."""
    above = signal > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_steps(time, bits, level, merge=1e-9):
    """Every change of the bus code. Bit crossings closer than merge (s) to
    the one before belong to one step, which starts at its first crossing."""
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if time.ndim != 1 or bits.shape[0] != time.size or time.size < 2:
        raise ValueError("time and bits differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(bits))):
        raise ValueError("time or bits hold a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from sample to sample")
    codes = bus_codes(bits, level)
    crossings = np.sort(np.concatenate(
        [rising_and_falling(time, bits[:, j], level)
         for j in range(bits.shape[1])]))

    groups = []
    for crossing in crossings:
        if groups and crossing - groups[-1][-1] < merge:
            groups[-1].append(crossing)
        else:
            groups.append([crossing])

    steps = []
    for group in groups:
        first = max(np.searchsorted(time, group[0], side="left") - 1, 0)
        last = np.searchsorted(time, group[-1], side="right")
        if last >= time.size:
            raise ValueError("the record ends inside a code step")
        before, after = int(codes[first]), int(codes[last])
        if before != after:
            steps.append(CodeStep(float(group[0]), before, after))
    return steps


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def settling_time(time, signal, start, end, initial, final, band=0.1,
                  hold=0.25, lead=0.0):
    """Time (s) from start until signal stays within band times the step
    (final - initial) of final, up to end.

    The signal must sit within the band of initial lead (s) before start, and
    must have
    settled before the last hold share of the window, else the step or its
    settled values do not match the record and ValueError is raised."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    step = float(final) - float(initial)
    if not np.isfinite(step) or step == 0:
        raise ValueError("initial and final values give no step")
    if not end > start:
        raise ValueError("the window ends before it starts")
    if time.shape != signal.shape or np.any(np.diff(time) <= 0):
        raise ValueError("time must rise and match the signal in length")
    window = (time > start) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise ValueError("fewer than three samples in the window")
    at_start = np.interp(start, time, signal)
    before = np.interp(start - lead, time, signal)
    t = np.concatenate(([start], time[window]))
    y = np.concatenate(([at_start], signal[window]))
    if not np.all(np.isfinite(y)):
        raise ValueError("signal holds a value that is not finite")
    limit = band * abs(step)
    if abs(before - initial) > limit:
        raise ValueError(f"signal at the step is {before:.6g}, not the "
                         f"settled {initial:.6g}")

    outside = np.flatnonzero(np.abs(y - final) > limit)
    last = outside[-1]
    if last == t.size - 1 or t[last + 1] > end - hold * (end - start):
        raise ValueError(f"signal not settled to {final:.6g} within "
                         f"{(1 - hold) * (end - start) * 1e9:.0f} ns")
    edge = final + np.sign(y[last] - final) * limit
    fraction = (y[last] - edge) / (y[last] - y[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)
