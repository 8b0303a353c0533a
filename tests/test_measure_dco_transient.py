import numpy as np
import pytest

from measure import MeasureError
from measure.dco_transient import drift_factor, linear_cost, phase_cost, split_steps, start_drift, step_response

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


# PHASE COST

def phase_edges(phase, stop, guess=1e-9):
    # rising edges where a rising phase function (in cycles) passes each whole number
    edges, time, count = [], 0.0, 1
    while time < stop:
        step = guess
        while phase(time + step) < count:
            time += step
        low, high = time, time + step
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle) < count else (low, middle)
        time = high
        edges.append(high)
        count += 1
    return np.array(edges[:-1])


def stepped_phase(change, hz_before, hz_after, drift=0.0, glitch_s=0.0, glitch_at=3e-9):
    # old frequency up to the change, new one after it, a relative drift rising linearly
    # in time and a phase jump of glitch_s seconds (of the new period) a little later
    def phase(time):
        steady = hz_before * min(time, change) + hz_after * max(time - change, 0.0)
        bent = steady + drift * (hz_before * min(time, change) ** 2 / 2 +
                                 hz_after * (max(time, change) ** 2 - change ** 2) / 2)
        return bent + (glitch_s * hz_after if time >= change + glitch_at else 0.0)
    return phase


CHANGE = 40.5e-9


def cost_of(phase, curvature=True, stop=80e-9, pattern=0):
    edges = phase_edges(phase, stop)
    return phase_cost(edges, CHANGE, 20e-9, 70e-9, 8, curvature=curvature, pattern=pattern)


def test_a_pure_frequency_step_costs_nothing():
    assert cost_of(stepped_phase(CHANGE, 1.0e9, 1.0014e9)) == pytest.approx(0.0, abs=2e-15)
    assert cost_of(stepped_phase(CHANGE, 1.0014e9, 1.0e9)) == pytest.approx(0.0, abs=2e-15)
    assert cost_of(stepped_phase(CHANGE, 1.0e9, 1.02e9), curvature=False) == pytest.approx(0.0, abs=2e-15)


def test_a_phase_glitch_reads_its_size_and_sign():
    late = cost_of(stepped_phase(CHANGE, 1.0e9, 1.0014e9, glitch_s=-3e-12))
    early = cost_of(stepped_phase(CHANGE, 1.0014e9, 1.0e9, glitch_s=1.5e-12))
    assert late == pytest.approx(-3e-12, abs=5e-15)
    assert early == pytest.approx(1.5e-12, abs=5e-15)
    # twice the glitch reads twice
    assert cost_of(stepped_phase(CHANGE, 1.0e9, 1.0014e9, glitch_s=-6e-12)) == pytest.approx(2 * late, rel=1e-3, abs=0)


def test_the_shared_curvature_takes_up_a_drift():
    # a drift of 5e3 per second (50 ppm a reference cycle) bends both lines alike
    drifting = stepped_phase(CHANGE, 1.0e9, 1.0014e9, drift=5e3, glitch_s=2e-12)
    assert cost_of(drifting) == pytest.approx(2e-12, abs=0.05e-12)
    assert abs(cost_of(drifting, curvature=False) - 2e-12) > 0.2e-12


def test_a_divider_pattern_is_taken_out():
    # each edge of a count of 10 moved by its own offset, as the divider's load moves it
    offsets = np.array([0.1, -0.3, 0.2, 0.4, -0.2, 0.0, -0.1, 0.3, -0.3, -0.1]) * 1e-12
    edges = phase_edges(stepped_phase(CHANGE, 1.0e9, 1.0014e9, glitch_s=-1e-12), 80e-9)
    edges = edges + offsets[np.arange(len(edges)) % 10]
    assert phase_cost(edges, CHANGE, 17e-9, 70e-9, 8, pattern=10) == pytest.approx(-1e-12, abs=5e-15)
    assert phase_cost(edges, CHANGE, 17e-9, 70e-9, 8) != pytest.approx(-1e-12, abs=0.05e-12)


def test_the_settled_periods_are_left_out():
    # a glitch inside the settling periods is part of the cost, and so is not fitted
    edges = phase_edges(stepped_phase(CHANGE, 1.0e9, 1.0014e9, glitch_s=-2e-12, glitch_at=6e-9), 80e-9)
    assert phase_cost(edges, CHANGE, 20e-9, 70e-9, 8) == pytest.approx(-2e-12, abs=5e-15)
    assert phase_cost(edges, CHANGE, 20e-9, 70e-9, 2) != pytest.approx(-2e-12, abs=0.2e-12)


def test_a_garbled_edge_list_fails():
    edges = phase_edges(stepped_phase(CHANGE, 1.0e9, 1.0014e9), 80e-9)
    swapped = edges.copy()
    swapped[[30, 31]] = swapped[[31, 30]]
    with pytest.raises(MeasureError):
        phase_cost(swapped, CHANGE, 20e-9, 70e-9, 8)
    with pytest.raises(MeasureError):
        phase_cost(np.where(np.arange(len(edges)) == 50, np.nan, edges), CHANGE, 20e-9, 70e-9, 8)
    with pytest.raises(MeasureError):
        phase_cost([], CHANGE, 20e-9, 70e-9, 8)
    # too few edges on a side, windows out of order, or a run that ends inside the hold
    with pytest.raises(MeasureError):
        phase_cost(edges, CHANGE, 38e-9, 70e-9, 8)
    with pytest.raises(MeasureError):
        phase_cost(edges, CHANGE, 70e-9, 20e-9, 8)
    with pytest.raises(MeasureError):
        phase_cost(edges[edges < 60e-9], CHANGE, 20e-9, 70e-9, 8)


def test_linear_cost_of_a_lagging_response():
    # one period left at the old frequency loses that period's difference
    lag = linear_cost([0.0, 1.0, 1.0], 1.0e9, 1.001e9, 0.0)
    assert lag == pytest.approx(1 / 1.001e9 - 1 / 1.0e9, rel=1e-9, abs=0)
    assert linear_cost([0.0], 1.001e9, 1.0e9, 0.0) == pytest.approx(1 / 1.0e9 - 1 / 1.001e9, rel=1e-9, abs=0)
    assert linear_cost([1.0, 1.0], 1.0e9, 1.001e9, 0.0) == 0.0
    # the period under way ends at the old frequency
    assert linear_cost([1.0], 1.0e9, 1.001e9, 0.5e-9) == pytest.approx(-0.5e-9 * 1e6 / 1.001e9, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        linear_cost([], 1.0e9, 1.001e9, 0.0)
    with pytest.raises(MeasureError):
        linear_cost([1.0], 1.0e9, -1.0, 0.0)
