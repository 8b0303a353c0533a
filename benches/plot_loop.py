#!/usr/bin/env python3
"""Lock transient of the whole transistor loop: the phase error at each feedback edge
and the fine code, from the waveforms of a `make loop-full` run."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, clock, waveform  # noqa: E402
from measure import loop as loop_measure  # noqa: E402

REF_HZ = 100e6
# The fine code is read this long after each feedback edge, once the filter has updated
FINE_DELAY_S = 5e-9


def transient(folder, vdd):
    """Cycle, phase error (feedback less reference less the TDC offset, s) and fine code at
    each reference edge from the first feedback edge on, and the TDC thresholds of one code
    either side of zero (s)."""
    waves = waveform.read_wrdata(Path(folder) / "loop_waves.txt")
    tdc = json.loads((Path(folder) / "blocks.json").read_text())["tdc"]
    time = waves["time"]
    reference = clock.rising_edges(time, waveform.column(waves, "v(xa.ref_tdc)"), 0.5 * vdd)
    feedback = clock.rising_edges(time, waveform.column(waves, "v(div_clk)"), 0.5 * vdd)
    if len(feedback) < 2:
        raise MeasureError("the run has fewer than two feedback edges")
    # as the loop bench measures it
    times, errors = loop_measure.phase_errors(reference[reference > feedback[0] - 0.5 / REF_HZ], feedback)
    errors = errors - tdc["offset_s"]
    fine = np.interp(times + FINE_DELAY_S, time, waveform.column(waves, "v(fine_code)"))
    thresholds = sorted(tdc["thresholds_steps"])
    window = (thresholds[2] * tdc["tau_s"], thresholds[5] * tdc["tau_s"])
    return np.arange(len(errors)), errors, fine, window


def main():
    parser = argparse.ArgumentParser(description="Lock transient of a loop-full run")
    parser.add_argument("folder", help="the run folder of make loop-full (loop_waves.txt, blocks.json)")
    parser.add_argument("--run", required=True, help="the run, printed on the plot")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "lock_transient.png"))
    arguments = parser.parse_args()
    try:
        cycles, errors, fine, window = transient(arguments.folder, arguments.vdd)
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(cycles, errors * 1e12, ".-", linewidth=0.6, markersize=2)
    for edge in window:
        top.axhline(edge * 1e12, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("phase error (ps)", fontsize=8)
    top.set_title(f"whole transistor loop, from the preset ({arguments.run})", fontsize=8)
    bottom.plot(cycles, fine, ".-", linewidth=0.6, markersize=2)
    bottom.set_ylabel("fine code", fontsize=8)
    bottom.set_xlabel("reference cycle from the first feedback edge", fontsize=8)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.text(0.01, 0.01, "schematic; dashed: the TDC thresholds of one code either side of zero, the lock detector's window", fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=110)
    print(f"plot_loop: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
