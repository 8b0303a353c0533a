import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, clock, dac, waveform

REFERENCE_PERIOD = 10e-9
DRIFT_CYCLES = 20
STEPS = {"down": 1520e-9, "up": 1640e-9}


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("dac_post: SIGNOFF_DIR is not set")
    try:
        waves = waveform.read_wrdata(Path(run) / "dac_start_waves.txt")
        time = waves["time"]
        start = clock.rising_edges(time, waveform.column(waves, "v(dco_start)"))
        if len(start) != 1:
            raise MeasureError(f"dco_start rose {len(start)} times, not once")
        edges = clock.rising_edges(time, waveform.column(waves, "v(dco_clk)"))
        windows = dac.window_frequencies(edges, start[0], REFERENCE_PERIOD, DRIFT_CYCLES)
        print(f"first_window_ppm = {(windows[0] / windows[-1] - 1) * 1e6:.1f}")
        print(f"start_drift_ppm = {dac.start_drift_ppm(edges, start[0], REFERENCE_PERIOD, DRIFT_CYCLES):.1f}")
        for name, step in STEPS.items():
            result = dac.step_response(edges, step)
            print(f"step_{name}_ppm = {result['step_ppm']:.1f}")
            print(f"step_{name}_tau_ns = {result['tau_s'] * 1e9:.3f}")
    except MeasureError as error:
        sys.exit(f"dac_post: {error}")


if __name__ == "__main__":
    main()
