import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, dac_carry


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("dac_carry_post: SIGNOFF_DIR is not set")
    try:
        table, columns = dac_carry.read_table(Path(run) / "dac_carry.txt")
        missing = sorted(set(dac_carry.bench_codes()) - set(table))
        if missing:
            raise MeasureError(f"no point at codes {missing[:4]}")
        for name, value in dac_carry.summary(table).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        if "v(vp)" not in columns or "v(xdac.vd)" not in columns:
            raise MeasureError("no vp or vd column")
        error = (columns["v(xdac.vd)"] - columns["v(vp)"]) * 1e3
        print(f"dump_error_max_mv = {np.abs(error).max():.3f}")
    except MeasureError as error:
        sys.exit(f"dac_carry_post: {error}")


if __name__ == "__main__":
    main()
