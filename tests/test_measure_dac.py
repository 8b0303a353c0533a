import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.dac import start_drift_ppm, step_response, window_frequencies


def edges_from_period(period_of_time, start, stop):
    # Each period is taken at the middle of its cycle, as the ring averages its current over it
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + period_of_time(edges[-1] + 0.5e-9))
    return np.array(edges)


def settling(initial, final, step_time, tau):
    def period(time):
        if time < step_time:
            return initial
        return final + (initial - final) * np.exp(-(time - step_time) / tau)
    return period


# WINDOWS AND DRIFT

def test_window_frequency_of_a_steady_clock():
    edges = np.arange(0, 101) * 1e-9
    assert window_frequencies(edges, 0.0, 10e-9, 5) == pytest.approx([1e9] * 5)


def test_drift_of_a_ramp():
    # The period falls 0.1 % over 200 ns, so the window frequencies spread by nearly that much
    edges = edges_from_period(lambda time: 1e-9 * (1 - 5e-6 * time / 1e-9), 0.0, 205e-9)
    drift = start_drift_ppm(edges, 0.0, 10e-9, 20)
    assert 850 < drift < 950


def test_drift_is_a_spread_in_either_direction():
    rising = edges_from_period(lambda time: 1e-9 * (1 - 2e-6 * time / 1e-9), 0.0, 205e-9)
    falling = edges_from_period(lambda time: 1e-9 * (1 + 2e-6 * time / 1e-9), 0.0, 205e-9)
    assert start_drift_ppm(rising, 0.0, 10e-9, 20) == pytest.approx(start_drift_ppm(falling, 0.0, 10e-9, 20), rel=0.01)


def test_the_first_window_is_left_out_of_the_drift():
    def period(time):
        return 1.01e-9 if time < 10e-9 else 1e-9
    edges = edges_from_period(period, 0.0, 205e-9)
    assert start_drift_ppm(edges, 0.0, 10e-9, 20) == pytest.approx(0, abs=1)


def test_an_empty_window_fails():
    edges = np.arange(0, 11) * 1e-9
    with pytest.raises(MeasureError):
        window_frequencies(edges, 0.0, 10e-9, 3)


# STEP RESPONSE

@pytest.mark.parametrize("tau", [3e-9, 8e-9])
def test_time_constant_of_an_exponential_step(tau):
    edges = edges_from_period(settling(1.0e-9, 1.0027e-9, 100e-9, tau), 0.0, 300e-9)
    result = step_response(edges, 100e-9)
    assert result["tau_s"] == pytest.approx(tau, rel=0.15)
    assert result["step_ppm"] == pytest.approx(-2693, rel=0.02)


def test_a_drift_from_the_start_is_taken_out():
    plain = settling(1.0e-9, 1.0027e-9, 100e-9, 4e-9)
    edges = edges_from_period(lambda time: plain(time) * (1 + 5e-6 * time / 1e-9), 0.0, 300e-9)
    result = step_response(edges, 100e-9)
    assert result["step_ppm"] == pytest.approx(-2693, rel=0.02)
    assert result["tau_s"] == pytest.approx(4e-9, rel=0.15)


def test_step_sign_follows_the_frequency():
    slower = step_response(edges_from_period(settling(1e-9, 1.003e-9, 100e-9, 5e-9), 0.0, 300e-9), 100e-9)
    faster = step_response(edges_from_period(settling(1.003e-9, 1e-9, 100e-9, 5e-9), 0.0, 300e-9), 100e-9)
    assert slower["step_ppm"] < 0 < faster["step_ppm"]
    assert slower["tau_s"] == pytest.approx(faster["tau_s"], rel=0.1)


def test_an_immediate_step_has_a_time_constant_below_a_period():
    edges = edges_from_period(settling(1e-9, 1.003e-9, 100.2e-9, 1e-12), 0.0, 300e-9)
    assert step_response(edges, 100e-9)["tau_s"] < 1e-9


def test_no_step_fails():
    edges = np.arange(0, 300) * 1e-9
    with pytest.raises(MeasureError):
        step_response(edges, 100e-9)


def test_too_few_cycles_fail():
    edges = np.arange(0, 30) * 1e-9
    with pytest.raises(MeasureError):
        step_response(edges, 20e-9)


# INPUTS

@pytest.mark.parametrize("edges", [[0.0, 1e-9, float("nan"), 3e-9], [0.0, 2e-9, 1e-9, 3e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        window_frequencies(edges, 0.0, 1e-9, 2)
    with pytest.raises(MeasureError):
        step_response(edges, 1e-9)


def test_post_script_fails_without_its_waves(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches" / "dac_post.py"
    done = subprocess.run([sys.executable, str(script)], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
