import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.tdc import figures, sample_codes
from measure.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
EDGE = 50e-12
VDD = 1.8
STEPS = [20, 22, 18, 26, 20, 16, 18]  # ps, mean 20, worst 26


def thresholds_from(steps, first=70.25):
    return (first - np.concatenate(([0.0], np.cumsum(steps)))) * 1e-12


def pulse(time, rises, falls, initial=0.0):
    corners_time, corners_value = [0.0], [initial]
    for start, stop in sorted(zip(rises, falls)):
        corners_time += [start, start + EDGE, stop, stop + EDGE]
        corners_value += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners_time, corners_value)


def steps_wave(time, change_times, levels):
    corners_time, corners_value = [0.0], [levels[0]]
    for when, before, after in zip(change_times, levels[:-1], levels[1:]):
        corners_time += [when, when + EDGE]
        corners_value += [before, after]
    return np.interp(time, corners_time, corners_value)


def sweep(thresholds, phase_start=150e-12, phase_stop=-150e-12, phase_step=0.5e-12, invert=False, glitch=None):
    count = int(round(abs(phase_stop - phase_start) / phase_step)) + 1
    phases = np.linspace(phase_start, phase_stop, count)
    reference = 2e-9 + PERIOD * np.arange(count)
    divided = reference + phases
    settle = reference + 0.7e-9

    grid = [reference, reference + EDGE, reference + 5e-9, reference + 5e-9 + EDGE,
            divided, divided + EDGE, divided + 4e-9, divided + 4e-9 + EDGE, settle, settle + EDGE]
    time = np.unique(np.concatenate([[0.0, reference[-1] + PERIOD]] + grid))

    columns = {"time": time,
               "v(ref_tdc)": pulse(time, reference, reference + 5e-9),
               "v(div_clk)": pulse(time, divided, divided + 4e-9)}
    for k, threshold in enumerate(thresholds):
        bits = (phases < threshold) ^ invert
        if glitch == k:
            bits[len(bits) // 8] = ~bits[len(bits) // 8]
        levels = VDD * np.concatenate(([0.0], bits))
        columns[f"v(tdc_q{k})"] = steps_wave(time, settle, levels)
    return columns


def write_sweep(path, columns):
    names = list(columns)
    header = " ".join(f"{name:<16s}" for name in names)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), fmt="%.8e",
               header=header, comments=" ")
    return path


def run_post(run_dir, **environment):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), **environment)
    return subprocess.run([sys.executable, "benches/tdc_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def measured(columns, vdd=None):
    return figures(*sample_codes(columns, vdd))


# THRESHOLDS AND DNL

def test_thresholds_step_and_dnl():
    result = measured(sweep(thresholds_from(STEPS)))
    expected = np.concatenate(([0.0], np.cumsum(STEPS)))
    for k in range(8):
        assert result[f"threshold_{k}_ps"] == pytest.approx(expected[k], abs=0.5)
    assert result["tdc_step_ps"] == pytest.approx(20, abs=0.1)
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["tdc_order"] == 1
    assert result["tdc_polarity"] == 1


@pytest.mark.parametrize("steps, worst", [
    ([26, 20, 22, 18, 20, 16, 18], 0.3),
    ([18, 20, 22, 18, 20, 16, 26], 0.3),
    ([20, 21, 20, 12, 20, 20, 27], 0.4),
    ([12, 21, 20, 20, 20, 20, 27], 0.4),
])
def test_worst_step_in_any_position(steps, worst):
    result = measured(sweep(thresholds_from(steps)))
    assert result["dnl_max_lsb"] == pytest.approx(worst, abs=0.03)


def test_phase_walking_the_other_way():
    forward = measured(sweep(thresholds_from(STEPS)))
    backward = measured(sweep(thresholds_from(STEPS), phase_start=-150e-12, phase_stop=150e-12))
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], abs=0.5)


def test_larger_step_scales():
    result = measured(sweep(thresholds_from([35] * 7, first=120.25), 160e-12, -160e-12, 1e-12))
    assert result["tdc_step_ps"] == pytest.approx(35, abs=0.2)
    assert result["threshold_7_ps"] == pytest.approx(245, abs=1)
    assert result["dnl_max_lsb"] == pytest.approx(0, abs=0.05)


def test_reversed_tap_order_is_reported():
    result = measured(sweep(thresholds_from(STEPS)[::-1]))
    assert result["tdc_order"] == -1
    assert result["tdc_step_ps"] == pytest.approx(20, abs=0.1)


def test_inverted_bits_are_reported():
    result = measured(sweep(thresholds_from(STEPS), invert=True))
    assert result["tdc_polarity"] == -1
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=0.03)


# BAD SWEEPS

def test_non_monotonic_thresholds_fail():
    thresholds = thresholds_from(STEPS)
    thresholds[[3, 4]] = thresholds[[4, 3]]
    with pytest.raises(MeasureError, match="not monotonic"):
        measured(sweep(thresholds))


def test_bit_that_changes_twice_fails():
    with pytest.raises(MeasureError, match="tdc_q2 changes 3 times"):
        measured(sweep(thresholds_from(STEPS), glitch=2))


def test_sweep_that_misses_a_threshold_fails():
    with pytest.raises(MeasureError, match="tdc_q7 changes 0 times"):
        measured(sweep(thresholds_from(STEPS), phase_stop=-60e-12))


def test_mixed_polarity_fails():
    columns = sweep(thresholds_from(STEPS))
    columns["v(tdc_q5)"] = VDD - columns["v(tdc_q5)"]
    with pytest.raises(MeasureError, match="polarity"):
        measured(columns)


def test_missing_column_fails():
    columns = sweep(thresholds_from(STEPS))
    del columns["v(tdc_q6)"]
    with pytest.raises(MeasureError, match="tdc_q6"):
        measured(columns)


# POST SCRIPT

def test_post_prints_figures(tmp_path):
    write_sweep(tmp_path / "tdc_sweep.txt", sweep(thresholds_from(STEPS)))
    assert read_wrdata(tmp_path / "tdc_sweep.txt")["v(tdc_q3)"].max() == pytest.approx(VDD)
    result = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["dnl_max_lsb"] == pytest.approx(0.3, abs=0.03)
    assert values["threshold_3_ps"] == pytest.approx(60, abs=0.5)
    assert values["tdc_step_ps"] == pytest.approx(20, abs=0.1)


def test_post_fails_on_non_monotonic_sweep(tmp_path):
    thresholds = thresholds_from(STEPS)
    thresholds[[0, 1]] = thresholds[[1, 0]]
    write_sweep(tmp_path / "tdc_sweep.txt", sweep(thresholds))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not monotonic" in result.stderr


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_post_fails_on_garbled_file(tmp_path):
    path = write_sweep(tmp_path / "tdc_sweep.txt", sweep(thresholds_from(STEPS)))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "is not a number" in result.stderr
