import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.dac import FINE_MAX, figures, local_lsb, merge, read_sweep, required_codes, segment_carries

ROOT = Path(__file__).resolve().parent.parent
BASE = 240e-6
LSB = 90e-9


def ideal(code):
    return BASE + LSB * code


def table_of(current):
    return {code: current(code) for code in range(FINE_MAX + 1)}


def with_step(table, first_code, extra_lsb):
    # every code from first_code up carries extra_lsb more, so the step into first_code grows by it
    return {code: value + (extra_lsb * LSB if code >= first_code else 0) for code, value in table.items()}


def write_sweeps(directory, table, codes=None):
    codes = sorted(codes if codes is not None else required_codes())
    carries = [code for code in codes if code % 16 in (0, 15) and 15 <= code <= 2032]
    tracking = [code for code in codes if code not in carries]
    for name, chosen in (("dac_carries.txt", carries), ("dac_tracking.txt", tracking)):
        rows = "".join(f" {index:.10e}  {code:.10e}  {table[code]:.10e}\n" for index, code in enumerate(chosen))
        (directory / name).write_text(" v-sweep  v(code)  i(vsense)\n" + rows)
    return directory / "dac_carries.txt", directory / "dac_tracking.txt"


def measured(directory, table):
    carries, tracking = write_sweeps(directory, table)
    return figures(merge(read_sweep(carries), read_sweep(tracking)))


def run_post(run_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, "benches/dac_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


# KNOWN ANSWERS

def test_ideal_dac_steps_one_lsb_everywhere(tmp_path):
    result = measured(tmp_path, table_of(ideal))
    for name in ("carry_tracking_min_lsb", "carry_tracking_max_lsb", "carry_other_min_lsb", "carry_other_max_lsb"):
        assert result[name] == pytest.approx(1.0, abs=1e-9)
    assert result["lsb_mean_na"] == pytest.approx(90.0)
    assert result["i_tail_code0_ua"] == pytest.approx(240.0)
    assert result["i_tail_code2047_ua"] == pytest.approx(240.0 + 0.09 * FINE_MAX)


def test_segment_carry_by_hand(tmp_path):
    # carry 511 to 512 grows by 0.6 LSB; the local step over codes 432 to 560 holds it once
    table = with_step(table_of(ideal), 512, 0.6)
    assert local_lsb(table, 63) == pytest.approx(LSB * (128 + 0.6) / 128)
    result = measured(tmp_path, table)
    assert result["carry_other_max_lsb"] == pytest.approx(1.6 / (128.6 / 128))
    assert result["carry_other_max_code"] == 511
    assert result["carry_other_min_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["carry_tracking_max_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_heavy_tracking_finger_moves_tracking_and_acquisition_carries(tmp_path):
    # finger 4 carries 1.3 LSB: step 3 to 4 is 1.3 and every carry 8a+7 to 8a+8 is 0.7
    def current(code):
        a, t = divmod(code, 8)
        return BASE + LSB * (8 * a + t + (0.3 if t >= 4 else 0))

    result = measured(tmp_path, table_of(current))
    assert result["carry_tracking_max_lsb"] == pytest.approx(1.3)
    assert result["carry_tracking_max_code"] % 8 == 3
    assert result["carry_tracking_min_lsb"] == pytest.approx(1.0)
    assert result["carry_other_min_lsb"] == pytest.approx(0.7)
    assert result["carry_other_max_lsb"] == pytest.approx(0.7)


def test_negative_carry_reads_negative(tmp_path):
    result = measured(tmp_path, with_step(table_of(ideal), 1024, -8.0))
    assert result["carry_other_min_lsb"] < -6
    assert result["carry_other_min_code"] == 1023


def test_smooth_bow_is_not_a_carry_error(tmp_path):
    # the step falls from 1.0 LSB at code 0 to 0.88 LSB at full scale
    def bowed(code):
        return BASE + LSB * (code - 0.06 * code * code / FINE_MAX)

    result = measured(tmp_path, table_of(bowed))
    assert result["carry_tracking_min_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["carry_tracking_max_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["carry_other_min_lsb"] == pytest.approx(1.0, abs=0.01)
    assert result["carry_other_max_lsb"] == pytest.approx(1.0, abs=0.01)


# WORST OF SEVERAL, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(-0.5, -0.8), (-0.8, -0.5)])
def test_lowest_carry_is_found_in_either_order(tmp_path, first, second):
    table = with_step(with_step(table_of(ideal), 8 * 11 + 8, first), 8 * 201 + 8, second)
    result = measured(tmp_path, table)
    expected_code = 8 * 201 + 7 if second < first else 8 * 11 + 7
    assert result["carry_other_min_code"] == expected_code
    assert result["carry_other_min_lsb"] == pytest.approx(1 + min(first, second), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_highest_carry_is_found_in_either_order(tmp_path, first, second):
    table = with_step(with_step(table_of(ideal), 8 * 33 + 8, first), 8 * 177 + 8, second)
    result = measured(tmp_path, table)
    expected_code = 8 * 177 + 7 if second > first else 8 * 33 + 7
    assert result["carry_other_max_code"] == expected_code
    assert result["carry_other_max_lsb"] == pytest.approx(1 + max(first, second), abs=0.02)


@pytest.mark.parametrize("first, second", [(0.2, -0.15), (-0.15, 0.2)])
def test_tracking_extremes_in_either_order(tmp_path, first, second):
    table = with_step(with_step(table_of(ideal), 1024 + 2, first), 2032 + 6, second)
    result = measured(tmp_path, table)
    high, low = (1025, 2037) if first > second else (2037, 1025)
    assert result["carry_tracking_max_code"] == high
    assert result["carry_tracking_min_code"] == low
    assert result["carry_tracking_max_lsb"] == pytest.approx(1.2, abs=0.01)
    assert result["carry_tracking_min_lsb"] == pytest.approx(0.85, abs=0.01)


# MISSING OR GARBLED INPUT

def test_every_segment_carry_is_required():
    codes = required_codes()
    assert len(segment_carries()) == 127
    assert {8 * a + 7 for a in segment_carries()} <= codes
    assert {0, 7, 8, 1024, 1031, 1032, 2032, 2040, FINE_MAX} <= codes


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_sweep(tmp_path / "dac_carries.txt")


def test_missing_code_raises(tmp_path):
    codes = required_codes() - {8 * 101 + 7}
    carries, tracking = write_sweeps(tmp_path, table_of(ideal), codes)
    with pytest.raises(MeasureError, match="815"):
        merge(read_sweep(carries), read_sweep(tracking))


def test_code_in_both_sweeps_raises(tmp_path):
    carries, tracking = write_sweeps(tmp_path, table_of(ideal))
    table = read_sweep(carries)
    with pytest.raises(MeasureError, match="two sweeps"):
        merge(table, table)


@pytest.mark.parametrize("bad_row, message", [
    (" 0.0  1.5e+01  nan\n", "finite"),
    (" 0.0  1.5e+01  garbage\n", "not a number"),
    (" 0.0  1.5e+01\n", "fields"),
    (" 0.0  1.55e+01  2.4e-04\n", "integer"),
    (" 0.0  1.5e+01  -2.4e-04\n", "positive"),
    (" 0.0  3.0e+03  2.4e-04\n", "integer"),
])
def test_garbled_row_raises(tmp_path, bad_row, message):
    path = tmp_path / "dac_carries.txt"
    path.write_text(" v-sweep  v(code)  i(vsense)\n" + bad_row)
    with pytest.raises(MeasureError, match=message):
        read_sweep(path)


def test_repeated_code_raises(tmp_path):
    path = tmp_path / "dac_carries.txt"
    path.write_text(" v-sweep  v(code)  i(vsense)\n 0 15 2.4e-4\n 1 15 2.5e-4\n")
    with pytest.raises(MeasureError, match="twice"):
        read_sweep(path)


def test_header_without_current_raises(tmp_path):
    path = tmp_path / "dac_carries.txt"
    path.write_text(" v-sweep  v(code)  v(vp)\n 0 15 1.1\n 1 16 1.1\n")
    with pytest.raises(MeasureError, match="i\\(vsense\\)"):
        read_sweep(path)


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    write_sweeps(tmp_path, with_step(table_of(ideal), 1024, -8.0))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["carry_other_min_lsb"]) < -6
    assert printed["carry_other_min_code"] == "1023"


def test_post_fails_without_results(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
