import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, tdc
from measure.waveform import read_wrdata

# The code is read once the stages are precharged and before the next edge, as the deck reads it.
READ_DELAY = 8e-9

# A threshold must be bracketed within 0.05 LSB, or the search did not close.
GAP_LIMIT_LSB = 0.05


def round_files(folder, stem="tdc_round", required=True):
    numbers = sorted(int(match[1]) for path in Path(folder).glob(f"{stem}_*.txt")
                     if (match := re.fullmatch(rf"{stem}_(\d+)\.txt", path.name)))
    if not numbers and required:
        raise MeasureError(f"{folder}: no {stem}_N.txt files of the threshold search")
    if numbers != list(range(len(numbers))):
        raise MeasureError(f"{folder}: {stem} files {numbers} are not numbered 0 to {len(numbers) - 1}")
    return [Path(folder) / f"{stem}_{number}.txt" for number in numbers]


def ring_mhz(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = re.findall(r"^ring_mhz\s*=\s*(\S*)\s*$", path.read_text(errors="replace"), re.MULTILINE)
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} lines of ring_mhz, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: ring_mhz = {values[0]!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: ring_mhz = {value} is not a frequency")
    return value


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
        lag_rounds = [read_wrdata(path) for path in round_files(run, "tdc_lag_round", required=False)]
        lagging = tdc.pooled_codes(lag_rounds, vdd, READ_DELAY, lagging=True) if lag_rounds else None
        result = tdc.figures(*tdc.pooled_codes(rounds, vdd, READ_DELAY), gap_limit_lsb=GAP_LIMIT_LSB,
                             lagging=lagging)
        result["late_change_ns"] = 1e9 * tdc.latest_change(rounds + lag_rounds, vdd)
        result["ring_steps"] = 1e6 / ring_mhz(run) / result["tdc_step_ps"]
    except MeasureError as error:
        sys.exit(f"tdc_post: {error}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
