#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [
    ("dco_free_dbc", "frequency_hz", "DCO free-running", ":"),
    ("dco_dbc", "frequency_hz", "DCO in the loop", "-"),
    ("tdc_dbc", "tdc_frequency_hz", "TDC limit cycle", "-"),
    ("reference_dbc", "frequency_hz", "reference floor", "--"),
]


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from the noise bench's curves")
    parser.add_argument("curves", help="noise_curves.json written by benches/noise.py")
    parser.add_argument("--run", required=True, help="the run that made the curves, printed on the plot")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "phase_noise.png"))
    arguments = parser.parse_args()

    try:
        budgets = json.loads(Path(arguments.curves).read_text())
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    if not budgets:
        print("plot_noise: no curves", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, len(budgets), figsize=(4.2 * len(budgets), 3.4), sharey=True, squeeze=False)
    for axis, (name, budget) in zip(axes[0], sorted(budgets.items(), key=lambda item: -item[1]["figures"]["running_hz"])):
        curves, figures = budget["curves"], budget["figures"]
        for key, scale, label, style in SOURCES:
            axis.semilogx(curves[scale], curves[key], style, linewidth=0.8, label=label)
        axis.set_title(f"N = {name[1:]}, {figures['running_hz'] / 1e6:.0f} MHz, "
                       f"{figures['jitter_rms_ps']:.1f} ps rms", fontsize=9)
        axis.set_xlabel("offset (Hz)", fontsize=8)
        axis.set_xlim(1e4, 5e7)
        axis.set_ylim(-160, -40)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("phase noise (dBc/Hz)", fontsize=8)
    axes[0][0].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"Estimate, not a measurement. {arguments.run}\nDrawn by benches/plot_noise.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
