import numpy as np
import pytest

from measure import MeasureError
from measure.dac_carry import BLOCKS, bench_codes, points, read_table, steps, summary

LSB = 100e-9
BASE = 300e-6


def ideal(code):
    return BASE + LSB * code


def table_of(current=ideal, codes=None):
    codes = bench_codes() if codes is None else codes
    return points(codes, [current(code) for code in codes])


def write(path, rows, header="v-sweep v(code) i(vsense)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# IDEAL DAC

def test_an_ideal_dac_steps_by_one_everywhere():
    result = summary(table_of())
    assert result["tracking_error_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["other_min_lsb"] == pytest.approx(1)
    assert result["other_max_lsb"] == pytest.approx(1)
    assert result["lsb_mean_na"] == pytest.approx(100)
    assert result["tail_code0_ua"] == pytest.approx(300)


def test_every_segment_carry_and_three_blocks_are_stepped():
    tracking, other = steps(table_of())
    assert len(tracking) == 7 * len(BLOCKS)
    assert len(other) == 3 * len(BLOCKS) + 31
    assert [code for code, _ in other][-31:] == [64 * index - 1 for index in range(1, 32)]


def test_a_bowed_curve_is_read_against_its_local_step():
    # the slope doubles over the span, which a global mean step would call a 50 % error
    tracking, other = steps(table_of(lambda code: BASE + LSB * (code + code * code / 4094)))
    assert max(abs(step - 1) for _, step in tracking) < 0.02
    assert all(0.97 < step < 1.03 for _, step in other)


# CARRY ERRORS

def test_a_short_segment_is_found_at_its_carry():
    # segment 20 is drawn 1.5 fingers short, so its carry steps by about -0.5
    def current(code):
        return ideal(code) - (1.5 * LSB if code >= 64 * 20 else 0)
    result = summary(table_of(current))
    assert result["other_min_code"] == 64 * 20 - 1
    assert result["other_min_lsb"] == pytest.approx(-0.5, abs=0.05)
    assert result["other_max_lsb"] == pytest.approx(1, abs=0.02)


def test_a_long_segment_is_found_at_its_carry():
    def current(code):
        return ideal(code) + (1.5 * LSB if code >= 64 * 7 else 0)
    result = summary(table_of(current))
    assert result["other_max_code"] == 64 * 7 - 1
    assert result["other_max_lsb"] == pytest.approx(2.5, abs=0.05)


def test_a_tracking_finger_drawn_twice_as_large():
    # fine1 with four fingers instead of two: steps 1 to 2 and 5 to 6 read 3, their neighbours -1
    def current(code):
        return ideal(code) + LSB * 2 * ((code >> 1) & 1)
    result = summary(table_of(current))
    assert result["tracking_max_lsb"] > 2.5
    assert result["tracking_min_lsb"] < -0.5
    assert result["tracking_error_lsb"] > 1.5


@pytest.mark.parametrize("weight", [8, 16, 32])
def test_a_binary_carry_error_is_an_other_carry(weight):
    def current(code):
        return ideal(code) + (0.6 * LSB if code % 64 >= weight else 0)
    result = summary(table_of(current))
    assert result["other_max_lsb"] == pytest.approx(1.6, abs=0.03)
    assert result["other_max_code"] % 64 == weight - 1
    assert result["tracking_error_lsb"] < 0.03


# INPUTS

def test_a_missing_code_fails():
    codes = [code for code in bench_codes() if code != 64 * 9]
    with pytest.raises(MeasureError):
        steps(table_of(codes=codes))


def test_a_repeated_code_fails():
    codes = bench_codes() + [64]
    with pytest.raises(MeasureError):
        table_of(codes=codes)


def test_a_fractional_code_fails():
    codes = bench_codes()
    with pytest.raises(MeasureError):
        points(np.array(codes) + 0.3, [ideal(code) for code in codes])


@pytest.mark.parametrize("bad", [0.0, -1e-6, np.nan])
def test_a_current_that_is_not_positive_fails(bad):
    codes = bench_codes()
    currents = [ideal(code) for code in codes]
    currents[5] = bad
    with pytest.raises(MeasureError):
        points(codes, currents)


def test_a_falling_current_fails():
    with pytest.raises(MeasureError):
        steps(table_of(lambda code: BASE - LSB * code))


def test_a_written_table_is_read(tmp_path):
    codes = bench_codes()
    write(tmp_path / "dac.txt", [(index, code, ideal(code)) for index, code in enumerate(codes)])
    table, columns = read_table(tmp_path / "dac.txt")
    assert table[2047] == pytest.approx(ideal(2047))
    assert len(columns["v(code)"]) == len(codes)


def test_a_missing_file_or_column_or_garbled_line_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt")
    write(tmp_path / "columns.txt", [(0, 0, 1e-4), (1, 1, 2e-4)], header="v-sweep v(code) i(other)")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "columns.txt")
    (tmp_path / "garbled.txt").write_text("v-sweep v(code) i(vsense)\n0 0 1e-4\n1 1 x\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text("v-sweep v(code) i(vsense)\n0 0 1e-4\n1 1\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "short.txt")
