"""Post-processing of the residual bench: residual, reset release and filter capacitor recovery."""

import numpy as np

from tidypulse.bench import (PEAK_ROW, edges, fail, figure, load_run, main_guard, run_dir,
                             value_at, value_before)
from tidypulse.measure import find_pulses, residual, window_ends

TRIGGERS = 8
SPIKE_SPAN = 0.5e-9


def main():
    time, diff, triggers, waves = load_run(run_dir() / "residual.txt")
    # the run stops just after the edge of one more trigger, which closes the last window
    if len(triggers) < TRIGGERS:
        fail(f"{len(triggers)} triggers in the run, {TRIGGERS} expected")
    triggers = triggers[:TRIGGERS]
    pulses = find_pulses(time, diff, triggers, PEAK_ROW)

    worst, windows = residual(time, diff, triggers)
    figure("residual_mv", worst * 1e3)
    for index, value in enumerate(windows, start=1):
        figure(f"window{index}_mv", value * 1e3)
    measured = triggers[-len(windows):]
    figure("width_min_ns", min(pulse.width for pulse in pulses[-len(windows):]) * 1e9)

    # release of the reset pair in each measured window: the first fall of RS to 90% after
    # its last close in that period, which may lie beyond the next trigger; the 90% level is
    # passed before RS's own charge reaches the outputs
    rs = waves["v(xdut.rs)"]
    vdd = float(np.max(waves["v(trig)"]))
    closes = edges(time, rs, 0.5 * vdd, rising=True)
    releases = edges(time, rs, 0.9 * vdd, rising=False)
    ends = window_ends(time, triggers)[-len(windows):]
    found = []
    for trigger, end in zip(measured, ends):
        close = closes[(closes > trigger) & (closes < end)]
        if len(close) == 0:
            fail(f"RS does not close after the trigger at {trigger * 1e9:.2f} ns")
        after = releases[releases > close[-1]]
        # still closed as the run ends: the end is a lower bound of the release
        found.append((trigger, float(after[0]) if len(after) else float(time[-1])))
    figure("rs_release_ns", max(release - trigger for trigger, release in found) * 1e9)

    # the differential spike of the last release inside the run and the step that it leaves
    # at 9 ns
    inside = [(trigger, release) for trigger, release in found if release < time[-1] - SPIKE_SPAN]
    if not inside:
        fail("no release of RS inside the run")
    last, release = inside[-1]
    before = value_before(time, diff, release, span=0.1e-9)
    select = (time >= release) & (time <= release + SPIKE_SPAN)
    figure("release_spike_mv", float(np.max(np.abs(diff[select] - before))) * 1e3)
    figure("release_step_mv", (value_at(time, diff, last + 9e-9) - before) * 1e3)

    # filter capacitor voltage at the last release against its value before that pulse
    errors = {}
    for side, plate, output in (("p", "v(xdut.xcore.pu)", "v(outp)"),
                                ("n", "v(xdut.xcore.pd)", "v(outn)")):
        voltage = waves[plate] - waves[output]
        start = value_before(time, voltage, last)
        errors[side] = value_at(time, voltage, release) - start
        figure(f"cap_{side}_before_v", start, 6)
        figure(f"cap_{side}_release_error_mv", errors[side] * 1e3)
    figure("cap_release_difference_mv", (errors["p"] - errors["n"]) * 1e3)


if __name__ == "__main__":
    main_guard(main)
