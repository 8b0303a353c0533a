from pathlib import Path

import numpy as np

from measure import MeasureError


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = _header(path, lines[0][1])
    table = _rows(path, lines[1:], len(names))
    if len(table) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, col = bad[0]
        raise MeasureError(f"{path}:{lines[row + 1][0]}: {names[col]} is not finite")

    backwards = np.flatnonzero(np.diff(table[:, 0]) < 0)
    if len(backwards):
        raise MeasureError(f"{path}:{lines[backwards[0] + 2][0]}: time goes backwards")

    return {name: table[:, i].copy() for i, name in enumerate(names)}


def _header(path, line):
    names = line.split()
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of names (set wr_vecnames before wrdata)")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    names[0] = "time"

    seen = set()
    for name in names:
        if name in seen:
            raise MeasureError(f"{path}: column {name!r} appears twice (set wr_singlescale before wrdata)")
        seen.add(name)
    return names


def _rows(path, lines, width):
    if not lines:
        return np.empty((0, width))
    try:
        table = np.loadtxt([line for _, line in lines], ndmin=2)
    except ValueError:
        table = None
    if table is not None and table.shape[1] == width:
        return table

    # np.loadtxt does not name the line that failed, so scan again for a clear message
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {width}")
        for field in fields:
            if not _is_number(field):
                raise MeasureError(f"{path}:{number}: {field!r} is not a number")
    raise MeasureError(f"{path}: unreadable data")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(waves, name):
    for key in (name, f"v({name})", name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no column {name!r} (have {', '.join(waves)})")


def window(time, values, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise MeasureError("time and values differ in length")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return window_time, window_values


def average(time, values, start=None, stop=None):
    window_time, window_values = window(time, values, start, stop)
    return np.trapezoid(window_values, window_time) / (window_time[-1] - window_time[0])
