#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model_params  # noqa: E402

CORNERS = ("tt", "slow", "fast")
CASES_FOLDER = ROOT / "tests" / "cases"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_reset.sv"
PATTERN_TEST = ROOT / "tests" / "rtl" / "tb_patterns.sv"
RATIO_WRITES = (
    ("track", 10, 6), ("track", 6, 9),
    ("standby", 10, 6), ("standby", 6, 9),
    ("bias", 6, 9), ("wake", 10, 6),
    ("search", 6, 9), ("gain", 10, 6), ("kp", 6, 9),
    ("override", 10, 6), ("override", 6, 9),
)


def model_bench():
    spec = importlib.util.spec_from_file_location("igla_model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameter_sets(folder=CASES_FOLDER):
    sets = {}
    for corner in CORNERS:
        path = Path(folder) / f"params_{corner}.json"
        if not path.is_file():
            raise model_bench().BenchError(f"the parameter set of corner {corner} is missing ({path.name})")
        sets[corner] = model_params.read(path)
    return sets


def logic_cases(model, params):
    Case = model.Case
    cases = [
        Case("coldstart_n10", "coldstart", ["+div_n=10"]),
        Case("coldstart_n6", "coldstart", ["+div_n=6", "+phase=4"]),
        Case("entry_off", "entry_off"),
        Case("relock_up", "relock", ["+drift=0.01", "+offset_ns=1.4"]),
        Case("relock_down", "relock", ["+drift=-0.01", "+offset_ns=0.1"]),
        Case("relock_warmed", "relock", ["+drift_before=0.03", "+drift=0.01", "+offset_ns=0.65"]),
    ]

    # DIV_N written while enabled, in each state of the sequence
    for state, first, new in RATIO_WRITES:
        cases.append(Case(f"div_write_{state}_n{first}_n{new}", "ratio_write",
                          [f"+at={state}", f"+div_n={first}", f"+new_n={new}"]))
    return cases + model.error_cases(params)


def reset_test(folder):
    model = model_bench()
    if not RESET_TEST.is_file():
        raise model.BenchError(f"the reset test {RESET_TEST.relative_to(ROOT)} is missing")
    logic = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "igla_cosim.sv")
    image = Path(folder) / "tb_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(image), str(RESET_TEST), *map(str, logic)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise model.BenchError(f"iverilog failed on the reset test: {(build.stdout + build.stderr).strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    log = run.stdout + run.stderr
    (Path(folder) / "tb_reset.log").write_text(log)
    counts = re.findall(r"^reset_unknowns = (\d+)\s*$", log, re.M)
    if run.returncode != 0 or len(counts) != 1:
        raise model.BenchError("the reset test did not finish with one reset_unknowns line, see tb_reset.log")
    for line in log.splitlines():
        if line.startswith("unknown output"):
            print(line, file=sys.stderr)
    return int(counts[0])


def pattern_test(folder):
    model = model_bench()
    if not PATTERN_TEST.is_file():
        raise model.BenchError(f"the pattern test {PATTERN_TEST.name} is missing")
    logic = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "igla_cosim.sv")
    image = Path(folder) / "tb_patterns.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(PATTERN_TEST.parent), "-s", "tb_patterns", "-o", str(image),
                            str(PATTERN_TEST), *map(str, logic)], capture_output=True, text=True)
    if build.returncode != 0:
        raise model.BenchError(f"iverilog failed on the pattern test: {(build.stdout + build.stderr).strip()[:2000]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder, timeout=600)
    log = run.stdout + run.stderr
    (Path(folder) / "tb_patterns.log").write_text(log)
    if run.returncode != 0:
        raise model.BenchError("the pattern test stopped with an error, see tb_patterns.log")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(f"logic bench: tb_patterns: {line}", file=sys.stderr)
    return pattern_failures(log)


def pattern_failures(log):
    summary = re.findall(r"^tb_patterns: (\d+) checks, (\d+) failures\s*$", log, re.M)
    if len(summary) != 1 or int(summary[0][0]) == 0:
        raise model_bench().BenchError("the pattern test did not finish with one summary line, see tb_patterns.log")
    listed = sum(1 for line in log.splitlines() if line.startswith("FAIL"))
    if listed > int(summary[0][1]):
        raise model_bench().BenchError("the pattern test lists more failed checks than its summary line counts")
    return int(summary[0][1])


def main():
    parser = argparse.ArgumentParser(description="IGLA logic bench around the model")
    parser.add_argument("--params", action="append", help="a parameter JSON file in place of the committed sets")
    arguments = parser.parse_args()
    model = model_bench()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.params:
        sets = {Path(path).stem: model_params.read(path) for path in arguments.params}
    else:
        sets = parameter_sets()

    failures, cases = 0, 0
    for corner, params in sets.items():
        figures, problems, results = model.model_run(folder / corner, params, cases=logic_cases(model, params))
        corner_failures = sum(result["failures"] for result in results)
        for result in results:
            for line in result["fail_lines"]:
                print(f"logic bench: {corner} {result['name']}: {line}", file=sys.stderr)
        print(f"failures_{corner} = {corner_failures}")
        failures += corner_failures
        cases += len(results)

    unknowns = reset_test(folder)
    failures += pattern_test(folder)
    cases += 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
