"""Reading of ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, empty or not in the expected form."""


def read_wrdata(path):
    """Return {name: array} from a wrdata file whose first line names the columns."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first line does not name a time column")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if len(rows) < 3:
        raise WaveformError(f"{path}: fewer than three samples")
    data = np.array(rows)
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time goes backwards")

    # steps below the printed resolution repeat a time; keep the last sample of each
    data = data[np.append(step > 0, True)]
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    """One column by name, with a clear error when it is missing."""
    key = name.lower()
    if key not in waves:
        raise WaveformError(f"no column {name}; columns are {', '.join(waves)}")
    return waves[key]
