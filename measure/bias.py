import numpy as np

from measure import MeasureError, clock, waveform
from measure.blocks import settle_time

# Load name and the current that shows the bias settled under it. With the DCO
# disabled the DAC cuts the output off, so the bias's own supply current is read.
LOADS = {
    "stopped": "i(vsense_stopped)",
    "running": "i(vsense_running)",
    "off": "i(vvdda_off)",
}


def enable_edge(waves, vdd):
    edges = clock.rising_edges(waves["time"], waveform.column(waves, "bias_en"), 0.5 * vdd)
    if not len(edges):
        raise MeasureError("bias_en never rose")
    return float(edges[0])


def start_figures(waves, vdd, share):
    start = enable_edge(waves, vdd)
    result = {}
    for load, name in LOADS.items():
        current = waveform.column(waves, name)
        result[f"start_{load}_ns"] = settle_time(waves["time"], current, start, share) * 1e9
        result[f"current_{load}_ua"] = float(current[-1]) * 1e6
    result["start_ns"] = max(result[f"start_{load}_ns"] for load in LOADS)
    return result
