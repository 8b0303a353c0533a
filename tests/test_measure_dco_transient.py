import numpy as np
import pytest

from measure import MeasureError
from measure.dco_transient import drift_factor, split_steps, start_drift, step_response

START = 2e-9
CYCLE = 10e-9


def edges_from_periods(periods, first=START + 0.4e-9):
    return first + np.concatenate(([0.0], np.cumsum(periods)))


# START DRIFT

def drifting_edges(drifts, steady=1e-9, slow=()):
    # Periods of each 10 ns cycle at a frequency raised by that cycle's drift
    periods, time = list(slow), START + 0.4e-9 + sum(slow)
    for cycle, drift in enumerate(drifts):
        while time < START + (cycle + 1) * CYCLE:
            periods.append(steady / (1 + drift))
            time += periods[-1]
    return edges_from_periods(periods)


def test_start_drift_of_known_cycles():
    drift = start_drift(START, drifting_edges([0.0, 1e-3, 2e-3, 2e-3]), CYCLE, 3, 1e-9, 0)
    assert drift == pytest.approx([0.0, 1e-3, 2e-3], abs=2e-5)


def test_start_drift_sign_and_scale():
    # a cycle running slow reads negative, and twice the change reads twice
    small = start_drift(START, drifting_edges([0.0, -1e-3, -1e-3]), CYCLE, 2, 1e-9, 0)
    large = start_drift(START, drifting_edges([0.0, -2e-3, -2e-3]), CYCLE, 2, 1e-9, 0)
    assert small[1] == pytest.approx(-1e-3, abs=2e-5)
    assert large[1] == pytest.approx(2 * small[1], rel=0.02)


def test_start_drift_leaves_out_the_slow_start():
    edges = drifting_edges([0.0, 0.0], slow=(1.3e-9, 1.1e-9))
    assert start_drift(START, edges, CYCLE, 1, 1e-9, 2)[0] == pytest.approx(0.0, abs=1e-6)
    assert start_drift(START, edges, CYCLE, 1, 1e-9, 0)[0] < -0.02


def test_start_drift_needs_the_whole_window():
    with pytest.raises(MeasureError):
        start_drift(START, drifting_edges([0.0, 0.0]), CYCLE, 3, 1e-9, 0)
    with pytest.raises(MeasureError):
        start_drift(START, [], CYCLE, 1, 1e-9, 0)
    with pytest.raises(MeasureError):
        start_drift(START, [3e-9, 2e-9, 4e-9, 5e-9], CYCLE, 1, 1e-9, 0)
    with pytest.raises(MeasureError):
        start_drift(START, [3e-9, float("nan"), 5e-9], CYCLE, 1, 1e-9, 0)


# CODE STEP

def stepped_edges(before_hz, after_hz, response, count_before=30, count_after=60):
    periods = [1 / before_hz] * count_before
    # the change lands just ahead of the edge that begins the first changed period
    change_time = START + 0.4e-9 + sum(periods) - 0.1e-9
    hz = [before_hz + (after_hz - before_hz) * share for share in response]
    hz += [after_hz] * (count_after - len(response))
    return edges_from_periods(periods + [1 / value for value in hz]), change_time


def test_step_response_of_a_known_lag():
    response = [0.2, 0.5, 0.75, 0.9]
    edges, change = stepped_edges(1.0e9, 1.002e9, response)
    measured, share = step_response(edges, change, 6, 20, 10)
    assert measured[:4] == pytest.approx(response, abs=1e-6)
    assert measured[4:] == pytest.approx([1.0, 1.0], abs=1e-6)
    assert share == pytest.approx(2e-3, rel=1e-3)


def test_step_response_down_reads_the_same_shares():
    response = [-0.5, 0.4, 1.0]
    up, change_up = stepped_edges(1.0e9, 1.002e9, response)
    down, change_down = stepped_edges(1.002e9, 1.0e9, response)
    rising, share_up = step_response(up, change_up, 4, 20, 10)
    falling, share_down = step_response(down, change_down, 4, 20, 10)
    assert rising == pytest.approx(falling, abs=1e-5)
    assert rising[0] == pytest.approx(-0.5, abs=1e-5)
    assert share_up > 0 > share_down


def test_step_response_fails_without_a_change_or_enough_periods():
    edges, change = stepped_edges(1.0e9, 1.0e9, [1.0])
    with pytest.raises(MeasureError):
        step_response(edges, change, 4, 20, 10)
    edges, change = stepped_edges(1.0e9, 1.002e9, [1.0], count_after=8)
    with pytest.raises(MeasureError):
        step_response(edges, change, 4, 20, 10)
    edges, change = stepped_edges(1.0e9, 1.002e9, [1.0], count_before=5)
    with pytest.raises(MeasureError):
        step_response(edges, change, 4, 20, 10)


def test_split_steps_separates_a_glitch_from_the_linear_response():
    linear = np.array([-0.9, 0.3, 0.8, 1.0])
    glitch = np.array([-0.004, -0.002, -0.001, 0.0])
    up, down = 2e-3, -1.5e-3
    shares_up = (linear * up + glitch) / up
    shares_down = (linear * down + glitch) / down
    found_linear, found_glitch = split_steps((list(shares_up), up), (list(shares_down), down))
    assert found_linear == pytest.approx(list(linear))
    assert found_glitch == pytest.approx(list(glitch))
    # the order of the steps does not matter
    again = split_steps((list(shares_down), down), (list(shares_up), up))
    assert again[0] == pytest.approx(list(linear)) and again[1] == pytest.approx(list(glitch))
    # a mean of the shares would take the glitch for an overshoot
    assert np.mean([shares_up, shares_down], axis=0)[0] != pytest.approx(linear[0], abs=0.1)


def test_split_steps_needs_opposite_steps_of_equal_length():
    with pytest.raises(MeasureError):
        split_steps(([1.0, 1.0], 2e-3), ([1.0, 1.0], 1e-3))
    with pytest.raises(MeasureError):
        split_steps(([1.0, 1.0], 2e-3), ([1.0], -1e-3))


# START WINDOW

def test_drift_factor_weights_the_window_by_time():
    drift = [0.0, 1e-3, 3e-3]
    assert drift_factor(drift, CYCLE, 0.0, 20e-9) == pytest.approx(1.0005)
    assert drift_factor(drift, CYCLE, 5e-9, 15e-9) == pytest.approx(1.0005)
    # beyond the last cycle the drift holds
    assert drift_factor(drift, CYCLE, 20e-9, 50e-9) == pytest.approx(1.003)
    assert drift_factor([-2e-3], CYCLE, 0.0, 5e-9) == pytest.approx(0.998)


def test_drift_factor_fails_on_an_empty_window_or_no_drift():
    with pytest.raises(MeasureError):
        drift_factor([0.0], CYCLE, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        drift_factor([], CYCLE, 0.0, 5e-9)
    with pytest.raises(MeasureError):
        drift_factor([float("nan")], CYCLE, 0.0, 5e-9)
