import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "igla_cosim.sv")
BENCHES = ROOT / "tests" / "rtl"

COSIM_SETTINGS = "kp 150.4\nfine 1300\ndiv_n 9\nband 7\nstart_wait 3\n"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(tmp_path, name, sources, plusargs=()):
    image = tmp_path / f"{name}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", name, "-o", str(image),
         str(BENCHES / f"{name}.sv"), *map(str, sources)],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image), *plusargs],
                         capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return run.returncode, run.stdout + run.stderr


def check_summary(name, returncode, log):
    assert returncode == 0, log
    assert "FAIL" not in log, log
    summary = re.search(rf"^{name}: (\d+) checks, (\d+) failures$", log, re.MULTILINE)
    assert summary, f"no summary line\n{log}"
    assert int(summary.group(1)) > 0 and int(summary.group(2)) == 0, log


@pytest.mark.parametrize("name", ["tb_decode", "tb_filter", "tb_lock", "tb_gear", "tb_slip", "tb_ctrl"])
def test_logic(tmp_path, name):
    returncode, log = run_bench(tmp_path, name, RTL)
    check_summary(name, returncode, log)


def test_cosim_mapping(tmp_path):
    settings = tmp_path / "settings.txt"
    settings.write_text(COSIM_SETTINGS)
    returncode, log = run_bench(tmp_path, "tb_cosim", [ROOT / "rtl" / "igla_cosim.sv", *RTL],
                                [f"+settings={settings}"])
    check_summary("tb_cosim", returncode, log)


@pytest.mark.parametrize("text", ["kp 150\nfine 1300\n", COSIM_SETTINGS + "gain 3\n"])
def test_cosim_bad_settings(tmp_path, text):
    (tmp_path / "igla_settings.txt").write_text(text)
    returncode, log = run_bench(tmp_path, "tb_cosim", [ROOT / "rtl" / "igla_cosim.sv", *RTL])
    assert returncode != 0 and "FATAL" in log, log


def test_cosim_missing_settings(tmp_path):
    returncode, log = run_bench(tmp_path, "tb_cosim", [ROOT / "rtl" / "igla_cosim.sv", *RTL])
    assert returncode != 0 and "cannot open igla_settings.txt" in log, log
