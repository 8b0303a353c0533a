import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "dac_fine5_weight.patch"

FINGERS = {"fine0": 1, "fine1": 2, "fine2": 4, "spare": 1, "fine3": 8, "fine4": 16, "fine5": 32}
FINGERS.update({f"seg{index}": 64 for index in range(1, 32)})


def drawn(schematic, prefix):
    counts = {}
    for name, mult in re.findall(rf"\{{name={prefix}_(\w+) W=\S+ L=\S+ nf=1 mult=(\d+) ", schematic.read_text()):
        assert name not in counts, f"{prefix}_{name} is drawn twice"
        counts[name] = int(mult)
    return counts


def test_drawn_elements_have_their_weights():
    schematic = ROOT / "xschem" / "dco_dac.sch"
    assert drawn(schematic, "MF") == FINGERS
    switches = {name: max(1, count // 8) for name, count in FINGERS.items() if name != "spare"}
    assert drawn(schematic, "MSW") == switches
    assert drawn(schematic, "MDM") == switches


def test_the_schematic_is_what_its_generator_writes(tmp_path):
    shutil.copy(ROOT / "xschem" / "dco_dac.py", tmp_path / "dco_dac.py")
    subprocess.run(["python3", str(tmp_path / "dco_dac.py")], check=True)
    assert (tmp_path / "dco_dac.sch").read_text() == (ROOT / "xschem" / "dco_dac.sch").read_text()


def test_fine5_fault_applies_and_halves_the_weight(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()
    patch_tool = shutil.which("patch")
    if patch_tool is None:
        pytest.fail("patch is not installed")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    applied = subprocess.run([patch_tool, "-p1", "--forward", "-d", str(tmp_path), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    schematic = tmp_path / "xschem" / "dco_dac.sch"
    fingers = drawn(schematic, "MF")
    assert fingers["fine5"] == fingers["fine4"] == 16
    assert all(fingers[name] == count for name, count in FINGERS.items() if name != "fine5")
    for prefix in ("MSW", "MDM", "MDP"):
        assert drawn(schematic, prefix)["fine5"] == 2

