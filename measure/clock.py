import numpy as np

from measure import MeasureError


def midlevel(values):
    values = np.asarray(values, dtype=float)
    low, high = values.min(), values.max()
    if high <= low:
        raise MeasureError("flat signal, no swing to take a level from")
    return (low + high) / 2


def crossings(time, values, level, direction, hysteresis=0.0):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise MeasureError("time and values differ in length")
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")

    # band state with hysteresis, carried forward through the band
    state = np.where(values >= level + hysteresis, 1, np.where(values < level - hysteresis, -1, 0))
    known = np.where(state != 0, np.arange(len(state)), 0)
    state = state[np.maximum.accumulate(known)]

    above = values >= level
    if direction == "rise":
        events = np.flatnonzero((state[:-1] == -1) & (state[1:] == 1)) + 1
        candidates = np.flatnonzero(~above[:-1] & above[1:])
    else:
        events = np.flatnonzero((state[:-1] == 1) & (state[1:] == -1)) + 1
        candidates = np.flatnonzero(above[:-1] & ~above[1:])
    if not len(events):
        return np.empty(0)

    # last crossing of the level itself before each band change
    before = candidates[np.searchsorted(candidates, events, side="left") - 1]
    t0, t1 = time[before], time[before + 1]
    v0, v1 = values[before], values[before + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, values, level=None, hysteresis=0.0):
    level = midlevel(values) if level is None else level
    return crossings(time, values, level, "rise", hysteresis)


def falling_edges(time, values, level=None, hysteresis=0.0):
    level = midlevel(values) if level is None else level
    return crossings(time, values, level, "fall", hysteresis)


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges, at least two are needed for a period")
    return np.diff(edges)


def frequency(edges, start=None, stop=None):
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges in the window, at least two are needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_last(edges, cycles):
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} edges, {cycles + 1} are needed for {cycles} cycles")
    return cycles / (edges[-1] - edges[-1 - cycles])


def duty_pct(time, values, level=None, start=None, stop=None):
    level = midlevel(values) if level is None else level
    rises = crossings(time, values, level, "rise")
    falls = crossings(time, values, level, "fall")
    if start is not None:
        rises = rises[rises >= start]
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges, no whole period for the duty cycle")

    # first falling edge after each rising edge, whole periods only
    after = np.searchsorted(falls, rises[:-1], side="right")
    if np.any(after >= len(falls)) or np.any(falls[np.minimum(after, len(falls) - 1)] > rises[1:]):
        raise MeasureError("a period without a falling edge")
    high = falls[after] - rises[:-1]
    return 100 * high.sum() / (rises[-1] - rises[0])
