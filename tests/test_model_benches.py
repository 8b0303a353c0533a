import importlib.util
import shutil
from pathlib import Path

import pytest

from measure import MeasureError, model_params

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "tests" / "cases" / "params_tt_hand.json"


def load(name):
    spec = importlib.util.spec_from_file_location(f"igla_{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_model_cases_cover_the_plan():
    model = load("model")
    cases = model.all_cases(model_params.read(HAND))
    kinds = [case.kind for case in cases]
    assert kinds.count("coldstart") == 40 and kinds.count("relock") == 81
    assert {"entry_off", "step", "dead_ring", "warmup", "carry"} <= set(kinds)
    assert len({case.name for case in cases}) == len(cases)
    refreshed = [case for case in cases if any(arg.startswith("+standby_cycles=") for arg in case.plusargs)]
    assert [case.name for case in refreshed] == ["relock_refreshed_n10_down_0.9ns"]
    assert "+standby_cycles=131172" in refreshed[0].plusargs
    for kind in ("coldstart", "relock"):
        ratios = [case.divide for case in cases if case.kind == kind and case not in refreshed]
        assert sorted(set(ratios)) == [6, 7, 8, 9, 10]
        assert all(ratios.count(divide) == len(ratios) // 5 for divide in ratios)
    recorded = {case.name: case.output for case in cases if case.kind == "coldstart" and case.output}
    assert recorded == {"coldstart_n6_p0": "tdc_error_n6.txt", "coldstart_n10_p0": "tdc_error_n10.txt"}
    references = {case.name: case for case in cases if case.kind == "out_of_range"}
    assert "+ref_mhz=40.0" in references["low_reference"].plusargs
    # 10 % above the fastest table point (1509 MHz) at N = 10
    assert "+ref_mhz=165.9900" in references["high_reference"].plusargs


def test_logic_cases_hold_the_error_cases():
    logic, model = load("logic"), load("model")
    cases = logic.logic_cases(model, model_params.read(HAND))
    names = {case.name for case in cases}
    assert len(cases) >= 6 and {"dead_ring", "low_reference", "high_reference"} <= names


def test_logic_cases_write_the_ratio_in_every_state():
    logic, model = load("logic"), load("model")
    writes = [case for case in logic.logic_cases(model, model_params.read(HAND)) if case.kind == "ratio_write"]
    states = {arg.split("=")[1] for case in writes for arg in case.plusargs if arg.startswith("+at=")}
    assert states == {"track", "standby", "bias", "wake", "search", "gain", "kp", "override"}
    pairs = {(case.divide, int(arg.split("=")[1])) for case in writes for arg in case.plusargs
             if arg.startswith("+new_n=")}
    assert {(10, 6), (6, 9)} <= pairs
    assert all(first != new for first, new in pairs)


@pytest.mark.parametrize("plusargs, divide", [([], 10), (["+div_n=7"], 7), (["+phase=3", "+div_n=6"], 6)])
def test_case_ratio_defaults_as_the_testbench(plusargs, divide):
    assert load("model").Case("x", "coldstart", plusargs).divide == divide


def test_relocks_cover_every_ratio_and_keep_their_offsets():
    model = load("model")
    cases = model.relock_cases()
    assert len(cases) == 5 * 2 * 8
    assert "relock_n9_down_1.4ns" in {case.name for case in cases}
    assert {case.divide for case in cases} == {6, 7, 8, 9, 10}


def test_missing_corner_set_fails(tmp_path):
    logic = load("logic")
    shutil.copy(HAND, tmp_path / "params_tt.json")
    shutil.copy(HAND, tmp_path / "params_slow.json")
    with pytest.raises(RuntimeError, match="fast"):
        logic.parameter_sets(tmp_path)


def test_every_corner_set_is_read(tmp_path):
    logic = load("logic")
    for corner in ("tt", "slow", "fast"):
        shutil.copy(HAND, tmp_path / f"params_{corner}.json")
    assert set(logic.parameter_sets(tmp_path)) == {"tt", "slow", "fast"}


def test_noise_budget_absent_gives_no_jitter(tmp_path, monkeypatch, capsys):
    model = load("model")
    monkeypatch.setattr(model, "load_bench_module", lambda name: None)
    assert model.jitter_figures({}, [], tmp_path) == {}
    assert "no jitter figure" in capsys.readouterr().err


@pytest.mark.parametrize("jitter", [{6: 9.5, 10: 11.2}, {6: 11.2, 10: 9.5}])
def test_jitter_is_the_worst_of_both_ratios(tmp_path, monkeypatch, jitter):
    model = load("model")
    calls = []

    class Noise:
        @staticmethod
        def environment():
            return {"folder": tmp_path}

        @staticmethod
        def noise_budget(setup, band, fine, divide, params, series, kp=None):
            calls.append((band, fine, divide, len(series), kp))
            assert setup["folder"] == tmp_path / f"noise_n{divide}" and setup["folder"].is_dir()
            return {"jitter_rms_ps": jitter[divide]}

    monkeypatch.setattr(model, "load_bench_module", lambda name: Noise)
    results = []
    for divide in (6, 10):
        (tmp_path / f"e{divide}.txt").write_text("# locked\n" + "1e-12\n" * 50)
        results.append({"name": f"coldstart_n{divide}_p0", "kind": "coldstart", "output": f"e{divide}.txt",
                        "figures": {"coldstart_us": [9.0], "div_n": [divide], "band": [3], "fine": [950],
                                    "kp_code": [128]}})
    figures = model.jitter_figures({}, results, tmp_path)
    assert figures["jitter_rms_ps"] == 11.2
    assert sorted(calls) == [(3, 950, 6, 50, 2.0), (3, 950, 10, 50, 2.0)]


def test_jitter_needs_both_ratios(tmp_path, monkeypatch):
    model = load("model")

    class Noise:
        environment = staticmethod(lambda: {"folder": tmp_path})
        noise_budget = staticmethod(lambda *args, **kwargs: {"jitter_rms_ps": 1.0})

    monkeypatch.setattr(model, "load_bench_module", lambda name: Noise)
    (tmp_path / "e10.txt").write_text("# locked\n1e-12\n")
    results = [{"name": "coldstart_n10_p0", "kind": "coldstart", "output": "e10.txt",
                "figures": {"coldstart_us": [9.0], "div_n": [10], "band": [3], "fine": [950], "kp_code": [128]}}]
    with pytest.raises(RuntimeError):
        model.jitter_figures({}, results, tmp_path)


def locked_noise(monkeypatch, model, folder):
    class Noise:
        environment = staticmethod(lambda: {"folder": folder})
        noise_budget = staticmethod(lambda *args, **kwargs: {"jitter_rms_ps": 1.0})

    monkeypatch.setattr(model, "load_bench_module", lambda name: Noise)


def test_unlocked_cold_start_gives_no_jitter_and_no_crash(tmp_path, monkeypatch, capsys):
    model = load("model")
    locked_noise(monkeypatch, model, tmp_path)
    (tmp_path / "e10.txt").write_text("# locked\n1e-12\n")
    results = [
        {"name": "coldstart_n6_p0", "kind": "coldstart", "output": "e6.txt", "figures": {"entry_phase": [0]}},
        {"name": "coldstart_n10_p0", "kind": "coldstart", "output": "e10.txt",
         "figures": {"coldstart_us": [9.0], "div_n": [10], "band": [3], "fine": [950], "kp_code": [128]}},
    ]
    assert model.jitter_figures({}, results, tmp_path) == {}
    err = capsys.readouterr().err
    assert "coldstart_n6_p0 did not lock" in err and "no jitter figure" in err


def test_locked_cold_start_without_its_divide_fails(tmp_path, monkeypatch):
    model = load("model")
    locked_noise(monkeypatch, model, tmp_path)
    (tmp_path / "e6.txt").write_text("# locked\n1e-12\n")
    results = [{"name": "coldstart_n6_p0", "kind": "coldstart", "output": "e6.txt",
                "figures": {"coldstart_us": [9.0], "band": [3], "fine": [950], "kp_code": [128]}}]
    with pytest.raises(MeasureError, match="div_n"):
        model.jitter_figures({}, results, tmp_path)


def test_loop_expected_kp_follows_the_local_gain():
    loop = load("loop")
    counts = {"ring": 135, "low": 224, "high": 288}
    average = round(loop.KP_NUMERATOR / (21.9 * 135 * 64))
    # Mid-scale leaves Kp at the average gain's, and the factor moves it both ways
    assert loop.expected_kp(counts, 21.9, 1024) == (average * (12544 + 5 * 768) + 8192) >> 14
    low_end = loop.expected_kp(counts, 21.9, 256)
    high_end = loop.expected_kp(counts, 21.9, 1792)
    assert low_end == round(average * 12544 / 16384)
    assert high_end == round(average * 20224 / 16384)
    assert low_end < loop.expected_kp(counts, 21.9, 1024) < high_end
    # Codes past the ends take the ends
    assert loop.expected_kp(counts, 21.9, 0) == low_end
    assert loop.expected_kp(counts, 21.9, 2047) == high_end
    # A span that gives a huge Kp saturates at the register's limit
    assert loop.expected_kp({"ring": 1, "low": 0, "high": 1}, 21.9, 1024) == 1023
