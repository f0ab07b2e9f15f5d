"""Waveform tables written by ngspice's wrdata, and the crossings read from them."""

import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def finite(text):
    """A float from text; NaN and infinities raise ValueError like any unreadable number."""
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set: run this as a bench's post script")
    return Path(folder)


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise WaveError("SIGNOFF_VDD is not set: run this as a bench's post script")
    try:
        value = finite(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if value <= 0:
        raise WaveError(f"SIGNOFF_VDD must be above 0 V, not {text}")
    return value


def read_table(path):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of name -> array, with 'time' in seconds. Names are lower case, with
    v( ) taken off.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    names = [clean_name(name) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first column is not time (header {lines[0][:60]!r})")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise WaveError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def clean_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def window(table, start, end):
    """The rows of table from the last point at or before start to the first at or after end, so
    that a long run's windows are searched in their own rows only."""
    times = table["time"]
    low = max(int(np.searchsorted(times, start, side="right")) - 1, 0)
    high = min(int(np.searchsorted(times, end, side="left")) + 1, len(times))
    return {name: values[low:high] for name, values in table.items()}


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise WaveError(f"no column {name!r} in the waveform file") from None


def value_at(table, name, time):
    times = table["time"]
    if not math.isfinite(time):
        raise WaveError(f"{name} asked at a time that is not a number: {time}")
    if time < times[0] or time > times[-1]:
        raise WaveError(f"{name} asked at {time * 1e9:.3f} ns, outside the simulated "
                        f"{times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns")
    return float(np.interp(time, times, column(table, name)))


def crossings(table, name, level, after=0.0, before=None, direction=0):
    """Times at which a signal crosses level, linearly interpolated.

    direction is +1 for rising, -1 for falling, 0 for either.
    """
    times = table["time"]
    if not all(math.isfinite(bound) for bound in (level, after, 0.0 if before is None else before)):
        raise WaveError(f"{name}: crossing of {level} asked between {after} and {before}")
    values = column(table, name) - level
    found = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (low >= 0) == (high >= 0):
            continue
        rising = high >= 0
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        time = times[index - 1] + (times[index] - times[index - 1]) * (-low) / (high - low)
        if time < after or (before is not None and time > before):
            continue
        found.append(float(time))
    return found


def first_crossing(table, name, level, after=0.0, before=None, direction=0):
    found = crossings(table, name, level, after, before, direction)
    if not found:
        span = f"after {after * 1e9:.3f} ns" + (
            f" and before {before * 1e9:.3f} ns" if before is not None else "")
        raise WaveError(f"{name} never crosses {level:.3f} V {span}")
    return found[0]
