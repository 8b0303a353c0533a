import numpy as np

from measure import MeasureError


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not len(edges) or not np.all(np.isfinite(edges)):
        raise MeasureError("the DCO edges are missing or not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("the DCO edges do not rise in time")
    return edges


# START DRIFT

def start_drift(start_time, edges, cycle_s, cycles, steady_period, skip):
    """Relative frequency of each reference cycle after a start, against the steady period.

    Cycle k holds the rising edges from start + k cycle_s to start + (k + 1) cycle_s. The
    first skip periods after the start are the slow start, which is listed apart, so they
    are left out of cycle 0."""
    edges = _edges(edges)
    edges = edges[edges > start_time]
    if steady_period <= 0 or cycle_s <= 0 or cycles < 1 or skip < 0:
        raise MeasureError("the steady period, cycle and counts must be positive")
    drift = []
    for cycle in range(cycles):
        low = start_time + cycle * cycle_s
        inside = edges[(edges >= low) & (edges < low + cycle_s)]
        if cycle == 0:
            inside = edges[skip:][edges[skip:] < low + cycle_s]
        if len(inside) < 3:
            raise MeasureError(f"cycle {cycle} after the start holds {len(inside)} DCO edges, at least 3 are needed")
        if edges[-1] < low + cycle_s:
            raise MeasureError(f"the run ends inside cycle {cycle} after the start")
        period = (inside[-1] - inside[0]) / (len(inside) - 1)
        drift.append(float(steady_period / period - 1))
    return drift


# CODE STEP

def step_response(edges, change_time, periods, baseline, settled):
    """DCO frequency of each period after a code change, as a share of the settled change.

    Period 0 is the first whole period that begins at or after the change. The frequency
    before is the mean over the baseline periods ahead of the change, and the settled
    frequency the mean over the last settled periods of the edges given."""
    edges = _edges(edges)
    before = edges[edges < change_time]
    after = edges[edges >= change_time]
    if len(before) < baseline + 1:
        raise MeasureError(f"{len(before) - 1} periods before the code change, {baseline} are needed")
    if len(after) < periods + settled + 1:
        raise MeasureError(f"{len(after) - 1} periods after the code change, {periods + settled} are needed")
    hz_before = baseline / (before[-1] - before[-1 - baseline])
    hz_settled = settled / (after[-1] - after[-1 - settled])
    change = hz_settled - hz_before
    if abs(change) < 1e-5 * hz_before:
        raise MeasureError("the code change did not move the DCO")
    hz = 1 / np.diff(after[:periods + 1])
    return [float(value) for value in (hz - hz_before) / change], float(change / hz_before)


def split_steps(up, down):
    """Linear response and glitch of a code step, from a step and the step back.

    Each step is (shares, change), the shares and relative change from step_response.
    The part that follows the sign of the change is the linear response, in shares of
    the change, and the part common to both is the glitch, in relative frequency."""
    (shares_up, change_up), (shares_down, change_down) = up, down
    if len(shares_up) != len(shares_down) or not len(shares_up):
        raise MeasureError("step responses of unequal length cannot be split")
    if change_up * change_down >= 0:
        raise MeasureError("the two code steps do not go opposite ways")
    moved_up = np.asarray(shares_up, dtype=float) * change_up
    moved_down = np.asarray(shares_down, dtype=float) * change_down
    linear = (moved_up - moved_down) / (change_up - change_down)
    glitch = moved_up - linear * change_up
    return [float(value) for value in linear], [float(value) for value in glitch]


# START WINDOW

def drift_factor(drift, cycle_s, first, last):
    """Time-weighted mean of 1 + drift over a window, in seconds after the start.

    Beyond the last measured cycle the drift holds its last value."""
    drift = np.asarray(drift, dtype=float)
    if not len(drift) or not np.all(np.isfinite(drift)):
        raise MeasureError("no start drift")
    if not 0 <= first < last or cycle_s <= 0:
        raise MeasureError(f"the window {first:g} to {last:g} s is empty")
    edges = np.arange(len(drift) + 1) * cycle_s
    edges[-1] = max(edges[-1], last)
    overlap = np.clip(np.minimum(edges[1:], last) - np.maximum(edges[:-1], first), 0, None)
    return float(1 + (overlap * drift).sum() / (last - first))


# PHASE COST OF A CODE CHANGE

def _crossing(offset, period, curvature, time):
    # edge index (from the reference edge) at which t = offset + period n + curvature n^2 reaches time
    index = (time - offset) / period
    for _ in range(20):
        slope = period + 2 * curvature * index
        if slope <= 0:
            raise MeasureError("the fitted edge times do not rise through the change")
        index -= (offset + period * index + curvature * index * index - time) / slope
    return index, period + 2 * curvature * index


def phase_cost(edges, change_time, low, high, settle, least=5, curvature=True, pattern=0):
    """Phase that a code change gains over an instant step, in seconds at the DCO output.

    The rising edges in [low, change_time) run at the old frequency, and those in
    [change_time, high) after the first settle periods at the new one. A straight line
    of edge time against edge number is fitted on each side, with one curvature shared
    by both that takes up a slow drift of the DCO. An instant step would leave the two
    lines at the same phase at the change, so the cost is the new line's lead there,
    positive when the edges come early. With a pattern of P periods (a divider's load
    that follows its count), both sides share an edge offset for each count modulo P,
    counted from the first edge given."""
    edges = _edges(edges)
    if not low < change_time < high or settle < 0:
        raise MeasureError(f"the windows {low:g} to {change_time:g} to {high:g} s are out of order")
    index = np.arange(len(edges), dtype=float)
    before = (edges >= low) & (edges < change_time)
    after_all = np.flatnonzero((edges >= change_time) & (edges < high))
    after = np.zeros(len(edges), dtype=bool)
    after[after_all[settle:]] = True
    if before.sum() < least or after.sum() < least:
        raise MeasureError(f"{before.sum()} edges before and {after.sum()} after the settled periods of the code change "
                           f"at {change_time:g} s, {least} are needed on each side")
    if not after_all.size or edges[after_all[-1]] < high - 2 * (edges[after_all[-1]] - edges[after_all[-2]]):
        raise MeasureError(f"the edges end before {high:g} s, inside the hold of the code change at {change_time:g} s")

    # edge numbers from the first edge after the change, so that the fit is well conditioned
    origin = float(after_all[0])
    number = index - origin
    used = before | after
    columns = [before[used], after[used], (number * before)[used], (number * after)[used]]
    if curvature:
        columns.append(number[used] ** 2)
    for state in range(1, pattern):
        columns.append((index[used] % pattern == state).astype(float))
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), edges[used], rcond=None)
    if rank < len(columns):
        raise MeasureError("the edges about the code change do not determine the fit")
    bend = solution[4] if curvature else 0.0
    old, _ = _crossing(solution[0], solution[2], bend, change_time)
    new, period = _crossing(solution[1], solution[3], bend, change_time)
    return float((new - old) * period)


def linear_cost(response, hz_before, hz_after, partial):
    """Phase cost, as phase_cost reads it, of a change that follows the linear response alone.

    The period under way at the change ends at the old frequency, partial seconds after
    it, and period k after it runs at hz_before + response[k] (hz_after - hz_before), as
    the model runs it."""
    response = np.asarray(response, dtype=float)
    if not len(response) or not np.all(np.isfinite(response)):
        raise MeasureError("no step response")
    if hz_before <= 0 or hz_after <= 0 or partial < 0:
        raise MeasureError("the frequencies must be positive and the partial period not negative")
    change = hz_after - hz_before
    hz = hz_after + (response - 1) * change
    if np.any(hz <= 0):
        raise MeasureError("the step response stops the DCO")
    return float(np.sum(1 / hz_after - 1 / hz) - partial * change / hz_after)
