from pathlib import Path

import numpy as np

from measure import MeasureError

FINE_MAX = 2047
ACQUISITION_MAX = 255
TRACKING_BLOCKS = (0, 128, 254)  # acquisition codes whose tracking steps are stepped
WINDOW = 16  # acquisition codes in the local mean step
CODE = "v(code)"
CURRENT = "i(vsense)"


def segment_carries():
    return list(range(1, ACQUISITION_MAX - 1, 2))


def required_codes():
    codes = {0, FINE_MAX}
    for a in segment_carries():
        codes |= {8 * a + 7, 8 * a + 8}
    for a in TRACKING_BLOCKS:
        codes |= set(range(8 * a, 8 * a + 9))
    return codes


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no header and data")

    names = lines[0][1].split()
    for name in (CODE, CURRENT):
        if names.count(name) != 1:
            raise MeasureError(f"{path}: header {' '.join(names)!r} has no single {name} column")
    code_column, current_column = names.index(CODE), names.index(CURRENT)

    table = {}
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            code, current = float(fields[code_column]), float(fields[current_column])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.isfinite(code) or not np.isfinite(current):
            raise MeasureError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) <= FINE_MAX:
            raise MeasureError(f"{path}:{number}: code {fields[code_column]} is not an integer from 0 to {FINE_MAX}")
        if current <= 0:
            raise MeasureError(f"{path}:{number}: current {fields[current_column]} is not positive")
        code = round(code)
        if code in table:
            raise MeasureError(f"{path}:{number}: code {code} appears twice")
        table[code] = current
    return table


def merge(*tables):
    merged = {}
    for table in tables:
        for code, current in table.items():
            if code in merged:
                raise MeasureError(f"code {code} appears in two sweeps")
            merged[code] = current
    missing = sorted(required_codes() - merged.keys())
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        raise MeasureError(f"no current for {len(missing)} codes ({shown})")
    return merged


def local_lsb(table, a):
    # Window ends on even acquisition codes, which every sweep visits.
    low = max(0, 2 * (a // 2) - WINDOW // 2)
    high = min(ACQUISITION_MAX - 1, low + WINDOW)
    low = high - WINDOW
    return (table[8 * high] - table[8 * low]) / (8 * (high - low))


def worst(steps):
    codes = list(steps)
    values = [steps[code] for code in codes]
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return values[low], codes[low], values[high], codes[high]


def figures(table):
    tracking = {}
    for a in TRACKING_BLOCKS:
        lsb = local_lsb(table, a)
        for t in range(7):
            code = 8 * a + t
            tracking[code] = (table[code + 1] - table[code]) / lsb

    other = {}
    for a in sorted(set(segment_carries()) | set(TRACKING_BLOCKS)):
        code = 8 * a + 7
        other[code] = (table[code + 1] - table[code]) / local_lsb(table, a)

    result = {}
    (result["carry_tracking_min_lsb"], result["carry_tracking_min_code"],
     result["carry_tracking_max_lsb"], result["carry_tracking_max_code"]) = worst(tracking)
    (result["carry_other_min_lsb"], result["carry_other_min_code"],
     result["carry_other_max_lsb"], result["carry_other_max_code"]) = worst(other)
    result["lsb_mean_na"] = 1e9 * (table[FINE_MAX] - table[0]) / FINE_MAX
    result["i_tail_code0_ua"] = 1e6 * table[0]
    result["i_tail_code2047_ua"] = 1e6 * table[FINE_MAX]
    return result
