import numpy as np

from measure import MeasureError


def value_before(time, values, at):
    """Last sample at or before `at`."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not len(time):
        raise MeasureError("time and values must be of the same, nonzero length")
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:g} s lies outside the waveform")
    return float(values[np.searchsorted(time, at, side="right") - 1])


def mean_before(frequencies, count):
    """Mean of the last `count` window frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("the window frequencies must be finite and positive")
    if count < 1 or len(frequencies) < count:
        raise MeasureError(f"{len(frequencies)} windows, {count} are needed")
    return float(np.mean(frequencies[-count:]))


def settle_time(time, values, final, tolerance, start):
    """Time after `start` from which the values stay within `tolerance` of `final`."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or not len(time):
        raise MeasureError("time and values must be of the same, nonzero length")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    after = time >= start
    if not np.any(after):
        raise MeasureError(f"{start:g} s lies after the waveform")
    outside = np.flatnonzero(after & (np.abs(values - final) > tolerance))
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        raise MeasureError("the values never settle within the tolerance")
    return float(time[outside[-1] + 1] - start)
