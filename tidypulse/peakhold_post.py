"""Post-processing of the peak-hold bench: held value against the true peak at the pins."""

import numpy as np

from tidypulse.bench import PEAK_ROW, edges, fail, figure, load_run, main_guard, run_dir, value_before
from tidypulse.measure import find_pulses

BURST = 32


def main():
    time, diff, triggers, waves = load_run(run_dir() / "peakhold.txt")
    level = 0.5 * float(np.max(waves["v(phclr)"]))
    cleared = edges(time, waves["v(phclr)"], level, rising=False)
    if len(cleared) != 1:
        fail("PHCLR does not fall once")
    burst = triggers[triggers > cleared[0]]
    if len(burst) != BURST:
        fail(f"{len(burst)} triggers after PHCLR, {BURST} expected")

    pulses = find_pulses(time, diff, burst, PEAK_ROW)
    true_peak = max(pulse.peak for pulse in pulses)
    end = burst[-1] + float(np.median(np.diff(burst))) - 1e-9
    held = value_before(time, waves["v(atp)"] - waves["v(atn)"], end, span=1e-9)

    figure("true_peak_mv", true_peak * 1e3)
    figure("held_mv", held * 1e3)
    figure("error_pct", abs(held - true_peak) / true_peak * 100)


if __name__ == "__main__":
    main_guard(main)
