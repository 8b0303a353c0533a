import numpy as np

from measure import MeasureError


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and rising")
    return edges


def window_frequencies(edges, start, window, count):
    edges = _edges(edges)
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
    """Spread of the window frequencies after the first window, in ppm of the last window.

    The first window holds the ring's own start, so it is left out of the drift.
    """
    frequencies = window_frequencies(edges, start, window, count)[1:]
    if len(frequencies) < 2:
        raise MeasureError("the drift needs at least three windows")
    return float((frequencies.max() - frequencies.min()) / frequencies[-1] * 1e6)


def step_response(edges, step_time, before=40e-9, settled=(30e-9, 50e-9)):
    """Frequency step (ppm) and the time from the code step to 63 % of it.

    The period is taken relative to a straight line fitted over `before`, so that a drift
    left from the start does not count as part of the step, and the step is the mean change
    over the window `settled` after it.
    """
    edges = _edges(edges)
    period = np.diff(edges)
    middle = (edges[:-1] + edges[1:]) / 2
    earlier = (middle >= step_time - before) & (middle < step_time)
    if earlier.sum() < 10:
        raise MeasureError(f"{earlier.sum()} periods before the step, at least 10 are needed")
    slope, offset = np.polyfit(middle[earlier] - step_time, period[earlier], 1)
    relative = period / (offset + slope * (middle - step_time)) - 1
    spread = relative[earlier].std()

    window = (middle >= step_time + settled[0]) & (middle < step_time + settled[1])
    if window.sum() < 10:
        raise MeasureError(f"{window.sum()} periods in the settled window, at least 10 are needed")
    change = relative[window].mean()
    if abs(change) <= 10 * spread:
        raise MeasureError("the period change is lost in the period spread")

    after = middle > step_time
    progress = relative[after] / change
    times = middle[after]
    reached = np.flatnonzero(progress >= 1 - np.exp(-1))
    if not len(reached) or times[reached[0]] >= step_time + settled[1]:
        raise MeasureError("the period does not reach 63 % of its change in the settled window")
    index = reached[0]
    if index == 0:
        crossing = times[0]
    else:
        fraction = (1 - np.exp(-1) - progress[index - 1]) / (progress[index] - progress[index - 1])
        crossing = times[index - 1] + fraction * (times[index] - times[index - 1])
    return {"step_ppm": float((1 / (1 + change) - 1) * 1e6), "tau_s": float(max(crossing - step_time, 0.0))}
