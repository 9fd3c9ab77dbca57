"""Reading ngspice wrdata tables."""

import cmath
import math
import os
import re
import sys
from pathlib import Path

# wrdata prints every number with an exponent of two digits or more (e-09),
# so a shorter token is a cut line: 1.42858390e-0 would read as 1.43
NUMBER = re.compile(r"^[-+]?\d+\.\d+e[-+]\d{2,}$", re.IGNORECASE)


class WaveformError(ValueError):
    """A table that is missing, truncated or garbled."""


def read_table(path):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to list of floats. Every row must have as
    many numbers as the header has names, the file must end in a line break,
    and time must not decrease.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such table")
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise WaveformError(f"{path}: the last line has no line break, so the table was cut short")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty table")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names")
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveformError(f"{path}: repeated column name in header")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            if not _is_number(field):
                raise WaveformError(f"{path}:{number}: '{field}' is not a number")
            columns[name].append(float(field))
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")
    time = columns[names[0]]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveformError(f"{path}: time decreases")
    return columns


def unwrapped_phase(loop):
    """Phase of each complex loop gain in degrees, unwrapped from the first."""
    phase, previous = [], None
    for value in loop:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            angle += 360 * round((previous - angle) / 360)
        phase.append(angle)
        previous = angle
    return phase


def _is_number(text):
    return bool(NUMBER.match(text)) and math.isfinite(float(text))


def value_at(time, values, instant):
    """Linear interpolation of a sampled waveform at one instant."""
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"instant {instant:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    weight = (instant - time[low]) / span
    return values[low] + weight * (values[high] - values[low])


def crossings(time, values, threshold, rising=True):
    """Interpolated instants where a waveform crosses a threshold."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            weight = (threshold - before) / (after - before)
            found.append(time[index - 1] + weight * (time[index] - time[index - 1]))
    return found


def run_file(name):
    """A file of the current bench run: signoff's run folder, else the working folder."""
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def report_failure(figure, error):
    """Print the figure as failed, so that its row fails, and give the reason."""
    print(f"{figure} = failed")
    print(f"error: {error}", file=sys.stderr)
    return 1
