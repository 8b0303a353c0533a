import numpy as np
import pytest

from measure import sampled_loop

PERIOD = 10e-9


def test_design_alpha_gives_plan_bandwidth():
    alpha = 0.125
    assert sampled_loop.bandwidth_hz(alpha, alpha ** 2 / 4, PERIOD) == pytest.approx(3.12e6, rel=0.01)


def test_first_plan_alpha_was_too_wide():
    alpha = 0.2
    assert sampled_loop.bandwidth_hz(alpha, alpha ** 2 / 4, PERIOD) == pytest.approx(6.05e6, rel=0.01)


def test_latency_widens_the_loop():
    alpha = 0.125
    with_latency = sampled_loop.bandwidth_hz(alpha, alpha ** 2 / 4, PERIOD, latency_cycles=1)
    without = sampled_loop.bandwidth_hz(alpha, alpha ** 2 / 4, PERIOD, latency_cycles=0)
    assert without == pytest.approx(2.66e6, rel=0.01)
    assert with_latency > 1.1 * without


def test_bandwidth_scales_with_reference_rate():
    alpha = 0.125
    slow = sampled_loop.bandwidth_hz(alpha, alpha ** 2 / 4, 2 * PERIOD)
    fast = sampled_loop.bandwidth_hz(alpha, alpha ** 2 / 4, PERIOD)
    assert fast == pytest.approx(2 * slow, rel=0.01)


def test_step_settles_to_zero_with_right_sign():
    alpha = 0.125
    error = sampled_loop.step_response(alpha, alpha ** 2 / 4, 2.0, 150)
    assert error[0] == pytest.approx(2.0)
    assert error[1] == pytest.approx(2.0)
    assert error[2] == pytest.approx(2.0 - alpha * 2.0 - alpha ** 2 / 4 * 2.0)
    assert abs(error[-1]) < 0.01
    assert error.min() > -1.0


def test_step_with_wrong_sign_runs_away():
    alpha = -0.125
    error = sampled_loop.step_response(alpha, -(alpha ** 2) / 4, 2.0, 150)
    assert abs(error[-1]) > 100


@pytest.mark.parametrize("alpha, beta, period", [(0, 0.01, PERIOD), (0.1, -1, PERIOD), (0.1, 0.01, 0)])
def test_bad_loop_is_refused(alpha, beta, period):
    with pytest.raises(ValueError):
        sampled_loop.bandwidth_hz(alpha, beta, period)


def test_second_cycle_of_latency_widens_the_loop_further():
    alpha = 0.1025
    one = sampled_loop.bandwidth_hz(alpha, alpha / 32, PERIOD, latency_cycles=1)
    two = sampled_loop.bandwidth_hz(alpha, alpha / 32, PERIOD, latency_cycles=2)
    assert two > 1.1 * one


def test_step_waits_one_more_cycle_with_latency_two():
    alpha, beta = 0.1025, 0.1025 / 32
    one = sampled_loop.step_response(alpha, beta, 2.0, 60, latency_cycles=1)
    two = sampled_loop.step_response(alpha, beta, 2.0, 60, latency_cycles=2)
    assert list(one[:2]) == [2.0, 2.0] and list(two[:3]) == [2.0, 2.0, 2.0]
    assert one[2] == pytest.approx(2.0 - (alpha + beta) * 2.0)
    assert two[3] == pytest.approx(2.0 - (alpha + beta) * 2.0)
    assert np.max(np.abs(one - two)) > 0.1
    assert one.min() > two.min()
