"""Post-processing of the residual bench: residual and filter capacitor recovery."""

import numpy as np

from tidypulse.bench import (PEAK_ROW, edges, fail, figure, load_run, main_guard, run_dir,
                             value_at, value_before)
from tidypulse.measure import find_pulses, residual


def main():
    time, diff, triggers, waves = load_run(run_dir() / "residual.txt")
    # the run stops just after the edge of a 17th trigger, which closes the last window
    if len(triggers) < 16:
        fail(f"{len(triggers)} triggers in the run, 16 expected")
    triggers = triggers[:16]
    find_pulses(time, diff, triggers, PEAK_ROW)

    worst, windows = residual(time, diff, triggers)
    figure("residual_mv", worst * 1e3)
    for index, value in enumerate(windows, start=1):
        figure(f"window{index}_mv", value * 1e3)

    # filter capacitor voltage at the last release against its value before that pulse,
    # taken where RS has fallen to 90% so that the release's own charge is not yet in it
    rs = waves["v(xdut.rs)"]
    vdd = float(np.max(waves["v(trig)"]))
    releases = edges(time, rs, 0.9 * vdd, rising=False)
    last = triggers[-1]
    after = releases[(releases > last) & (releases < last + 10e-9)]
    if len(after) != 1:
        fail(f"{len(after)} releases of RS after the last trigger, one expected")
    errors = {}
    for side, plate, output in (("p", "v(xdut.xcore.pu)", "v(outp)"),
                                ("n", "v(xdut.xcore.pd)", "v(outn)")):
        voltage = waves[plate] - waves[output]
        before = value_before(time, voltage, last)
        errors[side] = value_at(time, voltage, after[0]) - before
        figure(f"cap_{side}_before_v", before, 6)
        figure(f"cap_{side}_release_error_mv", errors[side] * 1e3)
    figure("cap_release_difference_mv", (errors["p"] - errors["n"]) * 1e3)


if __name__ == "__main__":
    main_guard(main)
