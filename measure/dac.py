import numpy as np

from measure import MeasureError


def window_frequencies(edges, start, window, count):
    edges = np.asarray(edges, dtype=float)
    if window <= 0 or count < 1:
        raise MeasureError("the window and the window count must be positive")
    result = []
    for index in range(count):
        low = start + index * window
        inside = edges[(edges >= low) & (edges < low + window)]
        if len(inside) < 2:
            raise MeasureError(f"{len(inside)} edges in window {index}, at least two are needed")
        result.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def start_drift_ppm(edges, start, window, count):
    """Spread of the window frequencies after the start, in ppm of the last window."""
    frequencies = window_frequencies(edges, start, window, count)
    return float((frequencies.max() - frequencies.min()) / frequencies[-1] * 1e6)


def step_response(edges, step_time, stop_time, average_cycles=20):
    """Settled frequency change (ppm) and the time from the step to 63 % of the period change."""
    edges = np.asarray(edges, dtype=float)
    period = np.diff(edges)
    middle = (edges[:-1] + edges[1:]) / 2
    before = period[edges[1:] <= step_time]
    after = edges[1:] > step_time
    settled = period[after & (edges[1:] <= stop_time)]
    if len(before) < average_cycles or len(settled) < 2 * average_cycles:
        raise MeasureError(f"{len(before)} periods before the step and {len(settled)} after it, "
                           f"{average_cycles} and {2 * average_cycles} are needed")
    initial = before[-average_cycles:].mean()
    final = settled[-average_cycles:].mean()
    spread = before[-average_cycles:].std() + settled[-average_cycles:].std()
    if abs(final - initial) < 5 * spread:
        raise MeasureError("the period change is lost in the period spread")

    progress = (period[after] - initial) / (final - initial)
    times = middle[after]
    reached = np.flatnonzero(progress >= 1 - np.exp(-1))
    if not len(reached):
        raise MeasureError("the period never reaches 63 % of its change")
    index = reached[0]
    if index == 0:
        crossing = times[0]
    else:
        fraction = (1 - np.exp(-1) - progress[index - 1]) / (progress[index] - progress[index - 1])
        crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    return {"step_ppm": float((initial / final - 1) * 1e6), "tau_s": float(max(crossing - step_time, 0.0))}
