"""Post-processing of the function bench: pulse count, common mode, reset timing and the lobe before each pulse."""

import numpy as np

from tidypulse.bench import (PEAK_ROW, edges, fail, figure, load_run, main_guard, run_dir,
                             value_at, value_before)
from tidypulse.measure import bad_pulses, scan

BURST = 16


def closed_spans(time, rs, clamp, triggers, level):
    """RS close, CLAMP close and RS release after each trigger, one each or a failure."""
    rs_close = edges(time, rs, level, rising=True)
    rs_open = edges(time, rs, level, rising=False)
    clamp_close = edges(time, clamp, level, rising=True)
    spans = []
    for trigger in triggers:
        found = [times[(times > trigger) & (times < trigger + 10e-9)]
                 for times in (rs_close, clamp_close, rs_open)]
        if any(len(times) != 1 for times in found) or found[2][0] < found[0][0]:
            fail(f"trigger at {trigger * 1e9:.2f} ns: RS and CLAMP do not close once before RS releases")
        spans.append(tuple(float(times[0]) for times in found))
    return spans


def main():
    time, diff, triggers, waves = load_run(run_dir() / "function.txt")
    if len(triggers) != BURST:
        fail(f"{len(triggers)} triggers in the run, {BURST} expected")
    figure("bad_pulses", bad_pulses(time, diff, triggers, PEAK_ROW))

    # common mode and both output baselines against VDD/3 before every trigger
    error = 0.0
    for trigger in triggers:
        target = value_before(time, waves["v(vdd)"], trigger) / 3
        for name in ("v(xdut.vcm)", "v(outp)", "v(outn)"):
            error = max(error, abs(value_before(time, waves[name], trigger) - target))
    figure("cm_error_mv", error * 1e3)

    # reset timing; the on-time counts only while RS and CLAMP are both closed
    level = 0.5 * float(np.max(waves["v(vdd)"]))
    spans = closed_spans(time, waves["v(xdut.rs)"], waves["v(xdut.clamp)"], triggers, level)
    figure("rs_close_ns", max(close - trigger for trigger, (close, _, _) in zip(triggers, spans)) * 1e9)
    figure("rs_release_ns", max(release - trigger for trigger, (_, _, release) in zip(triggers, spans)) * 1e9)
    figure("clamp_lag_ns", max(clamp - close for close, clamp, _ in spans) * 1e9)
    figure("rs_on_ns", min(release - max(close, clamp) for close, clamp, release in spans) * 1e9)

    # envelope left as RS starts to close (10% of its swing, before its own edge couples into
    # the outputs), and the wrong-sign lobe between each trigger and its peak
    starts = edges(time, waves["v(xdut.rs)"], 0.2 * level, rising=True)
    _, pulses = scan(time, diff, triggers, PEAK_ROW)
    left, lobes = [], []
    for pulse, (close, _, _) in zip(pulses, spans):
        if pulse is None:
            continue
        start = starts[(starts > pulse.trigger) & (starts <= close)]
        if len(start) != 1:
            fail(f"trigger at {pulse.trigger * 1e9:.2f} ns: RS does not start to close once")
        left.append(abs(value_at(time, diff, start[0]) - pulse.baseline) / pulse.amplitude)
        select = (time >= pulse.trigger) & (time <= pulse.peak_time)
        lobes.append(max(0.0, pulse.baseline - float(np.min(diff[select]))) / pulse.amplitude)
    if not left:
        fail("no good pulse in the burst")
    figure("rs_close_envelope_pct", max(left) * 100)
    figure("wrong_lobe_pct", max(lobes) * 100)


if __name__ == "__main__":
    main_guard(main)
