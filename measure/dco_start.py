import numpy as np

from measure import MeasureError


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
