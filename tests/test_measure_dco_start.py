import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.dco_start import settle_error_ppm, window_frequencies


# WINDOWS

def test_window_frequency_of_a_steady_clock():
    edges = 0.3e-9 + np.arange(0, 105) * 1e-9
    assert window_frequencies(edges, 0.0, 10e-9, 10) == pytest.approx([1e9] * 10, rel=1e-9)


def test_window_frequency_follows_a_step_between_windows():
    # 1.0 GHz for 50 ns, then 1.25 GHz, so windows 1 to 5 and 6 to 10 differ by 25 %
    edges = np.concatenate([np.arange(0, 50) * 1e-9, 50e-9 + np.arange(0, 60) * 0.8e-9])
    frequencies = window_frequencies(edges, 0.0, 10e-9, 10)
    assert frequencies[:5] == pytest.approx([1e9] * 5, rel=1e-9)
    assert frequencies[5:] == pytest.approx([1.25e9] * 5, rel=1e-9)


def test_fit_scatters_less_than_the_end_edges():
    # every edge off by up to 0.4 ps, as the time step leaves it at 50 steps a cycle
    rng = np.random.default_rng(1)
    edges = np.arange(0, 205) * 1e-9 + rng.uniform(-0.4e-12, 0.4e-12, 205)
    fitted = np.abs(window_frequencies(edges, 0.0, 10e-9, 20) / 1e9 - 1)
    ends = []
    for index in range(20):
        inside = edges[(edges >= index * 10e-9) & (edges < (index + 1) * 10e-9)]
        ends.append(abs((len(inside) - 1) / (inside[-1] - inside[0]) / 1e9 - 1))
    assert fitted.mean() < 0.8 * np.mean(ends)
    assert fitted.max() < 60e-6


@pytest.mark.parametrize("edges", [[0.0, 1e-9, float("nan"), 3e-9], [0.0, 2e-9, 1e-9, 3e-9], []])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        window_frequencies(edges, 0.0, 1e-9, 2)


def test_a_run_that_ends_early_fails():
    with pytest.raises(MeasureError):
        window_frequencies(np.arange(0, 55) * 1e-9, 0.0, 10e-9, 10)


def test_a_window_without_edges_fails():
    edges = np.concatenate([np.arange(0, 30) * 1e-9, 45e-9 + np.arange(0, 60) * 1e-9])
    with pytest.raises(MeasureError):
        window_frequencies(edges, 0.0, 10e-9, 10)


# SETTLING

def test_steady_windows_have_no_error():
    assert settle_error_ppm([1e9] * 20, 3) == pytest.approx(0)


def test_error_against_the_last_window():
    # window 3 is 500 ppm fast and window 10 is 200 ppm slow, so 500 is the answer
    windows = np.full(20, 1e9)
    windows[2] = 1e9 * (1 + 500e-6)
    windows[9] = 1e9 * (1 - 200e-6)
    assert settle_error_ppm(windows, 3) == pytest.approx(500, rel=1e-6)


def test_slow_and_fast_windows_count_alike_in_either_order():
    fast_first = np.full(20, 1e9)
    fast_first[3], fast_first[12] = 1e9 * (1 + 300e-6), 1e9 * (1 - 700e-6)
    slow_first = np.full(20, 1e9)
    slow_first[3], slow_first[12] = 1e9 * (1 - 700e-6), 1e9 * (1 + 300e-6)
    assert settle_error_ppm(fast_first, 3) == pytest.approx(700, rel=1e-6)
    assert settle_error_ppm(slow_first, 3) == pytest.approx(700, rel=1e-6)


def test_windows_before_the_first_held_are_left_out():
    windows = np.full(20, 1e9)
    windows[0] = 0.95e9
    windows[1] = 1e9 * (1 + 2000e-6)
    windows[2] = 1e9 * (1 + 40e-6)
    assert settle_error_ppm(windows, 3) == pytest.approx(40, rel=1e-6)
    assert settle_error_ppm(windows, 2) == pytest.approx(2000, rel=1e-6)


def test_a_ramp_is_measured_from_its_last_window():
    # 1 % over 20 windows: window 3 lies 17 steps of 0.05 % below the last
    windows = 1e9 * (1 + 0.0005 * np.arange(20))
    expected = (1 - windows[2] / windows[-1]) * 1e6
    assert settle_error_ppm(windows, 3) == pytest.approx(expected, rel=1e-9)
    assert 8000 < expected < 8600


@pytest.mark.parametrize("windows", [[], [1e9, 1e9, 1e9], [1e9] * 5 + [np.nan] + [1e9] * 5, [1e9] * 10 + [0.0], [[1e9, 1e9]] * 5])
def test_missing_or_garbled_windows_fail(windows):
    with pytest.raises(MeasureError):
        settle_error_ppm(windows, 3)


# BENCH POST

POST = Path(__file__).resolve().parent.parent / "benches" / "dco_start_post.py"


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def write_waves(folder, period_of_time):
    # dco_start rises at 5 ns and a sine clock runs from 5.5 ns, sampled every 10 ps
    time = np.arange(0, 215e-9, 10e-12)
    phase = np.cumsum(10e-12 / period_of_time(time))
    clock = (0.9 - 0.9 * np.cos(2 * np.pi * phase)) * (time > 5.5e-9)
    start = np.where(time > 5e-9, 1.8, 0.0)
    mirror = np.full_like(time, 0.65)
    table = np.column_stack([time, clock, start, mirror])
    header = "time v(dco_clk) v(dco_start) v(xdco.xdac.vb)"
    np.savetxt(folder / "dco_start_waves.txt", table, header=header, comments="")


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_post_of_a_steady_clock(tmp_path):
    write_waves(tmp_path, lambda time: np.full_like(time, 1e-9))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["f_steady_mhz"] == pytest.approx(1000, rel=1e-3)
    assert result["settle_ppm"] < 20


def test_post_of_a_clock_that_speeds_up(tmp_path):
    # the period falls 0.2 % over the run, so window 3 lies about 1,700 ppm below the last
    write_waves(tmp_path, lambda time: 1e-9 * (1 - 0.002 * time / 215e-9))
    result = figures(run_post(tmp_path).stdout)
    assert 1500 < result["settle_ppm"] < 1900
    assert result["cycle3_ppm"] < 0


def test_post_without_waves_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
