import numpy as np

from measure import MeasureError

TRACKING_UNIT = 8  # tracking codes cut from one acquisition unit


# DCO FREQUENCY

def edges_after(start_time, edges):
    edges = np.asarray(edges, dtype=float)
    return edges[edges > start_time]


def window_frequency(start_time, edges, first, last):
    # rising edges counted from 1 after the start
    if not 1 <= first < last:
        raise MeasureError(f"edge window {first} to {last} is empty")
    edges = edges_after(start_time, edges)
    if len(edges) < last:
        raise MeasureError(f"{len(edges)} edges after the start, edge {last} is needed")
    return (last - first) / (edges[last - 1] - edges[first - 1])


def fitted_frequency(start_time, edges, first, last):
    # Slope of a least-squares line through rising edges first to last (counted from 1
    # after the start). The simulator's timing error differs from edge to edge, and a
    # line through every edge of the window reads less of it than the two end edges.
    if not 1 <= first < last - 1:
        raise MeasureError(f"edge window {first} to {last} holds fewer than three edges")
    edges = edges_after(start_time, edges)
    if len(edges) < last:
        raise MeasureError(f"{len(edges)} edges after the start, edge {last} is needed")
    period = np.polyfit(np.arange(first, last + 1), edges[first - 1:last], 1)[0]
    if period <= 0:
        raise MeasureError(f"edges {first} to {last} do not follow one another")
    return float(1 / period)


def start_periods(start_time, edges, tail, tolerance):
    # The periods up to the last one outside the band about the steady period, then the
    # steady period (the mean of the last tail periods). A tail of one divider cycle
    # averages the divider's load pattern, and the band is the spread of that tail
    # widened by the tolerance. The mean of the tail before must lie within the
    # tolerance, or the period is still moving.
    edges = edges_after(start_time, edges)
    periods = np.diff(edges)
    if tail < 1 or len(periods) < 2 * tail:
        raise MeasureError(f"{len(periods)} periods after the start, {2 * tail} are needed")
    steady = float(periods[-tail:].mean())
    if abs(periods[-2 * tail:-tail].mean() / steady - 1) > tolerance:
        raise MeasureError(f"the period is still moving by more than {tolerance:g} at the end of the run")
    band = np.abs(periods[-tail:] / steady - 1).max() + tolerance
    outside = np.flatnonzero(np.abs(periods / steady - 1) > band)
    count = outside[-1] + 1 if len(outside) else 0
    return [float(period) for period in periods[:count]] + [steady], steady


def window_ratio(start_time, edges, first, last, tail, fit=False):
    # steady frequency over the frequency seen in the window, read as the points are
    steady = 1 / np.diff(edges_after(start_time, edges))[-tail:].mean()
    reading = fitted_frequency if fit else window_frequency
    return float(steady / reading(start_time, edges, first, last))


def interpolated_code(codes, frequencies, target):
    # fractional code for the target by linear interpolation, None outside the span
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) < 2 or codes.shape != frequencies.shape:
        raise MeasureError("at least two codes with one frequency each are needed")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the frequency does not rise with the code")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    return float(np.interp(target, frequencies, codes))


def lock_point(fine_points, table, target, fine_full):
    # The band whose interpolated code lies nearest mid-scale, as the sequencer keeps it
    best = None
    for band, row in enumerate(table):
        code = interpolated_code(fine_points, row, target)
        if code is None:
            continue
        if best is None or abs(code - fine_full / 2) < abs(best[1] - fine_full / 2):
            best = (band, code)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e6:.1f} MHz")
    return best


def tracking_carries(code, fine_full):
    # the two carries out of the tracking bits nearest the code, with room for the
    # reference span below each
    low = TRACKING_UNIT * int(code // TRACKING_UNIT)
    carries = [low, low + TRACKING_UNIT]
    while carries[0] < TRACKING_UNIT + 1:
        carries = [carry + TRACKING_UNIT for carry in carries]
    while carries[1] > fine_full:
        carries = [carry - TRACKING_UNIT for carry in carries]
    return carries


def carry_codes(carry):
    return [carry - TRACKING_UNIT - 1, carry - 1, carry]


def carry_step(frequencies, carry):
    # Step from carry - 1 to carry in tracking LSBs. The LSB is an eighth of the span
    # from carry - 9 to carry - 1, which holds one whole acquisition unit.
    return carry_steps(frequencies, [carry])[0]


def carry_steps(frequencies, carries):
    """Steps at a group of nearby carries, each in tracking LSBs of its own span below.
    A span that does not rise holds a falling step itself, so it defines no LSB: that
    carry takes the LSB of the nearest carry whose span rises. None rising fails."""
    lsbs = {}
    for carry in carries:
        try:
            below, last = (frequencies[code] for code in carry_codes(carry)[:2])
        except KeyError as missing:
            raise MeasureError(f"no frequency at fine {missing} for the carry at {carry}") from None
        if last > below:
            lsbs[carry] = (last - below) / TRACKING_UNIT
    if not lsbs:
        raise MeasureError(f"the frequency does not rise below any of the carries at {list(carries)}")
    steps = []
    for carry in carries:
        lsb = lsbs.get(carry) or lsbs[min(lsbs, key=lambda other: (abs(other - carry), other))]
        try:
            last, first = frequencies[carry - 1], frequencies[carry]
        except KeyError as missing:
            raise MeasureError(f"no frequency at fine {missing} for the carry at {carry}") from None
        steps.append((first - last) / lsb)
    return steps


def temp_coeff_ppm_per_c(temperatures, frequencies, own_temperature):
    temperatures = np.asarray(temperatures, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(temperatures) < 2 or temperatures.shape != frequencies.shape:
        raise MeasureError("at least two temperatures with one frequency each are needed")
    if own_temperature not in temperatures:
        raise MeasureError(f"no frequency at the corner's own {own_temperature:g} C")
    if np.any(frequencies <= 0):
        raise MeasureError("a frequency is not positive")
    cold, hot = np.argmin(temperatures), np.argmax(temperatures)
    own = frequencies[np.flatnonzero(temperatures == own_temperature)[0]]
    return float(1e6 * (frequencies[hot] - frequencies[cold]) / (temperatures[hot] - temperatures[cold]) / own)


# DELAYS

def delays(trigger_edges, target_edges):
    # the first target edge after each trigger edge, while one follows
    trigger_edges = np.asarray(trigger_edges, dtype=float)
    target_edges = np.asarray(target_edges, dtype=float)
    if not len(trigger_edges) or not len(target_edges):
        raise MeasureError("no trigger or no target edges")
    after = np.searchsorted(target_edges, trigger_edges, side="right")
    keep = after < len(target_edges)
    if not keep.any():
        raise MeasureError("no target edge after any trigger edge")
    return target_edges[after[keep]] - trigger_edges[keep]


def last_edge_before(edges, time):
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < time]
    if not len(earlier):
        raise MeasureError(f"no edge before {time:g} s")
    return float(earlier[-1])


def settle_time(time, values, start, share):
    # First instant after start from which the signal stays within share of its
    # final value. The last tenth of the run must already be inside a quarter of it.
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values differ in length or are too short")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final value is zero")
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.any(np.abs(values[tail] / final - 1) > share / 4):
        raise MeasureError("the signal has not settled at the end of the run")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(values / final - 1) > share))
    if not len(outside):
        return 0.0
    return float(time[outside[-1] + 1] - start)


# TDC

def tdc_centre(crossings, tau):
    # Thresholds are phases (t_div - t_ref) below which bit K is set. Code 4's centre
    # lies midway between thresholds 3 and 4.
    crossings = np.asarray(crossings, dtype=float)
    if len(crossings) != 8:
        raise MeasureError(f"{len(crossings)} thresholds, eight are needed")
    if tau <= 0:
        raise MeasureError("the TDC step is not positive")
    if np.any(np.diff(crossings) >= 0):
        raise MeasureError("threshold K does not fall as K rises")
    offset = float((crossings[3] + crossings[4]) / 2)
    return offset, [float(value) for value in (crossings - offset) / tau]


def latch_delay(reference_edges, bit_edges, window):
    # For each reference edge, the last bit change within the window after it
    reference_edges = np.asarray(reference_edges, dtype=float)
    settled = []
    for edge in reference_edges:
        changes = [times[(times > edge) & (times < edge + window)] for times in bit_edges]
        changes = np.concatenate(changes) if changes else np.empty(0)
        if len(changes):
            settled.append(changes.max() - edge)
    if not settled:
        raise MeasureError("no bit changed after any reference edge")
    return float(max(settled))
