#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib.util
import json
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, model_cases, model_params  # noqa: E402

# CASE SETTINGS
JOBS = 2
REF_MHZ = 100.0
DIVIDES = (6, 7, 8, 9, 10)
# Ratios whose locked series the noise budget takes
SERIES_DIVIDES = (6, 10)
ENTRY_PHASES = 8
OFFSETS_NS = (0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.4)
DRIFTS = (0.01, -0.01)
LONG_STANDBY_CYCLES = 2 * 65536 + 100
LOW_REF_MHZ = 40.0
# The high error reference lies 10 % above the corner's fastest measured DCO, at N = 10
HIGH_REF_MARGIN = 1.1
WARMUPS = ((-40, "low"), (-40, "high"), (105, "low"), (105, "high"))
WARMUP_RAMP_US = 50
CARRIES = ("tracking_low", "tracking_high", "other_low", "other_high")
# Locked error series for the noise budget: 200 us resolves its 10 kHz band edge twice over
SERIES_CYCLES = 20000
# The 2 tau step is taken at eight instants after lock, 13 reference cycles apart, and
# the mean response is held against the sampled loop: one step's response moves by tens
# of percent with the TDC's quantisation and the loop's limit cycle at the instant.
STEP_SETTLES = tuple(200 + 13 * index for index in range(8))


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    kind: str
    plusargs: list = field(default_factory=list)
    output: str = ""

    # The ratio asked for, 10 unless the case sets one, as in the testbench
    @property
    def divide(self):
        for plusarg in self.plusargs:
            if plusarg.startswith("+div_n="):
                return int(plusarg.split("=", 1)[1])
        return 10


# CASE LISTS

def cold_start_cases():
    cases = []
    for divide in DIVIDES:
        for phase in range(ENTRY_PHASES):
            plusargs = [f"+div_n={divide}", f"+phase={phase}"]
            output = ""
            if phase == 0 and divide in SERIES_DIVIDES:
                plusargs.append(f"+record={SERIES_CYCLES}")
                output = f"tdc_error_n{divide}.txt"
            cases.append(Case(f"coldstart_n{divide}_p{phase}", "coldstart", plusargs, output))
    return cases


def relock_cases(offsets=OFFSETS_NS, divides=DIVIDES):
    return [Case(f"relock_n{divide}_{'up' if drift > 0 else 'down'}_{offset:.1f}ns", "relock",
                 [f"+div_n={divide}", f"+drift={drift}", f"+offset_ns={offset}"])
            for divide in divides for drift in DRIFTS for offset in offsets]


# One standby long enough for two refreshes of the held gates
def refreshed_relock_case():
    return Case("relock_refreshed_n10_down_0.9ns", "relock",
                ["+div_n=10", "+drift=-0.01", "+offset_ns=0.9", f"+standby_cycles={LONG_STANDBY_CYCLES}"])


def error_cases(params):
    high_mhz = HIGH_REF_MARGIN * model_params.top_hz(params) / 10 / 1e6
    return [
        Case("low_reference", "out_of_range", ["+div_n=6", f"+ref_mhz={LOW_REF_MHZ}"]),
        Case("high_reference", "out_of_range", ["+div_n=10", f"+ref_mhz={high_mhz:.4f}"]),
        Case("dead_ring", "dead_ring"),
    ]


def all_cases(params):
    cases = cold_start_cases()
    cases.append(Case("entry_off", "entry_off"))
    cases += relock_cases()
    cases.append(refreshed_relock_case())
    cases += [Case(f"step_{settle}", "step", [f"+settle={settle}"], f"step_response_{settle}.txt")
              for settle in STEP_SETTLES]
    cases += error_cases(params)
    cases += [Case(f"warmup_{'cold' if temp < 0 else 'hot'}_{edge}", "warmup",
                   [f"+start_temp={temp}", f"+edge={edge}", f"+ramp_us={WARMUP_RAMP_US}"])
              for temp, edge in WARMUPS]
    cases += [Case(f"carry_{kind}", "carry", [f"+carry={kind}", f"+record={SERIES_CYCLES}"], f"tdc_error_carry_{kind}.txt")
              for kind in CARRIES]
    return cases


# BUILD AND RUN

def sources():
    models = sorted(path for path in (ROOT / "model").glob("igla_*.sv"))
    logic = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "igla_cosim.sv")
    if not models or not logic:
        raise BenchError("the model or the RTL sources are missing")
    # The testbench goes first, so that its timescale covers the RTL too
    return [ROOT / "model" / "tb_igla_model.sv"] + models + logic


def build_image(folder, sat_weight=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = "tb_igla_model.vvp" if sat_weight is None else f"tb_igla_model_sat{sat_weight}.vvp"
    image = folder / name
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "tb_igla_model", "-o", str(image)]
    if sat_weight is not None:
        command.append(f"-DSAT_WEIGHT={sat_weight}")
    try:
        done = subprocess.run(command + [str(path) for path in sources()], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run iverilog: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:2000]}")
    return image


def run_case(image, flat, case, folder):
    folder = Path(folder)
    command = ["vvp", "-n", str(image), f"+params={flat}", f"+case={case.kind}", *case.plusargs]
    if case.output:
        command.append(f"+out={folder / case.output}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"case {case.name} did not run: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{case.name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "VVP ERROR" in log:
        raise BenchError(f"case {case.name} failed to simulate (exit {done.returncode}), see {case.name}.log")
    try:
        result = model_cases.parse_log(log)
    except MeasureError as error:
        raise BenchError(f"case {case.name}: {error}") from None
    result.update(name=case.name, kind=case.kind, output=case.output, divide=case.divide)
    return result


def run_cases(image, flat, cases, folder, jobs=JOBS):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(image, flat, case, folder), cases))
    return results, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before


# BLOCK PARAMETERS

def load_bench_module(name):
    path = ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        return None
    spec = importlib.util.spec_from_file_location(f"igla_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def characterise(setup):
    """Block parameters at the corner, measured on the transistor blocks."""
    blocks = load_bench_module("blocks")
    if blocks is None or not hasattr(blocks, "characterise"):
        raise BenchError("benches/blocks.py with characterise() is missing, so the blocks cannot be measured")
    # The model takes the carries in the nominal order alone (measure/model_params.py),
    # so the run with the binary lines late, a figure of the blocks bench, is left out
    params = blocks.characterise(setup, binary_late=False)
    model_params.check(params)
    if model_params.wake(params) is None:
        raise BenchError("the block characterisation gave no wake from held gates")
    return params


def environment():
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdda": float(os.environ.get("SIGNOFF_VDDA", os.environ["SIGNOFF_VDD"])),
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
        }
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing}") from None


# WAKE FROM HELD GATES
# Cycles counted from 1 after the wake's start, the first two left to the ring's own start
WAKE_FROM_CYCLE = 3


def wake_figures(params):
    held = model_params.wake(params)
    if held is None:
        return {}
    standby, drift = held
    if len(drift) < WAKE_FROM_CYCLE:
        raise BenchError(f"the wake holds {len(drift)} cycles, {WAKE_FROM_CYCLE} are needed")
    return {
        "wake_standby_ms": standby * 1e3,
        "wake_cycle3_ppm": drift[WAKE_FROM_CYCLE - 1] * 1e6,
        "wake_loss_ppm": max(abs(value) for value in drift[WAKE_FROM_CYCLE - 1:]) * 1e6,
    }


# NOISE

def noise_setup(setup, divide):
    folder = Path(setup["folder"]) / f"noise_n{divide}"
    folder.mkdir(parents=True, exist_ok=True)
    return setup | {"folder": folder}


def jitter_figures(params, results, folder):
    noise = load_bench_module("noise")
    if noise is None or not hasattr(noise, "noise_budget"):
        print("model bench: benches/noise.py is not on this branch, so no jitter figure is printed", file=sys.stderr)
        return {}
    series_names = {f"coldstart_n{divide}_p0" for divide in SERIES_DIVIDES}
    runs = {}
    for result in results:
        if result["kind"] == "coldstart" and result["name"] in series_names:
            if "coldstart_us" not in result["figures"]:
                # A cold start that never locked has failed its checks, which the failures
                # row counts; it gives no locked series, so no jitter is printed for it
                print(f"model bench: {result['name']} did not lock, so the noise budget has no locked series from it",
                      file=sys.stderr)
                continue
            divide = int(model_cases.last(result, "div_n"))
            _, series = model_cases.read_series(Path(folder) / result["output"])
            runs[divide] = (noise_setup(noise.environment(), divide), int(model_cases.last(result, "band")),
                            int(model_cases.last(result, "fine")), divide, params, series,
                            model_cases.last(result, "kp_code") / 64)
    # Both ratios run at once, each in a folder of its own. Each budget's cpu_s then counts
    # the other's ngspice runs too (children's CPU of the whole process); the bench prints none.
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(runs))) as pool:
        done = {divide: pool.submit(lambda run: noise.noise_budget(*run[:6], kp=run[6]), run)
                for divide, run in runs.items()}
        budgets = {divide: future.result() for divide, future in done.items()}
    if set(budgets) != set(SERIES_DIVIDES):
        unlocked = [result["name"] for result in results
                    if result["kind"] == "coldstart" and result["name"] in series_names
                    and "coldstart_us" not in result["figures"]]
        if not unlocked:
            raise BenchError("the noise budget needs the locked runs at N = 6 and 10")
        print("model bench: no jitter figure is printed, since the noise budget needs the locked runs "
              "at N = 6 and 10", file=sys.stderr)
        return {}
    figures = {f"jitter_n{divide}_ps": budget["jitter_rms_ps"] for divide, budget in budgets.items()}
    figures["jitter_rms_ps"] = max(budget["jitter_rms_ps"] for budget in budgets.values())
    return figures


# MAIN

def model_run(folder, params, sat_weight=None, cases=None):
    """Runs the cases on one parameter set; returns the figures, the problems and the results."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flat = model_params.write_flat(params, folder / "model_params.txt")
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    image = build_image(folder, sat_weight)
    results, cpu = run_cases(image, flat, all_cases(params) if cases is None else cases, folder)
    figures, problems = model_cases.case_figures(results, folder, DIVIDES)
    figures["cpu_s"] = cpu
    return figures, problems, results


def print_failed_checks(results):
    for result in results:
        for line in result["fail_lines"]:
            print(f"model bench: {result['name']}: {line}", file=sys.stderr)


def figures_and_parameters(setup, params=None):
    """Figures of the model bench and the block parameters, for the loop bench."""
    if params is None:
        params = characterise(setup)
    figures, problems, results = model_run(setup["folder"], params)
    print_failed_checks(results)
    figures.update(wake_figures(params))
    figures.update(jitter_figures(params, results, setup["folder"]))
    return figures, problems, params


def main():
    parser = argparse.ArgumentParser(description="IGLA model bench")
    parser.add_argument("--params", help="a parameter JSON file to use in place of the block benches")
    arguments = parser.parse_args()
    if arguments.params:
        setup = {"folder": Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))}
        params = model_params.read(arguments.params)
        figures, problems, results = model_run(setup["folder"], params)
        print_failed_checks(results)
    else:
        setup = environment()
        figures, problems, params = figures_and_parameters(setup)

    print(f"params_source: {params['source']}")
    for run in setup.get("shared", []):
        print(f"shared_run: {run}")
    for problem in problems:
        print(f"model bench: {problem}", file=sys.stderr)
    for name, value in figures.items():
        if value is None:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
