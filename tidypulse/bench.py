"""Shared pieces of the bench scripts: reading a run's waveform and printing figures."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tidypulse.measure import MeasurementError, trigger_times
from tidypulse.waveform import WaveformError, column, read_wrdata

PEAK_ROW = 0.200
CM_TOLERANCE = 0.020
ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
setcs sourcepath = ( $sourcepath '{root}' )
"""


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    return Path(folder)


def command_bench():
    """Run folder of a command bench, with its .spiceinit, once the tool's variables are there."""
    folder = run_dir()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return folder


def run_deck(folder, name, deck):
    """Write and run one ngspice deck in the run folder; any error fails the bench."""
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in text.splitlines()):
        fail(f"ngspice failed on {name}.sp, see {name}.log")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def load_run(path):
    """Time, OUTP - OUTN, trigger edges and the whole table of one wrdata file."""
    waves = read_wrdata(path)
    time = column(waves, "time")
    diff = column(waves, "v(outp)") - column(waves, "v(outn)")
    triggers = trigger_times(time, column(waves, "v(trig)"))
    return time, diff, triggers, waves


def value_before(time, wave, moment, span=0.3e-9):
    """Mean of a waveform over the span just before a moment."""
    select = (time >= moment - span) & (time <= moment)
    if not np.any(select):
        raise MeasurementError(f"no samples before {moment * 1e9:.3f} ns")
    return float(np.mean(wave[select]))


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def edges(time, wave, level, rising=True):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main_guard(function):
    """Run a bench script, turning measurement and file errors into a failed run."""
    try:
        function()
    except (MeasurementError, WaveformError) as error:
        fail(str(error))
