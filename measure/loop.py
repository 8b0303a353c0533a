import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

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


# MODEL RUNS AND THE STEP COMPARISON

CASE_SUMMARY = re.compile(r"^tb_igla_loop: (\d+) checks, (\d+) failures$", re.M)


def parse_case_log(text):
    """Figures and failed checks of one run of the loop testbench around the model."""
    summary = CASE_SUMMARY.findall(text)
    if len(summary) != 1:
        raise MeasureError("the model run printed no summary line, so it did not finish")
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if len(failures) < int(summary[0][1]):
        raise MeasureError("the model run counts more failures than it printed")
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        parts = line.split()
        try:
            value = float(parts[2]) if len(parts) == 3 else None
        except ValueError:
            value = None
        if value is None or not np.isfinite(value):
            raise MeasureError(f"garbled figure line: {line!r}")
        figures[parts[1]] = value
    return figures, failures


def read_edges(path):
    """Reference and feedback edge times from a file of "ref T" and "div T" lines."""
    edges = {"ref": [], "div": []}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        parts = line.split()
        if len(parts) != 2 or parts[0] not in edges:
            raise MeasureError(f"{path}:{number}: not an edge line: {line!r}")
        try:
            edges[parts[0]].append(float(parts[1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a time: {parts[1]!r}") from None
    if not edges["ref"] or not edges["div"]:
        raise MeasureError(f"{path} lacks reference or feedback edges")
    return np.asarray(edges["ref"]), np.asarray(edges["div"])


def cycle_errors(reference_edges, feedback_edges, cycles):
    """Phase error (feedback minus reference) of each of the first reference edges."""
    if len(reference_edges) < cycles:
        raise MeasureError(f"{len(reference_edges)} reference edges where {cycles} are needed")
    _, errors = phase_errors(np.asarray(reference_edges, dtype=float)[:cycles], feedback_edges)
    return errors


def step_response(errors, step_cycle):
    """Errors from the step on, less the last error before it."""
    errors = np.asarray(errors, dtype=float)
    if not 1 <= step_cycle < len(errors):
        raise MeasureError(f"the step at cycle {step_cycle} is outside the {len(errors)} cycles")
    return errors[step_cycle:] - errors[step_cycle - 1]


def model_error_pct(transistor, model):
    """Largest cycle-by-cycle difference of two step responses, in percent of the
    transistor response's peak."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if not len(transistor) or len(transistor) != len(model):
        raise MeasureError(f"step responses of {len(transistor)} and {len(model)} cycles cannot be compared")
    peak = np.abs(transistor).max()
    if peak == 0:
        raise MeasureError("the transistor loop shows no response to the step")
    return float(100 * np.abs(transistor - model).max() / peak)


def tdc_codes(time, bits, sample_times, level):
    """Count of ones among the TDC latch outputs at each sample instant."""
    time = np.asarray(time, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if not len(bits):
        raise MeasureError("no TDC outputs")
    if not len(sample_times) or sample_times.min() < time[0] or sample_times.max() > time[-1]:
        raise MeasureError("a TDC sample lies outside the waveform")
    return [int(sum(np.interp(instant, time, np.asarray(bit, dtype=float)) > level for bit in bits))
            for instant in sample_times]


def window_frequency(edges, first, last):
    """Mean frequency of the edges in the window, from the first to the last."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= first) & (edges <= last)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges in the window, at least 3 are needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# SUMMARY TABLE OF THE MAIN JOB

def read_limits(path, names):
    """Lower and upper bounds (None where open) and unit of each named row of a limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the limits in {path}: {error}") from None
    found = {row.get("name"): row for row in rows}
    limits = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{path} has no row {name}")
        row = found[name]
        low, high = row.get("min"), row.get("max")
        if low is None and high is None:
            raise MeasureError(f"row {name} in {path} has no bound")
        limits[name] = (low, high, row.get("unit", ""))
    return limits


def row_verdict(value, low, high):
    if value is None or not np.isfinite(value):
        return "no figure"
    if (low is not None and value < low) or (high is not None and value > high):
        return "not met"
    return "met"


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    return f"at least {low:g}{unit}" if low is not None else f"at most {high:g}{unit}"


def summary_table(entries, limits):
    """Markdown lines of (label, row, value, note) entries judged against their rows."""
    lines = ["| figure | value | limit | verdict |", "|---|---|---|---|"]
    for label, row, value, note in entries:
        low, high, unit = limits[row]
        shown = "none" if value is None or not np.isfinite(value) else f"{value:.4g}" + (f" {unit}" if unit else "")
        judged = row_verdict(value, low, high)
        lines.append(f"| {label} ({row}) | {shown} | {limit_text(low, high, unit)} | {judged}{' ' + note if note else ''} |")
    return lines
