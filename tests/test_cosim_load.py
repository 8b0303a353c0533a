import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_cosim_load.sv"

# DIV_N 9, BAND_OVR 7, FINE_OVR 1300, the three counts, BIAS_WAIT 1 and CTRL with every
# override, then a BIAS_WAIT write over the bus after BIAS has ended
LOADS = "load 1 9\nload 2 7\nload 0x3 1300\nload 7 135\nload 8 224\nload 9 0x120\nload 11 1\nload 0 0x1D\nwrite 11 5\n"


def run_bench(tmp_path, settings):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")
    image = tmp_path / "tb_cosim_load.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(BENCH.parent), "-s", "tb_cosim_load", "-o", str(image), str(BENCH), *map(str, RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    (tmp_path / "settings.txt").write_text(settings)
    run = subprocess.run(["vvp", "-n", str(image), "+settings=settings.txt"], capture_output=True, text=True,
                         cwd=tmp_path, timeout=300)
    return run.returncode, run.stdout + run.stderr


def test_loads_take_effect_at_the_release(tmp_path):
    returncode, log = run_bench(tmp_path, LOADS)
    assert returncode == 0, log
    assert "FAIL" not in log, log
    summary = re.search(r"^tb_cosim_load: (\d+) checks, (\d+) failures$", log, re.MULTILINE)
    assert summary and int(summary.group(1)) > 10 and summary.group(2) == "0", log


def test_load_of_a_register_left_out_changes_the_result(tmp_path):
    returncode, log = run_bench(tmp_path, LOADS.replace("load 8 224\n", ""))
    assert "FAIL GAIN_LOW loaded: 0, expected 224" in log, log


@pytest.mark.parametrize("line", ["load 4 1", "load 1 12", "load 1 5", "load 0 0x20", "load 11 64", "load 3 2048",
                                  "load 2 16", "load 7", "load 0xz 1", "read 1 1"])
def test_bad_load_stops(tmp_path, line):
    returncode, log = run_bench(tmp_path, LOADS + line + "\n")
    assert returncode != 0 and "FATAL" in log, log
