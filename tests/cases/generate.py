"""Writes the synthetic waveforms in this folder (wrdata form, as the benches write).

Run from the project's root: python3 tests/cases/generate.py. The files it writes are
committed next to it and must not be edited by hand.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
STEP = 25e-12
PERIOD = 10e-9
FIRST = 2e-9
TRIGGERS = 5
VCM = 0.6
VDD = 1.8
PEAK = 0.300
FWHM = 1.0e-9
DELAY = 1.5e-9
TAIL = 2.0e-3
TAIL_TAU = 50e-9


def timebase():
    return np.arange(0.0, FIRST + TRIGGERS * PERIOD + 0.5e-9, STEP)


def trigger_wave(time):
    wave = np.zeros_like(time)
    for index in range(TRIGGERS):
        start = FIRST + index * PERIOD
        rise = np.clip((time - start + 50e-12) / 100e-12, 0, 1)
        fall = np.clip((time - start - 5e-9 + 50e-12) / 100e-12, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def gaussian(time, centre):
    """Unit Gaussian pulse that starts at its trigger, DELAY before the centre."""
    sigma = FWHM / (2 * np.sqrt(2 * np.log(2)))
    return np.where(time >= centre - DELAY, np.exp(-0.5 * ((time - centre) / sigma) ** 2), 0.0)


def differential(time, peaks, tails):
    """Gaussian pulses plus, from 3 ns after each trigger, a tail equal to tails[k] at 9 ns."""
    diff = np.zeros_like(time)
    for index, (peak, tail) in enumerate(zip(peaks, tails)):
        start = FIRST + index * PERIOD
        diff += peak * gaussian(time, start + DELAY)
        inside = (time >= start + 3e-9) & (time < start + PERIOD)
        diff[inside] += tail * np.exp(-(time[inside] - start - 9e-9) / TAIL_TAU)
    return diff


def write(name, time, trig, outp, outn):
    table = np.column_stack([time, trig, outp, outn])
    header = f" {'time':<20}{'v(trig)':<20}{'v(outp)':<20}{'v(outn)':<20}"
    np.savetxt(HERE / name, table, fmt="%.7e", header=header, comments="")


def main():
    time = timebase()
    trig = trigger_wave(time)
    full = [PEAK] * TRIGGERS
    tails = [TAIL] * TRIGGERS

    diff = differential(time, full, tails)
    write("pulses_tail.txt", time, trig, VCM + diff / 2, VCM - diff / 2)
    write("swapped.txt", time, trig, VCM - diff / 2, VCM + diff / 2)

    flat = np.full_like(time, VCM)
    write("flat.txt", time, trig, flat, flat)

    gap = list(full)
    gap[2] = 0.0
    diff = differential(time, gap, tails)
    write("missing_pulse.txt", time, trig, VCM + diff / 2, VCM - diff / 2)

    decay = 0.3 * np.exp(-time / 5e-9)
    write("decay_only.txt", time, trig, VCM + decay / 2, VCM - decay / 2)

    double = differential(time, full, tails) + PEAK * gaussian(time, FIRST + 3 * PERIOD + 4e-9)
    write("double_pulse.txt", time, trig, VCM + double / 2, VCM - double / 2)

    rising = [TAIL, 0.5e-3, 1.0e-3, 1.5e-3, -2.5e-3]
    diff = differential(time, full, rising)
    write("unequal_last.txt", time, trig, VCM + diff / 2, VCM - diff / 2)
    diff = differential(time, full, rising[:1] + rising[:0:-1])
    write("unequal_first.txt", time, trig, VCM + diff / 2, VCM - diff / 2)

    good = (HERE / "pulses_tail.txt").read_text().splitlines()
    good[700] = good[700][:20] + " nan?" + good[700][25:]
    (HERE / "garbled.txt").write_text("\n".join(good[:1200]) + "\n 3.0e-08 0.1\n")


if __name__ == "__main__":
    main()
