import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "igla_cosim.sv")
BENCHES = ROOT / "tests" / "rtl"
FAULTS = ROOT / "tests" / "faults"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# DIV_N 9, BAND_OVR 7, FINE_OVR 1300, the three counts, CTRL with every override, BIAS_WAIT 3
COSIM_SETTINGS = ("write 0x1 9\nwrite 2 7\nwrite 0x3 1300\nwrite 7 135\nwrite 8 224\n"
                  "write 9 0x120\nwrite 0 0x1D\nwrite 11 3\n")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(tmp_path, name, sources, plusargs=()):
    image = tmp_path / f"{name}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-I", str(BENCHES), "-s", name, "-o", str(image),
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


@pytest.mark.parametrize("name", ["tb_decode", "tb_filter", "tb_lines", "tb_lock", "tb_gear", "tb_slip",
                                  "tb_arith", "tb_regs", "tb_kp", "tb_ctrl", "tb_patterns", "tb_ratio"])
def test_logic(tmp_path, name):
    returncode, log = run_bench(tmp_path, name, RTL)
    check_summary(name, returncode, log)


# PATTERN TEST IN THE LOGIC BENCH

def logic_bench():
    spec = importlib.util.spec_from_file_location("igla_logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_pattern_test_passes_in_the_bench(tmp_path):
    assert logic_bench().pattern_test(tmp_path) == 0
    assert (tmp_path / "tb_patterns.log").is_file()


@pytest.mark.parametrize("log, failures", [
    ("tb_patterns: 8577 checks, 0 failures\n", 0),
    ("FAIL pattern 00000001: fine 3, expected 5\nFAIL x\ntb_patterns: 12 checks, 2 failures\n", 2),
])
def test_pattern_failures_read(log, failures):
    assert logic_bench().pattern_failures(log) == failures


@pytest.mark.parametrize("log", [
    "",
    "tb_patterns: 0 checks, 0 failures\n",
    "tb_patterns: 12 checks, 0 failures\ntb_patterns: 12 checks, 0 failures\n",
    "tb_patterns: 12 checks, 1 failure\n",
    "FAIL pattern 00000001\ntb_patterns: 12 checks, 0 failures\n",
])
def test_pattern_failures_garbled(log):
    bench = logic_bench()
    with pytest.raises(RuntimeError):
        bench.pattern_failures(log)


def test_pattern_test_missing(tmp_path, monkeypatch):
    bench = logic_bench()
    monkeypatch.setattr(bench, "PATTERN_TEST", tmp_path / "tb_patterns.sv")
    with pytest.raises(RuntimeError, match="missing"):
        bench.pattern_test(tmp_path)


# RESET TEST

def reset_unknowns(tmp_path, sources):
    returncode, log = run_bench(tmp_path, "tb_reset", sources)
    assert returncode == 0, log
    found = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    assert len(found) == 1, f"no reset_unknowns line\n{log}"
    return int(found[0]), log


def test_reset_outputs_known(tmp_path):
    unknowns, log = reset_unknowns(tmp_path, RTL)
    assert unknowns == 0, log


def test_reset_test_catches_missing_reset(tmp_path):
    patch = FAULTS / "reset_out_en.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run([tool("patch"), "-p1", "--forward", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    sources = sorted(p for p in (copy / "rtl").glob("*.sv") if p.name != "igla_cosim.sv")
    unknowns, log = reset_unknowns(tmp_path, sources)
    assert unknowns > 0 and "unknown output out_en" in log, log


# SYNTHESIS

def test_synthesis_without_latches(tmp_path):
    assert LIBERTY.is_file(), f"{LIBERTY} is missing"
    sources = " ".join(str(p) for p in sorted((ROOT / "rtl").glob("*.sv")))
    script = "; ".join([
        f"read_slang -DSYNTHESIS {sources}",
        "hierarchy -top igla_ctrl",
        "synth -top igla_ctrl -flatten",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*",
        f"dfflibmap -liberty {LIBERTY}",
        f"abc -liberty {LIBERTY}",
        "opt_clean",
        "select -assert-none t:sky130_fd_sc_hd__dl* t:sky130_fd_sc_hd__sdl*",
        "select -assert-none t:$*",
        f"tee -o {tmp_path / 'stat.txt'} stat -liberty {LIBERTY}",
    ])
    done = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                          cwd=tmp_path, timeout=600, env={**os.environ, "TMPDIR": "/tmp"})
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert "Latch inferred" not in log, log
    stat = (tmp_path / "stat.txt").read_text()
    cells = re.search(r"^\s+(\d+)\s+\S+\s+cells$", stat, re.MULTILINE) or re.search(r"Number of cells:\s+(\d+)", stat)
    assert cells, f"no cell count\n{stat}"
    print(f"igla_ctrl cells = {cells.group(1)}")
    assert int(cells.group(1)) > 0


# CO-SIMULATION WRAPPER

def test_cosim_mapping(tmp_path):
    settings = tmp_path / "settings.txt"
    settings.write_text(COSIM_SETTINGS)
    returncode, log = run_bench(tmp_path, "tb_cosim", [ROOT / "rtl" / "igla_cosim.sv", *RTL],
                                [f"+settings={settings}"])
    check_summary("tb_cosim", returncode, log)


@pytest.mark.parametrize("text", [
    COSIM_SETTINGS + "gain 3\n",
    "write 0x1 12a\n",
    "write 3\n",
    "write 16 1\n",
    "write 3 0x10000\n",
    "write 0xg 1\n",
])
def test_cosim_bad_settings(tmp_path, text):
    (tmp_path / "igla_settings.txt").write_text(text)
    returncode, log = run_bench(tmp_path, "tb_cosim", [ROOT / "rtl" / "igla_cosim.sv", *RTL])
    assert returncode != 0 and "FATAL" in log, log


def test_cosim_missing_settings(tmp_path):
    returncode, log = run_bench(tmp_path, "tb_cosim", [ROOT / "rtl" / "igla_cosim.sv", *RTL])
    assert returncode != 0 and "cannot open igla_settings.txt" in log, log
