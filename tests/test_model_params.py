import copy
import json

import pytest

from measure import MeasureError, model_params

HAND = "tests/cases/params_tt_hand.json"


@pytest.fixture
def params():
    return model_params.read(HAND)


def flat_dict(lines):
    table = {}
    for line in lines:
        name, *values = line.split()
        table.setdefault(name, []).append(values)
    return table


def test_flat_file_carries_every_value(params):
    table = flat_dict(model_params.flat_lines(params))
    assert table["corner"] == [["tt"]]
    assert float(table["tdc_tau_s"][0][0]) == pytest.approx(params["tdc"]["tau_s"], rel=1e-6)
    assert len(table["tdc_threshold"]) == 8
    assert table["div_first_edge"] == [["6", "6"], ["10", "10"]]
    assert len(table["dco_start_period_s"]) == len(params["dco"]["start_periods_s"])
    assert table["dco_carry_tracking"] == [["0.75", "1.25"]]
    assert len(table["dco_hz"]) == 16 * len(params["dco"]["fine_points"])
    assert table["dco_drift_cycle_s"] == [["1.000000e-08"]]
    assert len(table["dco_start_drift"]) == len(params["dco"]["transient"]["start_drift"])
    assert table["dco_step_response"] == [["1"]]
    assert len(table["dco_change_glitch"]) == 6 and ["1023", "1024", "0.000000e+00"] in table["dco_change_glitch"]


def test_points_keep_band_code_and_frequency(params):
    points = model_params.dco_points(params)
    band, code, hz = points[0]
    assert (band, code) == (0, 0)
    assert hz == pytest.approx(1142e6)
    assert (15, 2047) in {(band, code) for band, code, _ in points}
    assert model_params.top_hz(params) == pytest.approx(1509e6)


def test_local_points_merge_into_their_band(params):
    params["dco"]["local"] = [{"band": 3, "fine": [950, 959, 960, 1024], "hz": [1.0e9, 1.001e9, 1.002e9, 2e9]}]
    points = model_params.dco_points(params)
    band_three = [(code, hz) for band, code, hz in points if band == 3]
    assert (950, 1.0e9) in band_three and (959, 1.001e9) in band_three
    # points on a carry stay out, and a table point is never replaced
    assert 960 not in {code for code, _ in band_three}
    assert (1024, 2e9) not in band_three and 1024 in {code for code, _ in band_three}
    assert [code for code, _ in band_three] == sorted(code for code, _ in band_three)
    assert not any(band == 2 and code == 950 for band, code, _ in points)


def test_wake_reaches_the_flat_file(params):
    table = flat_dict(model_params.flat_lines(params))
    assert table["dco_wake_standby_s"] == [["0.000000e+00"]] and "dco_wake_drift" not in table
    params["dco"]["wake"] = {"standby_s": 3.93e-3, "drift": [-2e-3, 5e-4]}
    table = flat_dict(model_params.flat_lines(params))
    assert float(table["dco_wake_standby_s"][0][0]) == pytest.approx(3.93e-3)
    assert [float(value[0]) for value in table["dco_wake_drift"]] == pytest.approx([-2e-3, 5e-4])


def test_write_flat_round_trips_through_a_file(params, tmp_path):
    path = model_params.write_flat(params, tmp_path / "flat.txt")
    assert path.read_text().splitlines() == model_params.flat_lines(params)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("tdc"),
    lambda p: p["tdc"].update(thresholds_steps=[0.0] * 7),
    lambda p: p["dco"]["hz"].pop(),
    lambda p: p["dco"]["hz"][4].__setitem__(2, -1.0),
    lambda p: p["dco"]["hz"][4].__setitem__(2, "fast"),
    lambda p: p["dco"].update(fine_points=[0, 1024, 2047]),
    lambda p: p["dco"].update(carry_tracking_lsb=[1.25, 0.75]),
    lambda p: p["dco"].update(start_periods_s=[]),
    lambda p: p["dco"].pop("transient"),
    lambda p: p["dco"]["transient"].update(start_drift=[]),
    lambda p: p["dco"]["transient"].update(step_response=[1.0, "late"]),
    lambda p: p["dco"]["transient"].update(cycle_s=0.0),
    lambda p: p["dco"]["transient"].pop("code_changes"),
    lambda p: p["dco"]["transient"].update(code_changes=p["dco"]["transient"]["code_changes"][1:]),
    lambda p: p["dco"]["transient"]["code_changes"][0].update(codes=[1027, 2048]),
    lambda p: p["dco"]["transient"]["code_changes"][0].update(codes=[1027, 1027]),
    lambda p: p["dco"]["transient"]["code_changes"][0].update(glitch_s="small"),
    lambda p: p["dco"]["transient"]["code_changes"][0].update(order="binary_late"),

    lambda p: p["dco"].update(wake={"standby_s": 3e-3, "drift": []}),
    lambda p: p["dco"].update(wake={"standby_s": 0.0, "drift": [-1e-3]}),
    lambda p: p["dco"].update(wake={"drift": [-1e-3]}),
    lambda p: p["dco"].update(wake={"standby_s": 3e-3, "drift": [-1e-3, "slow"]}),
    lambda p: p["divider"].update(first_edge={"6": 6}),
    lambda p: p["ring"].update(hz=float("nan")),
    lambda p: p["dco"].update(local=[{"band": 16, "fine": [1], "hz": [1e9]}]),
    lambda p: p["dco"].update(local=[{"band": 2, "fine": [3000], "hz": [1e9]}]),
])
def test_bad_parameters_are_refused(params, change):
    broken = copy.deepcopy(params)
    change(broken)
    with pytest.raises(MeasureError):
        model_params.flat_lines(broken)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_params.read(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"corner": "tt"})[:-3])
    with pytest.raises(MeasureError):
        model_params.read(garbled)


def test_change_classes():
    assert model_params.change_class(1027, 1028) == "tracking"
    assert model_params.change_class(1031, 1032) == "acquisition"
    assert model_params.change_class(1027, 1035) == "acquisition"
    assert model_params.change_class(1024, 1023) == "carry"
    assert model_params.change_class(1100, 1000) == "carry"
    with pytest.raises(MeasureError):
        model_params.change_class(900, 900)


def test_only_the_nominal_order_reaches_the_model(params):
    changes = params["dco"]["transient"]["code_changes"]
    changes.append(dict(changes[-1], order="binary_late", glitch_s=-9e-12))
    lines = [line for line in model_params.flat_lines(params) if line.startswith("dco_change_glitch")]
    assert len(lines) == 6 and not any("-9.0" in line for line in lines)
