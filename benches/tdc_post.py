import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, tdc
from measure.waveform import read_wrdata


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("tdc_post: SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
    except ValueError:
        sys.exit(f"tdc_post: SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number")
    try:
        waves = read_wrdata(Path(run) / "tdc_sweep.txt")
        result = tdc.figures(*tdc.sample_codes(waves, vdd))
    except MeasureError as error:
        sys.exit(f"tdc_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
