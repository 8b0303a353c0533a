import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, dco


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("dco_post: SIGNOFF_DIR is not set")
    try:
        result = dco.figures(dco.read_frequencies(Path(run) / "dco_freqs.txt"))
        result.update(dco.drift_figures(dco.read_drift(Path(run) / "dco_drift.txt")))
    except MeasureError as error:
        sys.exit(f"dco_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
