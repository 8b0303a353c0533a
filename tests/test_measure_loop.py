import numpy as np
import pytest

from measure import MeasureError
from measure.loop import (correction_right, cycle_errors, edges_per_period, first_edge, judge_lock, lock_rise,
                          model_error_pct, parse_case_log, phase_errors, read_edges, read_limits, row_verdict,
                          settle_time, step_response, summary_table, tdc_codes, window_frequency)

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


# MODEL RUNS AND THE STEP COMPARISON

LOG = """igla_model: tt, 129 lines from params.txt
figure start_s 6.2e-07
figure kp_code 128
FAIL lock lost
tb_igla_loop: 3 checks, 1 failures
"""


def test_case_log_figures_and_failures():
    figures, failures = parse_case_log(LOG)
    assert figures == {"start_s": pytest.approx(6.2e-7), "kp_code": 128}
    assert failures == ["FAIL lock lost"]


@pytest.mark.parametrize("text", [LOG.replace("tb_igla_loop: 3 checks, 1 failures\n", ""),
                                  LOG.replace("kp_code 128", "kp_code x"),
                                  LOG.replace("FAIL lock lost\n", "")])
def test_case_log_unfinished_or_garbled_fails(text):
    with pytest.raises(MeasureError):
        parse_case_log(text)


def test_edges_are_read_by_kind(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("ref 1e-9\nref 11e-9\ndiv 1.02e-9\n")
    reference, feedback = read_edges(path)
    assert reference == pytest.approx([1e-9, 11e-9])
    assert feedback == pytest.approx([1.02e-9])


@pytest.mark.parametrize("text", ["ref 1e-9\n", "ref 1e-9\ndiv x\n", "ref 1e-9\nclk 2e-9\ndiv 1e-9\n"])
def test_garbled_edge_file_fails(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_edges(path)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_edges(tmp_path / "none.txt")


def test_cycle_errors_take_the_first_cycles():
    reference = reference_edges(12)
    errors = cycle_errors(reference, reference + 30e-12, 10)
    assert len(errors) == 10
    assert errors == pytest.approx(np.full(10, 30e-12), abs=1e-15)
    with pytest.raises(MeasureError):
        cycle_errors(reference, reference, 13)


def test_step_response_is_taken_from_the_cycle_before():
    errors = [5e-12, 6e-12, -46e-12, -30e-12]
    assert step_response(errors, 2) == pytest.approx([-52e-12, -36e-12])
    with pytest.raises(MeasureError):
        step_response(errors, 0)
    with pytest.raises(MeasureError):
        step_response(errors, 4)


def test_model_error_is_a_share_of_the_transistor_peak():
    transistor = [-52e-12, -40e-12, -20e-12]
    model = [-50e-12, -30e-12, -20e-12]
    assert model_error_pct(transistor, model) == pytest.approx(100 * 10 / 52)
    # the peak is the transistor loop's, so the two orders differ
    assert model_error_pct(model, transistor) == pytest.approx(100 * 10 / 50)


def test_model_error_twice_the_response():
    transistor = np.array([-50e-12, -25e-12])
    assert model_error_pct(transistor, 2 * transistor) == pytest.approx(100)


@pytest.mark.parametrize("model", [[-50e-12], [-50e-12, -30e-12, 0.0, 0.0], []])
def test_responses_of_another_length_fail(model):
    with pytest.raises(MeasureError):
        model_error_pct([-50e-12, -30e-12, -10e-12], model)


def test_no_response_fails():
    with pytest.raises(MeasureError):
        model_error_pct([0.0, 0.0], [1e-12, 0.0])


def test_tdc_codes_count_the_high_bits():
    time = np.array([0.0, 1e-9, 2e-9])
    bits = [np.array([0.0, 1.8, 1.8])] * 5 + [np.array([0.0, 0.0, 1.8])] * 3
    assert tdc_codes(time, bits, [0.5e-9, 1.5e-9, 2e-9], 0.9) == [0, 5, 8]
    with pytest.raises(MeasureError):
        tdc_codes(time, bits, [3e-9], 0.9)
    with pytest.raises(MeasureError):
        tdc_codes(time, [], [1e-9], 0.9)


def test_window_frequency():
    edges = 1e-9 * np.arange(30)
    assert window_frequency(edges, 10e-9, 20e-9) == pytest.approx(1e9)
    assert window_frequency(2 * edges, 10e-9, 40e-9) == pytest.approx(0.5e9)
    with pytest.raises(MeasureError):
        window_frequency(edges, 10e-9, 11e-9)


# SUMMARY TABLE

LIMITS = """
[[spec]]
name = "lock_typical"
figure = "loop.lock"
min = 1

[[spec]]
name = "model_agreement"
figure = "loop.model_error_pct"
max = 20
unit = "%"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 12
unit = "mW"
"""


def test_limits_are_read_by_row(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    limits = read_limits(path, ["power", "lock_typical"])
    assert limits == {"power": (None, 12, "mW"), "lock_typical": (1, None, "")}


@pytest.mark.parametrize("text", [LIMITS.replace('name = "power"', 'name = "supply"'),
                                  LIMITS.replace("max = 12", ""),
                                  LIMITS.replace("[[spec]]", "[[spec]", 1)])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_limits(path, ["lock_typical", "power"])


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_limits(tmp_path / "none.toml", ["power"])


@pytest.mark.parametrize("value, low, high, judged", [
    (1, 1, None, "met"), (0, 1, None, "not met"),
    (19.9, None, 20, "met"), (40.0, None, 20, "not met"),
    (10.0, None, 20, "met"), (20.1, None, 20, "not met"),
    (5.0, 2.5, 4.0, "not met"), (2.0, 2.5, 4.0, "not met"), (3.0, 2.5, 4.0, "met"),
    (None, None, 20, "no figure"), (float("nan"), 1, None, "no figure"),
])
def test_row_verdict(value, low, high, judged):
    assert row_verdict(value, low, high) == judged


def test_summary_table_rows():
    limits = {"lock_typical": (1, None, ""), "model_agreement": (None, 20, "%"), "power": (None, 12, "mW")}
    lines = summary_table([("lock", "lock_typical", 0, ""),
                           ("model agreement", "model_agreement", 5.9, ""),
                           ("analog power", "power", 2.398, "for the analog part alone")], limits)
    assert lines[2] == "| lock (lock_typical) | 0 | at least 1 | not met |"
    assert lines[3] == "| model agreement (model_agreement) | 5.9 % | at most 20 % | met |"
    assert lines[4] == "| analog power (power) | 2.398 mW | at most 12 mW | met for the analog part alone |"
    missing = summary_table([("model agreement", "model_agreement", None, "")], limits)
    assert missing[2] == "| model agreement (model_agreement) | none | at most 20 % | no figure |"
