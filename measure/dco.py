from pathlib import Path

import numpy as np

from measure import MeasureError

BANDS = 16
FINE_MAX = 2047
ACQUISITION = (0.2, 0.8)  # share of the fine range searched in each band


def read_frequencies(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        band, fine, hertz = _setting(path, number, line)
        if (band, fine) in table:
            raise MeasureError(f"{path}:{number}: band {band} fine {fine} appears twice")
        table[band, fine] = hertz

    missing = [f"{band}/{fine}" for band in range(BANDS) for fine in (0, FINE_MAX) if (band, fine) not in table]
    if missing:
        raise MeasureError(f"{path}: no frequency for band/fine {', '.join(missing)}")
    return table


def _setting(path, number, line):
    fields = line.split()
    if len(fields) != 3:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected band fine frequency_hz")
    try:
        band, fine, hertz = (float(field) for field in fields)
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not np.all(np.isfinite([band, fine, hertz])):
        raise MeasureError(f"{path}:{number}: not a finite number in {line.strip()!r}")

    if band != int(band) or not 0 <= band < BANDS:
        raise MeasureError(f"{path}:{number}: band {fields[0]} is not 0 to {BANDS - 1}")
    if fine not in (0, FINE_MAX):
        raise MeasureError(f"{path}:{number}: fine {fields[1]} is neither 0 nor {FINE_MAX}")
    if hertz <= 0:
        raise MeasureError(f"{path}:{number}: frequency {fields[2]} is not positive")
    return int(band), int(fine), hertz


def overlap_pct(first, second):
    low = max(min(first), min(second))
    high = min(max(first), max(second))
    narrower = min(abs(first[1] - first[0]), abs(second[1] - second[0]))
    if narrower <= 0:
        raise MeasureError("a band with no fine span has no overlap share")
    return 100 * (high - low) / narrower


def worst_overlap(intervals):
    shares = [overlap_pct(intervals[b], intervals[b + 1]) for b in range(len(intervals) - 1)]
    worst = int(np.argmin(shares))
    return shares[worst], worst


def figures(table):
    spans = [(table[b, 0], table[b, FINE_MAX]) for b in range(BANDS)]
    windows = [tuple(low + share * (high - low) for share in ACQUISITION) for low, high in spans]
    centres = [(low + high) / 2 for low, high in spans]
    widths = [high - low for low, high in spans]

    result = {
        "f_low_mhz": min(table.values()) / 1e6,
        "f_high_mhz": max(table.values()) / 1e6,
    }
    result["overlap_min_pct"], result["overlap_min_band"] = worst_overlap(spans)
    for b, (low, high) in enumerate(windows):
        result[f"acq_lo_b{b}_mhz"] = min(low, high) / 1e6
        result[f"acq_hi_b{b}_mhz"] = max(low, high) / 1e6
    result["acq_overlap_min_pct"], result["acq_overlap_min_band"] = worst_overlap(windows)
    result["tracking_lsb_ppm_max"] = max(1e6 * width / FINE_MAX / centre for width, centre in zip(widths, centres))
    result["fine_span_min_pct"] = min(100 * width / centre for width, centre in zip(widths, centres))
    return result


# HELD-CODE DRIFT
DRIFT_TEMPERATURES = (-40, 27, 105)
REFERENCE_TEMPERATURE = 27


def read_drift(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected band fine temperature frequency_hz")
        try:
            band, fine, temperature, hertz = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite([band, fine, temperature, hertz])):
            raise MeasureError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        if band != int(band) or not 0 <= band < BANDS:
            raise MeasureError(f"{path}:{number}: band {fields[0]} is not 0 to {BANDS - 1}")
        if fine != int(fine) or not 0 <= fine <= FINE_MAX:
            raise MeasureError(f"{path}:{number}: fine {fields[1]} is not 0 to {FINE_MAX}")
        if temperature not in DRIFT_TEMPERATURES:
            raise MeasureError(f"{path}:{number}: temperature {fields[2]} is not one of {DRIFT_TEMPERATURES}")
        if hertz <= 0:
            raise MeasureError(f"{path}:{number}: frequency {fields[3]} is not positive")
        key = (int(band), int(fine), int(temperature))
        if key in table:
            raise MeasureError(f"{path}:{number}: band {key[0]} fine {key[1]} at {key[2]} C appears twice")
        table[key] = hertz

    settings = sorted({(band, fine) for band, fine, _ in table})
    if not settings:
        raise MeasureError(f"{path}: no held-code frequencies")
    for band, fine in settings:
        missing = [t for t in DRIFT_TEMPERATURES if (band, fine, t) not in table]
        if missing:
            raise MeasureError(f"{path}: band {band} fine {fine} has no frequency at {missing} C")
    return table


def drift_figures(table):
    """Largest change of a held setting between any two temperatures, as a share of its frequency at 27 C."""
    shares = {}
    for band, fine in sorted({(band, fine) for band, fine, _ in table}):
        values = [table[band, fine, t] for t in DRIFT_TEMPERATURES]
        shares[band, fine] = 100 * (max(values) - min(values)) / table[band, fine, REFERENCE_TEMPERATURE]
    worst = max(shares, key=shares.get)
    result = {"drift_pct": shares[worst], "drift_band": worst[0]}
    for (band, fine), share in shares.items():
        result[f"drift_b{band}_pct"] = share
    return result
