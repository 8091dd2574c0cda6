"""Post-processing of the function bench: pulse count, common mode and reset timing."""

import numpy as np

from tidypulse.bench import (PEAK_ROW, edges, fail, figure, load_run, main_guard, run_dir,
                             value_at, value_before)
from tidypulse.measure import bad_pulses, scan


def main():
    time, diff, triggers, waves = load_run(run_dir() / "function.txt")
    if len(triggers) != 16:
        fail(f"{len(triggers)} triggers in the run, 16 expected")
    figure("bad_pulses", bad_pulses(time, diff, triggers, PEAK_ROW))

    # common mode and both output baselines against VDD/3 before every trigger
    error = 0.0
    for trigger in triggers:
        target = value_before(time, waves["v(vdd)"], trigger) / 3
        for name in ("v(xdut.vcm)", "v(outp)", "v(outn)"):
            error = max(error, abs(value_before(time, waves[name], trigger) - target))
    figure("cm_error_mv", error * 1e3)

    # reset pair: close and release after each trigger, on-time between them; the first
    # trigger follows the operating point rather than a pulse, so RS may already be closed
    # there and open at its EDGE, which is a second release in that window
    level = 0.5 * float(np.max(waves["v(vdd)"]))
    closes = edges(time, waves["v(xdut.rs)"], level, rising=True)
    releases = edges(time, waves["v(xdut.rs)"], level, rising=False)
    _, pulses = scan(time, diff, triggers, PEAK_ROW)
    close_delays, release_delays, on_times, left = [], [], [], []
    for trigger, pulse in list(zip(triggers, pulses))[1:]:
        close = closes[(closes > trigger) & (closes < trigger + 10e-9)]
        release = releases[(releases > trigger) & (releases < trigger + 10e-9)]
        if len(close) != 1 or len(release) != 1 or release[0] < close[0]:
            fail(f"trigger at {trigger * 1e9:.2f} ns: RS does not close and release once")
        close_delays.append(close[0] - trigger)
        release_delays.append(release[0] - trigger)
        on_times.append(release[0] - close[0])
        if pulse is not None:
            left.append((value_at(time, diff, close[0]) - pulse.baseline) / pulse.amplitude)
    figure("rs_close_ns", max(close_delays) * 1e9)
    figure("rs_release_ns", max(release_delays) * 1e9)
    figure("rs_on_ns", min(on_times) * 1e9)
    if left:
        figure("rs_close_envelope_pct", max(abs(value) for value in left) * 100)


if __name__ == "__main__":
    main_guard(main)
