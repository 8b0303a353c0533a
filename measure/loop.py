from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.clock import crossings


def phase_errors(reference_edges, feedback_edges):
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if not len(reference_edges) or not len(feedback_edges):
        raise MeasureError("no reference or no feedback edges")

    # nearest feedback edge on either side of each reference edge
    after = np.clip(np.searchsorted(feedback_edges, reference_edges), 0, len(feedback_edges) - 1)
    before = np.clip(after - 1, 0, len(feedback_edges) - 1)
    late = feedback_edges[after] - reference_edges
    early = feedback_edges[before] - reference_edges
    errors = np.where(np.abs(early) < np.abs(late), early, late)
    return reference_edges.copy(), errors


def settle_time(times, errors, band, after):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    keep = times >= after
    if not keep.any():
        raise MeasureError(f"no phase samples after {after:g} s")
    times, outside = times[keep], np.abs(errors[keep]) > band

    if not outside.any():
        return times[0]
    last = np.flatnonzero(outside)[-1]
    if last == len(times) - 1:
        return None
    return times[last + 1]


@dataclass
class LockVerdict:
    locked: int
    reason: str
    lock_time: float | None
    settled_error: float | None


def lock_rise(time, lock, level):
    time = np.asarray(time, dtype=float)
    lock = np.asarray(lock, dtype=float)
    rises = crossings(time, lock, level, "rise")
    falls = crossings(time, lock, level, "fall")
    if not len(rises):
        return None, "lock never rose"
    if lock[-1] < level or (len(falls) and falls[-1] > rises[-1]):
        return None, f"lock fell at {falls[-1] * 1e9:.3f} ns and stayed low"
    return rises[-1], ""


def judge_lock(time, lock, lock_level, error_times, errors, error_bound,
               output_frequency, target_frequency, frequency_tolerance, settled_from=None):
    reasons = []

    lock_time, why = lock_rise(time, lock, lock_level)
    if lock_time is None:
        reasons.append(why)

    # phase error after lock rose, unless an instant is given
    settled_error = None
    start = settled_from if settled_from is not None else lock_time
    if start is not None:
        error_times = np.asarray(error_times, dtype=float)
        settled = np.abs(np.asarray(errors, dtype=float)[error_times >= start])
        if not len(settled):
            reasons.append(f"no phase samples after {start * 1e9:.3f} ns")
        else:
            settled_error = float(settled.max())
            if settled_error > error_bound:
                reasons.append(f"settled phase error {settled_error * 1e12:.1f} ps exceeds {error_bound * 1e12:.1f} ps")

    offset = output_frequency / target_frequency - 1
    if abs(offset) > frequency_tolerance:
        reasons.append(f"output {output_frequency / 1e6:.4f} MHz is {offset * 1e6:+.0f} ppm from {target_frequency / 1e6:.4f} MHz")

    if reasons:
        return LockVerdict(0, "; ".join(reasons), lock_time, settled_error)
    return LockVerdict(1, "locked", lock_time, settled_error)


def edges_per_period(fast_edges, slow_edges):
    fast_edges = np.asarray(fast_edges, dtype=float)
    slow_edges = np.asarray(slow_edges, dtype=float)
    if len(slow_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    return [int(((fast_edges > first) & (fast_edges <= second)).sum())
            for first, second in zip(slow_edges[:-1], slow_edges[1:])]


def first_edge(start_time, fast_edges, slow_edge):
    # index of the fast edge that gives the first slow edge, counted from 1, and
    # what is left of the slow edge's delay after it
    fast_edges = np.asarray(fast_edges, dtype=float)
    fast_edges = fast_edges[fast_edges > start_time]
    index = int((fast_edges < slow_edge).sum())
    if index == 0:
        raise MeasureError("the divider edge came before any DCO edge after the start")
    return index, slow_edge - fast_edges[index - 1]


def correction_right(start_code, end_code, first_error, last_error):
    # errors are t_fb - t_ref, so a lagging feedback edge must raise the code
    moved = end_code - start_code
    return abs(moved) >= 1 and (moved > 0) == (first_error > 0) and abs(last_error) < abs(first_error)
