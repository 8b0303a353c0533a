import importlib.util
from pathlib import Path

import pytest

from measure import model_cases, model_params

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "params_tt_hand.json"


def bench():
    spec = importlib.util.spec_from_file_location("igla_model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return bench().build_image(tmp_path_factory.mktemp("model"))


def flat_file(folder, edit=None):
    lines = model_params.flat_lines(model_params.read(HAND))
    if edit:
        lines = edit(lines)
    path = folder / "flat.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cold_start_locks_at_ten(image, tmp_path):
    model = bench()
    case = model.Case("coldstart", "coldstart", ["+div_n=10"], "errors.txt")
    result = model.run_case(image, flat_file(tmp_path), case, tmp_path)
    assert result["failures"] == 0, result["fail_lines"]
    assert 5 < model_cases.last(result, "coldstart_us") < 15
    assert model_cases.last(result, "kp_code") > 0
    _, errors = model_cases.read_series(tmp_path / "errors.txt")
    assert len(errors) == 1000 and abs(errors).max() < 2 * model_cases.last(result, "tau_s")


def test_dead_ring_raises_the_calibration_error(image, tmp_path):
    model = bench()
    result = model.run_case(image, flat_file(tmp_path), model.Case("dead_ring", "dead_ring"), tmp_path)
    assert result["failures"] == 0, result["fail_lines"]
    assert model_cases.last(result, "cal_error") == 1


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("tdc_tau_s")],
    lambda lines: [line for line in lines if not line.startswith("tdc_threshold 5")],
    lambda lines: [line for line in lines if not line.startswith("dco_hz 7 ")],
    lambda lines: lines + ["tdc_gain 3"],
    lambda lines: [line.replace("ring_hz 1", "ring_hz fast") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("dco_wake_standby_s")],
    lambda lines: [line.replace("dco_wake_standby_s 0.0", "dco_wake_standby_s 3.9") for line in lines],
])
def test_bad_parameter_file_stops_the_run(image, tmp_path, edit):
    model = bench()
    with pytest.raises(model.BenchError):
        model.run_case(image, flat_file(tmp_path, edit), model.Case("coldstart", "coldstart"), tmp_path)


# The wake's measured loss slows the relock that follows a standby
def test_relock_carries_the_wake_loss(image, tmp_path):
    model = bench()
    case = model.Case("relock", "relock", ["+div_n=10", "+drift=-0.01", "+offset_ns=0.5"])
    times = {}
    for loss in (0.0, -0.015):
        def edit(lines, loss=loss):
            if not loss:
                return lines
            lines = [line.replace("dco_wake_standby_s 0.0", "dco_wake_standby_s 3.9") for line in lines]
            return lines + [f"dco_wake_drift {loss}"] * 4
        folder = tmp_path / f"loss{-loss}"
        folder.mkdir()
        result = model.run_case(image, flat_file(folder, edit), case, folder)
        times[loss] = model_cases.last(result, "relock_us") if "relock_us" in result["figures"] else float("inf")
    assert times[0.0] < 3
    assert times[-0.015] > times[0.0] + 0.3
