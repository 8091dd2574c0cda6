"""Python model of tidypulse: the envelope, the DC block with its reset, jitter and the 100 MHz line.

Voltages are taken against VCM, currents flow into the node named, and times count from the
trigger's half-swing crossing. Each side of the DC block is two nodes: the shaper output (PU or
PD) with its own capacitance and the shaper's current, and the output (OUTP or OUTN) with the
filter resistor and the load, joined by the filter capacitor.
"""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

FWHM_PER_SIGMA = 2.0 * np.sqrt(2.0 * np.log(2.0))


# envelope

def amplitude(current, resistance):
    """Envelope amplitude of one side: the starved current into the filter resistor."""
    return current * resistance


def ramp_time(swing, slope):
    """Time for the triangle to ramp through a swing at its slope, the bank's I/C."""
    return swing / slope


def gaussian(time, center, width, peak):
    """Gaussian pulse of a given width at half maximum."""
    sigma = width / FWHM_PER_SIGMA
    return peak * np.exp(-0.5 * ((np.asarray(time) - center) / sigma) ** 2)


def width_at_half(time, wave):
    """Width at half maximum of the largest positive pulse of a sampled waveform."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    top = int(np.argmax(wave))
    half = 0.5 * wave[top]
    left = top
    while left > 0 and wave[left - 1] > half:
        left -= 1
    right = top
    while right < len(wave) - 1 and wave[right + 1] > half:
        right += 1
    if left == 0 or right == len(wave) - 1:
        raise ValueError("pulse has no half-maximum edge")
    start = np.interp(half, [wave[left - 1], wave[left]], [time[left - 1], time[left]])
    stop = np.interp(half, [wave[right + 1], wave[right]], [time[right + 1], time[right]])
    return stop - start


# first-order high pass of the DC block

def high_pass(time, signal, tau):
    """First-order high pass with time constant tau of a piecewise-linear signal, from rest."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    output = np.zeros_like(signal)
    output[0] = 0.0
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        decay = np.exp(-step / tau)
        slope = (signal[index] - signal[index - 1]) / step
        output[index] = output[index - 1] * decay + slope * tau * (1.0 - decay)
    return output


def pulse_tail(after, area, tau):
    """High-pass output a time after a short pulse of a given area (volt-seconds) has passed."""
    return -area / tau * np.exp(-np.asarray(after) / tau)


def periodic_tail(after, area, tau, period):
    """Sum of the tails of every earlier pulse of a periodic train, in its steady state."""
    return pulse_tail(after, area, tau) / (1.0 - np.exp(-period / tau))


def periodic_state(transition, forced):
    """Steady state x = transition x + forced of a linear periodic system: the summed series."""
    size = len(forced)
    return np.linalg.solve(np.eye(size) - transition, forced)


# reset pair and release

def reset_left(voltage, on_time, r_on, r_clamp, capacitance):
    """Voltage left on a filter capacitor after the pair and clamp have discharged it."""
    return voltage * np.exp(-on_time / ((r_on + r_clamp) * capacitance))


def release_step(charge_p, charge_n, capacitance_p, capacitance_n):
    """Differential step that the release leaves: each side's injected charge over its capacitance."""
    return charge_p / capacitance_p - charge_n / capacitance_n


# jitter

def jitter(noises, slopes):
    """Quadrature sum of each stage's output noise over its slope."""
    noises = np.asarray(noises, dtype=float)
    slopes = np.abs(np.asarray(slopes, dtype=float))
    return float(np.sqrt(np.sum((noises / slopes) ** 2)))


# spectral line

def line(time, wave, period, start=0.0, stop=None):
    """Amplitude of the first harmonic of a periodic waveform, kept only from start to stop in its period.

    The waveform covers one period from time 0; outside the kept span it counts as zero.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    stop = period if stop is None else stop
    kept = np.where((time >= start) & (time < stop), wave, 0.0)
    phasor = kept * np.exp(-2j * np.pi * time / period)
    return float(2.0 / period * np.abs(np.trapezoid(phasor, time)))


def rejection_db(window_line, train_line):
    """How far the window's line lies below the train's, in dB."""
    return float(20.0 * np.log10(train_line / window_line))


# side of the DC block

@dataclass
class Filter:
    """Lumped DC block of one side, from the small-signal fit of the drawn core."""
    r: float
    c: float
    c_out: float
    c_pu: float
    g_rest: float
    r_clamp: float
    r_on: float


def side_admittance(omega, r, c, c_out, g_pu, c_pu, g_out=0.0):
    """Admittance at the output: R and the load, and C in series with the shaper output node."""
    s = 1j * np.asarray(omega)
    return 1.0 / r + g_out + s * c_out + 1.0 / (1.0 / (s * c) + 1.0 / (g_pu + s * c_pu))


@dataclass
class Timing:
    """Switch events of one period, from the trigger."""
    clamp_open: float
    close: float
    clamp_close: float
    release: float


class Shaper:
    """Current that the shaper puts into its output node, tabulated on time and output level."""

    def __init__(self, time, levels, currents, level_step=None):
        self.time = np.asarray(time, dtype=float)
        self.levels = np.asarray(levels, dtype=float)
        self.currents = np.asarray(currents, dtype=float)
        if level_step:
            # resampled along the level with a monotone cubic, because the current bends sharply
            # where the junctions start to conduct and a straight line between levels overshoots
            fine = np.arange(self.levels[0], self.levels[-1] + 0.5 * level_step, level_step)
            fine[-1] = self.levels[-1]
            self.currents = PchipInterpolator(self.levels, self.currents, axis=0)(fine)
            self.levels = fine

    def current(self, moment, level):
        """Bilinear interpolation, held at the ends of both axes."""
        time, levels = self.time, self.levels
        moment = min(max(moment, time[0]), time[-1])
        level = min(max(level, levels[0]), levels[-1])
        i = min(int(np.searchsorted(time, moment, side="right")) - 1, len(time) - 2)
        j = min(int(np.searchsorted(levels, level, side="right")) - 1, len(levels) - 2)
        u = (moment - time[i]) / (time[i + 1] - time[i])
        v = (level - levels[j]) / (levels[j + 1] - levels[j])
        table = self.currents
        return float((1 - u) * ((1 - v) * table[j, i] + v * table[j + 1, i])
                     + u * ((1 - v) * table[j, i + 1] + v * table[j + 1, i + 1]))

    def rest(self, level):
        """Current with the trigger low, which is the rest device alone."""
        return self.current(self.time[0], level)


def side_run(shaper, filt, period, count, reset=None, timing=None, charge=0.0, start=None,
             step=10e-12, idle=False):
    """Waveform of one side over count periods, with the pair and clamp closing when reset is set.

    Returns the time, the shaper node and the output. A release injects charge into the output.
    """
    state = np.zeros(2) if start is None else np.array(start, dtype=float)
    matrix = np.array([[filt.c_pu + filt.c, -filt.c], [-filt.c, filt.c + filt.c_out]])
    inverse = np.linalg.inv(matrix)

    times, nodes, outputs = [], [], []
    for number in range(count):
        offset = number * period
        spans = [(0.0, period, False, False)]
        if reset:
            spans = [(0.0, timing.clamp_open, False, True), (timing.clamp_open, timing.close, False, False),
                     (timing.close, timing.clamp_close, True, False),
                     (timing.clamp_close, timing.release, True, True),
                     (timing.release, period, False, True)]
        for begin, end, pair, clamp in spans:
            g_out = 1.0 / filt.r + (1.0 / filt.r_on if pair else 0.0)
            g_clamp = 1.0 / filt.r_clamp if clamp else 0.0

            def slope(moment, values, g_out=g_out, g_clamp=g_clamp):
                node, output = values
                source = shaper.rest(node) if idle else shaper.current(moment, node)
                currents = np.array([source - g_clamp * node, -g_out * output])
                return inverse @ currents

            if end - begin < step:
                continue
            grid = np.linspace(begin, end, int(np.ceil((end - begin) / step)) + 1)
            result = solve_ivp(slope, (begin, end), state, t_eval=grid, method="LSODA",
                               max_step=step, rtol=1e-7, atol=1e-9)
            if not result.success:
                raise RuntimeError(f"model integration failed: {result.message}")
            times.append(offset + result.t[:-1])
            nodes.append(result.y[0, :-1])
            outputs.append(result.y[1, :-1])
            state = result.y[:, -1]
            if reset and end == timing.release:
                state = state + inverse @ np.array([0.0, charge])
    return np.concatenate(times), np.concatenate(nodes), np.concatenate(outputs), state


def period_map(shaper, filt, period, state, **options):
    return side_run(shaper, filt, period, 1, start=state, **options)[3]


def steady_state(shaper, filt, period, tolerance=1e-6, **options):
    """Periodic steady state of one side: the state at the trigger that one period returns to.

    Each step sums the geometric series of the period map linearised about the last state.
    """
    state = side_run(shaper, filt, period, 4, **options)[3]
    for _ in range(30):
        forced = period_map(shaper, filt, period, state, **options)
        columns = []
        for unit in np.eye(len(state)) * 1e-4:
            columns.append((period_map(shaper, filt, period, state + unit, **options) - forced) / 1e-4)
        transition = np.array(columns).T
        update = periodic_state(transition, forced - transition @ state)
        if np.max(np.abs(update - state)) < tolerance:
            return update
        # steps are limited, because the map bends where the shaper runs out of headroom
        state = state + np.clip(update - state, -0.1, 0.1)
    raise RuntimeError("no periodic steady state within 30 steps")
