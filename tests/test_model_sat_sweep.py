import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def sweep():
    spec = importlib.util.spec_from_file_location("igla_sat_sweep", ROOT / "benches" / "sat_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def relock(value, failures=0):
    return {"figures": {"relock_us": [value]} if value is not None else {}, "failures": failures}


@pytest.mark.parametrize("order", [1, -1])
def test_tally_counts_passes_and_takes_the_worst(order):
    results = {"tt": [relock(1.2), relock(2.4), relock(3.3, failures=1)][::order],
               "fast": [relock(1.1), relock(None, failures=1)][::order]}
    row = sweep().tally(7, results)
    assert row["passed"] == 3 and row["cases"] == 5
    assert row["worst"] == {"tt": 3.3, "fast": 1.1}
    assert row["missed"] == {"tt": 0, "fast": 1}


def test_failed_check_is_not_a_pass():
    row = sweep().tally(3, {"tt": [relock(1.0, failures=1)]})
    assert row["passed"] == 0


def test_no_results_fail():
    with pytest.raises(RuntimeError):
        sweep().tally(3, {"tt": []})


@pytest.mark.parametrize("order", [1, -1])
def test_best_weight_has_the_most_margin(order):
    module = sweep()
    rows = [module.tally(6, {"tt": [relock(1.4)], "slow": [relock(1.3)]}),
            module.tally(7, {"tt": [relock(1.2)], "slow": [relock(1.25)]}),
            module.tally(8, {"tt": [relock(1.0)], "slow": [relock(None, failures=1)]})][::order]
    assert module.best_weight(rows)["weight"] == 7
    assert module.best_weight([module.tally(8, {"tt": [relock(None, failures=1)]})]) is None


def test_table_shows_missed_cases():
    module = sweep()
    row = module.tally(0, {"tt": [relock(2.9)], "fast": [relock(None, failures=1), relock(None, failures=1)]})
    line = module.table([row], ["tt", "fast"])[-1]
    assert line == "| 0 | 1 of 3 | 2.90 | none (2 missed) |"
