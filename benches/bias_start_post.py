import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, bias, waveform

SHARE = 0.02


def main():
    run = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not run or not vdd:
        sys.exit("bias_start_post: SIGNOFF_DIR or SIGNOFF_VDD is not set")
    try:
        waves = waveform.read_wrdata(Path(run) / "bias_start.txt")
        result = bias.start_figures(waves, float(vdd), SHARE)
    except (MeasureError, ValueError) as error:
        sys.exit(f"bias_start_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
