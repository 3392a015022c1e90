"""ngspice waveform files"""

import math
import pathlib

import numpy as np


class WaveError(RuntimeError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _diagnose(path, header, lines, first):
    for number, line in enumerate(lines[first + 1:], first + 2):
        row = line.split()
        if not row:
            continue
        if len(row) != len(header):
            raise WaveError(f"{path}, line {number}: {len(row)} fields under a header of {len(header)} names")
        for name, field in zip(header, row):
            if not _is_number(field) or not math.isfinite(float(field)):
                raise WaveError(f"{path}, line {number}: '{field}' in {name} is not a finite number")
    raise WaveError(f"{path}: numpy could not parse the data")


def read(path, stop, names=(), rtol=1e-6):
    """Vectors of one transient wrdata file, as numpy arrays by name.

    The file must come from `wrdata` with `set wr_singlescale` and
    `set wr_vecnames`, so that its first line names the columns and time is
    the first column. Raises WaveError when the file is missing, empty or
    garbled, when time does not increase, when a vector in names is absent,
    or when the last time point falls short of stop (a run that ended early).
    """
    if not stop > 0:
        raise ValueError(f"stop must be a positive time, not {stop}")
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")

    # Find the header
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise WaveError(f"{path}: the file is empty")
    header = lines[first].split()
    if _is_number(header[0]):
        raise WaveError(f"{path}: the first line holds numbers, not vector names (set wr_vecnames)")
    if header[0] != "time":
        raise WaveError(f"{path}: the first vector is '{header[0]}', not time")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WaveError(f"{path}: the header names {', '.join(repeated)} more than once")
    missing = [name for name in names if name not in header]
    if missing:
        raise WaveError(f"{path}: no vector {', '.join(missing)}; the file holds {' '.join(header)}")
    if not any(line.strip() for line in lines[first + 1:]):
        raise WaveError(f"{path}: the header is followed by no data")

    # Parse quickly, and look for the offending line only when that fails
    try:
        values = np.loadtxt(lines[first + 1:], comments=None, ndmin=2)
    except ValueError:
        values = None
    if values is None or values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        _diagnose(path, header, lines, first)

    # Check time
    time = values[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        numbers = [number for number, line in enumerate(lines[first + 1:], first + 2) if line.strip()]
        raise WaveError(f"{path}, line {numbers[index]}: time {time[index]:.9g} does not increase "
                        f"from {time[index - 1]:.9g}")
    if time[-1] < stop * (1 - rtol):
        raise WaveError(f"{path}: the run ended early, at {time[-1]:.9g} s of {stop:.9g} s")

    return {name: values[:, column].copy() for column, name in enumerate(header)}
