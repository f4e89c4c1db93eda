"""Setup and hold constraints of one kit cell from a Liberty file, at given transition times."""

import os
import re
from pathlib import Path

import numpy as np

# the kit's standard-cell libraries, one a library corner
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C", "typ": "typ_1p20V_25C"}
# Liberty of this kit measures transitions from 20 to 80%
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


class LibertyError(ValueError):
    pass


def library(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    if corner not in CORNERS:
        raise LibertyError(f"no library corner {corner}")
    return Path(root) / LIBRARY.format(CORNERS[corner])


def _block(text, start, path, what):
    """The text between the brace that follows start and its partner."""
    open_at = text.find("{", start)
    if open_at < 0:
        raise LibertyError(f"{path}: {what} has no body")
    depth = 0
    for index in range(open_at, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:index]
    raise LibertyError(f"{path}: {what} is not closed")


def _numbers(text, path, what):
    try:
        return np.array([float(value) for value in re.sub(r'[\\"\s]+', " ", text).replace(",", " ").split()])
    except ValueError:
        raise LibertyError(f"{path}: {what} holds a value that is not a number") from None


def _table(body, name, path, what):
    found = re.search(rf"\b{name}\s*\([^)]*\)\s*{{", body)
    if not found:
        raise LibertyError(f"{path}: {what} has no {name}")
    table = _block(body, found.start(), path, f"{what} {name}")
    parts = {}
    for key in ("index_1", "index_2", "values"):
        match = re.search(rf"\b{key}\s*\((.*?)\)\s*;", table, re.DOTALL)
        if not match:
            raise LibertyError(f"{path}: {what} {name} has no {key}")
        parts[key] = _numbers(match.group(1), path, f"{what} {name} {key}")
    rows, columns = len(parts["index_1"]), len(parts["index_2"])
    if parts["values"].size != rows * columns or rows < 2 or columns < 2:
        raise LibertyError(f"{path}: {what} {name} is not a {rows} by {columns} table")
    return parts["index_1"], parts["index_2"], parts["values"].reshape(rows, columns)


def _interpolate(index_1, index_2, values, x, y):
    """Bilinear in both transitions, held at the table's edges."""
    x = float(np.clip(x, index_1[0], index_1[-1]))
    y = float(np.clip(y, index_2[0], index_2[-1]))
    along = np.array([np.interp(y, index_2, row) for row in values])
    return float(np.interp(x, index_1, along))


def constraint(path, cell, pin, related, timing_type, data_slew, clock_slew):
    """The larger of the rise and fall constraints, in seconds, at the data pin's and the clock
    pin's 20 to 80% transition times in seconds."""
    path = Path(path)
    text = path.read_text()
    if not re.search(r'\btime_unit\s*:\s*"1ns"\s*;', text):
        raise LibertyError(f"{path}: time_unit is not 1ns")
    found = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not found:
        raise LibertyError(f"{path}: no cell {cell}")
    body = _block(text, found.start(), path, cell)
    found = re.search(rf'\bpin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*{{', body)
    if not found:
        raise LibertyError(f"{path}: {cell} has no pin {pin}")
    pin_body = _block(body, found.start(), path, f"{cell}/{pin}")
    worst = None
    for group in re.finditer(r"\btiming\s*\(\s*\)\s*{", pin_body):
        timing = _block(pin_body, group.start(), path, f"{cell}/{pin} timing")
        if not re.search(rf'\brelated_pin\s*:\s*"?{re.escape(related)}"?\s*;', timing):
            continue
        if not re.search(rf"\btiming_type\s*:\s*{timing_type}\s*;", timing):
            continue
        what = f"{cell}/{pin} {timing_type}"
        for name in ("rise_constraint", "fall_constraint"):
            value = _interpolate(*_table(timing, name, path, what), data_slew * 1e9, clock_slew * 1e9)
            worst = value if worst is None else max(worst, value)
    if worst is None:
        raise LibertyError(f"{path}: {cell}/{pin} has no {timing_type} on {related}")
    return worst * 1e-9
