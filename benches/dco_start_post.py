import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, clock, dco_start, waveform

REFERENCE_PERIOD = 10e-9
CYCLES = 20
FIRST_HELD = 3


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("dco_start_post: SIGNOFF_DIR is not set")
    try:
        waves = waveform.read_wrdata(Path(run) / "dco_start_waves.txt")
        time = waves["time"]
        start = clock.rising_edges(time, waveform.column(waves, "v(dco_start)"))
        if len(start) != 1:
            raise MeasureError(f"dco_start rose {len(start)} times, not once")
        edges = clock.rising_edges(time, waveform.column(waves, "v(dco_clk)"))
        windows = dco_start.window_frequencies(edges, start[0], REFERENCE_PERIOD, CYCLES)
        mirror = waveform.column(waves, "v(xdco.xdac.vb)")
        at_start = mirror[time <= start[0]][-1]
        settle = dco_start.settle_error_ppm(windows, FIRST_HELD)
    except MeasureError as error:
        sys.exit(f"dco_start_post: {error}")
    print(f"f_steady_mhz = {windows[-1] / 1e6:.3f}")
    for cycle, frequency in enumerate(windows, start=1):
        print(f"cycle{cycle}_ppm = {(frequency / windows[-1] - 1) * 1e6:.1f}")
    print(f"settle_ppm = {settle:.1f}")
    print(f"vb_change_uv = {(mirror[-1] - at_start) * 1e6:.1f}")


if __name__ == "__main__":
    main()
