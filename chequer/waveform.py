"""Reading ngspice wrdata records and finding edges and sample values in them."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path = str(path)
        self.names = tuple(names)
        self._columns = {name: data[:, index] for index, name in enumerate(names)}

    @property
    def time(self):
        return self._columns[self.names[0]]

    def __getitem__(self, name):
        try:
            return self._columns[name]
        except KeyError:
            raise WaveformError(
                f"{self.path}: no column {name!r}; the columns are {', '.join(self.names)}"
            ) from None

    def __contains__(self, name):
        return name in self._columns

    def __len__(self):
        return len(self.time)


def read(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    text = path.read_text()
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    header_line, names = lines[0]
    if _is_number(names[0]):
        raise WaveformError(f"{path}: line {header_line} holds numbers, not vector names (set wr_vecnames)")
    if names[0] != "time":
        raise WaveformError(f"{path}: the first column is {names[0]!r}, not time")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise WaveformError(
            f"{path}: repeated column {', '.join(duplicates)} (set wr_singlescale to write time once)"
        )

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, a record needs at least 2")
    for number, fields in rows:
        if len(fields) != len(names):
            hint = ""
            if len(fields) < len(names) and number == rows[0][0]:
                hint = " (truncated, or a vector name with spaces such as 'v(a) - v(b)' split in the header)"
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} values for {len(names)} columns{hint}"
            )
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                if not _is_number(field):
                    raise WaveformError(f"{path}: line {number}: {field!r} is not a number") from None
        raise

    # checks on values
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise WaveformError(f"{path}: line {rows[row][0]}: {names[column]} is not finite ({data[row, column]})")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: line {rows[row][0]}: time does not increase")

    return Waveform(path, names, data)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise WaveformError(f"time and values must be 1-D of one length, got {time.shape} and {values.shape}")
    if len(time) < 2:
        raise WaveformError("a trace needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveformError("trace is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, values


def _crossings(time, values, threshold, rising):
    time, values = _trace(time, values)
    if not math.isfinite(threshold):
        raise WaveformError(f"threshold {threshold} is not finite")
    above = values > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, end = values[index], values[index + 1]
    return time[index] + (threshold - start) / (end - start) * (time[index + 1] - time[index])


def rising_edges(time, values, threshold):
    return _crossings(time, values, threshold, rising=True)


def falling_edges(time, values, threshold):
    return _crossings(time, values, threshold, rising=False)


def sample_at(time, values, instants):
    time, values = _trace(time, values)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise WaveformError("sampling instants are not finite")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        first = instants[outside].flat[0]
        raise WaveformError(
            f"instant {first:.6g} s lies outside the record ({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    result = np.interp(instants, time, values)
    return float(result) if result.ndim == 0 else result
