import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.dco import FINE_MAX, drift_figures, figures, overlap_pct, read_drift, read_frequencies

ROOT = Path(__file__).resolve().parent.parent


def stacked_bands(widths, overlaps, top=1500e6):
    # band 0 on top, each next band below it with the given share of the narrower span
    spans = [(top - widths[0], top)]
    for width, share in zip(widths[1:], overlaps):
        low, _ = spans[-1]
        high = low + share * min(width, spans[-1][1] - spans[-1][0])
        spans.append((high - width, high))
    return spans


def table_of(spans):
    return {(b, fine): value for b, (low, high) in enumerate(spans) for fine, value in ((0, low), (FINE_MAX, high))}


def write_table(path, table, order=None):
    keys = order or sorted(table)
    path.write_text("".join(f"{band} {fine} {table[band, fine]:.6e}\n" for band, fine in keys))
    return path


DRIFT = {0: (1000e6, 1020e6, 1050e6), 5: (800e6, 790e6, 776e6), 15: (500e6, 505e6, 503e6)}


def write_drift(path, drift=DRIFT):
    path.write_text("".join(f"{band} 1024 {temperature} {hertz:.6e}\n" for band, values in drift.items()
                            for temperature, hertz in zip((-40, 27, 105), values)))
    return path


def run_post(run_dir, drift=True):
    if drift:
        write_drift(run_dir / "dco_drift.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, "benches/dco_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


WIDTHS = [150e6 * 0.9 ** b for b in range(16)]


# OVERLAP OF TWO BANDS

def test_overlap_of_two_bands_by_hand():
    faster = (1000e6, 1400e6)
    slower = (800e6, 1100e6)
    # 100 MHz shared, narrower span 300 MHz
    assert overlap_pct(faster, slower) == pytest.approx(100 / 3)
    assert overlap_pct(slower, faster) == pytest.approx(100 / 3)


def test_gap_is_negative_overlap():
    assert overlap_pct((1000e6, 1400e6), (800e6, 970e6)) == pytest.approx(-100 * 30 / 170)


def test_nested_band_is_full_overlap():
    assert overlap_pct((800e6, 1400e6), (900e6, 1000e6)) == pytest.approx(100)


def test_band_without_span_raises():
    with pytest.raises(MeasureError):
        overlap_pct((1e9, 1e9), (0.9e9, 1.1e9))


# FIGURES OF A TABLE

def test_figures_of_a_hand_table():
    widths = [400e6, 300e6] + [120e6] * 14
    spans = stacked_bands(widths, [1 / 3] + [0.8] * 14, top=1400e6)
    assert spans[1] == pytest.approx((800e6, 1100e6))
    result = figures(table_of(spans))

    assert result["acq_lo_b0_mhz"] == pytest.approx(1080)
    assert result["acq_hi_b0_mhz"] == pytest.approx(1320)
    assert result["acq_lo_b1_mhz"] == pytest.approx(860)
    assert result["acq_hi_b1_mhz"] == pytest.approx(1040)
    assert result["overlap_min_pct"] == pytest.approx(100 / 3)
    # windows 860 to 1040 and 1080 to 1320 leave a 40 MHz gap, narrower window 180 MHz
    assert result["acq_overlap_min_pct"] == pytest.approx(-100 * 40 / 180)
    assert result["acq_overlap_min_band"] == 0
    assert result["tracking_lsb_ppm_max"] == pytest.approx(1e6 * 400e6 / 2047 / 1200e6)
    # equal spans below band 1, so the fastest of them has the smallest share
    assert result["fine_span_min_pct"] == pytest.approx(100 * 120e6 / (spans[2][0] + 60e6))


@pytest.mark.parametrize("pair", [0, 7, 14])
@pytest.mark.parametrize("narrow_first", [True, False])
def test_worst_overlap_is_found(pair, narrow_first):
    widths = list(WIDTHS)
    if narrow_first:
        widths[pair], widths[pair + 1] = 80e6, 200e6
    else:
        widths[pair], widths[pair + 1] = 200e6, 80e6
    overlaps = [0.4] * 15
    overlaps[pair] = 0.12
    result = figures(table_of(stacked_bands(widths, overlaps)))
    assert result["overlap_min_pct"] == pytest.approx(12)
    assert result["overlap_min_band"] == pair


def test_slowest_band_first_gives_the_same_figures():
    overlaps = [0.3] * 15
    overlaps[5] = 0.15
    spans = stacked_bands(WIDTHS, overlaps)
    forward = figures(table_of(spans))
    backward = figures(table_of(spans[::-1]))
    assert backward["overlap_min_pct"] == pytest.approx(15)
    assert backward["overlap_min_band"] == 9
    for name in ("f_low_mhz", "f_high_mhz", "overlap_min_pct", "acq_overlap_min_pct",
                 "tracking_lsb_ppm_max", "fine_span_min_pct"):
        assert backward[name] == pytest.approx(forward[name])


def test_range_and_spans():
    spans = stacked_bands(WIDTHS, [0.3] * 15)
    result = figures(table_of(spans))
    assert result["f_high_mhz"] == pytest.approx(1500)
    assert result["f_low_mhz"] == pytest.approx(spans[15][0] / 1e6)

    # the narrowest share is the band with the smallest span for its centre
    shares = [100 * (high - low) / ((high + low) / 2) for low, high in spans]
    assert result["fine_span_min_pct"] == pytest.approx(min(shares))
    assert min(shares) < 0.99 * sorted(shares)[1]


def test_largest_tracking_lsb_is_found_in_either_position():
    for wide in (0, 15):
        spans = stacked_bands([100e6] * 16, [0.5] * 15, top=2000e6)
        low, high = spans[wide]
        centre = (low + high) / 2
        spans[wide] = (centre - 150e6, centre + 150e6)
        result = figures(table_of(spans))
        assert result["tracking_lsb_ppm_max"] == pytest.approx(1e6 * 300e6 / 2047 / centre)


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    spans = stacked_bands(WIDTHS, [0.25] * 15)
    write_table(tmp_path / "dco_freqs.txt", table_of(spans))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["overlap_min_pct"] == pytest.approx(25, abs=1e-3)
    assert values["f_high_mhz"] == pytest.approx(1500, abs=1e-3)
    assert "acq_hi_b15_mhz" in values


def test_post_reads_lines_in_any_order(tmp_path):
    table = table_of(stacked_bands(WIDTHS, [0.25] * 15))
    write_table(tmp_path / "dco_freqs.txt", table, order=sorted(table, reverse=True))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["overlap_min_pct"] == pytest.approx(25, abs=1e-3)


def test_post_reads_ngspice_number_format(tmp_path):
    table = table_of(stacked_bands(WIDTHS, [0.25] * 15))
    text = "".join(f"{float(band):e} {float(fine):e} {value:e}\n" for (band, fine), value in sorted(table.items()))
    (tmp_path / "dco_freqs.txt").write_text(text)
    assert run_post(tmp_path).returncode == 0


def bad_tables():
    good = table_of(stacked_bands(WIDTHS, [0.25] * 15))
    lines = [f"{band} {fine} {good[band, fine]:.6e}" for band, fine in sorted(good)]
    yield "missing band", lines[:-2]
    yield "missing code", lines[:-1]
    yield "duplicate", lines + [lines[4]]
    yield "garbled", lines[:5] + ["5 0 abc"] + lines[6:]
    yield "short line", lines[:5] + ["5 0"] + lines[6:]
    yield "long line", lines[:5] + [lines[5] + " 1"] + lines[6:]
    yield "other code", lines[:5] + ["2 1024 1e9"] + lines[6:]
    yield "band 16", lines + ["16 0 4e8"]
    yield "zero frequency", lines[:5] + ["2 2047 0"] + lines[6:]
    yield "negative frequency", lines[:5] + ["2 2047 -1e9"] + lines[6:]
    yield "nan frequency", lines[:5] + ["2 2047 nan"] + lines[6:]
    yield "nan band", lines[:5] + ["nan 2047 1e9"] + lines[6:]
    yield "infinite code", lines[:5] + ["2 inf 1e9"] + lines[6:]
    yield "header", ["band fine frequency_hz"] + lines
    yield "empty", []


@pytest.mark.parametrize("case, lines", list(bad_tables()))
def test_bad_table_raises(tmp_path, case, lines):
    path = tmp_path / "dco_freqs.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(MeasureError):
        read_frequencies(path)


@pytest.mark.parametrize("case, lines", [case for case in bad_tables() if case[0] in ("missing band", "garbled", "duplicate")])
def test_post_fails_on_bad_table(tmp_path, case, lines):
    (tmp_path / "dco_freqs.txt").write_text("".join(line + "\n" for line in lines))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "dco_post:" in result.stderr


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_post_fails_on_band_without_span(tmp_path):
    table = table_of(stacked_bands(WIDTHS, [0.25] * 15))
    table[6, FINE_MAX] = table[6, 0]
    write_table(tmp_path / "dco_freqs.txt", table)
    assert run_post(tmp_path).returncode != 0


# HELD-CODE DRIFT

def test_drift_of_hand_values():
    table = {(band, 1024, t): hertz for band, values in DRIFT.items() for t, hertz in zip((-40, 27, 105), values)}
    result = drift_figures(table)
    # band 0 moves 50 MHz about 1020 MHz, band 5 24 MHz about 790 MHz, band 15 5 MHz about 505 MHz
    assert result["drift_b0_pct"] == pytest.approx(100 * 50 / 1020)
    assert result["drift_b5_pct"] == pytest.approx(100 * 24 / 790)
    assert result["drift_b15_pct"] == pytest.approx(100 * 5 / 505)
    assert result["drift_pct"] == pytest.approx(100 * 50 / 1020)
    assert result["drift_band"] == 0


@pytest.mark.parametrize("worst", [0, 15])
def test_worst_drift_is_found_in_either_position(worst):
    other = 15 - worst
    drift = {worst: (1000e6, 970e6, 940e6), other: (1000e6, 980e6, 960e6)}
    table = {(band, 1024, t): hertz for band, values in drift.items() for t, hertz in zip((-40, 27, 105), values)}
    result = drift_figures(table)
    assert result["drift_band"] == worst
    assert result["drift_pct"] == pytest.approx(100 * 60 / 970)


def test_drift_in_the_middle_temperature_counts():
    # a peak at 27 C with equal ends must still count
    table = {(3, 1024, -40): 1000e6, (3, 1024, 27): 1040e6, (3, 1024, 105): 1000e6}
    assert drift_figures(table)["drift_pct"] == pytest.approx(100 * 40 / 1040)


def test_drift_file_is_read(tmp_path):
    table = read_drift(write_drift(tmp_path / "dco_drift.txt"))
    assert table[5, 1024, 105] == pytest.approx(776e6)
    assert len(table) == 9


def bad_drift_files():
    good = [f"{band} 1024 {t} {hertz:.6e}" for band, values in DRIFT.items() for t, hertz in zip((-40, 27, 105), values)]
    yield "missing temperature", good[:-1]
    yield "duplicate", good + [good[0]]
    yield "garbled", good[:2] + ["0 1024 105 abc"] + good[3:]
    yield "short line", good[:2] + ["0 1024 105"] + good[3:]
    yield "other temperature", good[:2] + ["0 1024 85 1e9"] + good[3:]
    yield "zero frequency", good[:2] + ["0 1024 105 0"] + good[3:]
    yield "nan frequency", good[:2] + ["0 1024 105 nan"] + good[3:]
    yield "band 16", good + ["16 1024 -40 1e9", "16 1024 27 1e9", "16 1024 105 1e9"]
    yield "empty", []


@pytest.mark.parametrize("case, lines", list(bad_drift_files()))
def test_bad_drift_file_raises(tmp_path, case, lines):
    path = tmp_path / "dco_drift.txt"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(MeasureError):
        read_drift(path)


def test_missing_drift_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_drift(tmp_path / "dco_drift.txt")


def test_post_prints_drift(tmp_path):
    write_table(tmp_path / "dco_freqs.txt", table_of(stacked_bands(WIDTHS, [0.25] * 15)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["drift_pct"] == pytest.approx(100 * 50 / 1020, abs=1e-3)
    assert values["drift_b15_pct"] == pytest.approx(100 * 5 / 505, abs=1e-3)


def test_post_fails_without_drift(tmp_path):
    write_table(tmp_path / "dco_freqs.txt", table_of(stacked_bands(WIDTHS, [0.25] * 15)))
    result = run_post(tmp_path, drift=False)
    assert result.returncode != 0
    assert "dco_drift.txt" in result.stderr
