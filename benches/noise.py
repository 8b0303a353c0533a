#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, clock, waveform  # noqa: E402
from measure import noise as noise_math  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import fine_lines  # noqa: E402

# BUDGET SETTINGS
REF_HZ = 100e6
BAND_HZ = (10e3, 50e6)
REFERENCE_FLOOR_DBC = -150.0    # at 100 MHz, an assumption
ALPHA = 0.1025
KP_FRACTION_BITS = 6
INTEGRAL_SHARE = 1 / 32         # beta over alpha in TRACK, since the PI filter adds kp / 32
LATENCY = 2                     # edges from a reference edge to its code moving fine
INTEGRAL_DELAY = 2              # edges from the proportional term to the integral one
GRID_POINTS = 2000

# KICK RUN
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 10
KICK_WIDTH = 10e-12
KICKS = {"ring": 24, "vp": 8, "vn": 8}
KICK_CHARGE = {"ring": 1e-15, "vp": 1e-15, "vn": 1e-15}

# DCO cycles from one kick to the next. A kick on a bias node decays to half in about a
# cycle through the DAC's diode, so those kicks are spaced further apart. The bias nodes see
# the three stages in turn, and eight kicks keep their sensitivity, periodic in a third
# of a cycle, from aliasing. In a trial at tt, four kicks moved the mean of vn by 8 %, while
# these spacings moved every ISF mean by under 2 % from spacings of 6 and 10.
KICK_SPACING = {"ring": 4, "vp": 7, "vn": 7}

# The ring kicks and the bias kicks run as two transients side by side, each after its own
# settling cycles, and the device noise run follows the shorter one.
KICK_GROUPS = [("vp", "vn"), ("ring",)]
PROCESSES = 2
KICK_NODE = {"ring": "n2", "vp": "vp", "vn": "vn"}
STAGES = {"ring": 3, "vp": 1, "vn": 1}
FREQUENCY_TOLERANCE = 0.05

# The divider and the output buffer sit behind dco_buf and barely move the ring (5 ppm
# at 1 GHz in a trial at tt), so their input capacitance stands in for them here to keep
# two copies of the DCO within the CPU budget.
LOAD_CAPACITANCE = "15f"

# DEVICE NOISE RUN
NOISE_PHASES = 12
NOISE_POINTS = "dec 4 1e3 1e9"
WHITE_AT_HZ = 1e6
HELD_NODES = ["n1", "n2", "n3", "vp", "vn"]


class BenchError(RuntimeError):
    pass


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


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run_spice(setup, name, body):
    deck = Path(setup["folder"]) / f"{name}.sp"
    deck.write_text(f"* IGLA noise bench, {name}\n.include {setup['header']}\n.include {setup['netlist']}\n"
                    f".include {ROOT / 'spice' / 'dco.sp'}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup["folder"], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(setup["folder"]) / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|singular", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {'; '.join(problems[:3])}")
    return log


def run_side_by_side(setup, decks):
    """Runs (name, body) decks PROCESSES at a time, in the order given, and returns their logs."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        runs = [pool.submit(run_spice, setup, name, body) for name, body in decks]
        return [run.result() for run in runs]


def code_sources(band, fine, vdd):
    lines = [f"v_band{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0}" for bit in range(4)]
    lines += [f"v_{pin} {pin} 0 {vdd if level else 0}" for pin, level in fine_lines.levels(fine).items()]
    return lines


PINS = "band0 band1 band2 band3 " + " ".join(fine_lines.PINS)


def oscillator_cell():
    return [
        ".subckt noise_osc bias_en dco_en dco_start " + PINS + " VDDA VDD VSS",
        "xbias bias_en ibias VDDA VSS bias",
        "xdco ibias dco_en dco_start " + PINS + " dco_clk VDDA VDD VSS dco",
        f"cload dco_clk VSS {LOAD_CAPACITANCE}",
        ".ends noise_osc",
    ]


# KICK RUN
# Two copies of the DCO share one transient, one kicked with +q and one with -q, so the
# time grid and its errors are common to both and cancel in the edge differences.

def kick_plan(period, kinds=tuple(KICKS)):
    plan = []
    cycle = SETTLE_CYCLES
    for kind in kinds:
        count = KICKS[kind]
        for index in range(count):
            plan.append((kind, (cycle + (index + 0.5) / count) * period))
            cycle += KICK_SPACING[kind]
    return plan, (cycle + 2) * period


def kick_source(name, node, kicks, amplitude):
    points = ["0 0"]
    for time in kicks:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {amplitude:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def oscillator_deck(band, fine, vdd, copies, kicks, stop, step, saved, waves_file):
    lines = oscillator_cell() + [
        "vdd VDD 0 {vdd}",
        "vdda VDDA 0 {vdda}",
        f"vbias_en bias_en 0 {vdd}",
        f"vdco_en dco_en 0 {vdd}",
        f"vstart start_src 0 pwl(0 0 1n 0 1.05n {vdd})",
        "rstart start_src dco_start 1k",
    ] + code_sources(band, fine, vdd)
    lines += [f"{copy} bias_en dco_en dco_start {PINS} VDDA VDD 0 noise_osc" for copy in copies]
    lines += kicks + [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata {waves_file} " + " ".join(saved),
        ".endc",
    ]
    return "\n".join(lines)


def free_run(setup, band, fine, target_hz):
    # One copy to the end of the settling cycles, for the period and the bias points
    step = 1 / target_hz / STEPS_PER_CYCLE
    saved = [f"v(xm.xdco.{node})" for node in HELD_NODES]
    deck = oscillator_deck(band, fine, setup["vdd"], ["xm"], [], (SETTLE_CYCLES + 4) / target_hz, step, saved,
                           "waves_free.txt")
    run_spice(setup, "noise_free", deck)
    waves = waveform.read_wrdata(Path(setup["folder"]) / "waves_free.txt")
    edges = clock.rising_edges(waves["time"], waveform.column(waves, "v(xm.xdco.n2)"), 0.5 * setup["vdda"])
    if edges.size < SETTLE_CYCLES:
        raise BenchError(f"the DCO gave {edges.size} cycles in the free run")
    return waves, edges


def kick_deck(band, fine, vdd, period, kinds):
    """Name, deck and kick plan of the transient that kicks the given node kinds."""
    name = "noise_kicks_" + "_".join(kinds)
    plan, stop = kick_plan(period, kinds)
    step = period / STEPS_PER_CYCLE
    saved = ["v(xp.xdco.n2)", "v(xm.xdco.n2)"]
    kicks = ["* KICKS"]
    for kind in kinds:
        times = [time for one, time in plan if one == kind]
        amplitude = 2 * KICK_CHARGE[kind] / KICK_WIDTH
        kicks.append(kick_source(f"ikick_plus_{kind}", f"xp.xdco.{KICK_NODE[kind]}", times, amplitude))
        kicks.append(kick_source(f"ikick_minus_{kind}", f"xm.xdco.{KICK_NODE[kind]}", times, -amplitude))
    deck = oscillator_deck(band, fine, vdd, ["xp", "xm"], kicks, stop, step, saved, f"waves_{name}.txt")
    return name, deck, plan


def isf_from_run(waves, plan, vdda):
    time = waves["time"]
    plus = clock.rising_edges(time, waveform.column(waves, "v(xp.xdco.n2)"), 0.5 * vdda)
    minus = clock.rising_edges(time, waveform.column(waves, "v(xm.xdco.n2)"), 0.5 * vdda)
    isf = {}
    for kind in dict.fromkeys(one for one, _ in plan):
        times = [one_time for one, one_time in plan if one == kind]
        later = [one_time for one, one_time in plan if one_time > times[-1]]

        # The last kick of a kind is judged against the first kick of the next kind in its run
        bounds = times + later[:1]
        phases, sensitivity = noise_math.kick_sensitivity(bounds, KICK_CHARGE[kind], plus, minus, KICK_WIDTH)
        isf[kind] = (phases[:len(times)], sensitivity[:len(times)])
    return isf, minus


# DEVICE NOISE
# .noise at the bias points of one cycle: the ring and bias nodes are held at their
# transient values, and the noise current into each held node is read through a 1 V/A
# transresistance.

def bias_points(waves, edges):
    time = waves["time"]
    start, stop = edges[-2], edges[-1]
    phases = (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
    instants = start + phases * (stop - start)
    points = []
    for instant in instants:
        point = {}
        for node in HELD_NODES:
            point[node] = float(np.interp(instant, time, waveform.column(waves, f"v(xm.xdco.{node})")))
        points.append(point)
    return phases, points


def noise_deck(band, fine, vdd, points):
    lines = oscillator_cell() + [
        "vdd VDD 0 {vdd}",
        "vdda VDDA 0 {vdda}",
        f"vbias_en bias_en 0 {vdd}",
        f"vdco_en dco_en 0 {vdd}",
        f"vstart dco_start 0 {vdd}",
    ] + code_sources(band, fine, vdd) + [f"xo bias_en dco_en dco_start {PINS} VDDA VDD 0 noise_osc"]
    for node in HELD_NODES:
        lines += [
            f"vhold_{node} hold_{node} 0 dc {points[0][node]:.6f} ac 1",
            f"vsense_{node} xo.xdco.{node} hold_{node} 0",
            f"hsense_{node} out_{node} 0 vsense_{node} 1",
        ]
    # Default sparse solver, since KLU breaks .noise
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    plot = 1
    for index, point in enumerate(points):
        lines += [f"alter vhold_{node} dc = {point[node]:.6f}" for node in HELD_NODES]
        for kind, node in KICK_NODE.items():
            lines += [f"noise v(out_{node}) vhold_{node} {NOISE_POINTS} 1", f"setplot noise{plot}",
                      f"wrdata noise_{index}_{kind}.txt all"]
            plot += 2
    lines.append(".endc")
    return "\n".join(lines)


def device_tables(setup, points):
    tables = {}
    for kind in KICK_NODE:
        files = [Path(setup["folder"]) / f"noise_{index}_{kind}.txt" for index in range(len(points))]
        per_phase = [noise_math.read_noise_table(path) for path in files]
        frequency = per_phase[0][0]
        devices = sorted(set().union(*(set(flicker) for _, _, flicker in per_phase)))
        white_column = int(np.argmin(np.abs(np.log(frequency / WHITE_AT_HZ))))
        white = np.array([sum(part[white_column] for part in one_white.values()) for _, one_white, _ in per_phase])
        flicker = np.array([[one_flicker.get(device, np.zeros(frequency.size)) for device in devices]
                            for _, _, one_flicker in per_phase])
        tables[kind] = (frequency, white, flicker)
    return tables


# LOOP GAIN

def local_gain(params, band, fine):
    # Slope of the measured points about the lock code, from the block characterisation
    points = [entry for entry in params["dco"].get("local", []) if entry["band"] == band]
    codes, hertz = [], []
    for entry in points:
        codes += list(entry["fine"])
        hertz += list(entry["hz"])
    if len(codes) < 2:
        codes = list(params["dco"]["fine_points"])
        hertz = list(params["dco"]["hz"][band])
    codes, hertz = np.array(codes, dtype=float), np.array(hertz, dtype=float)
    nearest = np.argsort(np.abs(codes - fine))[:3]
    if np.ptp(codes[nearest]) == 0:
        raise BenchError(f"band {band} has no two distinct fine codes about {fine}")
    return float(np.polyfit(codes[nearest], hertz[nearest], 1)[0])


def average_gain(params, band):
    codes = list(params["dco"]["fine_points"])
    hertz = params["dco"]["hz"][band]
    if 256 not in codes or 1792 not in codes:
        raise BenchError("the DCO parameters lack fine codes 256 and 1792")
    return (hertz[codes.index(1792)] - hertz[codes.index(256)]) / (1792 - 256)


def loop_gains(params, band, fine, divide, kp):
    carrier = divide * REF_HZ
    tau = float(params["tdc"]["tau_s"])
    local = local_gain(params, band, fine)
    if local <= 0 or tau <= 0:
        raise BenchError("the DCO gain and the TDC step must be positive")
    if kp is None:
        # As the sequencer sets it from the band's average gain, rounded to the filter's LSB
        scale = 2 ** KP_FRACTION_BITS
        kp = round(scale * ALPHA * tau * carrier * REF_HZ / average_gain(params, band)) / scale
    alpha = kp * local / carrier / REF_HZ / tau
    return {"kp": kp, "alpha": alpha, "beta": alpha * INTEGRAL_SHARE, "kdco_hz": local, "tau_s": tau}


# BUDGET

def dco_noise(setup, band, fine, carrier):
    """ISF by node kind and device noise at the bias points of one cycle, from the transistor DCO."""
    before = children_cpu()
    waves, edges = free_run(setup, band, fine, carrier)
    period = float(np.mean(np.diff(edges[-5:])))
    if abs(1 / period / carrier - 1) > FREQUENCY_TOLERANCE:
        raise BenchError(f"band {band} fine {fine} runs at {1e-6 / period:.1f} MHz, not near {carrier / 1e6:.0f} MHz")
    noise_phases, points = bias_points(waves, edges)

    kick_runs = [kick_deck(band, fine, setup["vdd"], period, kinds) for kinds in KICK_GROUPS]
    decks = [(name, deck) for name, deck, _ in kick_runs]
    decks.append(("noise_devices", noise_deck(band, fine, setup["vdd"], points)))
    run_side_by_side(setup, decks)

    isf = {}
    for name, _, plan in kick_runs:
        run_isf, _ = isf_from_run(waveform.read_wrdata(Path(setup["folder"]) / f"waves_{name}.txt"), plan, setup["vdda"])
        isf.update(run_isf)
    tables = device_tables(setup, points)
    return {"running_hz": 1 / period, "isf": isf, "noise_phases": noise_phases, "tables": tables,
            "cpu_s": children_cpu() - before}


def noise_budget(setup, band, fine, divide, params, tdc_error_s, kp=None):
    """Integrated jitter estimate (ps rms) at one divide ratio, by source, with the phase-noise curves."""
    gains = loop_gains(params, band, fine, divide, kp)
    measured = dco_noise(setup, band, fine, divide * REF_HZ)
    budget = combine(measured, gains, divide, tdc_error_s)
    budget.update({"band": band, "fine": fine})
    return budget


def combine(measured, gains, divide, tdc_error_s):
    carrier = divide * REF_HZ
    isf, tables, noise_phases = measured["isf"], measured["tables"], measured["noise_phases"]

    # Free-running DCO, by node kind
    grid = noise_math.band_grid(*BAND_HZ, GRID_POINTS)
    noise_frequency = tables["ring"][0]
    white_rate, flicker_rate, by_kind, summary = 0.0, 0.0, {}, {}
    for kind, (frequency, white, flicker) in tables.items():
        phases, sensitivity = isf[kind]
        h = noise_math.periodic_curve(phases, sensitivity, noise_phases)
        kind_white, kind_flicker = noise_math.timing_rate_psd(h, white, flicker, STAGES[kind])
        white_rate += kind_white
        flicker_rate = flicker_rate + kind_flicker
        by_kind[kind] = noise_math.timing_psd(grid, kind_white + noise_math.loglog_interp(
            grid, noise_frequency, np.maximum(kind_flicker, 1e-300)))
        mean, rms = noise_math.isf_summary(phases, sensitivity)
        summary[kind] = {"isf_mean_ps_per_fc": mean * 1e-3, "isf_rms_ps_per_fc": rms * 1e-3}
    corner = noise_math.flicker_corner(noise_frequency, white_rate, flicker_rate)
    dco_free = sum(by_kind.values())

    # Shaped by the loop
    to_reference, to_dco = noise_math.loop_transfers(grid, gains["alpha"], gains["beta"], 1 / REF_HZ,
                                                     latency_cycles=LATENCY, integral_delay_cycles=INTEGRAL_DELAY)
    dco = dco_free * to_dco
    reference = noise_math.timing_from_dbc(REFERENCE_FLOOR_DBC, REF_HZ) * to_reference
    tdc_frequency, tdc_psd = noise_math.series_psd(tdc_error_s, REF_HZ)
    tdc_rms = noise_math.series_band_rms(tdc_error_s, REF_HZ, *BAND_HZ)

    sources = {
        "dco": np.sqrt(noise_math.integrate(grid, dco)),
        "reference": np.sqrt(noise_math.integrate(grid, reference)),
        "tdc": tdc_rms,
    }
    total = np.sqrt(sum(value ** 2 for value in sources.values()))
    for kind, psd in by_kind.items():
        summary[kind]["dco_ps"] = float(np.sqrt(noise_math.integrate(grid, psd * to_dco))) * 1e12
    one_mhz = np.array([1e6])
    at_1mhz = noise_math.phase_noise_dbc(noise_math.timing_psd(one_mhz, white_rate + noise_math.loglog_interp(
        one_mhz, noise_frequency, flicker_rate)), carrier)
    inside = (tdc_frequency >= BAND_HZ[0]) & (tdc_frequency <= BAND_HZ[1]) & (tdc_psd > 0)
    return {
        "divide": divide,
        "running_hz": measured["running_hz"],
        "jitter_rms_ps": total * 1e12,
        "dco_ps": sources["dco"] * 1e12,
        "reference_ps": sources["reference"] * 1e12,
        "tdc_ps": sources["tdc"] * 1e12,
        "dco_free_ps": np.sqrt(noise_math.integrate(grid, dco_free)) * 1e12,
        "flicker_corner_hz": corner,
        "dco_free_1mhz_dbc": float(at_1mhz[0]),
        "loop": gains,
        "isf": summary,
        "curves": {
            "frequency_hz": grid,
            "dco_free_dbc": noise_math.phase_noise_dbc(dco_free, carrier),
            "dco_dbc": noise_math.phase_noise_dbc(dco, carrier),
            "reference_dbc": noise_math.phase_noise_dbc(reference, carrier),
            "tdc_frequency_hz": tdc_frequency[inside],
            "tdc_dbc": noise_math.phase_noise_dbc(tdc_psd[inside], carrier),
        },
        "cpu_s": measured["cpu_s"],
    }


# TRIAL ENTRY

def read_series(path):
    try:
        return np.loadtxt(path, comments="#", ndmin=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def curves_for_json(budget):
    curves = {name: [float(value) for value in values] for name, values in budget["curves"].items()}
    figures = {name: float(budget[name]) for name in ("jitter_rms_ps", "dco_ps", "tdc_ps", "reference_ps", "running_hz")}
    return {"curves": curves, "figures": figures}


def main():
    parser = argparse.ArgumentParser(description="Integrated jitter estimate of the locked loop")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "params_tt.json"))
    parser.add_argument("--series", default=str(ROOT / "tests" / "cases" / "tdc_limit_cycle.txt"),
                        help="TDC phase error in lock, seconds, one value a reference cycle")
    parser.add_argument("--lock", nargs=3, type=int, action="append", metavar=("DIVIDE", "BAND", "FINE"),
                        help="divide ratio and lock code (default: 10 3 1097 and 6 10 1144)")
    parser.add_argument("--kp", type=float, help="filter gain in tracking LSB per TDC step")
    arguments = parser.parse_args()

    setup = environment()
    try:
        params = json.loads(Path(arguments.params).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{arguments.params}: {error}") from None
    series = read_series(arguments.series)
    locks = arguments.lock or [[10, 3, 1097], [6, 10, 1144]]

    budgets = []
    for divide, band, fine in locks:
        budget = noise_budget(setup, band, fine, divide, params, series, arguments.kp)
        budgets.append(budget)
        for name in ("jitter_rms_ps", "dco_ps", "tdc_ps", "reference_ps", "dco_free_ps"):
            print(f"{name}_n{divide} = {budget[name]:.3f}")
        print(f"running_mhz_n{divide} = {budget['running_hz'] / 1e6:.3f}")
        print(f"flicker_corner_mhz_n{divide} = {budget['flicker_corner_hz'] / 1e6:.4g}")
        print(f"alpha_n{divide} = {budget['loop']['alpha']:.4f}")
        print(f"kp_n{divide} = {budget['loop']['kp']:.4f}")
        print(f"dco_free_1mhz_dbc_n{divide} = {budget['dco_free_1mhz_dbc']:.2f}")
        for kind, figures in budget["isf"].items():
            print(f"dco_{kind}_ps_n{divide} = {figures['dco_ps']:.3f}")
            print(f"isf_mean_{kind}_n{divide} = {figures['isf_mean_ps_per_fc']:.4g}")
            print(f"isf_rms_{kind}_n{divide} = {figures['isf_rms_ps_per_fc']:.4g}")
        print(f"cpu_s_n{divide} = {budget['cpu_s']:.1f}")

    worst = max(budgets, key=lambda one: one["jitter_rms_ps"])
    print(f"jitter_rms_ps = {worst['jitter_rms_ps']:.3f}")
    print(f"jitter_worst_divide = {worst['divide']}")
    curves = {f"n{one['divide']}": curves_for_json(one) for one in budgets}
    (Path(setup["folder"]) / "noise_curves.json").write_text(json.dumps(curves))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
