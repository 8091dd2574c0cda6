"""Post-processing of the early-trigger bench: RS closes in the periods of triggers that found the release timer running."""

import numpy as np

from tidypulse.bench import edges, fail, figure, load_run, main_guard, run_dir, value_at
from tidypulse.measure import window_ends


def main():
    time, _, triggers, waves = load_run(run_dir() / "earlytrigger.txt")
    vdd = float(np.max(waves["v(trig)"]))
    level = 0.5 * vdd
    rises = edges(time, waves["v(xdut.edge)"], level, rising=True)
    closes = edges(time, waves["v(xdut.rs)"], level, rising=True)

    # ARM is low from EDGE until the release timer trips, so a low ARM as EDGE rises means
    # the timer of the last pulse was still running
    stale, reclosed = 0, 0
    for trigger, end in zip(triggers, window_ends(time, triggers)):
        edge = rises[(rises > trigger) & (rises < end)]
        if len(edge) != 1:
            fail(f"{len(edge)} EDGE pulses after the trigger at {trigger * 1e9:.2f} ns, one expected")
        if value_at(time, waves["v(xdut.xswitch.arm)"], edge[0]) < level:
            stale += 1
            reclosed += int(np.count_nonzero((closes > edge[0]) & (closes < end)))
    if stale == 0:
        fail("no trigger found the release timer running")
    figure("stale_triggers", stale)
    figure("reclosed_pulses", reclosed)


if __name__ == "__main__":
    main_guard(main)
