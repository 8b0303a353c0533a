import numpy as np
import pytest

from measure import MeasureError
from measure.clock import (crossings, duty_pct, falling_edges, frequency, frequency_last,
                           midlevel, periods, rising_edges)


def square(period, duty, cycles, edge=50e-12, delay=0.0, low=0.0, high=1.8):
    time, values = [0.0], [low]
    for k in range(cycles):
        start = delay + k * period
        fall = start + duty * period
        time += [start, start + edge, fall, fall + edge]
        values += [low, high, high, low]
    return np.array(time), np.array(values)


# CROSSINGS

def test_rising_and_falling_are_not_confused():
    time = np.array([0, 1, 2, 3, 4, 5.0]) * 1e-9
    values = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert rising_edges(time, values) == pytest.approx([1.5e-9])
    assert falling_edges(time, values) == pytest.approx([3.5e-9])


def test_crossing_is_interpolated_at_the_level():
    time = np.array([0.0, 1e-9, 2e-9])
    values = np.array([0.0, 0.3, 1.8])
    # 0.6 V is reached one fifth of the way from 0.3 V to 1.8 V
    assert crossings(time, values, 0.6, "rise") == pytest.approx([1.2e-9])
    assert crossings(time, values, 0.2, "rise") == pytest.approx([2e-9 / 3])
    assert len(crossings(time, values, 0.6, "fall")) == 0


def test_hysteresis_ignores_a_glitch():
    time = np.arange(9) * 1e-10
    values = np.array([0, 0, 1.0, 0.8, 1.0, 1.8, 1.8, 0, 0])
    assert len(crossings(time, values, 0.9, "rise")) == 2
    # the edge is taken where the level is crossed for the last time
    edges = crossings(time, values, 0.9, "rise", hysteresis=0.2)
    assert edges == pytest.approx([3.5e-10])
    assert crossings(time, values, 0.9, "fall", hysteresis=0.2) == pytest.approx([6.5e-10])


def test_bad_direction_raises():
    with pytest.raises(MeasureError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


def test_flat_signal_has_no_midlevel():
    with pytest.raises(MeasureError, match="flat"):
        midlevel(np.ones(5))


def test_midlevel_uses_own_swing():
    assert midlevel([0.1, 1.71, 0.5]) == pytest.approx(0.905)


# FREQUENCY AND PERIOD

def test_frequency_of_a_known_clock():
    time, values = square(1 / 737e6, 0.5, 40, delay=0.3e-9)
    edges = rising_edges(time, values)
    assert len(edges) == 40
    assert frequency(edges) == pytest.approx(737e6, rel=1e-9)
    assert periods(edges) == pytest.approx(np.full(39, 1 / 737e6), rel=1e-9)


def test_frequency_over_a_window_and_last_cycles():
    slow_time, slow = square(2e-9, 0.5, 10)
    fast_time, fast = square(1e-9, 0.5, 10, delay=20e-9)
    time = np.concatenate((slow_time, fast_time[1:]))
    values = np.concatenate((slow, fast[1:]))
    edges = rising_edges(time, values)
    assert frequency(edges, stop=19e-9) == pytest.approx(500e6, rel=1e-9)
    assert frequency(edges, start=20e-9) == pytest.approx(1e9, rel=1e-9)
    assert frequency_last(edges, 5) == pytest.approx(1e9, rel=1e-9)


def test_too_few_edges_raise():
    with pytest.raises(MeasureError):
        frequency([1e-9])
    with pytest.raises(MeasureError):
        frequency([1e-9, 2e-9, 3e-9], start=2.5e-9)
    with pytest.raises(MeasureError):
        frequency_last([1e-9, 2e-9], 2)
    with pytest.raises(MeasureError):
        periods([1e-9])


# DUTY

@pytest.mark.parametrize("duty", [0.30, 0.70, 0.45])
def test_duty_is_high_time_share(duty):
    time, values = square(1.25e-9, duty, 20, delay=0.1e-9)
    assert duty_pct(time, values) == pytest.approx(100 * duty, abs=0.01)


def test_duty_of_an_inverted_clock():
    time, values = square(1e-9, 0.3, 20)
    assert duty_pct(time, 1.8 - values) == pytest.approx(70, abs=0.01)


def test_duty_needs_whole_periods():
    time, values = square(1e-9, 0.3, 1)
    with pytest.raises(MeasureError):
        duty_pct(time, values)
