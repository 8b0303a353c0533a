import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, tdc
from measure.waveform import read_wrdata

# The code is read once the stages are precharged and before the next edge, as the deck reads it.
READ_DELAY = 8e-9

# A threshold must be bracketed within 0.05 LSB, or the search did not close.
GAP_LIMIT_LSB = 0.05


def round_files(folder):
    numbers = sorted(int(match[1]) for path in Path(folder).glob("tdc_round_*.txt")
                     if (match := re.fullmatch(r"tdc_round_(\d+)\.txt", path.name)))
    if not numbers:
        raise MeasureError(f"{folder}: no tdc_round_N.txt files of the threshold search")
    if numbers != list(range(len(numbers))):
        raise MeasureError(f"{folder}: search rounds {numbers} are not numbered 0 to {len(numbers) - 1}")
    return [Path(folder) / f"tdc_round_{number}.txt" for number in numbers]


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("tdc_post: SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
    except ValueError:
        sys.exit(f"tdc_post: SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number")
    try:
        rounds = [read_wrdata(path) for path in round_files(run)]
        result = tdc.figures(*tdc.pooled_codes(rounds, vdd, READ_DELAY), gap_limit_lsb=GAP_LIMIT_LSB)
        result["late_change_ns"] = 1e9 * tdc.latest_change(rounds, vdd)
    except MeasureError as error:
        sys.exit(f"tdc_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
