import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)


def trial_params():
    return json.loads((CASES / "noise_params_tt.json").read_text())


def test_given_kp_sets_alpha_from_the_local_gain():
    gains = bench.loop_gains(trial_params(), 3, 888, 10, 134 / 64)
    local = (1021.219e6 - 998.5397e6) / (1024 - 888)
    assert gains["kdco_hz"] == pytest.approx(local)
    assert gains["alpha"] == pytest.approx(134 / 64 * local / 1e9 * 10e-9 / 26.1e-12)
    assert gains["beta"] == pytest.approx(gains["alpha"] / 32)


def test_calibrated_kp_uses_the_band_average_and_rounds_to_the_filter_lsb():
    gains = bench.loop_gains(trial_params(), 3, 888, 10, None)
    average = (1135.869e6 - 882.9528e6) / (1792 - 256)
    assert gains["kp"] == round(64 * 0.125 * 26.1e-12 * 1e9 / (average * 10e-9)) / 64
    assert gains["alpha"] == pytest.approx(0.125 * gains["kdco_hz"] / average, rel=0.01)


def test_kicks_sweep_the_cycle_once_per_kind():
    period = 1e-9
    plan, stop = bench.kick_plan(period)
    for kind, count in bench.KICKS.items():
        times = np.array([time for one, time in plan if one == kind])
        assert times.size == count
        phases = np.sort((times / period) % 1.0)
        assert phases == pytest.approx((np.arange(count) + 0.5) / count)
        assert np.diff(times) == pytest.approx(np.full(count - 1, (bench.KICK_SPACING[kind] + 1 / count) * period))
    assert stop > plan[-1][1] + bench.KICK_SPACING["vn"] * period


def test_trial_series_is_a_limit_cycle_near_tau_over_root_12():
    series = bench.read_series(CASES / "tdc_limit_cycle.txt")
    assert series.size == 20000
    assert np.std(series[1000:]) == pytest.approx(26.1e-12 / np.sqrt(12), rel=0.05)


def test_missing_series_and_parameters_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_series(tmp_path / "missing.txt")
    (tmp_path / "bad.txt").write_text("1e-12\nnot a number\n")
    with pytest.raises(bench.BenchError):
        bench.read_series(tmp_path / "bad.txt")
    params = trial_params()
    params["dco"]["fine_points"] = [0, 1024, 2047]
    with pytest.raises(bench.BenchError):
        bench.loop_gains(params, 3, 888, 10, None)
