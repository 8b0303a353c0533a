#!/usr/bin/env python3
import argparse
import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, fine_lines, model  # noqa: E402
from benches.blocks import BenchError, edges_of, environment, run_spice  # noqa: E402
from measure import MeasureError, clock, dco_transient, model_params, power, waveform  # noqa: E402
from measure import loop as loop_measure  # noqa: E402

# LOOP SETTINGS
REF_HZ = 100e6
DIVIDE = 10
TARGET_HZ = DIVIDE * REF_HZ
STEPS_PER_DCO_CYCLE = 50

# REGISTER SETTINGS
# The counts that the blocks give at this corner go in with cal_override, and the RTL
# computes Kp from them. The transistor runs load the registers as the reset releases
# and the model runs write them over the bus.
CTRL_OVERRIDES = 0x1D
CTRL_INTERPOLATED = 0x15    # fine override off, so the RTL interpolates the preset
# The DCO starts 187 reference cycles after bias_en rises, on reference edge 190 of the
# deck (BIAS with the cold settling of the DAC's gates, then 72 cycles of KP). A shorter wait moves the DCO's start frequency by
# over 1 % (note on the bias wait of the loop bench), so BIAS is not cut to the single
# cycle that the RTL allows.
BIAS_WAIT = 17
FINE_LOW, FINE_HIGH = 256, 1792
KP_NUMERATOR = 20635976    # alpha 0.1025
KP_LOCAL_BASE, KP_LOCAL_SLOPE, KP_LOCAL_SHIFT = 12544, 5, 14
KP_LOCAL_ROUND = 1 << (KP_LOCAL_SHIFT - 1)
KP_LIMIT = 1023

# SETTLING RUN
SETTLE_CYCLES = 265
SETTLE_STEP_CYCLE = 200
SETTLE_STEPS = 1.0

# TRANSISTOR CHECK
# BIAS and KP put the DCO start on reference edge 190 of the deck
FIRST_CYCLES = 193
CHECK_CYCLES = 10
CHECK_STEP_CYCLE = 2
FIRST_CODE_SPAN = 1
# The check's time step is held to 50 a DCO cycle from the reference edge that starts
# the DCO, and the first run's from FIRST_PACED on
OFF_STEP = 0.5e-9
FIRST_PACED = 189

# WHOLE TRANSISTOR LOOP
FULL_CYCLES = 350
LOCK_ERROR_STEPS = 2.0
FREQUENCY_TOLERANCE = 1e-3

SAVED = ["v(ref_clk)", "v(div_clk)", "v(clk_out)", "v(xa.dco_clk)", "v(xa.dco_start)", "v(lock_a)", "v(xa.ref_tdc)",
         "v(fine_code)", "i(vdd)", "i(vdda)"] + [f"v(tdc_q{bit})" for bit in range(8)]


# SUMMARY OF THE MAIN JOB
LIMITS = ROOT / "signoff" / "igla.limits.toml"
POWER_NOTE = "for the analog part alone (the logic's power is not built yet)"


class CheckFailed(RuntimeError):
    pass


def stage(name):
    # Flushed at once, since the log is followed while the bench runs
    print(f"stage: {name}", flush=True)


def block_counts(params, band):
    # presc_clk edges (ring / 32) and div_clk edges (DCO / N) in 256 reference cycles
    fine_points = params["dco"]["fine_points"]
    row = params["dco"]["hz"][band]
    return {
        "ring": round(256 * params["ring"]["hz"] / (params["ring"]["prescale"] * REF_HZ)),
        "low": round(256 * row[fine_points.index(FINE_LOW)] / (DIVIDE * REF_HZ)),
        "high": round(256 * row[fine_points.index(FINE_HIGH)] / (DIVIDE * REF_HZ)),
    }


def expected_kp(counts, period_steps, fine):
    # Kp from the average gain of the counts, scaled to the local gain at the fine code
    # as the RTL scales it under fine override
    average = round(KP_NUMERATOR / (period_steps * counts["ring"] * (counts["high"] - counts["low"])))
    position = min(max(fine - FINE_LOW, 0), FINE_HIGH - FINE_LOW)
    return min(KP_LIMIT, (average * (KP_LOCAL_BASE + KP_LOCAL_SLOPE * position) + KP_LOCAL_ROUND) >> KP_LOCAL_SHIFT)


def register_loads(band, fine, counts):
    loads = [(0x1, DIVIDE), (0x2, band), (0x3, fine), (0x7, counts["ring"]), (0x8, counts["low"]),
             (0x9, counts["high"]), (0xB, BIAS_WAIT), (0x0, CTRL_OVERRIDES)]
    return "".join(f"load {address} {value}\n" for address, value in loads)


def rtl_track(log):
    # The wrapper prints the band, fine code and Kp with which TRACK starts
    found = re.findall(r"^igla_cosim: TRACK at (\d+) ps with band (\d+) fine (\d+) kp (\d+)", log, re.M)
    if not found:
        raise CheckFailed("the RTL never entered TRACK")
    time, band, fine, kp = map(int, found[0])
    return {"time": time * 1e-12, "band": band, "fine": fine, "kp": kp}


def link_image(setup):
    # ngspice lowers the case of sim_args, so the image is linked into the run folder
    image = ROOT / "build" / "cosim" / "igla_cosim.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make first")
    place = setup["folder"] / "igla_cosim.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(image)


# TRANSISTOR DECK
def reference_wave(vdd, cycles, shift):
    # 200 ps edges; shift(cycle) delays the edges of that cycle
    edge = 200e-12
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        start = 5e-9 + cycle / REF_HZ + shift(cycle)
        middle = start + 0.5 / REF_HZ
        points += [(start, 0.0), (start + edge, vdd), (middle, vdd), (middle + edge, 0.0)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def pace_source(step, paced_from, stop):
    # Breakpoints every step from paced_from on hold the time step to 50 a DCO cycle
    # while the DCO runs. Before that the step may grow to OFF_STEP, since the DCO,
    # divider and TDC are idle and only the logic and the bias move.
    count = int(np.ceil((stop - paced_from) / step)) + 1
    points = " ".join(f"{paced_from + index * step:.6e} 0" for index in range(count))
    return [f"vpace pace 0 pwl(0 0 {points})", "rpace pace 0 1meg"]


def transistor_deck(setup, band, fine, counts, cycles, shift, paced_from=None):
    vdd = setup["vdd"]
    stop = 5e-9 + cycles / REF_HZ
    step = 1 / (TARGET_HZ * STEPS_PER_DCO_CYCLE)
    longest = step if paced_from is None else OFF_STEP
    outputs = fine_lines.PINS + [f"band{bit}" for bit in range(3, -1, -1)]
    outputs += [f"div_n{bit}" for bit in range(3, -1, -1)]
    outputs += ["div_rst", "dco_start_req", "dco_en", "tdc_en", "bias_en", "cal_en", "out_en", "lock", "lock_lost", "err_search", "err_cal"]
    driven = [name for name in outputs if name not in ("lock", "lock_lost", "err_search", "err_cal")]
    (setup["folder"] / "igla_settings.txt").write_text(register_loads(band, fine, counts))

    lines = [
        "* SUPPLIES",
        "* The logic's pin drivers and loads sit on VDDL, so the analog supplies carry the analog blocks alone.",
        "* Their nodes are not named vdd and vdda, because ngspice reads a node of a subcircuit call that",
        "* lies past about the hundredth token as a parameter when it has a parameter's name.",
        "vdd VDD_ANALOG 0 {vdd}",
        "vdda VDDA_ANALOG 0 {vdda}",
        "vddl VDDL 0 {vdd}",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pwl({reference_wave(vdd, cycles, shift)})",
        "rref ref_src REF_IN 100",
        "",
        "* ANALOG",
        "xa REF_IN CLK_OUT ref_clk div_clk presc_clk tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7",
        "+ bias_en dco_en tdc_en cal_en dco_start_req div_rst out_en div_n0 div_n1 div_n2 div_n3 band0 band1 band2 band3",
        *[f"+ {' '.join(fine_lines.PINS[start:start + 16])}" for start in range(0, len(fine_lines.PINS), 16)],
        "+ VDDA_ANALOG VDD_ANALOG 0 igla_analog",
        "cout CLK_OUT 0 200f",
        "",
        "* LOGIC PINS",
        "* Inputs of the logic load the analog outputs as a flop or a clock buffer would.",
        "xref_pin ref_clk 0 0 VDDL VDDL ref_clk_tree sky130_fd_sc_hd__clkbuf_4",
        "cref_tree ref_clk_tree 0 20f",
    ]
    for bit in range(8):
        lines.append(f"xq_pin{bit} tdc_q{bit} 0 0 VDDL VDDL q_load{bit} sky130_fd_sc_hd__inv_1")
    lines.append("xdiv_pin div_clk 0 0 VDDL VDDL div_load sky130_fd_sc_hd__inv_1")
    lines.append("xpresc_pin presc_clk 0 0 VDDL VDDL presc_load sky130_fd_sc_hd__inv_1")
    lines.append("* Outputs of the logic reach the analog inputs through the output resistance of a small kit buffer.")
    for name in driven:
        lines.append(f"r{name}_pin {name}_logic {name} 2k")
    lines += [
        "",
        "* RESET",
        "vrst rst_src 0 pwl(0 0 2n 0 2.2n {vdd})",
        "",
        "* CONTROL RTL",
        "aref_in [ref_clk rst_src tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 div_clk presc_clk]",
        "+ [ref_d rst_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d div_d presc_d] to_logic",
        "acosim [ref_d rst_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d div_d presc_d]",
        "+ [" + " ".join(f"{name}_d" for name in outputs) + "] igla_ctrl",
        f"aout [{' '.join(f'{name}_d' for name in outputs)}]",
        f"+ [{' '.join(f'{name}_logic' if name in driven else f'{name}_a' for name in outputs)}] to_analog",
        f".model to_logic adc_bridge in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} rise_delay=10p fall_delay=10p",
        f".model to_analog dac_bridge out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} t_rise=20p t_fall=20p",
        "* The logic's outputs change 0.5 ns after ref_clk, its clock tree and clock-to-q, so the",
        "* start retimer sees dco_start_req one reference edge after the logic raised it.",
        ".model igla_ctrl d_cosim simulation=\"ivlng\" delay=500p",
        "+ sim_args=[\"./igla_cosim.vvp\"]",
        "",
        "* FINE CODE",
        "* A probe for the plots, in tracking LSBs, from the binary lines and the segment lines that are high",
        "bfine_code fine_code 0 v = (" + " + ".join(f"{2 ** bit}*v({name})" for bit, name in enumerate(fine_lines.LINES)),
        f"+ + {fine_lines.SEGMENT_WEIGHT}*(",
        *[f"+ {' + '.join(f'v({name})' for name in fine_lines.SEGMENT_LINES[start:start + 8])}"
          + (" +" if start + 8 < fine_lines.SEGMENTS else "))") for start in range(0, fine_lines.SEGMENTS, 8)],
        f"+ / {vdd:g}",
        "",
        "* START",
        "* bias_en rises in BIAS, 187 cycles ahead of the DCO start.",
        "* TIME STEP",
        *([] if paced_from is None else pace_source(step, paced_from, stop)),
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {step:.3e} {stop:.6e} 0 {longest:.3e}",
        f"wrdata loop_waves.txt {' '.join(SAVED)}",
        ".endc",
    ]
    return "\n".join(lines)




def reference_start(time):
    # index of the last reference input edge before an instant
    return int(np.floor((time - 5e-9) * REF_HZ))


# MODEL RUNS
def build_model(folder):
    image = folder / "tb_igla_loop.vvp"
    sources = [ROOT / "benches" / "loop_model.sv"] + model.sources()[1:]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "tb_igla_loop", "-o", str(image)] + [str(path) for path in sources],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:2000]}")
    return image


def model_loop(setup, image, flat, name, settings):
    folder = setup["folder"]
    edges = folder / f"{name}_edges.txt"
    edges.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={flat}", f"+edges={edges}"]
    command += [f"+{key}={value}" for key, value in settings.items()]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "VVP ERROR" in log:
        raise BenchError(f"the model run {name} failed (exit {done.returncode}), see {name}.log")
    try:
        figures, failures = loop_measure.parse_case_log(log)
    except MeasureError as error:
        raise BenchError(f"model run {name}: {error}") from None
    reference, feedback = loop_measure.read_edges(edges)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures, failures, reference, feedback, cpu


def model_settings(band, fine, counts, cycles, step_cycle, step_s, ctrl):
    return {"band": band, "fine": fine, "ring": counts["ring"], "low": counts["low"], "high": counts["high"],
            "bias_wait": BIAS_WAIT, "div_n": DIVIDE, "cycles": cycles, "step_cycle": step_cycle,
            "step_s": f"{step_s:.6e}", "ctrl": ctrl}


def settling_run(setup, image, flat, params, band, counts):
    # From the RTL's own interpolated preset and the natural start phase
    tau = params["tdc"]["tau_s"]
    settings = model_settings(band, 0, counts, SETTLE_CYCLES + 2, SETTLE_STEP_CYCLE, 2 * tau, CTRL_INTERPOLATED)
    figures, failures, reference, feedback, cpu = model_loop(setup, image, flat, "settle", settings | {"target_hz": 0})
    errors = loop_measure.cycle_errors(reference, feedback, SETTLE_CYCLES) - params["tdc"]["offset_s"]
    reference = reference[:SETTLE_CYCLES]
    step_time = reference[SETTLE_STEP_CYCLE]
    settle = loop_measure.settle_time(reference, errors, SETTLE_STEPS * tau, step_time)
    reasons = list(failures)
    if figures["lock_rise_s"] < 0 or figures["lock_rise_s"] > step_time:
        reasons.append("the model loop did not lock before the step")
    if figures["lock_falls"] or figures["lock_lost"] or not figures["lock_final"]:
        reasons.append("the model loop lost lock")
    if settle is None:
        reasons.append("the model loop did not settle after the step")
    return {
        "lock": int(not reasons),
        "reasons": reasons,
        "lock_cycle": (figures["lock_rise_s"] - figures["start_s"]) * REF_HZ,
        "settle_ns": None if settle is None else (settle - step_time) * 1e9,
        "phase_error_ps": float(errors[-10:].mean()) * 1e12,
        "fine_final": figures["fine_final"],
        "kp": figures["kp_code"],
        "cpu": cpu,
    }


# TRANSISTOR RUNS
def transistor_run(setup, name, band, fine, counts, cycles, shift, paced_from):
    log, cpu = run_spice(setup, name, transistor_deck(setup, band, fine, counts, cycles, shift, paced_from))
    # A $fatal of the co-simulated RTL lands in the middle of a line of the ngspice log
    # and leaves ngspice running on stopped logic
    if fatal := re.search(r"FATAL: .*", log):
        raise BenchError(f"{name}: the co-simulated RTL stopped: {fatal[0]}")
    waves = waveform.read_wrdata(setup["folder"] / "loop_waves.txt")
    (setup["folder"] / "loop_waves.txt").rename(setup["folder"] / f"{name}_waves.txt")
    vdd = setup["vdd"]
    start = edges_of(waves, "v(xa.dco_start)", vdd)
    if not len(start):
        raise CheckFailed(f"{name}: the DCO never started")
    if start[0] < paced_from:
        raise BenchError(f"{name}: the DCO started at {start[0] * 1e9:.1f} ns, before the paced steps")
    edges = {
        "start": start[0],
        "reference": edges_of(waves, "v(xa.ref_tdc)", vdd),
        "feedback": edges_of(waves, "v(div_clk)", vdd),
        "dco": edges_of(waves, "v(xa.dco_clk)", vdd),
    }
    edges["reference"] = edges["reference"][edges["reference"] > start[0]]
    if not len(edges["feedback"]) or not len(edges["reference"]):
        raise CheckFailed(f"{name}: no feedback or reference edge after the start")
    return waves, edges, rtl_track(log), cpu


def start_frequency(edges, track, slow_periods):
    # DCO edges after the slow start up to one reference cycle after TRACK begins, a
    # cycle ahead of the filter's first update. The fine code probe ripples by almost an
    # LSB with the DAC current, so the window is timed from the RTL and not from the probe.
    dco = edges["dco"][edges["dco"] > edges["start"]]
    if len(dco) <= slow_periods + 3:
        raise CheckFailed(f"only {len(dco)} DCO edges after the start")
    first, last = dco[slow_periods], track["time"] + 1 / REF_HZ
    return loop_measure.window_frequency(dco, first, last), (first - edges["start"], last - edges["start"])


def first_run(setup, band, fine, counts):
    # A failed run is returned rather than raised, since it may run beside the characterisation
    stage("first transistor run")
    began = time.monotonic()
    try:
        _, edges, track, cpu = transistor_run(setup, "first", band, fine, counts, FIRST_CYCLES, lambda cycle: 0.0,
                                              5e-9 + FIRST_PACED / REF_HZ)
    except (CheckFailed, MeasureError) as error:
        return {"error": error}
    return {"edges": edges, "track": track, "cpu": cpu, "fine": fine, "wall": time.monotonic() - began}


def first_figures(params, first):
    if "error" in first:
        raise first["error"]
    edges, track = first["edges"], first["track"]
    hertz, _ = start_frequency(edges, track, len(params["dco"]["start_periods_s"]))
    lag = loop_measure.cycle_errors(edges["reference"], edges["feedback"], 1)[0]
    return first | {"hz": hertz, "lag": lag, "fire": reference_start(edges["start"]), "kp": track["kp"],
                    "first_edge": edges["feedback"][0] - edges["start"]}


def early_first(setup, band, code, row, _):
    # The first run beside the characterisation, from the band table's lock code and
    # the counts that the table and the ring give before the table's last scaling
    ring = blocks.tdc_figures(setup)["ring_hz"]
    counts = {
        "ring": round(256 * ring / (blocks.PRESCALE * REF_HZ)),
        "low": round(256 * row[blocks.FINE_POINTS.index(FINE_LOW)] / (DIVIDE * REF_HZ)),
        "high": round(256 * row[blocks.FINE_POINTS.index(FINE_HIGH)] / (DIVIDE * REF_HZ)),
    }
    return first_run(setup, band, round(code), counts)


def check_run(setup, params, band, fine, counts, first, hertz):
    tau = params["tdc"]["tau_s"]
    offset = params["tdc"]["offset_s"]
    # The trimmed code brings the first feedback edge in by the change of its delay
    # from the start, which spans about N DCO periods
    align = first["lag"] - first["first_edge"] * (1 - first["hz"] / hertz) - offset
    fire = first["fire"]

    def shift(cycle):
        moved = align if cycle > fire else 0.0
        return moved + (2 * tau if cycle > fire + CHECK_STEP_CYCLE else 0.0)

    cycles = fire + 2 + CHECK_CYCLES
    waves, edges, track, cpu = transistor_run(setup, "check", band, fine, counts, cycles, shift,
                                              5e-9 + fire / REF_HZ)
    vdd = setup["vdd"]
    reference = edges["reference"][:CHECK_CYCLES]
    lags = loop_measure.cycle_errors(reference, edges["feedback"], CHECK_CYCLES)

    # Codes as the logic captures them, half a reference period after each edge
    bits = [waveform.column(waves, f"v(tdc_q{bit})") for bit in range(8)]
    codes = loop_measure.tdc_codes(waves["time"], bits, reference + 0.5 / REF_HZ, 0.5 * vdd)
    counts_per_period = loop_measure.edges_per_period(edges["dco"], edges["feedback"][:CHECK_CYCLES + 1])
    # The sample of edge k moves fine 0.5 ns after edge k + 2, behind the logic's two
    # capture stages, so the first correction of the step lies between edges STEP + 2
    # and STEP + 3
    fine_before = held_code(waves, reference[CHECK_STEP_CYCLE + 2])
    fine_after = held_code(waves, reference[CHECK_STEP_CYCLE + 3])
    errors = lags - offset
    response = loop_measure.step_response(errors, CHECK_STEP_CYCLE)
    window = reference[-1] - 3 / REF_HZ
    analog_mw = power.supply_power_mw(
        waves["time"], [(vdd, waveform.column(waves, "i(vdd)")), (setup["vdda"], waveform.column(waves, "i(vdda)"))],
        start=window)
    hertz, window = start_frequency(edges, track, len(params["dco"]["start_periods_s"]))
    return {
        "hz": hertz,
        "window": window,
        "lag": float(lags[0]),
        "codes": codes,
        "counts": counts_per_period,
        "fine_before": fine_before,
        "fine_after": fine_after,
        "fine_end": float(waveform.column(waves, "v(fine_code)")[-1]),
        "errors": errors,
        "response": response,
        "kp": track["kp"],
        "analog_mw": analog_mw,
        "cpu": cpu,
    }


def held_code(waves, instant):
    # Mean of the fine code probe over the 3 ns before the instant, to average its ripple
    time = waves["time"]
    window = (time > instant - 3e-9) & (time < instant - 0.2e-9)
    if not window.any():
        raise CheckFailed(f"no fine code sample before {instant * 1e9:.1f} ns")
    return float(waveform.column(waves, "v(fine_code)")[window].mean())


def check_verdict(check):
    reasons = []
    if any(count != DIVIDE for count in check["counts"]):
        reasons.append(f"divider periods of {check['counts']} DCO edges")
    first = check["codes"][:CHECK_STEP_CYCLE]
    if any(abs(code - 4) > FIRST_CODE_SPAN for code in first):
        reasons.append(f"first codes {first} outside 4 +-{FIRST_CODE_SPAN}")
    # The error is judged at the end of the check, as before the check started in lock.
    # The DCO follows a code step over about three reference cycles, so the error still
    # grows for two cycles after the step and is no sign of a wrong correction.
    after = check["errors"][CHECK_STEP_CYCLE:]
    if not loop_measure.correction_right(check["fine_before"], check["fine_after"], after[0], after[-1]):
        reasons.append(f"fine went from {check['fine_before']:.1f} to {check['fine_after']:.1f} on the step, "
                       f"error {after[0] * 1e12:.1f} then {after[-1] * 1e12:.1f} ps")
    return reasons


# WHOLE TRANSISTOR LOOP
def full_loop(setup, params, band, fine, counts):
    vdd = setup["vdd"]
    tau = params["tdc"]["tau_s"]
    log, cpu = run_spice(setup, "loop", transistor_deck(setup, band, fine, counts, FULL_CYCLES, lambda cycle: 0.0,
                                                                  5e-9 + FIRST_PACED / REF_HZ))
    if fatal := re.search(r"FATAL: .*", log):
        raise BenchError(f"the co-simulated RTL stopped: {fatal[0]}")
    print(f"cpu_s = {cpu:.1f}")
    try:
        print(f"kp_code = {rtl_track(log)['kp']}")
        waves = waveform.read_wrdata(setup["folder"] / "loop_waves.txt")
        time = waves["time"]
        reference = edges_of(waves, "v(xa.ref_tdc)", vdd)
        feedback = edges_of(waves, "v(div_clk)", vdd)
        output = edges_of(waves, "v(clk_out)", vdd)
        if len(feedback) < 20 or len(output) < 200:
            raise CheckFailed(f"the loop gave {len(feedback)} divider and {len(output)} output edges")
        error_times, errors = loop_measure.phase_errors(reference[reference > feedback[0] - 0.5 / REF_HZ], feedback)
        errors = errors - params["tdc"]["offset_s"]
        last_window = 5e-9 + (FULL_CYCLES - 20) / REF_HZ
        output_hz = clock.frequency(output, start=last_window)
        verdict = loop_measure.judge_lock(
            time, waveform.column(waves, "v(lock_a)"), 0.5 * vdd, error_times, errors, LOCK_ERROR_STEPS * tau,
            output_hz, TARGET_HZ, FREQUENCY_TOLERANCE, settled_from=error_times[-10])
    except (CheckFailed, MeasureError) as error:
        print("lock = 0")
        print(f"lock_reason: {error}")
        return
    print(f"lock = {verdict.locked}")
    print(f"lock_reason: {verdict.reason}")
    if verdict.lock_time is not None:
        print(f"lock_ns = {verdict.lock_time * 1e9:.1f}")
    print(f"phase_error_ps = {errors[-10:].mean() * 1e12:.2f}")
    print(f"f_out_mhz = {output_hz / 1e6:.4f}")


# MAIN
def characterisation(setup, arguments, cpu, early=None):
    if arguments.params:
        return model_params.read(arguments.params)
    params = blocks.characterise(setup, cpu=cpu, lean=True, early=early)
    model_params.check(params)
    (setup["folder"] / "blocks.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def main():
    parser = argparse.ArgumentParser(description="IGLA loop bench")
    parser.add_argument("--full", action="store_true", help="the whole transistor loop from the preset")
    parser.add_argument("--params", help="a block parameter file to use in place of the block benches")
    parser.add_argument("--summary", action="store_true", help="end with a table of the figures against their rows")
    arguments = parser.parse_args()
    setup = environment()
    link_image(setup)
    cpu, wall = {}, {}
    began = time.monotonic()

    # BLOCKS
    # The first transistor run goes beside the characterisation, after the TDC run
    early = None if arguments.full or arguments.params else {"run": lambda *found: early_first(setup, *found)}
    stage("block characterisation")
    params = characterisation(setup, arguments, cpu, early)
    wall["blocks"] = time.monotonic() - began
    lock_point = blocks.lock_figures(params)
    band = int(lock_point[f"n{DIVIDE}_band"])
    lock_code = lock_point[f"n{DIVIDE}_fine"]
    kdco = lock_point[f"n{DIVIDE}_kdco_khz_per_lsb"] * 1e3
    counts = block_counts(params, band)
    tau = params["tdc"]["tau_s"]
    print(f"params_source: {params['source']}")
    for run in setup.get("shared", []):
        print(f"shared_run: {run}")
    print(f"preset_band = {band}")
    print(f"lock_code = {lock_code:.2f}")
    print(f"kdco_khz_per_lsb = {kdco / 1e3:.4g}")
    print(f"tau_ps = {tau * 1e12:.4g}")
    print(f"ring_count = {counts['ring']}")
    print(f"gain_low_count = {counts['low']}")
    print(f"gain_high_count = {counts['high']}")
    print(f"kp_expected = {expected_kp(counts, params['ring']['period_steps'], round(lock_code))}")

    if arguments.full:
        stage("whole transistor loop")
        full_loop(setup, params, band, round(lock_code), counts)
        return

    # MODEL SETTLING RUN
    flat = model_params.write_flat(params, setup["folder"] / "model_params.txt")
    image = build_model(setup["folder"])
    stage("settling run of the model")
    began = time.monotonic()
    settle = settling_run(setup, image, flat, params, band, counts)
    cpu["settle"] = settle["cpu"]
    wall["settle"] = time.monotonic() - began
    print(f"settle_lock = {settle['lock']}")
    print(f"settle_lock_cycle = {settle['lock_cycle']:.0f}")
    if settle["settle_ns"] is not None:
        print(f"settle_ns = {settle['settle_ns']:.1f}")
    print(f"phase_error_ps = {settle['phase_error_ps']:.2f}")
    print(f"settle_fine_final = {settle['fine_final']:.0f}")
    print(f"kp_code = {settle['kp']:.0f}")
    reasons = [f"settling run: {reason}" for reason in settle["reasons"]]

    # TRANSISTOR CHECK
    # The first run gives the start phase and the frequency at the preset. The check
    # starts from the code trimmed to N f_ref, with the reference moved onto the first
    # feedback edge, and takes a 2 tau step on its third cycle.
    model_error = analog_mw = None
    try:
        if early is None:
            raw = first_run(setup, band, round(lock_code), counts)
            wall["first"] = raw.get("wall", 0.0)
        else:
            raw = early["result"]
        first = first_figures(params, raw)
        cpu["first"] = first["cpu"]
        preset = first["fine"]
        trimmed = round(preset + (TARGET_HZ - first["hz"]) / kdco)
        print(f"first_fine = {preset}")
        print(f"first_error_ppm = {(first['hz'] / TARGET_HZ - 1) * 1e6:.0f}")
        print(f"first_lag_ps = {first['lag'] * 1e12:.1f}")
        print(f"first_kp_code = {first['kp']}")

        stage("transistor check")
        began = time.monotonic()
        check = check_run(setup, params, band, trimmed, counts, first,
                          first["hz"] + kdco * (trimmed - preset))
        cpu["check"] = check["cpu"]
        wall["check"] = time.monotonic() - began
        print(f"check_fine_start = {trimmed}")
        print(f"start_error_ppm = {(check['hz'] / TARGET_HZ - 1) * 1e6:.0f}")
        print(f"start_phase_ps = {(check['lag'] - params['tdc']['offset_s']) * 1e12:.1f}")
        print(f"check_codes: {' '.join(str(code) for code in check['codes'])}")
        print(f"check_count_min = {min(check['counts'])}")
        print(f"check_count_max = {max(check['counts'])}")
        print(f"check_fine_before_step = {check['fine_before']:.1f}")
        print(f"check_fine_after_step = {check['fine_after']:.1f}")
        print(f"check_fine_end = {check['fine_end']:.1f}")
        print(f"check_kp_code = {check['kp']}")
        print(f"analog_power_mw = {check['analog_mw']:.3f}")
        print("check_errors_ps: " + " ".join(f"{error * 1e12:.1f}" for error in check["errors"]))
        reasons += [f"transistor check: {reason}" for reason in check_verdict(check)]

        # MODEL COMPARISON
        stage("comparison run of the model")
        settings = model_settings(band, trimmed, counts, CHECK_CYCLES + 2, CHECK_STEP_CYCLE, 2 * tau, CTRL_OVERRIDES)
        # The check's frequency is a mean over its start window, where the start drift
        # still moves, so the model is scaled to the drift-free frequency behind it
        transient = params["dco"]["transient"]
        factor = dco_transient.drift_factor(transient["start_drift"], transient["cycle_s"], *check["window"])
        print(f"start_drift_factor = {factor:.6f}")
        settings |= {"target_hz": f"{check['hz'] / factor:.6e}", "offset_s": f"{check['lag']:.6e}"}
        figures, failures, reference, feedback, cpu["compare"] = model_loop(setup, image, flat, "compare", settings)
        errors = loop_measure.cycle_errors(reference, feedback, CHECK_CYCLES) - params["tdc"]["offset_s"]
        response = loop_measure.step_response(errors, CHECK_STEP_CYCLE)
        model_error = loop_measure.model_error_pct(check["response"], response)
        print("model_errors_ps: " + " ".join(f"{error * 1e12:.1f}" for error in errors))
        reasons += [f"comparison run: {line}" for line in failures]
        analog_mw = check["analog_mw"]
    except (CheckFailed, MeasureError) as error:
        reasons.append(f"transistor check: {error}")

    if model_error is not None:
        print(f"model_error_pct = {model_error:.1f}")
    print(f"lock = {int(not reasons)}")
    print(f"lock_reason: {'; '.join(reasons) if reasons else 'locked'}")
    for name, value in cpu.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    for name, value in wall.items():
        print(f"wall_{name}_s = {value:.1f}")
    print(f"wall_s = {sum(wall.values()):.1f}")
    if arguments.summary:
        print_summary(int(not reasons), model_error, analog_mw, setup["corner"])


def print_summary(lock, model_error, analog_mw, corner):
    limits = loop_measure.read_limits(LIMITS, ["lock_typical", "model_agreement", "power"])
    entries = [("lock at typical", "lock_typical", lock, ""),
               ("model agreement", "model_agreement", model_error, ""),
               ("analog power", "power", analog_mw, POWER_NOTE)]
    print()
    print(f"Loop bench at {corner}, schematic. Only signoff run signs off.")
    for line in loop_measure.summary_table(entries, limits):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
