from pathlib import Path

import numpy as np

from measure import MeasureError

SEGMENT = 64
SEGMENTS = 31
FULL_SCALE = SEGMENT * (SEGMENTS + 1) - 1
BLOCKS = (0, 16, 31)           # segments whose tracking steps and binary carries are stepped
BINARY_CARRIES = (8, 16, 32)   # into fine3, fine4 and fine5


def bench_codes():
    codes = {0, FULL_SCALE}
    for index in range(1, SEGMENTS + 1):
        codes |= {SEGMENT * index - 1, SEGMENT * index}
    for block in BLOCKS:
        base = SEGMENT * block
        codes |= {base + offset for offset in range(9)}
        codes |= {base + weight - 1 for weight in BINARY_CARRIES} | {base + weight for weight in BINARY_CARRIES}
        codes.add(base + SEGMENT - 1)
    return sorted(codes)


def read_table(path, code_column="v(code)", current_column="i(vsense)"):
    """Reads a DC sweep written by wrdata (wr_vecnames, wr_singlescale) into {code: current}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    for name in (code_column, current_column):
        if name not in names:
            raise MeasureError(f"{path}: no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    return points(table[:, names.index(code_column)], table[:, names.index(current_column)]), \
        {name: table[:, index] for index, name in enumerate(names)}


def points(codes, currents):
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.shape != currents.shape or codes.ndim != 1:
        raise MeasureError("codes and currents must be lists of one length")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(currents)):
        raise MeasureError("a code or current is not finite")
    rounded = np.round(codes)
    if np.any(np.abs(codes - rounded) > 1e-3):
        raise MeasureError("a code is not a whole number")
    if np.any(currents <= 0):
        raise MeasureError("a tail current is not positive")
    result = {}
    for code, current in zip(rounded.astype(int), currents):
        if code in result:
            raise MeasureError(f"code {code} appears twice")
        result[int(code)] = float(current)
    return result


def _current(table, code):
    if code not in table:
        raise MeasureError(f"no point at code {code}")
    return table[code]


def _block_lsb(table, block):
    # mean step over the segment's own 63 codes
    base = SEGMENT * block
    lsb = (_current(table, base + SEGMENT - 1) - _current(table, base)) / (SEGMENT - 1)
    if lsb <= 0:
        raise MeasureError(f"the tail current does not rise over segment {block}")
    return lsb


def _carry_lsb(table, index):
    # mean step over the two segments on either side of the carry
    low, high = SEGMENT * (index - 1), SEGMENT * index + SEGMENT - 1
    lsb = (_current(table, high) - _current(table, low)) / (high - low)
    if lsb <= 0:
        raise MeasureError(f"the tail current does not rise across segment carry {index}")
    return lsb


def steps(table):
    """Steps (code, size in local mean steps) of the tracking codes and of the other carries.

    A step from code c to c + 1 is read against the local mean step, so that the bow of the
    tail current over the span is not taken for a carry error.
    """
    tracking, other = [], []
    for block in BLOCKS:
        base = SEGMENT * block
        lsb = _block_lsb(table, block)
        for offset in range(7):
            code = base + offset
            tracking.append((code, (_current(table, code + 1) - _current(table, code)) / lsb))
        for weight in BINARY_CARRIES:
            code = base + weight - 1
            other.append((code, (_current(table, code + 1) - _current(table, code)) / lsb))
    for index in range(1, SEGMENTS + 1):
        code = SEGMENT * index - 1
        other.append((code, (_current(table, code + 1) - _current(table, code)) / _carry_lsb(table, index)))
    return tracking, other


def summary(table):
    tracking, other = steps(table)
    worst_tracking = max(tracking, key=lambda item: abs(item[1] - 1))
    low = min(other, key=lambda item: item[1])
    high = max(other, key=lambda item: item[1])
    return {
        "tracking_error_lsb": abs(worst_tracking[1] - 1),
        "tracking_error_code": worst_tracking[0],
        "tracking_min_lsb": min(step for _, step in tracking),
        "tracking_max_lsb": max(step for _, step in tracking),
        "other_min_lsb": low[1],
        "other_min_code": low[0],
        "other_max_lsb": high[1],
        "other_max_code": high[0],
        "lsb_mean_na": (_current(table, FULL_SCALE) - _current(table, 0)) / FULL_SCALE * 1e9,
        "tail_code0_ua": _current(table, 0) * 1e6,
        "tail_code2047_ua": _current(table, FULL_SCALE) * 1e6,
    }
