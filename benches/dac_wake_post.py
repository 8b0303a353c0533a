import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, clock, dac_wake, dco_start, waveform

REFERENCE_PERIOD = 10e-9
COLD_CYCLES = 49       # from the cold start at 1.502 us to the standby at 2 us
BEFORE_CYCLES = 20
WAKE_CYCLES = 85       # past en_late, where the held gates reconnect
FIRST_HELD = 3
VB_TOLERANCE = 50e-6   # about 70 ppm of f at the lock code


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("dac_wake_post: SIGNOFF_DIR is not set")
    try:
        waves = waveform.read_wrdata(Path(run) / "dac_wake_waves.txt")
        time = waves["time"]
        starts = clock.rising_edges(time, waveform.column(waves, "v(dco_start)"))
        if len(starts) != 2:
            raise MeasureError(f"dco_start rose {len(starts)} times, not twice")
        enable = waveform.column(waves, "v(dco_en)")
        sleeps = clock.falling_edges(time, enable)
        if len(sleeps) != 1:
            raise MeasureError(f"dco_en fell {len(sleeps)} times, not once")
        rises = clock.rising_edges(time, enable)
        if len(rises) != 2:
            raise MeasureError(f"dco_en rose {len(rises)} times, not twice")
        edges = clock.rising_edges(time, waveform.column(waves, "v(dco_clk)"))

        cold = dco_start.window_frequencies(edges, starts[0], REFERENCE_PERIOD, COLD_CYCLES)
        before = dac_wake.mean_before(cold, BEFORE_CYCLES)
        windows = dco_start.window_frequencies(edges, starts[1], REFERENCE_PERIOD, WAKE_CYCLES)
        settle = dco_start.settle_error_ppm(windows, FIRST_HELD)
        against_before = max(abs(windows[FIRST_HELD - 1:] / before - 1)) * 1e6

        mirror = waveform.column(waves, "v(xdco.xdac.vb)")
        # The fast-charge switch opens at the start with a step of its own, so the settling is
        # read against the last value before it.
        stopped = time < starts[0]
        cold_settle = dac_wake.settle_time(time[stopped], mirror[stopped], mirror[stopped][-1], VB_TOLERANCE,
                                           rises[0])
        held = {}
        for node in ("vb", "vbase"):
            values = waveform.column(waves, f"v(xdco.xdac.{node})")
            held[node] = (dac_wake.value_before(time, values, starts[1])
                          - dac_wake.value_before(time, values, sleeps[0])) * 1e6
    except MeasureError as error:
        sys.exit(f"dac_wake_post: {error}")

    print(f"vb_cold_settle_ns = {cold_settle * 1e9:.1f}")
    print(f"cold_settle_ppm = {dco_start.settle_error_ppm(cold, FIRST_HELD):.1f}")
    print(f"f_before_mhz = {before / 1e6:.3f}")
    print(f"f_steady_mhz = {windows[-1] / 1e6:.3f}")
    for cycle, frequency in enumerate(windows, start=1):
        print(f"cycle{cycle}_ppm = {(frequency / windows[-1] - 1) * 1e6:.1f}")
    print(f"settle_ppm = {settle:.1f}")
    print(f"settle_before_ppm = {against_before:.1f}")
    print(f"vb_held_uv = {held['vb']:.1f}")
    print(f"vbase_held_uv = {held['vbase']:.1f}")


if __name__ == "__main__":
    main()
