import numpy as np
import pytest

from measure import MeasureError
from measure import noise

PERIOD = 1e-9
REFERENCE = 10e-9


def synthetic_kicks(sensitivity, charge=1e-15, kicks=24, spacing=6):
    # Ideal oscillator whose edges move by sensitivity(phase) * charge after each kick
    edges = np.arange(kicks * spacing + 10) * PERIOD
    times = np.array([(2 + spacing * k + (k + 0.5) / kicks) * PERIOD for k in range(kicks)])
    plus, minus = edges.copy(), edges.copy()
    for time in times:
        last = minus[minus < time][-1]
        phase = (time - last) / PERIOD
        plus[edges > time] += sensitivity(phase) * charge
        minus[edges > time] -= sensitivity(phase) * charge
    return times, plus, minus


# IMPULSE SENSITIVITY

def test_kicks_recover_a_sine_isf():
    peak = 0.3e-12 / 1e-15
    times, plus, minus = synthetic_kicks(lambda phase: peak * np.sin(2 * np.pi * phase))
    phases, sensitivity = noise.kick_sensitivity(times, 1e-15, plus, minus)
    assert sensitivity == pytest.approx(peak * np.sin(2 * np.pi * phases), abs=1e-3 * peak)
    mean, rms = noise.isf_summary(phases, sensitivity)
    assert abs(mean) < 0.01 * peak
    assert rms == pytest.approx(peak / np.sqrt(2), rel=0.01)


def test_kick_sign_follows_the_delay():
    times, plus, minus = synthetic_kicks(lambda phase: 200.0 + 0 * phase)
    phases, sensitivity = noise.kick_sensitivity(times, 1e-15, plus, minus)
    assert np.all(sensitivity == pytest.approx(200.0))
    _, late = noise.kick_sensitivity(times, 1e-15, minus, plus)
    assert np.all(late == pytest.approx(-200.0))


def test_kick_phase_is_measured_from_the_edge_before():
    times, plus, minus = synthetic_kicks(lambda phase: 0.0, kicks=4)
    phases, _ = noise.kick_sensitivity(times, 1e-15, plus, minus)
    assert phases == pytest.approx([0.125, 0.375, 0.625, 0.875])


def test_kicks_reject_missing_and_garbled_edges():
    times, plus, minus = synthetic_kicks(lambda phase: 1.0)
    with pytest.raises(MeasureError):
        noise.kick_sensitivity(times, 1e-15, plus[:20], minus)
    with pytest.raises(MeasureError):
        noise.kick_sensitivity(times, 1e-15, plus, np.where(minus > 5e-9, np.nan, minus))
    with pytest.raises(MeasureError):
        noise.kick_sensitivity(times[::-1], 1e-15, plus, minus)
    with pytest.raises(MeasureError):
        noise.kick_sensitivity(times, 0.0, plus, minus)


# DEVICE NOISE

def test_white_noise_enters_by_mean_square_and_flicker_by_mean():
    phases = 8
    h = 100.0 * np.cos(2 * np.pi * (np.arange(phases) + 0.5) / phases) + 30.0
    white = np.full(phases, 4e-24)
    flicker = np.full((phases, 1, 3), 9e-24)
    white_rate, flicker_rate = noise.timing_rate_psd(h, white, flicker, copies=3)
    assert white_rate == pytest.approx(3 * 4e-24 * (100.0 ** 2 / 2 + 30.0 ** 2))
    assert flicker_rate == pytest.approx(np.full(3, 3 * 9e-24 * 30.0 ** 2))


def test_flicker_of_two_devices_adds_in_power():
    h = np.ones(4)
    flicker = np.zeros((4, 2, 1))
    flicker[:, 0, 0] = 1e-24
    flicker[:, 1, 0] = 3e-24
    _, rate = noise.timing_rate_psd(h, np.zeros(4), flicker)
    assert rate == pytest.approx([4e-24])


def test_negative_device_noise_fails():
    with pytest.raises(MeasureError):
        noise.timing_rate_psd(np.ones(2), np.array([1e-24, -1e-24]), np.zeros((2, 1, 1)))
    with pytest.raises(MeasureError):
        noise.timing_rate_psd(np.ones(2), np.ones(3), np.zeros((2, 1, 1)))


def test_phase_noise_of_a_known_timing_psd():
    # 1 fs^2/Hz on 1 GHz: (2 pi 1e9)^2 * 1e-30 / 2 = 1.97e-11, -107.05 dBc/Hz
    assert noise.phase_noise_dbc(np.array([1e-30]), 1e9)[0] == pytest.approx(-107.05, abs=0.01)
    assert noise.timing_from_dbc(-107.05, 1e9) == pytest.approx(1e-30, rel=1e-3)
    frequency = np.array([1e6, 2e6])
    assert noise.timing_psd(frequency, 4e-24) == pytest.approx(4e-24 / (2 * np.pi * frequency) ** 2)


def test_flicker_corner_of_a_one_over_f_line():
    frequency = np.geomspace(1e3, 1e9, 61)
    assert noise.flicker_corner(frequency, 1e-20, 1e-20 * 2e6 / frequency) == pytest.approx(2e6, rel=1e-3)
    with pytest.raises(MeasureError):
        noise.flicker_corner(frequency, 1e-20, 1e-20 * 2e12 / frequency)


# NOISE TABLES

NAMES = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xa.mn", "onoise.m.xa.mn.1overf", "onoise.m.xa.mn.id",
         "onoise_r.xr.rbody", "onoise_r.xr.rbody_1overf", "onoise_r.xr.rbody_thermal", "onoise_spectrum"]


def noise_file(tmp_path, rows, names=NAMES):
    path = tmp_path / "noise.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def noise_row(frequency, flicker, channel, body, body_flicker, total=None):
    mn = np.hypot(flicker, channel)
    rbody = np.hypot(body, body_flicker)
    return [frequency, frequency, 1.0, mn, flicker, channel, rbody, body_flicker, body,
            np.sqrt(mn ** 2 + rbody ** 2) if total is None else total]


def test_noise_table_splits_devices_into_white_and_flicker(tmp_path):
    path = noise_file(tmp_path, [noise_row(1e3, 4e-12, 1e-12, 2e-12, 3e-12), noise_row(1e6, 1e-13, 1e-12, 2e-12, 1e-13)])
    frequency, white, flicker = noise.read_noise_table(path)
    assert frequency == pytest.approx([1e3, 1e6])
    assert white["onoise.m.xa.mn"] == pytest.approx([1e-24, 1e-24])
    assert flicker["onoise.m.xa.mn"] == pytest.approx([16e-24, 1e-26])
    assert white["onoise_r.xr.rbody"] == pytest.approx([4e-24, 4e-24])
    assert flicker["onoise_r.xr.rbody"] == pytest.approx([9e-24, 1e-26])


def test_noise_table_that_is_broken_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_noise_table(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        noise.read_noise_table(noise_file(tmp_path, [noise_row(1e3, 1e-12, 1e-12, 1e-12, 1e-12, total=1e-12)]))
    with pytest.raises(MeasureError):
        noise.read_noise_table(noise_file(tmp_path, [noise_row(1e3, float("nan"), 1e-12, 1e-12, 1e-12)]))
    with pytest.raises(MeasureError):
        noise.read_noise_table(noise_file(tmp_path, [noise_row(1e3, -1e-12, 1e-12, 1e-12, 1e-12)]))
    with pytest.raises(MeasureError):
        noise.read_noise_table(noise_file(tmp_path, [noise_row(1e3, 1e-12, 1e-12, 1e-12, 1e-12)[:-1]]))
    with pytest.raises(MeasureError):
        noise.read_noise_table(noise_file(tmp_path, [noise_row(1e3, 1e-12, 1e-12, 1e-12, 1e-12)], NAMES[:-1] + ["other"]))


# LOOP

def test_loop_transfers_add_to_one_and_match_the_plan_bandwidth():
    frequency = np.geomspace(1e4, 5e7, 4000)
    alpha = 0.125
    reference, dco = noise.loop_transfers(frequency, alpha, alpha ** 2 / 4, REFERENCE, latency_cycles=1,
                                          integral_delay_cycles=0)
    loop = noise.open_loop(frequency, alpha, alpha ** 2 / 4, REFERENCE, latency_cycles=1, integral_delay_cycles=0)
    assert np.abs(loop / (1 + loop) + 1 / (1 + loop)) == pytest.approx(np.ones(frequency.size))
    corner = frequency[np.nonzero(reference < 0.5)[0][0]]
    assert corner == pytest.approx(3.12e6, rel=0.01)
    assert reference[0] == pytest.approx(1.0, abs=1e-3)
    assert dco[0] < 1e-4


def test_latency_delays_the_whole_loop_by_whole_cycles():
    frequency = np.array([3e5, 2e6, 1.2e7])
    z = np.exp(2j * np.pi * frequency * REFERENCE)
    one = noise.open_loop(frequency, 0.1025, 0.1025 / 32, REFERENCE, latency_cycles=1)
    two = noise.open_loop(frequency, 0.1025, 0.1025 / 32, REFERENCE, latency_cycles=2)
    assert two == pytest.approx(one / z)
    assert noise.open_loop(frequency, 0.1025, 0.1025 / 32, REFERENCE) == pytest.approx(two)


def test_dco_transfer_well_inside_the_band_is_set_by_alpha():
    # Far below the loop corner |1/(1 + G)| is 2 pi f T / alpha whatever the latency
    frequency = np.array([2e4, 5e4])
    _, dco = noise.loop_transfers(frequency, 0.1025, 0.0, REFERENCE)
    assert dco == pytest.approx((2 * np.pi * frequency * REFERENCE / 0.1025) ** 2, rel=0.01)


def test_extra_latency_raises_the_dco_peak():
    frequency = np.geomspace(1e5, 5e7, 3000)
    _, one = noise.loop_transfers(frequency, 0.1025, 0.1025 / 32, REFERENCE, latency_cycles=1)
    _, two = noise.loop_transfers(frequency, 0.1025, 0.1025 / 32, REFERENCE, latency_cycles=2)
    assert two.max() > 1.1 * one.max()


def test_integral_delay_changes_only_the_integral_path():
    frequency = np.array([1e5, 1e6])
    without = noise.open_loop(frequency, 0.125, 0.0, REFERENCE, integral_delay_cycles=0)
    delayed = noise.open_loop(frequency, 0.125, 0.0, REFERENCE, integral_delay_cycles=2)
    assert delayed == pytest.approx(without)
    with pytest.raises(MeasureError):
        noise.open_loop(frequency, 0.0, 0.0, REFERENCE)


# INTEGRATION

def test_first_order_lowpass_integral():
    corner = 1e6
    frequency = noise.band_grid(1e3, 1e9, 20000)
    psd = 1.0 / (1 + (frequency / corner) ** 2)
    expected = corner * (np.arctan(1e9 / corner) - np.arctan(1e3 / corner))
    assert noise.integrate(frequency, psd) == pytest.approx(expected, rel=1e-4)


def test_integration_rejects_garbled_input():
    with pytest.raises(MeasureError):
        noise.integrate([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        noise.integrate([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        noise.integrate([1.0, 2.0], [1.0, -1.0])
    with pytest.raises(MeasureError):
        noise.band_grid(5e7, 1e4)


# SERIES

def test_white_series_band_rms():
    rng = np.random.default_rng(7)
    samples = 3e-12 * rng.standard_normal(20000)
    rate = 100e6
    total = noise.series_band_rms(samples, rate, rate / samples.size, rate / 2)
    assert total == pytest.approx(np.std(samples), rel=1e-9)
    half = noise.series_band_rms(samples, rate, 25e6, 50e6)
    assert half == pytest.approx(3e-12 / np.sqrt(2), rel=0.03)


def test_tone_counts_only_inside_the_band():
    rate = 100e6
    count = 20000
    tone = 5e-12 * np.sin(2 * np.pi * 5e6 * np.arange(count) / rate)
    assert noise.series_band_rms(tone, rate, 1e4, 5e7) == pytest.approx(5e-12 / np.sqrt(2), rel=1e-6)
    assert noise.series_band_rms(tone, rate, 1e4, 1e6) < 1e-15


def test_series_that_is_short_or_garbled_fails():
    with pytest.raises(MeasureError):
        noise.series_band_rms(np.zeros(1000), 100e6, 1e4, 5e7)
    with pytest.raises(MeasureError):
        noise.series_psd([1.0, float("nan")] * 20, 100e6)
    with pytest.raises(MeasureError):
        noise.series_psd(["a"] * 20, 100e6)
