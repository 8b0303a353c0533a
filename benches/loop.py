#!/usr/bin/env python3
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.blocks import (RING_PERIOD_STEPS, BenchError, choose_preset, edges_of, environment,  # noqa: E402
                            run_spice, start_delays, tdc_step)
from measure import MeasureError, clock, power, waveform  # noqa: E402
from measure import loop as loop_measure  # noqa: E402

# LOOP SETTINGS
REF_HZ = 100e6
DIVIDE = 10
TARGET_HZ = DIVIDE * REF_HZ
CYCLES = 245
STEP_CYCLE = 200
STEPS_PER_DCO_CYCLE = 50

# REGISTER WRITES
# The counts that the blocks give at this corner go in with cal_override, and the RTL
# computes Kp from them. CTRL goes ahead of BIAS_WAIT, so BIAS ends on the last write.
CTRL_OVERRIDES = 0x1D
BIAS_WAIT = 8
FINE_LOW, FINE_HIGH = 256, 1792

# Transistor check after the settling run
CHECK_CYCLES = 10

# Measured phase errors within this many TDC steps count as settled
SETTLE_STEPS = 1.0
LOCK_ERROR_STEPS = 2.0
FREQUENCY_TOLERANCE = 1e-3

SAVED = ["v(ref_clk)", "v(ref_in)", "v(div_clk)", "v(clk_out)", "v(xa.dco_clk)", "v(lock_a)", "v(xa.ref_tdc)",
         "v(fine_code)", "i(vdd)", "i(vdda)"]


def block_counts(ring_hz, low_hz, high_hz):
    # presc_clk edges (ring / 32) and div_clk edges (DCO / N) in 256 reference cycles
    return {
        "ring": round(256 * ring_hz / (32 * REF_HZ)),
        "low": round(256 * low_hz / (DIVIDE * REF_HZ)),
        "high": round(256 * high_hz / (DIVIDE * REF_HZ)),
    }


def register_writes(band, fine, counts):
    writes = [(0x1, DIVIDE), (0x2, band), (0x3, fine), (0x7, counts["ring"]), (0x8, counts["low"]),
              (0x9, counts["high"]), (0x0, CTRL_OVERRIDES), (0xB, BIAS_WAIT)]
    return "".join(f"write {address} {value}\n" for address, value in writes)


def rtl_track(log):
    # The wrapper prints the band, fine code and Kp with which TRACK starts
    found = re.findall(r"^igla_cosim: TRACK at \d+ ps with band (\d+) fine (\d+) kp (\d+)", log, re.M)
    if not found:
        raise BenchError("the RTL never entered TRACK")
    band, fine, kp = map(int, found[0])
    return {"band": band, "fine": fine, "kp": kp}


def link_image(setup):
    # ngspice lowers the case of sim_args, so the image is linked into the run folder
    image = ROOT / "build" / "cosim" / "igla_cosim.vvp"
    if not image.is_file():
        raise BenchError(f"{image} is missing: run make first")
    place = setup["folder"] / "igla_cosim.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(image)


# CLOSED LOOP
def reference_wave(vdd, cycles, shift):
    # 200 ps edges; shift(cycle) delays the edges of that cycle
    edge = 200e-12
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        start = 5e-9 + cycle / REF_HZ + shift(cycle)
        middle = start + 0.5 / REF_HZ
        points += [(start, 0.0), (start + edge, vdd), (middle, vdd), (middle + edge, 0.0)]
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in points)


def transistor_deck(setup, band, fine, counts, cycles, shift):
    vdd = setup["vdd"]
    stop = 5e-9 + cycles / REF_HZ
    step = 1 / (TARGET_HZ * STEPS_PER_DCO_CYCLE)
    outputs = [f"fine{bit}" for bit in range(10, -1, -1)] + [f"band{bit}" for bit in range(3, -1, -1)]
    outputs += [f"div_n{bit}" for bit in range(3, -1, -1)]
    outputs += ["div_rst", "dco_start_req", "dco_en", "tdc_en", "bias_en", "cal_en", "out_en", "lock", "lock_lost", "err_search", "err_cal"]
    driven = [name for name in outputs if name not in ("lock", "lock_lost", "err_search", "err_cal")]
    (setup["folder"] / "igla_settings.txt").write_text(register_writes(band, fine, counts))

    lines = [
        "* SUPPLIES",
        "* The logic's pin drivers and loads sit on VDDL, so VDD and VDDA carry the analog blocks alone.",
        "vdd VDD 0 {vdd}",
        "vdda VDDA 0 {vdda}",
        "vddl VDDL 0 {vdd}",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pwl({reference_wave(vdd, cycles, shift)})",
        "rref ref_src REF_IN 100",
        "",
        "* ANALOG",
        "xa REF_IN CLK_OUT ref_clk div_clk presc_clk tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7",
        "+ bias_en dco_en tdc_en cal_en dco_start_req div_rst out_en div_n0 div_n1 div_n2 div_n3 band0 band1 band2 band3",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 VDDA VDD 0 igla_analog",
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
        "* A probe for the plots, in tracking LSBs",
        "bfine_code fine_code 0 v = (" + " + ".join(f"{2 ** bit}*v(fine{bit})" for bit in range(11)) + f") / {vdd:g}",
        "",
        "* START",
        "* bias_en rises in BIAS, some 50 cycles ahead of the DCO start, so the bias start-up is not part of this run.",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(SAVED)}",
        f"tran {step:.3e} {stop:.6e}",
        f"wrdata loop_waves.txt {' '.join(SAVED)}",
        ".endc",
    ]
    return "\n".join(lines)


def full_loop(setup, band, fine, counts, tau):
    vdd = setup["vdd"]
    step = lambda cycle: 2 * tau if cycle >= STEP_CYCLE else 0.0
    log, cpu = run_spice(setup, "loop", transistor_deck(setup, band, fine, counts, CYCLES, step))
    print(f"kp_code = {rtl_track(log)['kp']}")
    waves = waveform.read_wrdata(setup["folder"] / "loop_waves.txt")
    time = waves["time"]
    reference = edges_of(waves, "v(xa.ref_tdc)", vdd)
    feedback = edges_of(waves, "v(div_clk)", vdd)
    output = edges_of(waves, "v(clk_out)", vdd)
    if len(feedback) < 20 or len(output) < 200:
        raise BenchError(f"the loop gave {len(feedback)} divider and {len(output)} output edges")

    # The path delays put a fixed offset between the two edges, so the phase error
    # is taken against its mean over the cycles before the step.
    error_times, errors = loop_measure.phase_errors(reference, feedback)
    step_time = 5e-9 + STEP_CYCLE / REF_HZ
    before_step = (error_times > step_time - 15 / REF_HZ) & (error_times < step_time)
    after_step = error_times > step_time
    offset = float(errors[before_step].mean())
    relative = errors - offset
    last_window = 5e-9 + (CYCLES - 20) / REF_HZ
    output_hz = clock.frequency(output, start=last_window)
    verdict = loop_measure.judge_lock(
        time, waveform.column(waves, "v(lock_a)"), 0.5 * vdd, error_times, relative, LOCK_ERROR_STEPS * tau,
        output_hz, TARGET_HZ, FREQUENCY_TOLERANCE, settled_from=error_times[-10])
    settle = loop_measure.settle_time(error_times[after_step], relative[after_step], SETTLE_STEPS * tau, step_time)
    analog_mw = power.supply_power_mw(
        time, [(vdd, waveform.column(waves, "i(vdd)")), (setup["vdda"], waveform.column(waves, "i(vdda)"))], start=last_window)

    print(f"lock = {verdict.locked}")
    print(f"lock_reason: {verdict.reason}")
    if verdict.lock_time is not None:
        print(f"lock_ns = {verdict.lock_time * 1e9:.1f}")
    print(f"settle_ns = {(settle - step_time) * 1e9:.1f}" if settle is not None else "settle_ns = failed")
    print(f"phase_error_ps = {relative[-10:].mean() * 1e12:.2f}")
    print(f"phase_offset_ps = {offset * 1e12:.1f}")
    print(f"first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"f_out_mhz = {output_hz / 1e6:.4f}")
    print(f"analog_power_mw = {analog_mw:.3f}")
    print(f"cpu_s = {cpu:.1f}")


# SETTLING RUN
# The behavioural loop around the RTL, with the DCO gain, the preset and the TDC step
# measured above at this corner. The RTL computes its gain from this corner's counts.
def settling_run(setup, band, fine, fine_exact, gain, tau, counts, dco_delay, first_edge, div_delay):
    text = (ROOT / "benches" / "loop_behav.sp").read_text().replace("$ROOT/build/cosim/igla_cosim.vvp", "./igla_cosim.vvp")
    lines = text.splitlines()[1:]
    lines = [line for line in lines if line.strip().lower() != ".end"]
    overrides = [
        "* FITTED AT THIS CORNER",
        f".param f0={TARGET_HZ:.6e} fine0={fine_exact:.4f} kdco={gain:.6e} tau={tau:.4e}",
        f".param fine_preset={fine} band_preset={band} bias_wait={BIAS_WAIT}",
        f".param c_ring={counts['ring']} c_low={counts['low']} c_high={counts['high']}",
        f".param div_first={first_edge} t_dco_start={dco_delay:.4e} t_div={div_delay:.4e}",
    ]
    deck = setup["folder"] / "settle.sp"
    deck.write_text("* IGLA loop bench, settling run\n" + f".include {setup['header']}\n" + "\n".join(lines + overrides) + "\n.end\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup["folder"], capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    (setup["folder"] / "settle.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small", log, re.M):
        raise BenchError("ngspice failed in the settling run")
    figures = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log, re.M)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    for name in ("lock", "phase_error_ps", "f_out_mhz", "fine_final", "request_edge"):
        if name not in figures:
            raise BenchError(f"the settling run printed no {name}")

    # The deck prints no settle_ns when the phase never settled after the step
    figures["settled"] = int("settle_ns" in figures)
    figures["kp"] = rtl_track(log)["kp"]
    return figures, cpu


# TRANSISTOR CHECK
# Ten reference cycles with every block as transistors, from the synchronous start at
# the code of the settled loop. The first feedback edge lands where the start delays
# put it, and the filter must move the code the way that pulls it back.
def transistor_check(setup, band, fine, counts, request_edge):
    vdd = setup["vdd"]
    # The reset is released before reference edge 0 here, so the request rises on edge
    # request_edge - 1 and the DCO starts one edge later.
    cycles = int(request_edge) + 1 + CHECK_CYCLES + 1
    _, cpu = run_spice(setup, "check", transistor_deck(setup, band, fine, counts, cycles, lambda cycle: 0.0))
    waves = waveform.read_wrdata(setup["folder"] / "loop_waves.txt")
    time = waves["time"]
    reference = edges_of(waves, "v(xa.ref_tdc)", vdd)
    feedback = edges_of(waves, "v(div_clk)", vdd)
    dco = edges_of(waves, "v(xa.dco_clk)", vdd)
    if len(feedback) < CHECK_CYCLES:
        raise BenchError(f"the transistor check gave {len(feedback)} divider edges")

    # DCO edges in each divider period
    counts = loop_measure.edges_per_period(dco, feedback)
    count_ok = int(all(count == DIVIDE for count in counts))

    # A lagging feedback edge must raise the code and a leading one lower it, and the
    # error must shrink
    _, errors = loop_measure.phase_errors(reference[reference > feedback[0] - 0.5 / REF_HZ], feedback)
    code = waveform.column(waves, "v(fine_code)")
    code_end = float(code[-1])
    correction_ok = int(loop_measure.correction_right(fine, code_end, errors[0], errors[-1]))
    window = feedback[-1] - 3 / REF_HZ
    analog_mw = power.supply_power_mw(
        time, [(vdd, waveform.column(waves, "i(vdd)")), (setup["vdda"], waveform.column(waves, "i(vdda)"))], start=window)

    print(f"check_count_min = {min(counts)}")
    print(f"check_count_max = {max(counts)}")
    print(f"check_count_ok = {count_ok}")
    print(f"check_fine_start = {fine}")
    print(f"check_fine_end = {code_end:.1f}")
    print(f"check_error_first_ps = {errors[0] * 1e12:.1f}")
    print(f"check_error_last_ps = {errors[-1] * 1e12:.1f}")
    print(f"check_correction_ok = {correction_ok}")
    print(f"analog_power_mw = {analog_mw:.3f}")
    return count_ok and correction_ok, cpu


def main():
    setup = environment()
    link_image(setup)
    full = "--full" in sys.argv[1:]

    band, fine, gain, fine_exact = choose_preset(setup)
    tau, retime_delay = tdc_step(setup)
    dco_delay, first_edge, div_delay = start_delays(setup)
    low_hz = TARGET_HZ + gain * (FINE_LOW - fine_exact)
    counts = block_counts(1 / (RING_PERIOD_STEPS * tau), low_hz, low_hz + gain * (FINE_HIGH - FINE_LOW))

    # Where the first feedback edge lands against the next reference edge
    dco_period = 1 / (gain * (fine - fine_exact) + TARGET_HZ)
    start_offset = retime_delay + dco_delay + (first_edge - 1) * dco_period + div_delay - 1 / REF_HZ
    start_offset -= round(start_offset * REF_HZ) / REF_HZ
    print(f"retime_delay_ps = {retime_delay * 1e12:.1f}")
    print(f"start_offset_fit_ps = {start_offset * 1e12:.1f}")
    print(f"dco_start_delay_ps = {dco_delay * 1e12:.1f}")
    print(f"div_first_edge = {first_edge}")
    print(f"div_delay_ps = {div_delay * 1e12:.1f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"kdco_khz_per_lsb = {gain / 1e3:.4g}")
    print(f"tau_ps = {tau * 1e12:.4g}")
    print(f"ring_count = {counts['ring']}")
    print(f"gain_low_count = {counts['low']}")
    print(f"gain_high_count = {counts['high']}")

    if full:
        full_loop(setup, band, fine, counts, tau)
        return

    figures, settle_cpu = settling_run(setup, band, fine, fine_exact, gain, tau, counts,
                                       retime_delay + dco_delay, first_edge, div_delay)
    print(f"kp_code = {figures['kp']}")
    checked, check_cpu = transistor_check(setup, band, round(figures["fine_final"]), counts, figures["request_edge"])
    print(f"settle_lock = {figures['lock']:g}")
    print(f"settle_settled = {figures['settled']}")
    print(f"lock = {int(figures['lock'] == 1 and figures['settled'] == 1 and checked)}")
    if figures["settled"]:
        print(f"settle_ns = {figures['settle_ns']:g}")
    print(f"phase_error_ps = {figures['phase_error_ps']:g}")
    print(f"f_out_mhz = {figures['f_out_mhz']:g}")
    print(f"settle_fine_final = {figures['fine_final']:g}")
    print(f"settle_cpu_s = {settle_cpu:.1f}")
    print(f"check_cpu_s = {check_cpu:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
