import numpy as np
import pytest

from measure import MeasureError
from measure.loop import (correction_right, edges_per_period, first_edge, judge_lock, lock_rise, phase_errors,
                          settle_time)

PERIOD = 10e-9


def reference_edges(cycles):
    return 1e-9 + PERIOD * np.arange(cycles)


# PHASE ERROR

def test_lagging_feedback_is_positive():
    reference = reference_edges(20)
    times, errors = phase_errors(reference, reference + 40e-12)
    assert times == pytest.approx(reference)
    assert errors == pytest.approx(np.full(20, 40e-12), abs=1e-15)


def test_leading_feedback_is_negative():
    reference = reference_edges(20)
    _, errors = phase_errors(reference, reference - 40e-12)
    assert errors == pytest.approx(np.full(20, -40e-12), abs=1e-15)


def test_nearest_feedback_edge_is_taken():
    reference = reference_edges(5)
    feedback = np.sort(np.concatenate((reference + 3e-9, reference - 2e-9)))
    _, errors = phase_errors(reference, feedback)
    assert errors == pytest.approx(np.full(5, -2e-9))


def test_feedback_edges_past_the_ends():
    reference = reference_edges(3)
    _, errors = phase_errors(reference, [reference[1] + 1e-10])
    assert errors == pytest.approx([PERIOD + 1e-10, 1e-10, -PERIOD + 1e-10])


def test_no_feedback_raises():
    with pytest.raises(MeasureError):
        phase_errors(reference_edges(3), [])


# SETTLING

def test_settle_time_after_the_last_excursion():
    times = reference_edges(10)
    errors = np.array([200, -150, 90, -60, 8, 12, -9, 5, 3, -2]) * 1e-12
    # sample 5 (12 ps) is the last one outside 10 ps
    assert settle_time(times, errors, 10e-12, 0.0) == pytest.approx(times[6])
    assert settle_time(times, errors, 100e-12, 0.0) == pytest.approx(times[2])
    assert settle_time(times, errors, 100e-12, times[4]) == pytest.approx(times[4])


def test_settle_time_ignores_sign():
    times = reference_edges(6)
    errors = np.array([1, 1, -50, 1, 1, 1]) * 1e-12
    assert settle_time(times, errors, 10e-12, 0.0) == pytest.approx(times[3])
    assert settle_time(times, -errors, 10e-12, 0.0) == pytest.approx(times[3])


def test_not_settled_gives_none():
    times = reference_edges(5)
    errors = np.array([1, 1, 1, 1, 30]) * 1e-12
    assert settle_time(times, errors, 10e-12, 0.0) is None


def test_settle_needs_samples_after_the_instant():
    with pytest.raises(MeasureError):
        settle_time(reference_edges(5), np.zeros(5), 10e-12, 1e-6)


# LOCK JUDGEMENT

def lock_wave(rise, fall=None, stop=1e-6):
    time = [0.0, rise, rise + 1e-10]
    values = [0.0, 0.0, 1.8]
    if fall is not None:
        time += [fall, fall + 1e-10]
        values += [1.8, 0.0]
    time.append(stop)
    values.append(values[-1])
    return np.array(time), np.array(values)


def verdict(time, lock, errors=None, output=1e9, **changes):
    error_times = reference_edges(100)
    if errors is None:
        errors = np.where(error_times < 0.5e-6, 300e-12, 15e-12)
    arguments = dict(lock_level=0.9, error_bound=50e-12, target_frequency=1e9, frequency_tolerance=1e-3)
    arguments.update(changes)
    return judge_lock(time, lock, error_times=error_times, errors=errors, output_frequency=output, **arguments)


def test_lock_held_to_the_end_passes():
    time, lock = lock_wave(0.6e-6)
    result = verdict(time, lock)
    assert result.locked == 1
    assert result.reason == "locked"
    assert result.lock_time == pytest.approx(0.6e-6 + 0.5e-10)
    assert result.settled_error == pytest.approx(15e-12)


def test_lock_that_falls_fails():
    time, lock = lock_wave(0.6e-6, fall=0.9e-6)
    result = verdict(time, lock)
    assert result.locked == 0
    assert "fell" in result.reason


def test_lock_that_falls_and_rises_again_counts_from_the_last_rise():
    time = np.array([0, 0.2, 0.2001, 0.4, 0.4001, 0.7, 0.7001, 1.0]) * 1e-6
    lock = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    rise, why = lock_rise(time, lock, 0.9)
    assert rise == pytest.approx(0.70005e-6)
    assert why == ""


def test_lock_that_never_rises_fails():
    time = np.array([0.0, 1e-6])
    result = verdict(time, np.zeros(2))
    assert result.locked == 0
    assert "never rose" in result.reason


def test_lock_high_from_the_start_fails():
    time = np.array([0.0, 1e-6])
    assert verdict(time, np.full(2, 1.8)).locked == 0


def test_phase_error_after_lock_must_be_small():
    time, lock = lock_wave(0.6e-6)
    errors = np.full(100, 15e-12)
    errors[80] = -60e-12
    result = verdict(time, lock, errors=errors)
    assert result.locked == 0
    assert "60.0 ps" in result.reason
    assert result.settled_error == pytest.approx(60e-12)


def test_phase_error_before_lock_is_not_judged():
    time, lock = lock_wave(0.6e-6)
    errors = np.full(100, 15e-12)
    errors[10] = -900e-12
    assert verdict(time, lock, errors=errors).locked == 1


@pytest.mark.parametrize("output", [1.002e9, 0.998e9, 0.5e9, 2e9])
def test_output_frequency_must_match(output):
    time, lock = lock_wave(0.6e-6)
    result = verdict(time, lock, output=output)
    assert result.locked == 0
    assert "ppm" in result.reason


def test_every_failure_is_reported():
    time, lock = lock_wave(0.6e-6, fall=0.9e-6)
    result = verdict(time, lock, errors=np.full(100, 80e-12), output=0.9e9, settled_from=0.5e-6)
    assert result.locked == 0
    assert result.reason.count(";") == 2


# TRANSISTOR CHECK

def test_edges_per_period_counts_each_divider_period():
    dco = 0.5e-9 + 1e-9 * np.arange(40)
    divider = dco[[4, 14, 24, 32]] + 0.3e-9
    assert edges_per_period(dco, divider) == [10, 10, 8]


def test_edges_per_period_needs_two_divider_edges():
    with pytest.raises(MeasureError):
        edges_per_period([1e-9, 2e-9], [1.5e-9])


def test_first_edge_counts_from_the_start():
    dco = 2e-9 + 1e-9 * np.arange(20)
    index, latency = first_edge(1.5e-9, dco, dco[9] + 0.8e-9)
    assert index == 10
    assert latency == pytest.approx(0.8e-9)


def test_first_edge_ignores_edges_before_the_start():
    dco = 1e-9 * np.arange(20)
    index, _ = first_edge(4.5e-9, dco, 12.2e-9)
    assert index == 8


def test_first_edge_without_dco_edge_fails():
    with pytest.raises(MeasureError):
        first_edge(5e-9, [1e-9, 2e-9], 6e-9)


@pytest.mark.parametrize("start, end, first, last, right", [
    (900, 950, 400e-12, 100e-12, True),      # lag, code raised, error shrinks
    (900, 850, -400e-12, -100e-12, True),    # lead, code lowered
    (900, 850, 400e-12, 100e-12, False),     # lag but code lowered
    (900, 950, -400e-12, -100e-12, False),   # lead but code raised
    (900, 950, 400e-12, 500e-12, False),     # right way, error grew
    (900, 900.4, 400e-12, 100e-12, False),   # code did not move
])
def test_correction_sign(start, end, first, last, right):
    assert correction_right(start, end, first, last) == right
