import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, dac


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("dac_post: SIGNOFF_DIR is not set")
    try:
        table = dac.merge(dac.read_sweep(Path(run) / "dac_carries.txt"), dac.read_sweep(Path(run) / "dac_tracking.txt"))
        result = dac.figures(table)
    except MeasureError as error:
        sys.exit(f"dac_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
