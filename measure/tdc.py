import numpy as np

from measure import MeasureError
from measure.clock import midlevel, rising_edges
from measure.loop import phase_errors
from measure.waveform import column

FLOPS = 8


def sample_codes(waves, vdd=None):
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
    delay = np.median(np.diff(edges)) / 2
    keep = edges + delay <= time[-1]
    edges, phases = edges[keep], phases[keep]
    level = vdd / 2 if vdd else midlevel(reference)
    codes = np.array([np.interp(edges + delay, time, bit) > level for bit in bits])
    return phases, codes


def thresholds(phases, codes):
    order = np.argsort(phases, kind="stable")
    phases, codes = phases[order], codes[:, order]

    crossings, polarities = [], []
    for k, bits in enumerate(codes):
        changes = np.flatnonzero(bits[1:] != bits[:-1])
        if len(changes) != 1:
            raise MeasureError(f"tdc_q{k} changes {len(changes)} times over the sweep, expected once")
        i = changes[0]
        crossings.append((phases[i] + phases[i + 1]) / 2)
        polarities.append(1 if bits[i] else -1)

    if len(set(polarities)) != 1:
        raise MeasureError(f"tdc_q bits disagree on polarity: {polarities}")
    return np.array(crossings), polarities[0]


def figures(phases, codes):
    crossings, polarity = thresholds(phases, codes)

    # A leading div_clk (negative phase) should set more flops, so threshold K
    # lies at decreasing phase. Follow the data and only require one direction.
    direction = 1 if crossings[0] > crossings[-1] else -1
    relative = direction * (crossings[0] - crossings)
    steps = np.diff(relative)
    if np.any(steps <= 0):
        listing = ", ".join(f"{1e12 * value:.1f}" for value in relative)
        raise MeasureError(f"thresholds not monotonic in K: {listing} ps")

    mean = steps.mean()
    result = {f"threshold_{k}_ps": 1e12 * value for k, value in enumerate(relative)}
    result["tdc_step_ps"] = 1e12 * mean
    result["dnl_max_lsb"] = float(np.max(np.abs(steps / mean - 1)))
    result["tdc_order"] = direction
    result["tdc_polarity"] = polarity
    return result
