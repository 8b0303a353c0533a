import re
import shutil
import subprocess
from pathlib import Path

import pytest

from measure.dac import figures, merge, read_sweep

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "dac_finger_weight.patch"
CASES = ROOT / "tests" / "cases"


def finger_weights(schematic):
    text = schematic.read_text()
    return {name: int(mult) for name, mult in re.findall(r"name=(MFING\d) W=\S+ L=\S+ nf=1 mult=(\d+)", text)}


def recorded(case):
    directory = CASES / case
    return figures(merge(read_sweep(directory / "dac_carries.txt"), read_sweep(directory / "dac_tracking.txt")))


@pytest.fixture
def patched(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    (tmp_path / "xschem").mkdir()
    shutil.copy(ROOT / "xschem" / "dco_dac.sch", tmp_path / "xschem")
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PATCH)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "xschem" / "dco_dac.sch"


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")


def test_patch_gives_tracking_fingers_a_unit_weight(patched):
    clean = finger_weights(ROOT / "xschem" / "dco_dac.sch")
    faulty = finger_weights(patched)
    assert clean == {f"MFING{k}": 1 for k in range(1, 9)}
    assert faulty == {**{f"MFING{k}": 8 for k in range(1, 8)}, "MFING8": 1}


def test_clean_dac_meets_the_carry_rows():
    result = recorded("dac_clean_tt")
    assert 0.75 <= result["carry_tracking_min_lsb"] <= result["carry_tracking_max_lsb"] <= 1.25
    assert 0 <= result["carry_other_min_lsb"] <= result["carry_other_max_lsb"] <= 2


def test_fault_moves_the_carries_far_out():
    result = recorded("dac_finger_weight_tt")
    assert result["carry_tracking_max_lsb"] > 5
    assert result["carry_other_min_lsb"] < -30
