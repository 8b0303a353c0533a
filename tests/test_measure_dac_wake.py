import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.dac_wake import mean_before, settle_time, value_before


# HELD VALUES

def test_value_before_takes_the_last_sample_at_or_before():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([10.0, 20.0, 30.0, 40.0])
    assert value_before(time, values, 2.0) == 30.0
    assert value_before(time, values, 2.5) == 30.0
    assert value_before(time, values, 0.0) == 10.0


@pytest.mark.parametrize("at", [-0.5, 3.5])
def test_value_outside_the_waveform_fails(at):
    with pytest.raises(MeasureError):
        value_before(np.arange(4.0), np.arange(4.0), at)


def test_value_of_unequal_columns_fails():
    with pytest.raises(MeasureError):
        value_before(np.arange(4.0), np.arange(3.0), 1.0)


def test_mean_of_the_last_windows():
    assert mean_before([5.0, 1.0, 2.0, 3.0], 3) == pytest.approx(2.0)
    assert mean_before([1.0, 2.0, 3.0, 5.0], 2) == pytest.approx(4.0)


@pytest.mark.parametrize("windows", [[1.0, 2.0], [1.0, float("nan"), 2.0], [1.0, -2.0, 3.0]])
def test_too_few_or_garbled_windows_fail(windows):
    with pytest.raises(MeasureError):
        mean_before(windows, 3)


# BENCH POST

POST = Path(__file__).resolve().parent.parent / "benches" / "dac_wake_post.py"
STEP = 20e-12
SLEEP = 2e-6
WAKE = 3e-6


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def write_waves(folder, period_after, vb_after=0.78, starts=(1.502e-6, WAKE + 170e-9)):
    # 1 GHz until the standby, period_after(time) from the wake on
    time = np.arange(0, WAKE + 1.05e-6, STEP)
    awake = time >= WAKE
    period = np.where(awake, period_after(time), 1e-9)
    phase = np.cumsum(STEP / period)
    running = ((time > starts[0]) & (time < SLEEP)) | (time > starts[-1])
    clock = (0.9 - 0.9 * np.cos(2 * np.pi * phase)) * running
    enable = np.where((time > 2e-9) & ((time < SLEEP) | awake), 1.8, 0.0)
    start = np.zeros_like(time)
    for rise in starts:
        start[(time > rise) & ((time < SLEEP) if rise < SLEEP else True)] = 1.8
    vb = np.where(time > SLEEP + 100e-9, vb_after, 0.78)
    vbase = np.full_like(time, 0.65)
    link = np.zeros_like(time)
    table = np.column_stack([time, clock, start, enable, vb, vbase, link])
    header = "time v(dco_clk) v(dco_start) v(dco_en) v(xdco.xdac.vb) v(xdco.xdac.vbase) v(xdco.xdac.link)"
    np.savetxt(folder / "dac_wake_waves.txt", table, header=header, comments="")


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


def test_post_of_a_steady_clock(tmp_path):
    write_waves(tmp_path, lambda time: np.full_like(time, 1e-9))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["f_before_mhz"] == pytest.approx(1000, rel=1e-4)
    assert result["f_steady_mhz"] == pytest.approx(1000, rel=1e-4)
    assert result["settle_ppm"] < 20
    assert result["settle_before_ppm"] < 20
    assert abs(result["vb_held_uv"]) < 1
    assert result["vb_cold_settle_ns"] == 0


def test_post_of_a_wake_that_comes_back_fast_and_drooped(tmp_path):
    # 0.1 % faster after the wake, and vb 100 uV lower: the wake is steady in itself
    write_waves(tmp_path, lambda time: np.full_like(time, 1e-9 / 1.001), vb_after=0.7799)
    result = figures(run_post(tmp_path).stdout)
    assert result["settle_ppm"] < 20
    assert 950 < result["settle_before_ppm"] < 1050
    assert result["f_steady_mhz"] == pytest.approx(1001, rel=1e-4)
    assert result["vb_held_uv"] == pytest.approx(-100, abs=1)


def test_post_of_a_wake_that_settles_slowly(tmp_path):
    # the period falls 0.2 % over the last microsecond, so cycle 3 lies well below the last
    write_waves(tmp_path, lambda time: 1e-9 * (1 - 0.002 * (time - WAKE) / 1.05e-6))
    result = figures(run_post(tmp_path).stdout)
    assert 1200 < result["settle_ppm"] < 1900
    assert result["cycle3_ppm"] < 0


def test_post_with_one_start_fails(tmp_path):
    write_waves(tmp_path, lambda time: np.full_like(time, 1e-9), starts=(1.502e-6,))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "not twice" in done.stderr


def test_post_without_waves_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10, 10001)
    values = 1 - np.exp(-time)
    assert settle_time(time, values, 1.0, 0.01, 0.0) == pytest.approx(np.log(100), abs=2e-3)
    assert settle_time(time, values, 1.0, 0.01, 1.0) == pytest.approx(np.log(100) - 1, abs=2e-3)


def test_settle_time_counts_a_late_excursion():
    time = np.arange(0, 10.0, 0.5)
    values = np.zeros_like(time)
    values[6] = 1.0
    assert settle_time(time, values, 0.0, 0.1, 0.0) == pytest.approx(3.5)
    assert settle_time(time, values[::-1], 0.0, 0.1, 0.0) == pytest.approx(7.0)


@pytest.mark.parametrize("values, tolerance", [([0.0, 0.0, 1.0], 0.1), ([0.0, 0.0, 0.0], 0.0)])
def test_unsettled_or_garbled_settle_fails(values, tolerance):
    with pytest.raises(MeasureError):
        settle_time(np.arange(3.0), np.array(values), 0.0, tolerance, 0.0)
