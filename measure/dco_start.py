import numpy as np

from measure import MeasureError


def window_frequencies(edges, start, window, count):
    """Frequency in each of count windows after start, fitted over every edge in the window.

    A straight line through all the edges of a window reads the frequency to a fraction of
    the time step, where the first and last edges alone scatter by tens of ppm at 50 steps
    a cycle."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and rising")
    if window <= 0 or count < 1:
        raise MeasureError("the window and the window count must be positive")
    if not len(edges) or edges[-1] < start + count * window - window / 2:
        raise MeasureError(f"the edges end before window {count}")
    result = []
    for index in range(count):
        low = start + index * window
        inside = edges[(edges >= low) & (edges < low + window)]
        if len(inside) < 3:
            raise MeasureError(f"{len(inside)} edges in window {index + 1}, at least three are needed")
        slope = np.polyfit(np.arange(len(inside)), inside, 1)[0]
        result.append(1 / slope)
    return np.array(result)


def settle_error_ppm(frequencies, first):
    """Largest departure of the window frequencies from the last window, in ppm.

    Windows are counted from 1, and those before `first` are left out."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("the window frequencies must be finite and positive")
    if first < 1 or len(frequencies) < first + 1:
        raise MeasureError(f"{len(frequencies)} windows, more than {first} are needed")
    steady = frequencies[-1]
    return float(np.max(np.abs(frequencies[first - 1:] / steady - 1)) * 1e6)
