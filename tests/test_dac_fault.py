import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "dac_bit7_weight.patch"


def unit_counts(schematic):
    text = schematic.read_text()
    counts = {}
    for bit in range(3, 11):
        found = re.findall(rf"\{{name=MU{bit} W=\S+ L=\S+ nf=1 mult=(\d+) ", text)
        assert len(found) == 1, f"MU{bit} is not drawn once"
        counts[bit] = int(found[0])
    return counts


def test_drawn_acquisition_bits_are_binary():
    counts = unit_counts(ROOT / "xschem" / "dco_dac.sch")
    assert counts == {bit: 2 ** (bit - 3) for bit in range(3, 11)}


def test_bit7_fault_applies_and_halves_the_weight(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()
    patch_tool = shutil.which("patch")
    if patch_tool is None:
        pytest.fail("patch is not installed")
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    applied = subprocess.run([patch_tool, "-p1", "--forward", "-d", str(tmp_path), "-i", str(PATCH)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    counts = unit_counts(tmp_path / "xschem" / "dco_dac.sch")
    assert counts[7] == counts[6] == 8
    assert all(counts[bit] == 2 ** (bit - 3) for bit in counts if bit != 7)
    switches = re.findall(r"\{name=MSW7 W=\S+ L=\S+ nf=1 mult=(\d+) ", (tmp_path / "xschem" / "dco_dac.sch").read_text())
    assert switches == ["8"]
