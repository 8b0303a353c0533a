import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fine_lines


def test_pin_order():
    assert fine_lines.PINS[:6] == [f"fine{bit}" for bit in range(6)]
    assert fine_lines.PINS[6] == "fine0_b"
    assert fine_lines.PINS[12] == "seg1"
    assert fine_lines.PINS[-1] == "seg31_b"
    assert len(fine_lines.PINS) == 74


@pytest.mark.parametrize("value, bits, segments", [(0, 0, 0), (63, 63, 0), (64, 0, 1), (1023, 63, 15), (1024, 0, 16), (2047, 63, 31), (1090, 2, 17)])
def test_levels(value, bits, segments):
    pins = fine_lines.levels(value)
    assert sum(pins[f"fine{bit}"] << bit for bit in range(6)) == bits
    assert sum(pins[f"seg{index}"] for index in range(1, 32)) == segments
    assert all(pins[f"seg{index}"] for index in range(1, segments + 1))
    assert pins["fine0"] + pins["fine0_b"] == 1


def test_round_trip_every_code():
    for value in range(fine_lines.FULL_SCALE + 1):
        assert fine_lines.code(fine_lines.levels(value)) == value


@pytest.mark.parametrize("value", [-1, 2048, 3.5])
def test_code_outside_the_scale_fails(value):
    with pytest.raises(ValueError):
        fine_lines.levels(value)


def test_broken_lines_fail():
    pins = fine_lines.levels(200)
    pins["seg5"], pins["seg5_b"] = 1, 0
    with pytest.raises(ValueError, match="thermometer"):
        fine_lines.code(pins)
    pins = fine_lines.levels(200)
    pins["fine2_b"] = pins["fine2"]
    with pytest.raises(ValueError, match="complements"):
        fine_lines.code(pins)
    pins = fine_lines.levels(200)
    del pins["seg31_b"]
    with pytest.raises(ValueError, match="no level"):
        fine_lines.code(pins)
