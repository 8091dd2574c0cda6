"""Timing of tp_core's control inputs in the whole circuit, for the bench of the drawn core.

Runs the residual bench on the whole circuit at the corners of tp_core's configuration
(nominal sample), takes one steady-state period of T, RS, RSB, CLAMP and CLAMPB after
a trigger, and writes them as piecewise-linear points to benches/core_timing.json.
"""

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from tidypulse.measure import trigger_times
from tidypulse.waveform import read_wrdata

CONFIG = "signoff/tidypulse.toml"
CORE_LIMITS = Path("signoff/tp_core.limits.toml")
OUT = Path("build/core_timing")
TIMING = Path("benches/core_timing.json")
SIGNALS = {"t": 1e-3, "rs": 5e-3, "rsb": 5e-3, "clamp": 5e-3, "clampb": 5e-3}
PERIOD = 10e-9
LEAD = 0.5e-9
TRIGGER = 5


def simplify(time, value, tolerance):
    """Fewest points whose straight segments stay within tolerance of the waveform."""
    keep = [0]
    start = 0
    while start < len(time) - 1:
        end = start + 2
        while end < len(time):
            line = np.interp(time[start:end + 1], [time[start], time[end]], [value[start], value[end]])
            if np.max(np.abs(line - value[start:end + 1])) > tolerance:
                break
            end += 1
        start = end - 1
        keep.append(start)
    return [[float(time[index]), float(value[index])] for index in keep]


def corner_timing(folder):
    waves = read_wrdata(folder / "residual.txt")
    time = waves["time"]
    triggers = trigger_times(time, waves["v(trig)"])
    start = triggers[TRIGGER] - LEAD
    select = (time >= start) & (time <= start + PERIOD)
    relative = time[select] - triggers[TRIGGER]
    code = re.search(r"^code = (\d+)", (folder / "run.log").read_text(), re.M)
    if code is None:
        raise SystemExit(f"no code in {folder / 'run.log'}")
    signals = {name: simplify(relative, waves[f"v(xdut.{name})"][select], tolerance)
               for name, tolerance in SIGNALS.items()}
    return {"code": int(code.group(1)), "signals": signals}


def main():
    corners = [corner["name"] for corner in tomllib.loads(CORE_LIMITS.read_text())["corner"]]
    result = subprocess.run(["signoff", "sim", CONFIG, "residual", "--corner", ",".join(corners),
                             "--samples", "0", "-j", str(len(corners)), "--out", str(OUT)],
                            capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0:
        print(result.stderr.strip(), file=sys.stderr)
        raise SystemExit(1)
    timing = {
        "generator": "python3 -m tidypulse.core_timing: one period of tp_core's inputs in the whole "
                     "circuit's residual bench, nominal sample, time from the trigger crossing half "
                     "its swing",
        "period_ns": PERIOD * 1e9,
    }
    for corner in corners:
        timing[corner] = corner_timing(OUT / "spec" / "residual" / corner)
    TIMING.write_text(json.dumps(timing, indent=1) + "\n")
    print(f"wrote {TIMING}")


if __name__ == "__main__":
    main()
