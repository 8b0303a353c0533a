import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.tdc import figures, latest_change, pooled_codes, sample_codes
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


def cycles(phases, bits, end=PERIOD, settle_delay=0.7e-9):
    reference = 2e-9 + PERIOD * np.arange(len(phases))
    divided = reference + phases
    settle = reference + settle_delay

    grid = [reference, reference + EDGE, reference + 5e-9, reference + 5e-9 + EDGE,
            divided, divided + EDGE, divided + 4e-9, divided + 4e-9 + EDGE, settle, settle + EDGE]
    time = np.unique(np.concatenate([[0.0, reference[-1] + end]] + grid))
    time = time[time <= reference[-1] + end]

    columns = {"time": time,
               "v(ref_tdc)": pulse(time, reference, reference + 5e-9),
               "v(div_clk)": pulse(time, divided, divided + 4e-9)}
    for k, column in enumerate(bits):
        levels = VDD * np.concatenate(([0.0], column))
        columns[f"v(tdc_q{k})"] = steps_wave(time, settle, levels)
    return columns


def sweep(thresholds, phase_start=-150e-12, phase_stop=150e-12, phase_step=0.5e-12, invert=False, glitch=None):
    count = int(round(abs(phase_stop - phase_start) / phase_step)) + 1
    phases = np.linspace(phase_start, phase_stop, count)
    bits = [(phases < threshold) ^ invert for threshold in thresholds]
    if glitch is not None:
        bits[glitch][count // 8] = ~bits[glitch][count // 8]
    return cycles(phases, bits)


def search(thresholds, rounds, hysteresis=0.0, late=None):
    """Each round's cycles with a stage that decides h earlier after a lagging decision.

    late maps a round to the cycle and delay of one late decision in it.
    """
    waves = []
    for number, phases in enumerate(rounds):
        phases = np.asarray(phases)
        previous = np.ones(len(thresholds), dtype=bool)
        bits = np.zeros((len(thresholds), len(phases)), dtype=bool)
        for i, phase in enumerate(phases):
            bits[:, i] = phase < np.where(previous, thresholds, thresholds - hysteresis)
            previous = bits[:, i]
        settle_delay = np.full(len(phases), 0.7e-9)
        if late and number in late:
            cycle, delay = late[number]
            settle_delay[cycle] = delay
        waves.append(cycles(phases, bits, end=8.5e-9, settle_delay=settle_delay))
    return waves


def bisection(thresholds, expected=None, half=8e-12, goal=0.6e-12, lead=150e-12, hysteresis=0.0, lagging=False):
    """The rounds that the deck's search runs against these thresholds, in the same order.

    With lagging, the rounds start lead behind the thresholds and test from lagging to leading phase.
    """
    expected = thresholds + 3e-12 if expected is None else np.asarray(expected)
    lower, upper = expected - half, expected + half
    lower_seen, upper_seen = np.zeros(8, dtype=bool), np.zeros(8, dtype=bool)
    lower_tried, upper_tried = np.zeros(8, dtype=bool), np.zeros(8, dtype=bool)
    rounds = []
    for _ in range(11):
        closed = upper - lower <= goal
        upper_open, lower_open = closed & ~upper_seen, closed & upper_seen & ~lower_seen
        bounds = list(upper[upper_open & ~upper_tried]) + list(lower[lower_open & ~lower_tried])
        upper = np.where(upper_open & upper_tried, lower + 2 * half, upper)
        lower = np.where(lower_open & lower_tried, upper - 2 * half, lower)
        upper_tried ^= upper_open
        lower_tried ^= lower_open
        tests = sorted({(low + high) / 2 for low, high in zip(lower, upper) if high - low > goal} | set(bounds),
                       reverse=lagging)
        if not tests:
            return rounds
        rounds.append(np.concatenate(([lead if lagging else -lead], tests)))
        previous = np.full(8, not lagging)
        for phase in rounds[-1][1:]:
            bits = phase < np.where(previous, thresholds, thresholds - hysteresis)
            inside = (previous != lagging) & (phase >= lower) & (phase <= upper)
            lower_seen |= inside & bits
            upper_seen |= inside & ~bits
            lower = np.where(inside & bits, phase, lower)
            upper = np.where(inside & ~bits, phase, upper)
            previous = bits
    raise AssertionError("the bisection did not close")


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
    backward = measured(sweep(thresholds_from(STEPS), phase_start=150e-12, phase_stop=-150e-12))
    for name in forward:
        assert backward[name] == pytest.approx(forward[name], abs=0.5)


def test_larger_step_scales():
    result = measured(sweep(thresholds_from([35] * 7, first=120.25), -160e-12, 160e-12, 1e-12))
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
        measured(sweep(thresholds_from(STEPS), phase_start=-60e-12))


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


# THRESHOLD SEARCH

READ = 8e-9


def searched(thresholds, rounds, hysteresis=0.0, **options):
    return figures(*pooled_codes(search(thresholds, rounds, hysteresis), VDD, READ), **options)


def test_search_finds_thresholds():
    thresholds = thresholds_from(STEPS)
    result = searched(thresholds, bisection(thresholds), gap_limit_lsb=0.05)
    expected = np.concatenate(([0.0], np.cumsum(STEPS)))
    for k in range(8):
        assert result[f"threshold_{k}_ps"] == pytest.approx(expected[k], abs=0.4)
    assert result["tdc_step_ps"] == pytest.approx(20, abs=0.1)
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["threshold_gap_ps"] <= 0.6
    assert result["code4_centre_ps"] == pytest.approx(70.25 - 73, abs=0.4)


@pytest.mark.parametrize("miss", [-9e-12, 9e-12])
def test_search_opens_a_bracket_that_missed_its_threshold(miss):
    thresholds = thresholds_from(STEPS)
    expected = thresholds + 2.3e-12
    expected[4] = thresholds[4] + miss
    rounds = bisection(thresholds, expected, half=6e-12, goal=0.8e-12)
    assert len(rounds) == 9
    result = searched(thresholds, rounds, gap_limit_lsb=0.05)
    assert result["threshold_4_ps"] == pytest.approx(70.25 - thresholds[4] * 1e12, abs=0.75)


@pytest.mark.parametrize("offset", [-5.8e-12, 5.8e-12])
def test_search_tests_the_bound_of_a_threshold_at_the_edge_of_its_bracket(offset):
    thresholds = thresholds_from(STEPS)
    expected = thresholds + 2.3e-12
    expected[2] = thresholds[2] - offset
    rounds = bisection(thresholds, expected, half=6e-12, goal=0.8e-12)
    assert len(rounds) == 5
    assert np.sum(np.isclose(rounds[-1][1:], expected[2] + offset / abs(offset) * 6e-12, rtol=0, atol=1e-18)) == 1
    result = searched(thresholds, rounds, gap_limit_lsb=0.05)
    assert result["threshold_2_ps"] == pytest.approx(70.25 - thresholds[2] * 1e12, abs=0.75)


def test_search_keeps_the_leading_threshold_under_hysteresis():
    thresholds = thresholds_from(STEPS)
    rounds = bisection(thresholds, hysteresis=6e-12)
    result = searched(thresholds, rounds, hysteresis=6e-12)
    assert result["tdc_step_ps"] == pytest.approx(20, abs=0.1)
    assert result["dnl_max_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["threshold_7_ps"] == pytest.approx(140, abs=0.4)


def test_sample_after_a_lagging_cycle_is_left_out():
    thresholds = thresholds_from(STEPS)
    rounds = bisection(thresholds, hysteresis=6e-12)
    rounds.append([-150e-12, 150e-12, thresholds[5] - 3e-12])
    waves = search(thresholds, rounds, hysteresis=6e-12)
    result = figures(*pooled_codes(waves, VDD, READ))
    assert result["threshold_5_ps"] == pytest.approx(106, abs=0.4)
    phases, codes, _ = pooled_codes(waves, VDD, READ)
    with pytest.raises(MeasureError, match="tdc_q5 changes 3 times"):
        figures(phases, codes)


def test_search_rounds_in_either_order():
    thresholds = thresholds_from([26, 20, 22, 18, 20, 16, 18])
    waves = search(thresholds, bisection(thresholds))
    forward = figures(*pooled_codes(waves, VDD, READ))
    backward = figures(*pooled_codes(waves[::-1], VDD, READ))
    assert forward == backward
    assert forward["dnl_max_lsb"] == pytest.approx(0.3, abs=0.02)


def test_search_that_did_not_close_fails():
    thresholds = thresholds_from(STEPS)
    rounds = bisection(thresholds, goal=5e-12)
    with pytest.raises(MeasureError, match="threshold .* lies in a gap"):
        searched(thresholds, rounds, gap_limit_lsb=0.05)


def test_approach_from_lagging_side_only_fails():
    thresholds = thresholds_from(STEPS)
    phases = np.linspace(150e-12, -150e-12, 121)
    with pytest.raises(MeasureError, match="changes 0 times"):
        searched(thresholds, [phases], hysteresis=6e-12)


@pytest.mark.parametrize("widest", [0, 7])
def test_widest_gap_in_any_position(widest):
    thresholds = thresholds_from(STEPS)
    phases, codes = sample_codes(sweep(thresholds, phase_step=0.25e-12))
    keep = np.abs(phases - thresholds[widest]) > 1.5e-12
    result = figures(phases[keep], codes[:, keep])
    assert result["threshold_gap_ps"] == pytest.approx(3.25, abs=0.3)
    assert result["threshold_gap_lsb"] == pytest.approx(3.25 / 20, abs=0.015)
    with pytest.raises(MeasureError, match=f"threshold {widest} lies in a gap of 3"):
        figures(phases[keep], codes[:, keep], gap_limit_lsb=0.05)


def test_no_rounds_fails():
    with pytest.raises(MeasureError, match="no rounds"):
        pooled_codes([], VDD, READ)


# LAGGING SEARCH

def lag_searched(thresholds, hysteresis, expected=None, **options):
    lead_rounds = bisection(thresholds, hysteresis=hysteresis)
    expected = thresholds - 3e-12 if expected is None else expected
    lag_rounds = bisection(thresholds, expected, hysteresis=hysteresis, lagging=True)
    leading = pooled_codes(search(thresholds, lead_rounds, hysteresis), VDD, READ)
    lagging = pooled_codes(search(thresholds, lag_rounds, hysteresis), VDD, READ, lagging=True)
    return figures(*leading, lagging=lagging, **options)


def test_lagging_search_finds_the_second_thresholds():
    thresholds = thresholds_from(STEPS)
    result = lag_searched(thresholds, 6e-12, gap_limit_lsb=0.05)
    expected = np.concatenate(([0.0], np.cumsum(STEPS)))
    for k in range(8):
        assert result[f"threshold_{k}_ps"] == pytest.approx(expected[k], abs=0.4)
        assert result[f"threshold_lag_{k}_ps"] == pytest.approx(expected[k] + 6, abs=0.7)
    assert result["hysteresis_max_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["hysteresis_min_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["dnl_lag_max_lsb"] == pytest.approx(0.3, abs=0.02)
    assert result["tdc_step_ps"] == pytest.approx(20, abs=0.1)


@pytest.mark.parametrize("hysteresis, dnl", [
    ([8, 6, 6, 6, 6, 6, 6, 2], 0.358),
    ([2, 6, 6, 6, 6, 6, 6, 8], 0.247),
])
def test_hysteresis_extremes_in_either_position(hysteresis, dnl):
    thresholds = thresholds_from(STEPS)
    result = lag_searched(thresholds, np.array(hysteresis) * 1e-12, gap_limit_lsb=0.05)
    assert result["hysteresis_max_lsb"] == pytest.approx(0.4, abs=0.03)
    assert result["hysteresis_min_lsb"] == pytest.approx(0.1, abs=0.03)
    assert result["dnl_lag_max_lsb"] == pytest.approx(dnl, abs=0.02)
    assert result["threshold_lag_7_ps"] == pytest.approx(140 + hysteresis[7], abs=0.7)


def test_lagging_value_that_lies_later_gives_negative_hysteresis():
    thresholds = thresholds_from(STEPS)
    result = lag_searched(thresholds, -5e-12, expected=thresholds + 3e-12)
    assert result["hysteresis_max_lsb"] == pytest.approx(-0.25, abs=0.03)
    assert result["threshold_lag_3_ps"] == pytest.approx(55, abs=0.7)


def test_lagging_search_on_reversed_taps():
    thresholds = thresholds_from(STEPS)[::-1]
    result = lag_searched(thresholds, 6e-12)
    assert result["tdc_order"] == -1
    assert result["hysteresis_min_lsb"] == pytest.approx(0.3, abs=0.03)
    assert result["threshold_lag_7_ps"] == pytest.approx(134, abs=0.7)


def test_lagging_rounds_in_either_order():
    thresholds = thresholds_from(STEPS)
    waves = search(thresholds, bisection(thresholds, thresholds - 3e-12, hysteresis=6e-12, lagging=True), 6e-12)
    leading = pooled_codes(search(thresholds, bisection(thresholds, hysteresis=6e-12), 6e-12), VDD, READ)
    forward = figures(*leading, lagging=pooled_codes(waves, VDD, READ, lagging=True))
    backward = figures(*leading, lagging=pooled_codes(waves[::-1], VDD, READ, lagging=True))
    assert forward == backward


def test_sample_after_a_leading_cycle_is_left_out_of_the_lagging_search():
    thresholds = thresholds_from(STEPS)
    rounds = bisection(thresholds, thresholds - 3e-12, hysteresis=6e-12, lagging=True)
    rounds.append([150e-12, -150e-12, thresholds[5] - 3e-12])
    waves = search(thresholds, rounds, hysteresis=6e-12)
    leading = pooled_codes(search(thresholds, bisection(thresholds, hysteresis=6e-12), 6e-12), VDD, READ)
    result = figures(*leading, lagging=pooled_codes(waves, VDD, READ, lagging=True))
    assert result["threshold_lag_5_ps"] == pytest.approx(112, abs=0.7)
    phases, codes, _ = pooled_codes(waves, VDD, READ, lagging=True)
    with pytest.raises(MeasureError, match="lagging search: tdc_q5 changes 3 times"):
        figures(*leading, lagging=(phases, codes, None))


def test_lagging_search_that_did_not_close_fails():
    thresholds = thresholds_from(STEPS)
    leading = pooled_codes(search(thresholds, bisection(thresholds)), VDD, READ)
    waves = search(thresholds, bisection(thresholds, thresholds - 3e-12, goal=5e-12, lagging=True))
    with pytest.raises(MeasureError, match="lagging threshold .* lies in a gap"):
        figures(*leading, gap_limit_lsb=0.05, lagging=pooled_codes(waves, VDD, READ, lagging=True))


def test_lagging_thresholds_out_of_order_fail():
    thresholds = thresholds_from(STEPS)
    hysteresis = np.array([0, 0, 0, 0, 25, 0, 0, 0]) * 1e-12
    leading = pooled_codes(search(thresholds, bisection(thresholds, hysteresis=hysteresis), hysteresis), VDD, READ)
    sweep_down = [np.concatenate(([150e-12], np.linspace(150e-12, -150e-12, 601)))]
    lagging = pooled_codes(search(thresholds, sweep_down, hysteresis), VDD, READ, lagging=True)
    with pytest.raises(MeasureError, match="lagging thresholds not monotonic"):
        figures(*leading, lagging=lagging)


def test_lagging_search_with_other_polarity_fails():
    thresholds = thresholds_from(STEPS)
    leading = pooled_codes(search(thresholds, bisection(thresholds)), VDD, READ)
    waves = search(thresholds, bisection(thresholds, thresholds - 3e-12, lagging=True))
    for columns in waves:
        for k in range(8):
            columns[f"v(tdc_q{k})"] = VDD - columns[f"v(tdc_q{k})"]
    with pytest.raises(MeasureError, match="lagging search: tdc_q bits have polarity -1"):
        figures(*leading, lagging=pooled_codes(waves, VDD, READ, lagging=True))


def test_no_lagging_rounds_fails():
    with pytest.raises(MeasureError, match="no rounds"):
        pooled_codes([], VDD, READ, lagging=True)


# LATEST BIT CHANGE

def test_latest_change_is_the_settling_delay():
    thresholds = thresholds_from(STEPS)
    waves = search(thresholds, bisection(thresholds))
    assert latest_change(waves, VDD) == pytest.approx(0.7e-9, abs=2e-12)
    assert latest_change(waves) == pytest.approx(0.7e-9, abs=2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_latest_change_takes_the_latest_round(order):
    thresholds = thresholds_from(STEPS)
    rounds = bisection(thresholds)
    late = {1: (3, 3.1e-9), len(rounds) - 1: (2, 5.2e-9)}
    waves = search(thresholds, rounds, late=late)[::order]
    assert latest_change(waves, VDD) == pytest.approx(5.2e-9, abs=2e-12)


def test_latest_change_leaves_out_the_first_cycle():
    thresholds = thresholds_from(STEPS)
    rounds = bisection(thresholds)
    waves = search(thresholds, rounds, late={0: (0, 6e-9)})
    assert latest_change(waves, VDD) == pytest.approx(0.7e-9, abs=2e-12)


def test_latest_change_without_changes_or_columns_fails():
    phases = np.linspace(-150e-12, 150e-12, 5)
    quiet = cycles(phases, [np.zeros(5, dtype=bool)] * 8)
    with pytest.raises(MeasureError, match="no code bit changed"):
        latest_change([quiet], VDD)
    with pytest.raises(MeasureError, match="no rounds"):
        latest_change([], VDD)
    thresholds = thresholds_from(STEPS)
    waves = search(thresholds, bisection(thresholds))
    del waves[0]["v(tdc_q6)"]
    with pytest.raises(MeasureError):
        latest_change(waves, VDD)


# POST SCRIPT

def write_rounds(folder, thresholds, rounds, stem="tdc_round", hysteresis=0.0, late=None):
    for number, columns in enumerate(search(thresholds, rounds, hysteresis, late)):
        write_sweep(folder / f"{stem}_{number}.txt", columns)


def write_log(folder, line="ring_mhz = 2.2893772894e+03"):
    (folder / "run.log").write_text(f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                                    f"presc_a             =  2.123208e-08\n{line}\npresc_mhz = 7.15e+01\n")


def write_both_searches(folder, thresholds, hysteresis=6e-12, late=None):
    write_rounds(folder, thresholds, bisection(thresholds, hysteresis=hysteresis), hysteresis=hysteresis)
    lag_rounds = bisection(thresholds, thresholds - 3e-12, hysteresis=hysteresis, lagging=True)
    write_rounds(folder, thresholds, lag_rounds, "tdc_lag_round", hysteresis, late)
    write_log(folder)


def test_post_prints_figures(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_rounds(tmp_path, thresholds, bisection(thresholds))
    write_log(tmp_path)
    assert read_wrdata(tmp_path / "tdc_round_0.txt")["v(tdc_q3)"].max() == pytest.approx(VDD)
    result = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["dnl_max_lsb"] == pytest.approx(0.3, abs=0.02)
    assert values["threshold_3_ps"] == pytest.approx(60, abs=0.4)
    assert values["tdc_step_ps"] == pytest.approx(20, abs=0.1)
    assert values["threshold_gap_lsb"] <= 0.03
    assert values["late_change_ns"] == pytest.approx(0.7, abs=0.002)
    assert values["ring_steps"] == pytest.approx(21.84, abs=0.05)
    assert not any("lag" in name or "hysteresis" in name for name in values)


def test_post_fails_on_non_monotonic_thresholds(tmp_path):
    thresholds = thresholds_from(STEPS)
    thresholds[[0, 1]] = thresholds[[1, 0]]
    write_rounds(tmp_path, thresholds, bisection(thresholds))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not monotonic" in result.stderr


def test_post_fails_on_an_open_search(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_rounds(tmp_path, thresholds, bisection(thresholds, goal=5e-12))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "lies in a gap" in result.stderr


def test_post_fails_without_files(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no tdc_round_N.txt files" in result.stderr


def test_post_fails_on_a_missing_round(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_rounds(tmp_path, thresholds, bisection(thresholds))
    (tmp_path / "tdc_round_2.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not numbered" in result.stderr


def test_post_fails_on_garbled_file(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_rounds(tmp_path, thresholds, bisection(thresholds))
    path = tmp_path / "tdc_round_1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "is not a number" in result.stderr


def test_post_prints_lagging_figures(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_both_searches(tmp_path, thresholds)
    result = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["threshold_3_ps"] == pytest.approx(60, abs=0.4)
    assert values["threshold_lag_3_ps"] == pytest.approx(66, abs=0.7)
    assert values["hysteresis_max_lsb"] == pytest.approx(0.3, abs=0.03)
    assert values["hysteresis_min_lsb"] == pytest.approx(0.3, abs=0.03)
    assert values["dnl_lag_max_lsb"] == pytest.approx(0.3, abs=0.02)
    assert values["ring_steps"] == pytest.approx(21.84, abs=0.05)


def test_post_takes_the_latest_change_of_the_lagging_search(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_both_searches(tmp_path, thresholds, late={1: (3, 4.4e-9)})
    result = run_post(tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["late_change_ns"] == pytest.approx(4.4, abs=0.002)


def test_post_fails_on_a_missing_lagging_round(tmp_path):
    write_both_searches(tmp_path, thresholds_from(STEPS))
    (tmp_path / "tdc_lag_round_0.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "tdc_lag_round files [1, 2, 3" in result.stderr


def test_post_fails_on_a_garbled_lagging_round(tmp_path):
    write_both_searches(tmp_path, thresholds_from(STEPS))
    path = tmp_path / "tdc_lag_round_2.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "is not a number" in result.stderr


def test_post_fails_on_an_open_lagging_search(tmp_path):
    thresholds = thresholds_from(STEPS)
    write_rounds(tmp_path, thresholds, bisection(thresholds))
    write_rounds(tmp_path, thresholds, bisection(thresholds, thresholds - 3e-12, goal=5e-12, lagging=True),
                 "tdc_lag_round")
    write_log(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "lagging threshold" in result.stderr and "lies in a gap" in result.stderr


@pytest.mark.parametrize("line, message", [
    (None, "no such file"),
    ("presc_ratio = 3.2e+01", "0 lines of ring_mhz"),
    ("ring_mhz = 2.28x3772894e+03", "is not a number"),
    ("ring_mhz = ", "is not a number"),
    ("ring_mhz = -2.2893772894e+03", "is not a frequency"),
])
def test_post_fails_without_the_ring_frequency(tmp_path, line, message):
    thresholds = thresholds_from(STEPS)
    write_rounds(tmp_path, thresholds, bisection(thresholds))
    if line is not None:
        write_log(tmp_path, line)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
