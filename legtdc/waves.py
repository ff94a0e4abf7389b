"""Reading ngspice tables and finding threshold crossings, and the frame of every post script."""

import os
import re
import sys

import numpy as np


class WaveError(ValueError):
    """A table or waveform that cannot be measured."""


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def load_wrdata(path):
    """Header words and the number block of a `wrdata` file."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise WaveError(f"{path} holds a line that is not numbers: {error}") from None
    return header, data


def read_numbers(path):
    """Every `name = value` line of a file that a deck wrote, as numbers."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from None
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise WaveError(f"{path}: {name} is not a number: {value}") from None
    return found


def require_positive(path, found, names):
    """The named values of read_numbers, each present and above zero."""
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"{path} lacks {', '.join(missing)}")
    bad = [name for name in names if not found[name] > 0]
    if bad:
        raise WaveError(f"{path}: {', '.join(bad)} must be positive")
    return {name: found[name] for name in names}


def run_post(tool, figures):
    """Frame of a post script: figures(folder) in $SIGNOFF_DIR, printed as `name = value`.

    A missing folder or a table that cannot be measured prints why and exits non-zero.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except WaveError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


def read_table(path, names):
    """Columns of a `wrdata` file written with wr_singlescale and wr_vecnames, by name.

    The header line names the columns; every name asked for must be there.
    """
    header, data = load_wrdata(path)
    if not header or data.size == 0:
        raise WaveError(f"{path} is empty")
    if data.shape[1] != len(header):
        raise WaveError(f"{path} has {data.shape[1]} columns under {len(header)} names")
    lower = [name.lower() for name in header]
    columns = {}
    for name in names:
        if name.lower() not in lower:
            raise WaveError(f"{path} has no column {name}")
        columns[name] = data[:, lower.index(name.lower())]
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising):
    """Times at which value crosses level upwards (rising) or downwards, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def next_after(events, times):
    """For each time, the first event strictly after it (nan where there is none)."""
    events = np.asarray(events, float)
    index = np.searchsorted(events, times, side="right")
    found = np.full(len(times), np.nan)
    inside = index < len(events)
    found[inside] = events[index[inside]]
    return found


def window_mean(time, value, start, end):
    """Time average of value from start to end, trapezoidal, with both ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not end > start:
        raise WaveError(f"window {start:.4g} to {end:.4g} s is empty")
    if start < time[0] or end > time[-1]:
        raise WaveError(f"window {start:.4g} to {end:.4g} s lies outside the record "
                        f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (end - start))
