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
    assert gains["kp"] == round(64 * 0.1025 * 26.1e-12 * 1e9 / (average * 10e-9)) / 64
    assert gains["alpha"] == pytest.approx(0.1025 * gains["kdco_hz"] / average, rel=0.01)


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


def test_kick_groups_cover_every_kind_once_after_their_own_settling():
    period = 1e-9
    kinds = [kind for group in bench.KICK_GROUPS for kind in group]
    assert sorted(kinds) == sorted(bench.KICKS)
    for group in bench.KICK_GROUPS:
        plan, stop = bench.kick_plan(period, group)
        assert {kind for kind, _ in plan} == set(group)
        assert min(time for _, time in plan) == pytest.approx((bench.SETTLE_CYCLES + 0.5 / bench.KICKS[group[0]]) * period)
        cycles = bench.SETTLE_CYCLES + sum(bench.KICKS[kind] * bench.KICK_SPACING[kind] for kind in group) + 2
        assert stop == pytest.approx(cycles * period)


def test_decks_run_two_at_a_time_and_a_failure_stops_the_bench(tmp_path, monkeypatch):
    import threading
    import time

    running, peak, lock = [0], [0], threading.Lock()

    def fake_run(setup, name, body):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        if name == "broken":
            raise bench.BenchError("ngspice failed in broken")
        return f"log of {name}"

    monkeypatch.setattr(bench, "run_spice", fake_run)
    logs = bench.run_side_by_side({}, [(f"deck{index}", "") for index in range(5)])
    assert logs == [f"log of deck{index}" for index in range(5)]
    assert peak[0] == bench.PROCESSES == 2
    with pytest.raises(bench.BenchError, match="broken"):
        bench.run_side_by_side({}, [("deck0", ""), ("broken", ""), ("deck2", "")])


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
