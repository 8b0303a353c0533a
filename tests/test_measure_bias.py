import numpy as np
import pytest

from measure import MeasureError
from measure.bias import start_figures

VDD = 1.8
EDGE = 20e-9


def waves(taus, finals=(29e-6, 29e-6, 45e-6)):
    time = np.linspace(0, 500e-9, 5001)
    enable = np.where(time < EDGE, 0.0, VDD)
    result = {"time": time, "v(bias_en)": enable}
    for name, tau, final in zip(("i(vsense_stopped)", "i(vsense_running)", "i(vvdda_off)"), taus, finals):
        after = np.clip(time - EDGE, 0, None)
        result[name] = np.where(time < EDGE, 0.0, final * (1 - np.exp(-after / tau)))
    return result


def test_start_of_a_first_order_rise():
    result = start_figures(waves((30e-9, 30e-9, 30e-9)), VDD, 0.02)
    # within 2 % after 30 ns * ln(50) = 117.4 ns
    assert result["start_stopped_ns"] == pytest.approx(117.4, abs=0.3)
    assert result["current_stopped_ua"] == pytest.approx(29, rel=1e-3)
    assert result["current_off_ua"] == pytest.approx(45, rel=1e-3)


def test_worst_load_in_either_order():
    slow_running = start_figures(waves((20e-9, 40e-9, 30e-9)), VDD, 0.02)
    slow_off = start_figures(waves((40e-9, 20e-9, 60e-9)), VDD, 0.02)
    assert slow_running["start_ns"] == pytest.approx(slow_running["start_running_ns"])
    assert slow_running["start_ns"] == pytest.approx(40 * np.log(50), abs=1.0)
    assert slow_off["start_ns"] == pytest.approx(slow_off["start_off_ns"])
    assert slow_off["start_ns"] == pytest.approx(60 * np.log(50), abs=1.5)


def test_ringing_counts_until_the_last_excursion():
    data = waves((30e-9, 30e-9, 30e-9))
    time = data["time"]
    bump = np.where((time > 250e-9) & (time < 260e-9), 2e-6, 0.0)
    data["i(vsense_running)"] = data["i(vsense_running)"] + bump
    result = start_figures(data, VDD, 0.02)
    assert result["start_running_ns"] == pytest.approx(260 - 20, abs=0.2)


def test_current_still_swinging_fails():
    data = waves((30e-9, 30e-9, 30e-9))
    time = data["time"]
    data["i(vsense_stopped)"] = 29e-6 * (1 + 0.4 * np.sin(2 * np.pi * 59e6 * time))
    with pytest.raises(MeasureError):
        start_figures(data, VDD, 0.02)


def test_enable_that_never_rises_fails():
    data = waves((30e-9, 30e-9, 30e-9))
    data["v(bias_en)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        start_figures(data, VDD, 0.02)


def test_missing_load_fails():
    data = waves((30e-9, 30e-9, 30e-9))
    del data["i(vvdda_off)"]
    with pytest.raises(MeasureError):
        start_figures(data, VDD, 0.02)
