"""Pulse, width and residual measurement on the differential output OUTP - OUTN.

Every trigger owns the window from its rising edge to the next one. A pulse is a run
of samples more than half the peak row away from the baseline, on the side given by
the sign, where the baseline is the mean over the 0.3 ns just before the trigger. A
window must hold exactly one such run and no run of the other sign.
"""

from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    """The waveform does not show what the measurement needs."""


BASELINE_SPAN = 0.3e-9


@dataclass
class Pulse:
    trigger: float
    baseline: float
    peak: float
    amplitude: float
    peak_time: float
    width: float


@dataclass
class Window:
    trigger: float
    end: float
    runs: int
    wrong_runs: int
    problem: str = ""


def trigger_times(time, trig, min_swing=0.5):
    """Rising crossings of the trigger through the middle of its swing."""
    low, high = float(np.min(trig)), float(np.max(trig))
    if high - low < min_swing:
        raise MeasurementError(f"trigger swings {high - low:.3f} V, no edge found")
    level = 0.5 * (low + high)
    above = trig > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        raise MeasurementError("no rising trigger edge")
    fraction = (level - trig[index]) / (trig[index + 1] - trig[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_ends(time, triggers):
    """End of each trigger's window: the next trigger, or one period after the last."""
    triggers = np.asarray(triggers, dtype=float)
    if len(triggers) > 1:
        period = float(np.median(np.diff(triggers)))
        ends = np.append(triggers[1:], triggers[-1] + period)
    else:
        ends = np.array([time[-1]])
    return np.minimum(ends, time[-1])


def _runs(mask):
    """Start and stop indices (stop exclusive) of the True runs of a boolean array."""
    padded = np.concatenate(([False], mask, [False])).astype(np.int8)
    change = np.diff(padded)
    return list(zip(np.nonzero(change == 1)[0], np.nonzero(change == -1)[0]))


def _baseline(time, diff, trigger):
    select = (time >= trigger - BASELINE_SPAN) & (time <= trigger)
    if not np.any(select):
        raise MeasurementError(f"no samples before the trigger at {trigger * 1e9:.3f} ns")
    return float(np.mean(diff[select]))


def _crossing(time, signal, start, step, level):
    """Walk from index start by step until signal falls to level; interpolate the time."""
    index = start
    while 0 <= index + step < len(signal):
        nxt = index + step
        if signal[nxt] <= level:
            fraction = (signal[index] - level) / (signal[index] - signal[nxt])
            return time[index] + fraction * (time[nxt] - time[index])
        index = nxt
    return None


def scan(time, diff, triggers, min_peak, sign=1):
    """Windows with their pulse counts, and pulses where a window holds exactly one."""
    if sign not in (1, -1):
        raise ValueError("sign is 1 or -1")
    if min_peak <= 0:
        raise ValueError("min_peak must be positive")
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    ends = window_ends(time, triggers)

    windows, pulses = [], []
    for trigger, end in zip(triggers, ends):
        baseline = _baseline(time, diff, trigger)
        select = np.nonzero((time >= trigger) & (time < end))[0]
        if len(select) < 3:
            raise MeasurementError(f"window at {trigger * 1e9:.3f} ns has no samples")
        relative = sign * (diff[select] - baseline)
        runs = _runs(relative > 0.5 * min_peak)
        wrong = _runs(relative < -0.5 * min_peak)
        windows.append(Window(float(trigger), float(end), len(runs), len(wrong)))
        if len(runs) != 1 or wrong:
            pulses.append(None)
            continue

        first, stop = runs[0]
        top = select[first] + int(np.argmax(relative[first:stop]))
        amplitude = float(sign * (diff[top] - baseline))
        shape = sign * (diff[select[0]:select[-1] + 1] - baseline)
        local = top - select[0]
        left = _crossing(time[select[0]:], shape, local, -1, 0.5 * amplitude)
        right = _crossing(time[select[0]:], shape, local, 1, 0.5 * amplitude)
        if left is None or right is None:
            windows[-1].problem = "its pulse has no half-maximum edge in the window"
            pulses.append(None)
            continue
        pulses.append(Pulse(float(trigger), baseline, float(sign * diff[top]), amplitude,
                            float(time[top]), right - left))
    return windows, pulses


def find_pulses(time, diff, triggers, min_peak, sign=1):
    """Exactly one pulse of the right sign per trigger, or MeasurementError."""
    windows, pulses = scan(time, diff, triggers, min_peak, sign)
    for window, pulse in zip(windows, pulses):
        if pulse is None and window.problem:
            raise MeasurementError(f"trigger at {window.trigger * 1e9:.3f} ns: {window.problem}")
        if pulse is None:
            raise MeasurementError(
                f"trigger at {window.trigger * 1e9:.3f} ns: {window.runs} pulses of the right sign "
                f"and {window.wrong_runs} of the other, exactly one of the right sign expected")
    return pulses


def bad_pulses(time, diff, triggers, min_peak, sign=1):
    """Triggers without exactly one pulse of the right sign, plus spurious pulses.

    Spurious pulses are extra runs of the right sign, runs of the other sign, and
    runs of either sign before the first trigger.
    """
    windows, _ = scan(time, diff, triggers, min_peak, sign)
    count = 0
    for window in windows:
        count += window.runs == 0
        count += max(window.runs - 1, 0) + window.wrong_runs
    time = np.asarray(time, dtype=float)
    before = time < triggers[0] - BASELINE_SPAN
    if np.any(before):
        early = np.asarray(diff, dtype=float)[before]
        count += len(_runs(np.abs(early - early[0]) > 0.5 * min_peak))
    return count


def residual(time, diff, triggers, start=9e-9, count=4):
    """Largest |OUTP - OUTN| from start after each of the last count triggers to the next.

    Returns the worst window's value and the value of each window, oldest first.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    triggers = np.asarray(triggers, dtype=float)
    if len(triggers) < count + 1:
        raise MeasurementError(f"{len(triggers)} triggers, at least {count + 1} needed")
    period = float(np.median(np.diff(triggers)))
    if start >= period:
        raise MeasurementError("residual window starts after the next trigger")

    values = []
    for index in range(len(triggers) - count, len(triggers)):
        begin = triggers[index] + start
        end = triggers[index + 1] if index + 1 < len(triggers) else triggers[index] + period
        if end > time[-1] + 1e-12:
            raise MeasurementError(f"waveform ends at {time[-1] * 1e9:.3f} ns, before the window end {end * 1e9:.3f} ns")
        select = (time >= begin) & (time < end)
        if np.count_nonzero(select) < 3:
            raise MeasurementError(f"residual window at {begin * 1e9:.3f} ns has too few samples")
        values.append(float(np.max(np.abs(diff[select]))))
    return max(values), values
