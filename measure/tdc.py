import numpy as np

from measure import MeasureError
from measure.clock import falling_edges, midlevel, rising_edges
from measure.loop import phase_errors
from measure.waveform import column

FLOPS = 8


def sample_codes(waves, vdd=None, delay=None):
    time = waves["time"]
    reference = column(waves, "ref_tdc")
    divided = column(waves, "div_clk")
    bits = [column(waves, f"tdc_q{k}") for k in range(FLOPS)]

    reference_edges = rising_edges(time, reference)
    divided_edges = rising_edges(time, divided)
    if len(reference_edges) < 2:
        raise MeasureError(f"{len(reference_edges)} rising edges of ref_tdc, too few for a sweep")
    edges, phases = phase_errors(reference_edges, divided_edges)

    # read the latches half a reference period after the edge, long after they settle
    if delay is None:
        delay = np.median(np.diff(edges)) / 2
    keep = edges + delay <= time[-1]
    edges, phases = edges[keep], phases[keep]
    level = vdd / 2 if vdd else midlevel(reference)
    codes = np.array([np.interp(edges + delay, time, bit) > level for bit in bits])
    return phases, codes


def pooled_codes(rounds, vdd=None, delay=None, lagging=False):
    if not rounds:
        raise MeasureError("no rounds of the threshold search")
    phases, codes, previous, every_phase, every_code = [], [], [], [], []
    for waves in rounds:
        round_phases, round_codes = sample_codes(waves, vdd, delay)
        every_phase.append(round_phases)
        every_code.append(round_codes)
        phases.append(round_phases[1:])
        codes.append(round_codes[:, 1:])
        previous.append(round_codes[:, :-1])
    phases, codes, previous = np.concatenate(phases), np.concatenate(codes, axis=1), np.concatenate(previous, axis=1)
    if not len(phases):
        raise MeasureError("the rounds of the threshold search hold no cycle after their first")

    # A stage decides with some memory of its last decision, so a sample counts only when
    # the cycle before it left the bit at the value it takes with div_clk leading (or lagging,
    # for the search from that side).
    every_phase, every_code = np.concatenate(every_phase), np.concatenate(every_code, axis=1)
    far = np.argmax(every_phase) if lagging else np.argmin(every_phase)
    return phases, codes, previous == every_code[:, [far]]


def latest_change(rounds, vdd=None):
    """Latest crossing of any code bit after the reference edge before it, over the test cycles.

    The first cycle of each round follows the operating point, not a decision, so it is left out.
    """
    if not rounds:
        raise MeasureError("no rounds of the threshold search")
    latest = None
    for waves in rounds:
        time = waves["time"]
        reference = column(waves, "ref_tdc")
        level = vdd / 2 if vdd else midlevel(reference)
        edges = rising_edges(time, reference, level)
        if len(edges) < 2:
            raise MeasureError(f"{len(edges)} rising edges of ref_tdc, too few for a round")
        for k in range(FLOPS):
            bit = column(waves, f"tdc_q{k}")
            changes = np.concatenate((rising_edges(time, bit, level), falling_edges(time, bit, level)))
            owner = np.searchsorted(edges, changes, side="right") - 1
            delays = changes[owner >= 1] - edges[owner[owner >= 1]]
            if delays.size:
                latest = max(latest or 0.0, float(delays.max()))
    if latest is None:
        raise MeasureError("no code bit changed in any test cycle of the search")
    return latest


def thresholds(phases, codes, valid=None):
    valid = np.ones(codes.shape, dtype=bool) if valid is None else valid
    crossings, polarities, gaps = [], [], []
    for k, (bits, usable) in enumerate(zip(codes, valid)):
        order = np.argsort(phases[usable], kind="stable")
        bit_phases, bits = phases[usable][order], bits[usable][order]
        changes = np.flatnonzero(bits[1:] != bits[:-1])
        if len(changes) != 1:
            raise MeasureError(f"tdc_q{k} changes {len(changes)} times over the sweep, expected once")
        i = changes[0]
        crossings.append((bit_phases[i] + bit_phases[i + 1]) / 2)
        gaps.append(bit_phases[i + 1] - bit_phases[i])
        polarities.append(1 if bits[i] else -1)

    if len(set(polarities)) != 1:
        raise MeasureError(f"tdc_q bits disagree on polarity: {polarities}")
    return np.array(crossings), polarities[0], np.array(gaps)


def spacing(crossings, gaps, origin, direction, gap_limit_lsb=None, name="threshold"):
    relative = direction * (origin - crossings)
    steps = np.diff(relative)
    if np.any(steps <= 0):
        listing = ", ".join(f"{1e12 * value:.1f}" for value in relative)
        raise MeasureError(f"{name}s not monotonic in K: {listing} ps")

    mean = steps.mean()
    widest = int(np.argmax(gaps))
    if gap_limit_lsb is not None and gaps[widest] > gap_limit_lsb * mean:
        raise MeasureError(f"{name} {widest} lies in a gap of {1e12 * gaps[widest]:.2f} ps, "
                           f"wider than {gap_limit_lsb} of the {1e12 * mean:.2f} ps step")
    return relative, steps, mean, widest


def figures(phases, codes, valid=None, gap_limit_lsb=None, lagging=None):
    """Thresholds, step and DNL, and with lagging, the same search's second values.

    lagging holds the phases, codes and valid samples of the search from the lagging side.
    """
    crossings, polarity, gaps = thresholds(phases, codes, valid)

    # A leading div_clk (negative phase) should set more flops, so threshold K
    # lies at decreasing phase. Follow the data and only require one direction.
    direction = 1 if crossings[0] > crossings[-1] else -1
    relative, steps, mean, widest = spacing(crossings, gaps, crossings[0], direction, gap_limit_lsb)

    result = {f"threshold_{k}_ps": 1e12 * value for k, value in enumerate(relative)}
    result["tdc_step_ps"] = 1e12 * mean
    result["dnl_max_lsb"] = float(np.max(np.abs(steps / mean - 1)))
    result["code4_centre_ps"] = 1e12 * (crossings[3] + crossings[4]) / 2
    result["threshold_gap_ps"] = 1e12 * gaps[widest]
    result["threshold_gap_lsb"] = float(gaps[widest] / mean)
    result["tdc_order"] = direction
    result["tdc_polarity"] = polarity
    if lagging is None:
        return result

    try:
        lag_crossings, lag_polarity, lag_gaps = thresholds(*lagging)
    except MeasureError as error:
        raise MeasureError(f"lagging search: {error}") from None
    if lag_polarity != polarity:
        raise MeasureError(f"lagging search: tdc_q bits have polarity {lag_polarity}, "
                           f"against {polarity} in the leading search")
    lag_relative, lag_steps, lag_mean, _ = spacing(lag_crossings, lag_gaps, crossings[0], direction,
                                                   gap_limit_lsb, "lagging threshold")

    # positive when the threshold approached after a lagging cycle lies at the earlier phase
    hysteresis = (crossings - lag_crossings) / mean
    result.update({f"threshold_lag_{k}_ps": 1e12 * value for k, value in enumerate(lag_relative)})
    result["hysteresis_max_lsb"] = float(hysteresis.max())
    result["hysteresis_min_lsb"] = float(hysteresis.min())
    result["dnl_lag_max_lsb"] = float(np.max(np.abs(lag_steps / lag_mean - 1)))
    return result
