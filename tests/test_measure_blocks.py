import numpy as np
import pytest

from measure import MeasureError
from measure.blocks import (carry_codes, carry_step, carry_steps, delays, fitted_frequency, interpolated_code,
                            last_edge_before, latch_delay, lock_point, settle_time, start_periods, tdc_centre,
                            temp_coeff_ppm_per_c, tracking_carries, window_frequency, window_ratio)

START = 1e-9


def slow_start_edges(steady, first_periods, count):
    periods = list(first_periods) + [steady] * (count - len(first_periods))
    return START + 0.3e-9 + np.concatenate(([0.0], np.cumsum(periods)))


# DCO FREQUENCY

def test_window_frequency_counts_edges_after_the_start():
    edges = START + 1e-9 * np.arange(-2, 10)
    assert window_frequency(START, edges, 2, 6) == pytest.approx(1e9)
    stretched = np.concatenate((edges[:6], edges[6:] + 0.5e-9))
    # edges 2 and 6 after the start move from 3 and 7 ns to 3 and 7.5 ns
    assert window_frequency(START, stretched, 2, 6) == pytest.approx(4 / 4.5e-9)


def test_window_frequency_needs_the_last_edge():
    with pytest.raises(MeasureError):
        window_frequency(START, START + 1e-9 * np.arange(1, 5), 2, 6)
    with pytest.raises(MeasureError):
        window_frequency(START, START + 1e-9 * np.arange(1, 9), 6, 6)


def test_fitted_frequency_counts_edges_after_the_start():
    edges = START + 1e-9 * np.arange(-2, 30)
    assert fitted_frequency(START, edges, 5, 21) == pytest.approx(1e9)
    assert fitted_frequency(START, START + 2e-9 * np.arange(1, 30), 5, 21) == pytest.approx(0.5e9)


def test_fitted_frequency_reads_less_of_an_end_edge_error():
    edges = START + 1e-9 * np.arange(1, 30)
    edges[20] += 1e-12
    fitted = fitted_frequency(START, edges, 5, 21)
    assert window_frequency(START, edges, 5, 21) == pytest.approx(16 / 16.001e-9)
    # the line's period grows by 1 ps times 8 / 408, the end edge's lever over the sum of squares
    assert 1e9 / fitted - 1 == pytest.approx(1e-3 * 8 / 408, rel=1e-6)


def test_fitted_frequency_ignores_an_error_on_the_centre_edge():
    edges = START + 1e-9 * np.arange(1, 30)
    edges[12] += 3e-12
    assert fitted_frequency(START, edges, 5, 21) == pytest.approx(1e9, rel=1e-12)


def test_fitted_frequency_needs_every_edge_of_the_window():
    with pytest.raises(MeasureError):
        fitted_frequency(START, START + 1e-9 * np.arange(1, 20), 5, 21)
    with pytest.raises(MeasureError):
        fitted_frequency(START, START + 1e-9 * np.arange(1, 30), 5, 6)
    with pytest.raises(MeasureError):
        fitted_frequency(START, START + 1e-9 * np.arange(1, 30)[::-1], 5, 21)


def test_start_periods_end_with_the_steady_period():
    edges = slow_start_edges(1e-9, [1.04e-9, 0.97e-9, 0.99e-9, 0.9995e-9], 20)
    periods, steady = start_periods(START, edges, 4, 1e-3)
    assert steady == pytest.approx(1e-9)
    assert periods == pytest.approx([1.04e-9, 0.97e-9, 0.99e-9, 1e-9])


def test_start_periods_of_a_clean_start_are_the_steady_period_alone():
    periods, _ = start_periods(START, slow_start_edges(2e-9, [], 12), 4, 1e-3)
    assert periods == pytest.approx([2e-9])


def test_start_periods_look_through_the_divider_pattern():
    pattern = [1.002e-9, 0.998e-9, 1.0e-9] * 8
    edges = slow_start_edges(1e-9, [1.05e-9, 0.97e-9] + pattern, 26)
    periods, steady = start_periods(START, edges, 6, 1e-3)
    assert steady == pytest.approx(1e-9)
    assert periods == pytest.approx([1.05e-9, 0.97e-9, 1e-9])


def test_start_periods_still_moving_fail():
    edges = START + np.cumsum(1e-9 * (1 + 0.01 * np.arange(12)))
    with pytest.raises(MeasureError):
        start_periods(START, edges, 4, 1e-3)


def test_start_periods_too_short_fail():
    with pytest.raises(MeasureError):
        start_periods(START, slow_start_edges(1e-9, [], 6), 4, 1e-3)


def test_window_ratio_scales_to_the_steady_frequency():
    edges = slow_start_edges(1e-9, [1.1e-9, 1.1e-9, 1.1e-9, 1.05e-9], 20)
    # edges 4 to 6 span periods 4 and 5, 1.05 ns and 1.0 ns
    assert window_ratio(START, edges, 4, 6, 4) == pytest.approx(2.05 / 2)


def test_window_ratio_fitted_scales_to_the_steady_frequency():
    edges = slow_start_edges(1e-9, [1.1e-9, 1.1e-9, 1.1e-9, 1.05e-9], 20)
    # edges 5 to 7 follow periods of 1.0 ns, so the line reads the steady frequency
    assert window_ratio(START, edges, 5, 7, 4, fit=True) == pytest.approx(1.0)
    # edges 4 to 6 span 1.05 and 1.0 ns, and the line's slope is their mean
    assert window_ratio(START, edges, 4, 6, 4, fit=True) == pytest.approx(1.025)


def test_interpolated_code_in_either_order():
    codes = [0, 256, 1024, 1792, 2047]
    hertz = [800e6, 830e6, 920e6, 1010e6, 1040e6]
    assert interpolated_code(codes, hertz, 965e6) == pytest.approx(1408)
    assert interpolated_code(codes[::-1], hertz[::-1], 965e6) == pytest.approx(1408)
    assert interpolated_code(codes, hertz, 1050e6) is None
    assert interpolated_code(codes, hertz, 790e6) is None


def test_interpolated_code_rejects_a_falling_frequency():
    with pytest.raises(MeasureError):
        interpolated_code([0, 1024, 2047], [900e6, 880e6, 1000e6], 950e6)
    with pytest.raises(MeasureError):
        interpolated_code([0], [900e6], 900e6)


def test_lock_point_keeps_the_band_nearest_mid_scale():
    points = [0, 2047]
    table = [[900e6, 1100e6], [950e6, 1050e6], [800e6, 1000e6]]
    # codes for 1.0 GHz: 1023.5 in band 0, 1023.5 in band 1 (tie kept first), 2047 in band 2
    assert lock_point(points, table, 1e9, 2047)[0] == 0
    table = [[700e6, 1010e6], [980e6, 1300e6]]
    band, code = lock_point(points, table, 1e9, 2047)
    assert band == 1 and code == pytest.approx(2047 / 320 * 20)
    band, code = lock_point(points, table[::-1], 1e9, 2047)
    assert band == 0 and code == pytest.approx(2047 / 320 * 20)


def test_lock_point_outside_every_band_fails():
    with pytest.raises(MeasureError):
        lock_point([0, 2047], [[700e6, 800e6], [750e6, 900e6]], 1e9, 2047)


# DAC CARRIES

def test_tracking_carries_about_the_code():
    assert tracking_carries(888, 2047) == [888, 896]
    assert tracking_carries(893.4, 2047) == [888, 896]
    assert tracking_carries(3, 2047) == [16, 24]
    assert tracking_carries(2047, 2047) == [2032, 2040]


def test_carry_step_in_tracking_lsb():
    # 100 kHz a step inside the unit, 150 kHz across the carry at 1024
    codes = np.arange(1000, 1040)
    hertz = 900e6 + 100e3 * (codes - 1000) + 50e3 * (codes >= 1024)
    frequencies = dict(zip(codes.tolist(), hertz))
    assert carry_codes(1024) == [1015, 1023, 1024]
    assert carry_step(frequencies, 1024) == pytest.approx(1.5)
    assert carry_step(frequencies, 1016) == pytest.approx(1.0)


def test_carry_step_of_a_falling_carry_is_negative():
    frequencies = {1015: 900.0e6, 1023: 900.8e6, 1024: 900.7e6}
    assert carry_step(frequencies, 1024) == pytest.approx(-1.0)


def bit7_slip(codes):
    # 100 kHz a code, with bit 7 worth 64 codes instead of 128: the frequency falls by
    # 63 codes from 895 to 896
    codes = np.asarray(codes)
    weight = codes - 64 * ((codes >> 7) & 1)
    return dict(zip(codes.tolist(), 900e6 + 100e3 * weight))


@pytest.mark.parametrize("carries", [[896, 904], [904, 896]])
def test_carry_over_a_falling_span_takes_its_neighbours_lsb(carries):
    frequencies = bit7_slip([887, 895, 896, 903, 904])
    # The span below 904 (895 to 903) holds the fall, so 904 takes the LSB below 896
    steps = dict(zip(carries, carry_steps(frequencies, carries)))
    assert steps[896] == pytest.approx(-63.0)
    assert steps[904] == pytest.approx(1.0)


def test_carry_steps_agree_with_carry_step_on_rising_spans():
    codes = np.arange(1000, 1040)
    frequencies = dict(zip(codes.tolist(), 900e6 + 100e3 * (codes - 1000) + 50e3 * (codes >= 1024)))
    assert carry_steps(frequencies, [1016, 1024]) == pytest.approx([1.0, 1.5])


def test_carry_steps_with_no_rising_span_fail():
    frequencies = {1015: 900.8e6, 1023: 900.0e6, 1024: 900.1e6, 1007: 900.9e6, 1016: 900.05e6}
    with pytest.raises(MeasureError, match="does not rise"):
        carry_steps(frequencies, [1016, 1024])
    with pytest.raises(MeasureError, match="no frequency"):
        carry_steps({1023: 1e9, 1024: 1.0001e9}, [1024])


def test_carry_step_without_its_codes_fails():
    with pytest.raises(MeasureError):
        carry_step({1023: 1e9, 1024: 1.0001e9}, 1024)
    with pytest.raises(MeasureError):
        carry_step({1015: 1e9, 1023: 1e9, 1024: 1.0001e9}, 1024)


def test_temperature_coefficient_in_either_order():
    temperatures = [-40, 27, 105]
    hertz = [0.98e9, 1.0e9, 1.01e9]
    expected = 1e6 * 0.03e9 / 145 / 1.0e9
    assert temp_coeff_ppm_per_c(temperatures, hertz, 27) == pytest.approx(expected)
    assert temp_coeff_ppm_per_c(temperatures[::-1], hertz[::-1], 27) == pytest.approx(expected)
    assert temp_coeff_ppm_per_c(temperatures, hertz, 105) == pytest.approx(1e6 * 0.03e9 / 145 / 1.01e9)
    assert temp_coeff_ppm_per_c(temperatures, hertz[::-1], 27) == pytest.approx(-expected * 1e9 / 1e9)


def test_temperature_coefficient_needs_its_own_temperature():
    with pytest.raises(MeasureError):
        temp_coeff_ppm_per_c([-40, 105], [0.98e9, 1.01e9], 27)
    with pytest.raises(MeasureError):
        temp_coeff_ppm_per_c([-40, 27, 105], [0.98e9, 1.0e9], 27)


# DELAYS

def test_delays_to_the_next_target_edge():
    trigger = 1e-9 + 10e-9 * np.arange(4)
    target = trigger + 250e-12
    assert delays(trigger, target) == pytest.approx(np.full(4, 250e-12))
    # a target edge ahead of its trigger belongs to the trigger before
    assert delays(trigger, target - 10.3e-9) == pytest.approx(np.full(2, 9.95e-9))


def test_delays_without_edges_fail():
    with pytest.raises(MeasureError):
        delays([], [1e-9])
    with pytest.raises(MeasureError):
        delays([2e-9], [1e-9])


def test_last_edge_before():
    assert last_edge_before([1e-9, 2e-9, 3e-9], 2.5e-9) == pytest.approx(2e-9)
    with pytest.raises(MeasureError):
        last_edge_before([1e-9], 0.5e-9)


def test_settle_time_of_an_exponential_rise():
    time = np.linspace(0, 1e-6, 10001)
    start = 100e-9
    current = np.where(time < start, 0.0, 20e-6 * (1 - np.exp(-(time - start) / 50e-9)))
    # within 2 % after 50 ns * ln(50)
    assert settle_time(time, current, start, 0.02) == pytest.approx(50e-9 * np.log(50), abs=0.2e-9)
    assert settle_time(time, -current, start, 0.02) == pytest.approx(50e-9 * np.log(50), abs=0.2e-9)


def test_settle_time_of_a_signal_still_moving_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settle_time(time, 1e-6 * time / time[-1], 0.0, 0.02)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros_like(time), 0.0, 0.02)


# TDC

def test_tdc_centre_of_an_offset_tdc():
    tau = 25e-12
    crossings = 12e-12 + tau * (3.5 - np.arange(8))
    offset, steps = tdc_centre(crossings, tau)
    assert offset == pytest.approx(12e-12)
    assert steps == pytest.approx(3.5 - np.arange(8))


def test_tdc_centre_sees_a_wide_middle_step():
    tau = 20e-12
    crossings = tau * np.array([4, 3, 2, 1, -1, -2, -3, -4])
    offset, steps = tdc_centre(crossings, tau)
    assert offset == pytest.approx(0.0)
    assert steps[3] == pytest.approx(1.0) and steps[4] == pytest.approx(-1.0)


def test_tdc_centre_rejects_a_reversed_or_short_set():
    tau = 25e-12
    with pytest.raises(MeasureError):
        tdc_centre(tau * (np.arange(8) - 3.5), tau)
    with pytest.raises(MeasureError):
        tdc_centre(tau * (3.5 - np.arange(7)), tau)
    with pytest.raises(MeasureError):
        tdc_centre(tau * (3.5 - np.arange(8)), 0.0)


def test_latch_delay_is_the_last_bit_to_settle():
    reference = np.array([2e-9, 12e-9])
    bits = [np.array([2.6e-9]), np.array([2.7e-9, 12.5e-9]), np.array([12.9e-9])]
    assert latch_delay(reference, bits, 5e-9) == pytest.approx(0.9e-9)
    assert latch_delay(reference[::-1], bits[::-1], 5e-9) == pytest.approx(0.9e-9)


def test_latch_delay_without_changes_fails():
    with pytest.raises(MeasureError):
        latch_delay([2e-9], [np.array([8e-9])], 5e-9)
