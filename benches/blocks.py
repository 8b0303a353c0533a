#!/usr/bin/env python3
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, clock, waveform  # noqa: E402
from measure import blocks as block_measure  # noqa: E402
from measure import dco_start, dco_transient  # noqa: E402
from measure import loop as loop_measure  # noqa: E402
from measure import tdc as tdc_measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import fine_lines  # noqa: E402

# SETTINGS
REF_HZ = 100e6
DIVIDE = 10
TARGET_HZ = DIVIDE * REF_HZ
FINE_FULL = 2047
BANDS = 16
FINE_POINTS = (0, 256, 1024, 1792, 2047)
STEPS_PER_DCO_CYCLE = 50
TEMPERATURES = (-40, 27, 105)
PRESCALE = 32
# ngspice processes at once: the two halves of the band table and the TDC run go together
PARALLEL_RUNS = int(os.environ.get("IGLA_PARALLEL_RUNS", 3))

# Ring period in TDC steps, not 18, because the mux path is slower than a line stage.
# The committed parameter sets were made with 21.9, the schematic core's ratio, so the
# characterisation keeps it until they are made again; the drawn core gives 21.41 to
# 21.74 over the corners (tdc bench, extracted), and the logic's RING_STEPS holds 21.55.
RING_PERIOD_STEPS = 21.9

# DCO edge windows, rising edges counted from 1 after dco_start. The band table uses
# a short window and the points about the lock codes a longer one, and both are scaled
# to the steady period by runs long enough to settle. The points about the lock codes
# take a line through all 17 edges of their window: at the fixed step each edge carries
# about 1 ps of timing error, and over 4 periods that read 1 tracking LSB at fast.
SWEEP_WINDOW = (3, 5)
LOCAL_WINDOW = (5, 21)
START_PERIODS = 24
STEADY_TOLERANCE = 1e-3
LOCAL_SPAN = 64
STEP_MARGIN = 1.05
STOP_MARGIN = 1.1
LOCAL_STEP_MARGIN = 1.15
TEMPERATURE_MARGIN = 1.3

# A run ends at the time its last edge is expected, from the runs before it, plus 3 %.
# A band point scales the same code in the band before by the change at the code before
# (within 1 % at tt and fast), and a point about a lock code scales the point before by
# its code step and temperature change.
REACH_MARGIN = 1.03
CODE_SLOWING = 4e-4
TEMPERATURE_SLOWING = 1.06
PROBE_STEP = 10e-12
PROBE_LENGTH = 8e-9

# DCO transient at the N = 10 lock code: the drift over the first reference cycles
# after a start, then an acquisition step up and back down, each held long enough to
# settle, then a tracking step up and back down
DRIFT_CYCLES = 20
STEP_LSB = 8
STEP_HOLD_CYCLES = 5
RESPONSE_PERIODS = 30
BASELINE_PERIODS = 20
SETTLED_PERIODS = 10
LOGIC_DELAY = 0.5e-9
PIN_EDGE = 20e-12
LINE_DELAY = 0.5e-9    # the lines after the div_clk edge that takes them
FLOP_PATH = 32e-12     # input bridge, flop output and half the output edge
DRIFT_FROM_CYCLE = 2   # start_drift_max_ppm counts from the third cycle

# Code changes: the phase each costs beyond an instant step. Every change is held for
# CHANGE_HOLD_CYCLES, its first SETTLE_PERIODS DCO periods are left to the response,
# and the edges after them give the new phase. The segment lines lag the binary lines
# by SEGMENT_SKEW (the skew the layout keeps), and a second carries run, beside the
# first, has the binary lines late at the ends and the middle of the span. The carries
# are fixed codes, so they run in the lock band at whatever frequency that band gives
# there. The segment carry nearest the lock code is added. The model takes the nominal
# order alone, so the model bench leaves the binary-late run out, and the lean form runs
# the carry nearest the lock code alone, in the nominal order, since the loop bench needs
# no more.
CHANGE_HOLD_CYCLES = 3
SETTLE_PERIODS = 8
SEGMENT_SKEW = 100e-12
CARRIES = (128, 192, 1024, 1664, 1856)
BINARY_LATE_CARRIES = (128, 1024, 1856)
CARRY_FIRST_CYCLE = 5
NOMINAL_ORDER = "segments_late"
ORDERS = (NOMINAL_ORDER, "binary_late")

# Timing of the DCO decks
REQUEST_AT = 0.05e-9
START_EDGE_AT = 0.35e-9
BIAS_RUN = 1e-6
BIAS_STEP = 1e-9
BIAS_SHARE = 0.02

# TDC sweep, in TDC steps of phase (t_div - t_ref). The walk is a grid of 62 phases
# from -6.5 to +6.5 steps, of which only those within reach of a threshold are run. The
# expected thresholds hold the offset of the drawn core (about two steps behind zero
# phase), and cover tt, slow and fast to within a grid step.
TDC_REF_START = 2e-9
TDC_SATURATED = 7.5
TDC_SPAN = 6.5
TDC_SWEEP_CYCLES = 62
TDC_EXPECTED = (5.36, 4.17, 2.97, 2.13, 0.96, 0.12, -1.01, -1.83)
TDC_REACH = 0.6
TDC_RING_EDGES = (5, 15)
TDC_STEP = 500e-12

SOURCES = ["dco.sp", "div.sp", "tdc.sp", "presc.sp", "igla_analog.sp"]
CODE_PINS = ["div_n0", "div_n1", "div_n2", "div_n3", "band0", "band1", "band2", "band3"] + fine_lines.PINS
DCO_PINS = "band0 band1 band2 band3 " + " ".join(fine_lines.PINS)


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


# SHARED RUNS
# The model and loop benches characterise the blocks at the same corner with many of the
# same decks. A deck marked shared runs once in a folder beside the benches' folders of
# one signoff run, keyed by its name, its body and the contents of the header, the cells
# and the block sources that it includes; a bench that asks for it while another runs it
# waits, and then copies its output files. A folder outside a signoff run's layout
# (OUT/spec/BENCH/CORNER) shares nothing.
SHARED_FOLDER = "shared_runs"


def shared_root(setup):
    folder = setup["folder"].resolve()
    if len(folder.parents) < 3 or folder.parent.parent.name != "spec":
        return None
    return folder.parents[2] / SHARED_FOLDER


def deck_key(setup, name, body):
    digest = hashlib.sha256()
    digest.update(f"{name}\n{body}\n".encode())
    for path in [setup["header"], setup["netlist"]] + [ROOT / "spice" / source for source in SOURCES]:
        # Comment lines name the bench that wrote the file
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode())
    return digest.hexdigest()[:24]


def run_spice(setup, name, body, shared=False):
    root = shared_root(setup) if shared else None
    if root is None:
        return run_spice_in(setup, setup["folder"], name, body)
    root.mkdir(exist_ok=True)
    key = deck_key(setup, name, body)
    place = root / key
    with open(root / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = place / "done.json"
        if done.is_file():
            # The CPU time is counted by the bench that ran it
            record = json.loads(done.read_text())
            cpu = 0.0
            setup.setdefault("shared", []).append(f"{name} ({record['bench']}, {record['cpu_s']:.0f} CPU-s)")
        else:
            # A folder without its record is what a run that failed or was stopped left
            shutil.rmtree(place, ignore_errors=True)
            place.mkdir()
            _, cpu = run_spice_in(setup, place, name, body)
            done.write_text(json.dumps({"bench": setup["folder"].parent.name, "cpu_s": cpu}) + "\n")
        for path in place.iterdir():
            if path != done:
                shutil.copy2(path, setup["folder"] / path.name)
    return (setup["folder"] / f"{name}.log").read_text(), cpu


def run_spice_in(setup, folder, name, body):
    includes = "\n".join(f".include {ROOT / 'spice' / source}" for source in SOURCES)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* IGLA {name}\n.include {setup['header']}\n.include {setup['netlist']}\n{includes}\n{body}\n.end\n")
    log_path = folder / f"{name}.log"

    # The run is reaped here so that its own CPU time is known when runs overlap
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log = log_path.read_text()
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if process.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {name} (exit {process.returncode}): {'; '.join(problems[:3])}")
    return log, cpu


def code_sources(values, vdd):
    lines = []
    for pin in CODE_PINS:
        lines.append(f"v_{pin} {pin} 0 {vdd if values.get(pin) else 0}")
    return "\n".join(lines)


def code_bits(band, fine, divide):
    bits = {f"div_n{bit}": (divide >> bit) & 1 for bit in range(4)}
    bits |= {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    bits |= fine_lines.levels(fine)
    return bits


def edges_of(waves, name, vdd):
    return clock.rising_edges(waves["time"], waveform.column(waves, name), 0.5 * vdd)


# DCO PRESET
# A band search and a gain measurement on the DCO, with the real bias, divider and
# output buffer around it as in the loop. They stand in for the sequencer's own.

def dco_deck(vdd, control):
    lines = [
        "vdd VDD 0 {vdd}",
        "vdda VDDA 0 {vdda}",
        f"vbias_en bias_en 0 {vdd}",
        f"vdco_en dco_en 0 {vdd}",
        "vstart start_src 0 pwl(0 0 1n 0 1.05n {vdd})",
        "rstart start_src dco_start 1k",
        f"vout_en out_en 0 {vdd}",
        "vdiv_rst div_rst 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)",
        "xbias bias_en ibias VDDA 0 bias",
        f"xdco ibias dco_en dco_start {DCO_PINS} dco_clk VDDA VDD 0 dco",
        "xdiv dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD 0 div",
        "xload div_clk 0 0 VDD VDD div_load sky130_fd_sc_hd__inv_2",
        "cload_div div_load 0 2f",
        "xoutbuf dco_clk out_en CLK_OUT VDD 0 outbuf",
        "cout CLK_OUT 0 200f",
        code_sources(code_bits(0, 0, DIVIDE), vdd),
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ]
    return "\n".join(lines + control + [".endc"])


def set_code(prefix, bits, value_name, vdd):
    # ngspice's control language has no bit operators, so each bit is peeled off in turn
    lines = [f"let rest = {value_name}"]
    for bit in range(bits - 1, -1, -1):
        lines += [
            f"let level = floor(rest / {2 ** bit})",
            f"let rest = rest - level * {2 ** bit}",
            f"let volts = level * {vdd}",
            f"alter v_{prefix}{bit} dc = $&volts",
        ]
    return lines


def set_fine(value_name, vdd):
    # the fine lines of a code held in a control-language vector
    lines = [f"let rest = {value_name} % {fine_lines.SEGMENT_WEIGHT}"]
    for bit in range(fine_lines.BITS - 1, -1, -1):
        lines += [
            f"let level = floor(rest / {2 ** bit})",
            f"let rest = rest - level * {2 ** bit}",
            f"let volts = level * {vdd}",
            f"alter v_fine{bit} dc = $&volts",
            f"let volts = {vdd} - volts",
            f"alter v_fine{bit}_b dc = $&volts",
        ]
    for index in range(1, fine_lines.SEGMENTS + 1):
        lines += [
            f"let volts = (floor({value_name} / {fine_lines.SEGMENT_WEIGHT}) >= {index}) * {vdd}",
            f"alter v_seg{index} dc = $&volts",
            f"let volts = {vdd} - volts",
            f"alter v_seg{index}_b dc = $&volts",
        ]
    return lines


def measure_frequency(name, vdd):
    return [
        "tran 10p 18n",
        f"meas tran t_first when v(dco_clk)={0.5 * vdd:g} rise=2",
        f"meas tran t_last when v(dco_clk)={0.5 * vdd:g} rise=6",
        f"let {name} = 4 / (t_last - t_first)",
    ]


def choose_preset(setup):
    vdd = setup["vdd"]
    # ngspice reloads the circuit on reset, which undoes every alter, so the whole
    # code is set again after each reset
    control = [f"let target = {TARGET_HZ:g}", "let band = 0", "let fine_code = 1024"]

    # Successive approximation: keep a band bit while the band still runs fast
    for bit in (8, 4, 2, 1):
        control += ["reset", f"let trial = band + {bit}"]
        control += set_fine("fine_code", vdd) + set_code("band", 4, "trial", vdd)
        control += measure_frequency("f_trial", vdd)
        control += ["echo \"dco_search $&trial $&f_trial\"", "if f_trial >= target", "let band = trial", "end"]

    # The band found and the next slower one are both candidates
    for offset in (0, 1):
        control += ["reset", f"let trial = band + {offset}", "if trial > 15", "let trial = 15", "end"]
        control += set_fine("fine_code", vdd) + set_code("band", 4, "trial", vdd)
        control += measure_frequency(f"f_middle{offset}", vdd)
        control += [f"echo \"dco_candidate $&trial $&f_middle{offset}\""]

    log, _ = run_spice(setup, "dco_search", dco_deck(vdd, control))
    candidates = {int(band): float(hertz) for band, hertz in re.findall(r"^dco_candidate (\d+) (\S+)", log, re.M)}
    if not candidates:
        raise BenchError("the band search gave no frequency")
    band = min(candidates, key=lambda one: abs(candidates[one] - TARGET_HZ))

    # Gain at 1/8 and 7/8 of the fine scale, then the preset by interpolation
    low, high = 256, 1792
    control = [f"let band_code = {band}"]
    for code in (low, high):
        control += ["reset", f"let fine_code = {code}"]
        control += set_code("band", 4, "band_code", vdd) + set_fine("fine_code", vdd)
        control += measure_frequency("f_gain", vdd)
        control += [f"echo \"dco_gain {code} $&f_gain\""]
        if code == low:
            control += ["set wr_singlescale", "set wr_vecnames", "wrdata start_waves.txt v(dco_start) v(dco_clk) v(div_clk)"]
    log, _ = run_spice(setup, "dco_gain", dco_deck(vdd, control))
    ends = {int(code): float(hertz) for code, hertz in re.findall(r"^dco_gain (\d+) (\S+)", log, re.M)}
    if set(ends) != {low, high}:
        raise BenchError("the gain measurement gave no frequency")
    gain = (ends[high] - ends[low]) / (high - low)
    if gain <= 0:
        raise BenchError(f"band {band}: the DCO slows as the fine code rises")
    fine = round(low + (TARGET_HZ - ends[low]) / gain)
    if not 0 <= fine <= FINE_FULL:
        raise BenchError(f"band {band}: {TARGET_HZ / 1e6:.0f} MHz needs fine code {fine}")
    return band, fine, gain, low + (TARGET_HZ - ends[low]) / gain


def start_delays(setup):
    # The first divider edge follows a whole number of DCO edges after the start.
    # That number and the divider's latency are taken from the edges themselves, the
    # latency being what is left after the last DCO edge before the divider edge.
    vdd = setup["vdd"]
    waves = waveform.read_wrdata(setup["folder"] / "start_waves.txt")
    start = edges_of(waves, "v(dco_start)", vdd)
    dco = edges_of(waves, "v(dco_clk)", vdd)
    divider = edges_of(waves, "v(div_clk)", vdd)
    if not len(start) or not len(divider) or not len(dco) or dco[0] > divider[0]:
        raise BenchError("the start of the DCO and divider was not seen")
    index, latency = loop_measure.first_edge(start[0], dco, divider[0])
    return dco[0] - start[0], index, latency


# TDC STEP
def tdc_step(setup):
    vdd = setup["vdd"]
    body = "\n".join([
        "vdd VDD 0 {vdd}",
        f"vtdc_en tdc_en 0 {vdd}",
        f"vcal_en cal_en 0 {vdd}",
        "* The request rises after the operating point, which clears the retimer",
        "vreq req 0 pwl(0 0 1n 0 1.1n {vdd})",
        "vdiv div_src 0 0",
        "rdiv div_src div_clk 1k",
        "vref ref_src 0 pwl(0 0 3n 0 3.2n {vdd})",
        "rref ref_src ref_tdc 1k",
        "xtdc div_clk ref_tdc tdc_en cal_en req q0 q1 q2 q3 q4 q5 q6 q7 ring_clk dco_start VDD 0 tdc",
        "xpresc ring_clk cal_en presc_clk VDD 0 presc",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "tran 5p 12n",
        f"meas tran t_first when v(ring_clk)={0.5 * vdd:g} rise=5",
        f"meas tran t_last when v(ring_clk)={0.5 * vdd:g} rise=15",
        f"meas tran t_retime trig v(ref_tdc) val={0.5 * vdd:g} rise=1 targ v(dco_start) val={0.5 * vdd:g} rise=1",
        "let ring_hz = 10 / (t_last - t_first)",
        "echo \"ring_hz $&ring_hz\"",
        "echo \"retime_s $&t_retime\"",
        ".endc",
    ])
    log, _ = run_spice(setup, "tdc_ring", body)
    ring = re.search(r"^ring_hz (\S+)", log, re.M)
    retime = re.search(r"^retime_s (\S+)", log, re.M)
    if not ring or not retime:
        raise BenchError("the TDC ring did not oscillate, or the start retimer did not fire")
    return 1 / (RING_PERIOD_STEPS * float(ring[1])), float(retime[1])


# DCO RUNS
# The DCO with its bias, started by the start retimer, loaded by the divider (with the
# TDC mux and the logic pin behind it) and by the output buffer into 200 fF. Each
# point is one transient from the operating point, so every point starts alike.

def oscillator_deck(setup, divide, control, codes=None):
    vdd = setup["vdd"]
    lines = [
        "* SUPPLIES",
        "vdd VDD 0 {vdd}",
        "vdda VDDA 0 {vdda}",
        "",
        "* BIAS",
        f"vbias_en bias_en 0 pwl(0 {vdd} 1 {vdd})",
        "xbias bias_en ibias_out VDDA 0 bias",
        "vsense_bias ibias_out ibias 0",
        "cw_ibias ibias 0 5f",
        "",
        "* START",
        "* The request rises after the operating point, which clears the retimer.",
        f"vreq req_src 0 pwl(0 0 {REQUEST_AT:g} 0 {REQUEST_AT + 50e-12:g} {vdd})",
        "rreq req_src dco_start_req 2k",
        f"vref ref_src 0 pwl(0 0 {START_EDGE_AT:g} 0 {START_EDGE_AT + 200e-12:g} {vdd})",
        "rref ref_src ref_tdc 1k",
        "xstart ref_tdc dco_start_req dco_start VDD 0 start_retimer",
        "cw_dco_start dco_start 0 5f",
        "",
        "* DCO",
        f"vdco_en dco_en 0 {vdd}",
        f"xdco ibias dco_en dco_start {DCO_PINS}",
        "+ dco_clk VDDA VDD 0 dco",
        "cw_dco_clk dco_clk 0 10f",
        "",
        "* DIVIDER",
        "* div_rst is released one reference cycle ahead of the start in the loop, so here before it.",
        f"vdiv_rst rst_src 0 pwl(0 {vdd} {REQUEST_AT:g} {vdd} {REQUEST_AT + 50e-12:g} 0)",
        "rdiv_rst rst_src div_rst 2k",
        "xdiv dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD 0 div",
        "xmux_in div_clk 0 0 VDD VDD mux_load sky130_fd_sc_hd__inv_2",
        "xdiv_pin div_clk 0 0 VDD VDD div_load sky130_fd_sc_hd__inv_1",
        "cw_div_clk div_clk 0 8f",
        "",
        "* OUTPUT",
        f"vout_en out_en 0 {vdd}",
        "xoutbuf dco_clk out_en CLK_OUT VDD 0 outbuf",
        "cout CLK_OUT 0 200f",
        "",
        "* CODES",
        code_sources(code_bits(0, 0, divide), vdd) if codes is None else codes,
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    return "\n".join(lines + control + [".endc"])


def code_alters(band, fine, vdd):
    bits = code_bits(band, fine, 0)
    return [f"alter v_{pin} dc = {vdd if bits[pin] else 0}" for pin in CODE_PINS[4:]]


def point_name(run, band, fine, temperature=None):
    return f"{run}_b{band}_f{fine}" + ("" if temperature is None else f"_t{temperature:+d}")


def tracked_points(run, points, vdd, last_edge, step=None, first_edge=None, start_code=None):
    # Each transient is sized from the period of the point before it, so the points
    # of a band go from fast to slow. The first point of a band follows the first
    # point of the band before, which is faster. A held code at another temperature
    # may be faster, so it gets a finer step. A fixed step keeps the time grids of
    # neighbouring codes alike, so that their numerical errors cancel in a carry.
    control = []
    for index, (band, fine, temperature) in enumerate(points):
        edge = first_edge if index == 0 and first_edge else last_edge
        control += code_alters(band, fine, vdd)
        margin = STEP_MARGIN
        if temperature is not None:
            control.append(f"option temp={temperature}")
            margin = TEMPERATURE_MARGIN
        new_band = index > 0 and band != points[index - 1][0]
        own_step = f"let step = period / {STEPS_PER_DCO_CYCLE * margin:g}"
        control += [
            "let period = $band_period_text" if new_band else "let period = $period_text",
            own_step if step is None or temperature is not None else f"let step = {step:.5e}",
            stop_line(points, index, edge, margin, step is None, start_code),
            "tran $&step $&stop",
            f"wrdata {point_name(run, band, fine, temperature)}.txt v(dco_start) v(dco_clk)",
        ] + period_from(edge, vdd, reach=(last_edge, reach_name(band, fine, temperature)))
        if index == 0 or new_band:
            control.append("set band_period_text = \"$period_text\"")
    return control


def reach_name(band, fine, temperature=None):
    # ngspice variable names take no sign, so a point at another temperature is not named
    return f"reach_b{band}_f{fine}" if temperature is None else None


def stop_line(points, index, edge, margin, sweep, start_code=None):
    band, fine, temperature = points[index]
    fines = [other for other_band, other, _ in points if other_band == band]
    bands = sorted({other_band for other_band, _, _ in points})
    start = f"{START_EDGE_AT:g}"

    def elapsed(other_band, other_fine):
        return f"($reach_b{other_band}_f{other_fine} - {start})"

    if sweep and index > 0:
        position = fines.index(fine)
        if position > 0 and band - 1 in bands:
            before = fines[position - 1]
            return (f"let stop = {start} + {elapsed(band - 1, fine)} * {elapsed(band, before)} / "
                    f"{elapsed(band - 1, before)} * {REACH_MARGIN:g}")
        if position == 0 and band - 2 in bands:
            return (f"let stop = {start} + {elapsed(band - 1, fine)} * {elapsed(band - 1, fine)} / "
                    f"{elapsed(band - 2, fine)} * {REACH_MARGIN:g}")
    if not sweep and (index > 0 or start_code is not None):
        code_before, temperature_before = (points[index - 1][1:] if index > 0 else (start_code, None))
        ratio = REACH_MARGIN * (1 + CODE_SLOWING * max(0, code_before - fine))
        if temperature != temperature_before:
            ratio *= TEMPERATURE_SLOWING
        return f"let stop = {start} + ($reach_text - {start}) * {ratio:.6g}"
    return f"let stop = {start} + period * ({edge} + 0.5) * {STOP_MARGIN * margin:g}"


def period_from(last_edge, vdd, scale=1.0, reach=None):
    # destroy all drops every vector, so the period and the time of the last edge
    # needed are kept as string variables
    lines = [
        f"meas tran edge_a when v(dco_clk)={0.5 * vdd:g} rise={last_edge - 1}",
        f"meas tran edge_b when v(dco_clk)={0.5 * vdd:g} rise={last_edge}",
        f"let period = {scale:g} * (edge_b - edge_a)",
        "set period_text = \"$&period\"",
    ]
    if reach is not None:
        edge, name = reach
        lines += [f"meas tran reach when v(dco_clk)={0.5 * vdd:g} rise={edge}", "set reach_text = \"$&reach\""]
        if name:
            lines.append(f"set {name} = \"$&reach\"")
    return lines + ["destroy all"]


def probe_period(vdd):
    # A first rough period at a step fine enough for the fastest DCO expected. The
    # first periods after a start are long, so it is shortened by a tenth.
    return [f"tran {PROBE_STEP:g} {START_EDGE_AT + PROBE_LENGTH:g}"] + period_from(2, vdd, 0.9)


def point_frequency(setup, name, window, fit=False):
    vdd = setup["vdd"]
    waves = waveform.read_wrdata(setup["folder"] / f"{name}.txt")
    start = edges_of(waves, "v(dco_start)", vdd)
    if not len(start):
        raise BenchError(f"{name}: dco_start never rose")
    reading = block_measure.fitted_frequency if fit else block_measure.window_frequency
    return reading(start[0], edges_of(waves, "v(dco_clk)", vdd), *window)


def sweep_run(setup, name, bands):
    # The first point runs to the steady period, which scales the window of the others
    points = [(band, fine, None) for band in bands for fine in sorted(FINE_POINTS, reverse=True)]
    control = code_alters(*points[0][:2], setup["vdd"]) + probe_period(setup["vdd"])
    control += tracked_points(name, points, setup["vdd"], SWEEP_WINDOW[1], first_edge=START_PERIODS)
    _, cpu = run_spice(setup, name, oscillator_deck(setup, DIVIDE, control), shared=True)
    frequencies = {(band, fine): point_frequency(setup, point_name(name, band, fine), SWEEP_WINDOW) for band, fine, _ in points}

    first = waveform.read_wrdata(setup["folder"] / f"{point_name(name, *points[0][:2])}.txt")
    start = edges_of(first, "v(dco_start)", setup["vdd"])
    if not len(start):
        raise BenchError(f"{name}: dco_start never rose")
    dco = edges_of(first, "v(dco_clk)", setup["vdd"])
    _, steady = block_measure.start_periods(start[0], dco, DIVIDE, STEADY_TOLERANCE)
    anchor = {"steady_hz": 1 / steady, "sweep_ratio": block_measure.window_ratio(start[0], dco, *SWEEP_WINDOW, DIVIDE)}
    return frequencies, anchor, cpu


def local_codes(lock_code):
    centre = round(lock_code)
    carries = block_measure.tracking_carries(centre, FINE_FULL)
    codes = {min(max(centre + offset, 0), FINE_FULL) for offset in (-LOCAL_SPAN, LOCAL_SPAN)}
    for carry in carries + [mid_carry()]:
        codes |= set(block_measure.carry_codes(carry))
    return sorted(codes, reverse=True), carries


def mid_carry():
    return (FINE_FULL + 1) // 2


def local_run(setup, name, divide, band, lock_code, codes, held_code=None):
    # Bias start first when a held code is given, with the DCO stopped by a low request
    vdd = setup["vdd"]
    control = []
    if held_code is not None:
        control += [
            f"alter @vbias_en[pwl] = [ 0 0 {START_EDGE_AT:g} 0 {START_EDGE_AT + 200e-12:g} {vdd} {BIAS_RUN:g} {vdd} ]",
            f"alter @vreq[pwl] = [ 0 0 {BIAS_RUN:g} 0 ]",
            f"tran {BIAS_STEP:g} {BIAS_RUN:g}",
            "wrdata bias_start.txt v(bias_en) i(vsense_bias)",
            "destroy all",
            f"alter @vbias_en[pwl] = [ 0 {vdd} 1 {vdd} ]",
            f"alter @vreq[pwl] = [ 0 0 {REQUEST_AT:g} 0 {REQUEST_AT + 50e-12:g} {vdd} ]",
        ]

    # Start at the lock code, long enough for the steady period
    period = 1 / (divide * REF_HZ)
    control += code_alters(band, round(lock_code), vdd)
    control += [
        f"tran {period / (STEPS_PER_DCO_CYCLE * STEP_MARGIN):.4e} {START_EDGE_AT + (START_PERIODS + 2) * period * 1.1:.4e}",
        f"wrdata {name}_start.txt v(dco_start) v(dco_clk) v(div_clk)",
    ] + period_from(START_PERIODS, vdd, reach=(LOCAL_WINDOW[1], None))

    # Points about the lock code from fast to slow, then the held code at each temperature
    points = [(band, code, None) for code in sorted(codes, reverse=True)]
    if held_code is not None:
        points += [(band, held_code, temperature) for temperature in TEMPERATURES]
    step = period / (STEPS_PER_DCO_CYCLE * LOCAL_STEP_MARGIN)
    control += tracked_points(name, points, vdd, LOCAL_WINDOW[1], step=step, start_code=round(lock_code))
    return run_spice(setup, name, oscillator_deck(setup, divide, control), shared=True)


def start_figures(setup, name, divide):
    vdd = setup["vdd"]
    waves = waveform.read_wrdata(setup["folder"] / f"{name}_start.txt")
    start = edges_of(waves, "v(dco_start)", vdd)
    dco = edges_of(waves, "v(dco_clk)", vdd)
    divider = edges_of(waves, "v(div_clk)", vdd)
    if not len(start) or not len(divider):
        raise BenchError(f"{name}: the start of the DCO and divider was not seen")
    dco = block_measure.edges_after(start[0], dco)
    periods, steady = block_measure.start_periods(start[0], dco, divide, STEADY_TOLERANCE)
    first_edge, latency = loop_measure.first_edge(start[0], dco, divider[0])
    return {
        "delay": float(dco[0] - start[0]),
        "periods": periods,
        "steady_hz": 1 / steady,
        "first_edge": first_edge,
        "latency": float(latency),
        "sweep_ratio": block_measure.window_ratio(start[0], dco, *SWEEP_WINDOW, divide),
        "local_ratio": block_measure.window_ratio(start[0], dco, *LOCAL_WINDOW, divide, fit=True),
    }


# DCO TRANSIENT
# The fine lines come from flops taken by div_clk, whose outputs change LINE_DELAY after
# the feedback edge, where the logic's outputs change in lock, and reach the pins through
# 2 kOhm. So a code change meets the DCO at the phase of its cycle that the loop gives.
# Each change is set ahead of the edge that takes it, and a stamp flop on the same edge
# marks the instant of every change.

def set_wave(times, levels, vdd):
    points = [f"0 {vdd * levels[0]:g}"]
    for index in range(1, len(times)):
        if levels[index] != levels[index - 1]:
            time = times[index]
            points += [f"{time:.6e} {vdd * levels[index - 1]:g}", f"{time + PIN_EDGE:.6e} {vdd * levels[index]:g}"]
    return " ".join(points)


def stepped_codes(band, divide, changes, vdd, late=None):
    # changes are (time, code); late names the group of lines ("segments" or "binary")
    # that switches SEGMENT_SKEW after the other
    fixed = code_bits(band, 0, divide)
    lines = [f"v_{pin} {pin} 0 {vdd if fixed[pin] else 0}" for pin in CODE_PINS if pin not in fine_lines.PINS]
    times = [change[0] for change in changes]
    segment_pins = set(fine_lines.SEGMENT_LINES) | {f"{pin}_b" for pin in fine_lines.SEGMENT_LINES}
    clocked = []
    for pin in fine_lines.PINS:
        levels = [fine_lines.levels(change[1])[pin] for change in changes]
        if len(set(levels)) == 1:
            lines += [f"v_{pin} {pin}_src 0 {vdd * levels[0]:g}", f"r_{pin} {pin}_src {pin} 2k"]
            continue
        timing = "late" if late == ("segments" if pin in segment_pins else "binary") else "early"
        lines += [
            f"v_{pin} {pin}_set 0 pwl({set_wave(times, levels, vdd)})",
            f"a_{pin} {pin}_d clock_d NULL NULL {pin}_q {pin}_qn line_{timing}{levels[0]}",
            f"r_{pin} {pin}_src {pin} 2k",
        ]
        clocked.append(pin)

    # STAMP
    stamp = [index % 2 for index in range(len(changes))]
    lines += [
        f"v_stamp stamp_set 0 pwl({set_wave(times, stamp, vdd)})",
        "a_stamp stamp_d clock_d NULL NULL stamp_q stamp_qn line_early0",
        "r_stamp code_stamp 0 1meg",
    ]

    # BRIDGES
    inputs = [f"{pin}_set" for pin in clocked] + ["stamp_set", "div_clk"]
    outputs = [f"{pin}_d" for pin in clocked] + ["stamp_d", "clock_d"]
    lines += [f"a_to_logic [{' '.join(inputs)}] [{' '.join(outputs)}] to_logic",
              f"a_to_pins [{' '.join(f'{pin}_q' for pin in clocked)} stamp_q] "
              f"[{' '.join(f'{pin}_src' for pin in clocked)} code_stamp] to_pins",
              f".model to_logic adc_bridge in_low={0.5 * vdd:g} in_high={0.5 * vdd:g} rise_delay=10p fall_delay=10p",
              f".model to_pins dac_bridge out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} t_rise=20p t_fall=20p"]
    for timing, delay in (("early", LINE_DELAY), ("late", LINE_DELAY + SEGMENT_SKEW)):
        for level in (0, 1):
            lines.append(f".model line_{timing}{level} d_dff clk_delay={delay - FLOP_PATH:.4e} set_delay=10p "
                         f"reset_delay=10p rise_delay=10p fall_delay=10p ic={level}")
    return "\n".join(lines)


def held_code(lock_code):
    # Next to the lock code, with fine[3:0] at 3: the acquisition step of 8 then turns
    # fine3 on alone, and the tracking steps of 1 from it turn on fine2, fine1 or fine0,
    # each with the lines below it off
    return min(16 * (round(lock_code) // 16) + 3, FINE_FULL - 12)


TRACKING_STEPS = ((1, "tracking_fine2_up"), (0, "tracking_fine2_down"), (-1, "tracking_fine0_down"),
                  (-2, "tracking_fine1_down"), (-1, "tracking_fine1_up"), (0, "tracking_fine0_up"))


def step_times():
    # the times at which the codes are set, each taken by the next div_clk edge: the
    # acquisition step up and down, the tracking steps, and the end of the run
    up = START_EDGE_AT + DRIFT_CYCLES / REF_HZ + LOGIC_DELAY
    down = up + STEP_HOLD_CYCLES / REF_HZ
    tracking = [down + (STEP_HOLD_CYCLES + CHANGE_HOLD_CYCLES * index) / REF_HZ for index in range(len(TRACKING_STEPS))]
    return [up, down] + tracking + [tracking[-1] + (CHANGE_HOLD_CYCLES + 1) / REF_HZ]


def transient_changes(code):
    times = step_times()
    changes = [(0.0, code, None), (times[0], code + STEP_LSB, "acquisition_up"), (times[1], code, "acquisition_down")]
    return changes + [(time, code + offset, name) for time, (offset, name) in zip(times[2:], TRACKING_STEPS)]


def lock_carry(lock_code):
    segment = fine_lines.SEGMENT_WEIGHT
    return min(max(segment * round(lock_code / segment), segment), fine_lines.SEGMENTS * segment)


def carry_decks(lock_code, every_carry=True, binary_late=True):
    # deck name: (order, carries)
    if not every_carry:
        return {"carries": (NOMINAL_ORDER, [lock_carry(lock_code)])}
    decks = {"carries": (NOMINAL_ORDER, sorted(set(CARRIES) | {lock_carry(lock_code)}))}
    if binary_late:
        decks["carries_binary_late"] = ("binary_late", list(BINARY_LATE_CARRIES))
    return decks


def carry_changes(carries, order, row):
    # Each carry from the code below it, up and back down. The jump to the next carry is
    # not measured. A hold lasts CHANGE_HOLD_CYCLES divider cycles at the frequency that
    # the band table gives the carry, so that the slower codes keep their periods.
    late = "" if order == NOMINAL_ORDER else "_binary_late"
    time = START_EDGE_AT + CARRY_FIRST_CYCLE / REF_HZ + LOGIC_DELAY
    changes = [(0.0, carries[0] - 1, None)]
    for index, carry in enumerate(carries):
        hold = CHANGE_HOLD_CYCLES * DIVIDE / float(np.interp(carry, FINE_POINTS, row))
        if index:
            changes.append((time, carry - 1, None))
            time += hold
        changes.append((time, carry, f"carry{carry}_up{late}"))
        changes.append((time + hold, carry - 1, f"carry{carry}_down{late}"))
        time += 2 * hold
    return changes, time + 1 / REF_HZ


def dco_run(setup, name, band, changes, stop, late=None):
    period = 1 / TARGET_HZ
    control = [
        f"tran {period / (STEPS_PER_DCO_CYCLE * LOCAL_STEP_MARGIN):.4e} {stop:.6e}",
        f"wrdata {name}.txt v(dco_start) v(dco_clk) v(code_stamp)",
    ]
    deck = oscillator_deck(setup, DIVIDE, control, stepped_codes(band, DIVIDE, changes, setup["vdd"], late))
    _, cpu = run_spice(setup, name, deck, shared=True)
    return cpu


def transient_run(setup, name, band, lock_code):
    code = held_code(lock_code)
    return code, dco_run(setup, name, band, transient_changes(code), step_times()[-1])


def carry_run(setup, name, band, carries, order, row):
    changes, stop = carry_changes(carries, order, row)
    return dco_run(setup, name, band, changes, stop, "segments" if order == NOMINAL_ORDER else "binary")


def run_edges(setup, name, changes):
    # DCO edges after the start, and the instant at which each change reached the lines
    waves = waveform.read_wrdata(setup["folder"] / f"{name}.txt")
    vdd = setup["vdd"]
    start = edges_of(waves, "v(dco_start)", vdd)
    if not len(start):
        raise BenchError(f"{name}: dco_start never rose")
    stamp = waveform.column(waves, "v(code_stamp)")
    instants = np.sort(np.concatenate([clock.rising_edges(waves["time"], stamp, 0.5 * vdd),
                                       clock.rising_edges(waves["time"], vdd - stamp, 0.5 * vdd)]))
    planned = np.array([change[0] for change in changes[1:]])
    if len(instants) != len(planned):
        raise BenchError(f"{name}: {len(instants)} code changes reached the lines, {len(planned)} were set")
    if np.any(instants < planned + LINE_DELAY):
        raise BenchError(f"{name}: a code change reached the lines before the div_clk edge that takes it")
    return start[0], block_measure.edges_after(start[0], edges_of(waves, "v(dco_clk)", vdd)), list(instants)


def window_hz(edges, low, high):
    inside = edges[(edges >= low) & (edges < high)]
    if len(inside) < 3:
        raise BenchError(f"{len(inside)} DCO edges from {low:g} to {high:g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def change_costs(edges, changes, instants, first_low, stop, order=NOMINAL_ORDER, response=(1.0,)):
    # Phase cost of each named change, and the part of it that the linear step
    # response does not give (the glitch that the model adds). Change k reached the
    # lines at instants[k - 1].
    results = []
    ends = list(instants) + [stop]
    for index in range(1, len(changes)):
        name = changes[index][2]
        if name is None:
            continue
        time, high = ends[index - 1], ends[index]
        low = time - (high - time)
        if index > 1:
            low = max(low, edges[edges >= ends[index - 2]][SETTLE_PERIODS])
        elif first_low is not None:
            low = max(low, first_low)
        cost = dco_transient.phase_cost(edges, time, low, high, SETTLE_PERIODS, pattern=DIVIDE)
        following = edges[edges >= time]
        hz_before = window_hz(edges, low, time)
        hz_after = window_hz(edges, following[SETTLE_PERIODS], high)
        partial = following[0] - time
        linear = dco_transient.linear_cost(response, hz_before, hz_after, partial)
        results.append({
            "name": name,
            "codes": [changes[index - 1][1], changes[index][1]],
            "order": order,
            "hz": [hz_before, hz_after],
            "partial_s": float(partial),
            "cost_s": cost,
            "glitch_s": cost - linear,
        })
    return results


def transient_figures(setup, name, code):
    changes = transient_changes(code)
    start, dco, instants = run_edges(setup, name, changes)

    # Steady period as the band table takes it, from the first START_PERIODS periods
    slow, steady = block_measure.start_periods(start, dco[:START_PERIODS + 1], DIVIDE, STEADY_TOLERANCE)
    drift = dco_transient.start_drift(start, dco, 1 / REF_HZ, DRIFT_CYCLES, steady, len(slow) - 1)

    # A code change slows the DCO for a few periods whichever way it goes, so the part
    # common to the steps up and down is split from the linear response
    up, down, track_up = instants[:3]
    rising, share_up = dco_transient.step_response(dco[dco < down], up, RESPONSE_PERIODS, BASELINE_PERIODS,
                                                   SETTLED_PERIODS)
    falling, share_down = dco_transient.step_response(dco[(dco >= up) & (dco < track_up)], down, RESPONSE_PERIODS,
                                                      BASELINE_PERIODS, SETTLED_PERIODS)
    linear, glitch = dco_transient.split_steps((rising, share_up), (falling, share_down))
    return {
        "cycle_s": 1 / REF_HZ,
        "start_drift": drift,
        "step_codes": [code, code + STEP_LSB],
        "step_share": [share_up, share_down],
        "step_response": linear,
        "step_glitch": glitch,
        "code_changes": change_costs(dco, changes, instants, None, step_times()[-1], response=linear),
    }


def carry_figures(setup, name, carries, order, row, response):
    changes, stop = carry_changes(carries, order, row)
    start, dco, instants = run_edges(setup, name, changes)
    return change_costs(dco, changes, instants, start + DRIFT_FROM_CYCLE / REF_HZ, stop, order, response)


def bias_start(setup):
    waves = waveform.read_wrdata(setup["folder"] / "bias_start.txt")
    enable = edges_of(waves, "v(bias_en)", setup["vdd"])
    if not len(enable):
        raise BenchError("bias_en never rose")
    current = waveform.column(waves, "i(vsense_bias)")
    return block_measure.settle_time(waves["time"], current, enable[0], BIAS_SHARE)


# WAKE FROM HELD GATES
# The DCO runs at the loop's held code from the DC operating point, then goes into a long
# standby as the sequencer takes it there (bias_en, dco_en and the start request low on one
# edge, the divider in reset) and wakes as WAKE and START restart it: bias_en and dco_en
# high, the divider released WAKE_RELEASE_CYCLES and the request raised a cycle later, and
# dco_start retimed on the next reference edge. In the standby the sequencer turns the bias
# and the DAC on for the last REFRESH_CYCLES of every REFRESH_PERIOD (igla_sequencer), and
# the wake comes just before the second refresh, so the held gates have drooped for a whole
# period after a refresh, their worst: every refresh ends on the same values, and at slow
# a wake before the sixth refresh read the same within 50 ppm in each cycle. Each reference cycle after
# the wake's start is read against the steady period before the standby.
REFRESH_PERIOD = 65536
REFRESH_CYCLES = 160
WAKE_BEFORE_CYCLES = 5
WAKE_STEADY_FROM = 3       # the cycles before the standby that give the steady period
WAKE_STANDBY = 2 * REFRESH_PERIOD / REF_HZ - 2e-6
WAKE_RELEASE_CYCLES = 33
WAKE_CYCLES = 10
WAKE_STANDBY_STEP = 5e-6    # largest step while the DCO is stopped
WAKE_SLOW_SHARE = 0.015


def wake_times():
    standby = START_EDGE_AT + WAKE_BEFORE_CYCLES / REF_HZ + LOGIC_DELAY
    wake = standby + WAKE_STANDBY
    release = wake + WAKE_RELEASE_CYCLES / REF_HZ
    start_edge = release + 2 / REF_HZ - LOGIC_DELAY
    return {"standby": standby, "wake": wake, "release": release, "request": release + 1 / REF_HZ,
            "start_edge": start_edge, "stop": start_edge + (WAKE_CYCLES + 1) / REF_HZ}


def refresh_times():
    # (on, off) of each refresh before the wake: on with the counter's next value at
    # REFRESH_PERIOD - REFRESH_CYCLES, off at its wrap
    times = wake_times()
    pulses, count = [], 1
    while times["standby"] + count * REFRESH_PERIOD / REF_HZ < times["wake"]:
        end = times["standby"] + count * REFRESH_PERIOD / REF_HZ
        pulses.append((end - REFRESH_CYCLES / REF_HZ, end))
        count += 1
    return pulses


def level_wave(changes, vdd):
    # a PWL through (time, level) changes with PIN_EDGE edges, from the first level at 0
    points = [f"0 {vdd * changes[0][1]:g}"]
    for (time, level), (_, before) in zip(changes[1:], changes[:-1]):
        points += [f"{time:.9e} {vdd * before:g}", f"{time + PIN_EDGE:.9e} {vdd * level:g}"]
    return " ".join(points)


def wake_deck(setup, band, code):
    vdd = setup["vdd"]
    times = wake_times()
    enable = [(0.0, 1), (times["standby"], 0)]
    for refresh in refresh_times():
        enable += [(refresh[0], 1), (refresh[1], 0)]
    enable.append((times["wake"], 1))
    request = [(0.0, 0), (REQUEST_AT, 1), (times["standby"], 0), (times["request"], 1)]
    reset = [(0.0, 1), (REQUEST_AT, 0), (times["standby"], 1), (times["release"], 0)]
    reference = [(0.0, 0), (START_EDGE_AT, 1), (START_EDGE_AT + 0.5 / REF_HZ, 0), (times["start_edge"], 1)]
    period = 1 / TARGET_HZ
    lines = [
        "* SUPPLIES",
        "vdd VDD 0 {vdd}",
        "vdda VDDA 0 {vdda}",
        "",
        "* SEQUENCE",
        f"ven_src en_src 0 pwl({level_wave(enable, vdd)})",
        "rbias_en en_src bias_en 2k",
        "rdco_en en_src dco_en 2k",
        "cw_bias_en bias_en 0 5f",
        "cw_dco_en dco_en 0 5f",
        f"vreq req_src 0 pwl({level_wave(request, vdd)})",
        "rreq req_src dco_start_req 2k",
        f"vref ref_src 0 pwl({level_wave(reference, vdd)})",
        "rref ref_src ref_tdc 1k",
        f"vdiv_rst rst_src 0 pwl({level_wave(reset, vdd)})",
        "rdiv_rst rst_src div_rst 2k",
        "",
        "* BLOCKS",
        "xbias bias_en ibias VDDA 0 bias",
        "cw_ibias ibias 0 5f",
        "xstart ref_tdc dco_start_req dco_start VDD 0 start_retimer",
        "cw_dco_start dco_start 0 5f",
        f"xdco ibias dco_en dco_start {DCO_PINS}",
        "+ dco_clk VDDA VDD 0 dco",
        "cw_dco_clk dco_clk 0 10f",
        "xdiv dco_clk div_n0 div_n1 div_n2 div_n3 div_rst div_clk VDD 0 div",
        "xmux_in div_clk 0 0 VDD VDD mux_load sky130_fd_sc_hd__inv_2",
        "xdiv_pin div_clk 0 0 VDD VDD div_load sky130_fd_sc_hd__inv_1",
        "cw_div_clk div_clk 0 8f",
        "* CLK_OUT stays gated until lock, as in a relock",
        "vout_en out_en 0 0",
        "xoutbuf dco_clk out_en CLK_OUT VDD 0 outbuf",
        "cout CLK_OUT 0 200f",
        "",
        "* CODES",
        code_sources(code_bits(band, code, DIVIDE), vdd),
        "",
        # The standby is millions of DCO periods, so the step is not held to a fraction of a
        # period throughout; trtol=1 holds the running DCO to about 80 steps a period instead.
        # The default gmin of 1 pS across every junction leaks as much from the held gates as
        # the junctions themselves do at 105 C, and far more at 27 and -40 C, so it is cut.
        ".option method=trap trtol=1 gmin=1e-15",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {period / STEPS_PER_DCO_CYCLE:.4e} {times['stop']:.9e} 0 {WAKE_STANDBY_STEP:g}",
        "wrdata wake.txt v(dco_start) v(dco_clk) v(xdco.xdac.vb) v(xdco.xdac.vbase)",
        ".endc",
    ]
    return "\n".join(lines)


def wake_run(setup, band, code):
    return run_spice(setup, "wake", wake_deck(setup, band, code), shared=True)


def wake_figures(setup):
    waves = waveform.read_wrdata(setup["folder"] / "wake.txt")
    vdd = setup["vdd"]
    starts = edges_of(waves, "v(dco_start)", vdd)
    if len(starts) != 2:
        raise BenchError(f"wake: dco_start rose {len(starts)} times, not twice")
    dco = edges_of(waves, "v(dco_clk)", vdd)
    times = wake_times()
    before = dco[(dco > starts[0] + (WAKE_STEADY_FROM - 1) / REF_HZ) & (dco < times["standby"])]
    if len(before) < 3:
        raise BenchError(f"wake: {len(before)} DCO edges before the standby")
    steady = float(np.polyfit(np.arange(len(before)), before, 1)[0])
    # The ring's slow first periods are listed apart in the model, so they are left out of
    # the first cycle. The divider's load pattern moves single periods by about 1 %.
    after = block_measure.edges_after(starts[1], dco)
    periods = np.diff(after[after < starts[1] + 1 / REF_HZ])
    if len(periods) < 4:
        raise BenchError(f"wake: {len(periods) + 1} DCO edges in the first cycle after the wake's start")
    slow = np.flatnonzero(periods > np.median(periods[len(periods) // 2:]) * (1 + WAKE_SLOW_SHARE))
    skip = int(slow[-1]) + 1 if len(slow) else 0
    # A line through every edge of a cycle reads it to a fraction of the time step
    drift = [float(hertz * steady - 1)
             for hertz in dco_start.window_frequencies(after[skip:], starts[1], 1 / REF_HZ, WAKE_CYCLES)]
    held = {}
    for node in ("vb", "vbase"):
        values = waveform.column(waves, f"v(xdco.xdac.{node})")
        held[node] = (float(np.interp(starts[1], waves["time"], values))
                      - float(np.interp(times["standby"], waves["time"], values)))
    return {"standby_s": WAKE_STANDBY, "drift": drift, "vb_held_v": held["vb"], "vbase_held_v": held["vbase"]}


# DAC CARRIES
# Nominal steps at the carries that matter, from DCO frequencies. The DAC bench's
# worst steps over mismatch take their place here once that bench exists.
def dac_carries(tracking, other):
    return [min(tracking), max(tracking)], [min(other), max(other)]


# TDC RUN
# The TDC and prescaler as in the loop, fed by the reference buffer. The first run
# measures the ring and the source delays, and the second, after reset, walks div_clk
# through the thresholds at a phase step set from the ring.

def tdc_grid_step():
    return 2 * TDC_SPAN / (TDC_SWEEP_CYCLES - 1)


def tdc_phases():
    grid = [-TDC_SPAN + tdc_grid_step() * cycle for cycle in range(TDC_SWEEP_CYCLES)]
    walk = [phase for phase in grid if min(abs(phase - expected) for expected in TDC_EXPECTED) <= TDC_REACH]
    return [TDC_SATURATED, -TDC_SATURATED, TDC_SATURATED] + walk


def divided_wave(vdd, phases):
    # Edge times are expressions of the step tau and the path skew, set after the ring
    # run. Each edge is centred on its time, as the reference edge is.
    edge = 100e-12
    half = 0.5 / REF_HZ
    points = ["0 0"]
    for cycle, phase in enumerate(phases):
        rise = f"{TDC_REF_START - 0.5 * edge + cycle / REF_HZ:.6e}+skew+({phase:.5f})*tau"
        points += [f"{{{rise}}} 0", f"{{{rise}+{edge:g}}} {vdd}", f"{{{rise}+{half:g}}} {vdd}", f"{{{rise}+{half + edge:g}}} 0"]
    rows = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "vdiv div_src 0 pwl(" + "\n+ ".join(rows) + ")"


def tdc_deck(setup, phases):
    vdd = setup["vdd"]
    period = 1 / REF_HZ
    stop = TDC_REF_START + (len(phases) + 0.5) * period
    request = TDC_REF_START + 2.5 * period
    half = 0.5 * vdd
    lines = [
        f".param tau=25p skew=0 cal_level={vdd}",
        "",
        "* SUPPLIES",
        "vdd VDD 0 {vdd}",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pulse(0 {vdd} {TDC_REF_START - 100e-12:g} 200p 200p {0.5 * period - 200e-12:g} {period:g})",
        "rref ref_src REF_IN 100",
        "xrefbuf REF_IN tdc_en ref_clk ref_tdc VDD 0 refbuf",
        "xref_pin ref_clk 0 0 VDD VDD ref_clk_tree sky130_fd_sc_hd__clkbuf_4",
        "cref_tree ref_clk_tree 0 20f",
        "cw_ref_tdc ref_tdc 0 8f",
        "",
        "* DIVIDED CLOCK",
        "* The divider's own output gate drives div_clk.",
        divided_wave(vdd, phases),
        "xdiv_out div_src VDD 0 0 VDD VDD div_clk sky130_fd_sc_hd__and2_4",
        "xdiv_pin div_clk 0 0 VDD VDD div_load sky130_fd_sc_hd__inv_1",
        "cw_div_clk div_clk 0 8f",
        "",
        "* LOGIC OUTPUTS",
        f"vtdc_en tdc_en_src 0 {vdd}",
        "rtdc_en tdc_en_src tdc_en 2k",
        "vcal cal_src 0 {cal_level}",
        "rcal cal_src cal_en 2k",
        f"vreq req_src 0 pwl(0 0 {request:.4e} 0 {request + 50e-12:.4e} {vdd})",
        "rreq req_src dco_start_req 2k",
        "",
        "* TDC AND PRESCALER",
        "xtdc div_clk ref_tdc tdc_en cal_en dco_start_req q0 q1 q2 q3 q4 q5 q6 q7 ring_clk dco_start VDD 0 tdc",
        "xpresc ring_clk cal_en presc_clk VDD 0 presc",
        "cw_ring_clk ring_clk 0 3f",
        "cw_dco_start dco_start 0 5f",
        "xstart_pin dco_start 0 0 VDD VDD start_load sky130_fd_sc_hd__inv_1",
        "xpresc_pin presc_clk 0 0 VDD VDD presc_load sky130_fd_sc_hd__inv_1",
    ]
    lines += [f"xq_pin{bit} q{bit} 0 0 VDD VDD q_load{bit} sky130_fd_sc_hd__inv_1" for bit in range(8)]
    first, last = TDC_RING_EDGES
    lines += [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* RING AND SOURCE DELAYS",
        "* The step of 5 ps is a fiftieth of the fastest ring period expected.",
        "tran 5p 14n",
        "wrdata tdc_ring.txt v(ring_clk)",
        f"meas tran ring_a when v(ring_clk)={half:g} rise={first}",
        f"meas tran ring_b when v(ring_clk)={half:g} rise={last}",
        f"meas tran ref_delay trig v(REF_IN) val={half:g} rise=1 targ v(ref_tdc) val={half:g} rise=1",
        f"meas tran div_delay trig v(div_src) val={half:g} rise=1 targ v(div_clk) val={half:g} rise=1",
        f"let tau_value = (ring_b - ring_a) / {last - first} / {RING_PERIOD_STEPS}",
        "let skew_value = ref_delay - div_delay",
        "alterparam tau = $&tau_value",
        "alterparam skew = $&skew_value",
        "alterparam cal_level = 0",
        "reset",
        "",
        "* PHASE SWEEP",
        "* Tight tolerances keep the timing error of the edges and the decisions well below the phase step.",
        "option reltol=1e-4 trtol=1",
        f"tran {TDC_STEP:g} {stop:.4e}",
        "wrdata tdc_sweep.txt v(REF_IN) v(ref_clk) v(ref_tdc) v(div_clk) v(dco_start)"
        + "".join(f" v(q{bit})" for bit in range(8)),
    ]
    return "\n".join(lines + [".endc"])


def tdc_run(setup):
    return run_spice(setup, "tdc", tdc_deck(setup, tdc_phases()), shared=True)


def tdc_figures(setup):
    vdd = setup["vdd"]
    folder = setup["folder"]

    ring = waveform.read_wrdata(folder / "tdc_ring.txt")
    ring_edges = edges_of(ring, "v(ring_clk)", vdd)
    first, last = TDC_RING_EDGES
    if len(ring_edges) < last:
        raise BenchError(f"the TDC ring gave {len(ring_edges)} edges")
    ring_hz = (last - first) / (ring_edges[last - 1] - ring_edges[first - 1])
    tau = 1 / (RING_PERIOD_STEPS * ring_hz)

    waves = waveform.read_wrdata(folder / "tdc_sweep.txt")
    renamed = dict(waves)
    for bit in range(8):
        renamed[f"tdc_q{bit}"] = waveform.column(waves, f"v(q{bit})")
    phases, codes = tdc_measure.sample_codes(renamed, vdd)
    crossings, polarity, gaps = tdc_measure.thresholds(phases, codes)
    if polarity != 1:
        raise BenchError("a lagging div_clk sets the TDC bits")
    check_brackets(gaps, tau)
    offset, steps = block_measure.tdc_centre(crossings, tau)

    # Delays of the buffers and the retimer, and the latch delay on the saturated cycles
    reference_in = edges_of(waves, "v(REF_IN)", vdd)
    reference_clk = edges_of(waves, "v(ref_clk)", vdd)
    reference_tdc = edges_of(waves, "v(ref_tdc)", vdd)
    start = edges_of(waves, "v(dco_start)", vdd)
    if not len(start):
        raise BenchError("the start retimer did not fire")
    retime = start[0] - block_measure.last_edge_before(reference_tdc, start[0])
    bits = [clock.crossings(waves["time"], waveform.column(waves, f"v(q{bit})"), 0.5 * vdd, direction)
            for bit in range(8) for direction in ("rise", "fall")]
    latch = block_measure.latch_delay(reference_tdc[1:3], bits, 0.5 / REF_HZ)
    return {
        "ring_hz": float(ring_hz),
        "tau": float(tau),
        "offset": offset,
        "thresholds": steps,
        "latch": latch,
        "ref_clk_delay": float(block_measure.delays(reference_in, reference_clk).mean()),
        "ref_tdc_delay": float(block_measure.delays(reference_in, reference_tdc).mean()),
        "retime": float(retime),
    }


def check_brackets(gaps, tau):
    # A threshold between two phases that are not neighbours on the grid lies outside
    # the phases run, and would be known only to within the gap
    wide = [bit for bit, gap in enumerate(gaps) if gap > 1.5 * tdc_grid_step() * tau]
    if wide:
        raise BenchError(f"TDC thresholds {wide} lie outside the phases run, so TDC_EXPECTED must follow them")


# CHARACTERISATION

def netlist_kind(netlist):
    # signoff heads each extracted cell of the netlist with "* NAME, extracted by TOOL"
    extracted = re.findall(r"^\* (\S+), extracted by ", Path(netlist).read_text(), re.MULTILINE)
    return f"schematic, {' and '.join(extracted)} extracted" if extracted else "schematic"


def steady(hertz, anchors, key):
    anchors = sorted(anchors, key=lambda anchor: anchor["steady_hz"])
    return hertz * float(np.interp(hertz, [anchor["steady_hz"] for anchor in anchors], [anchor[key] for anchor in anchors]))


def characterise(setup, divides=(6, 10), cpu=None, scales=None, lean=False, early=None, binary_late=True):
    cpu = {} if cpu is None else cpu
    main_divide = max(divides)
    half = BANDS // 2

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        # Band table first, then the TDC beside the runs that need the table
        sweeps = [pool.submit(sweep_run, setup, "sweep_low", range(half)),
                  pool.submit(sweep_run, setup, "sweep_high", range(half, BANDS))]
        tdc_done = pool.submit(tdc_run, setup)
        # Every window is scaled to the steady period by a long run, linearly in
        # frequency between the long runs and held beyond them
        table, sweep_anchors = {}, []
        for name, sweep in zip(("sweep_low", "sweep_high"), sweeps):
            frequencies, anchor, cpu[name] = sweep.result()
            table |= frequencies
            sweep_anchors.append(anchor)
        rows = [[steady(table[band, fine], sweep_anchors, "sweep_ratio") for fine in FINE_POINTS] for band in range(BANDS)]

        # Runs about the lock code of each divide ratio. The loop's own ratio also
        # carries the bias start and the held code at each temperature.
        # A lean run, for the loop bench, keeps only the start of the other ratios
        locks = {}
        for divide in divides:
            band, code = block_measure.lock_point(FINE_POINTS, rows, divide * REF_HZ, FINE_FULL)
            codes, carries = local_codes(code)
            if lean and divide != main_divide:
                codes, carries = [], []
            locks[divide] = {"band": band, "code": code, "codes": codes, "carries": carries,
                             "held": round(code) if divide == main_divide else None}
        held = locks[main_divide]
        # A caller's run that needs the band table and the ring goes first, since the
        # caller's next steps wait for it
        if early is not None:
            job = early["run"]
            early_done = pool.submit(lambda: job(held["band"], held["code"], rows[held["band"]], tdc_done.result()))
        decks = carry_decks(held["code"], not lean, binary_late)
        row = rows[held["band"]]
        carry_done = {name: pool.submit(carry_run, setup, name, held["band"], carries, order, row)
                      for name, (order, carries) in decks.items()}
        transient_done = pool.submit(transient_run, setup, "transient", held["band"], held["code"])
        # The loop bench runs no wake, so its lean form leaves the long standby out
        wake_done = None if lean else pool.submit(wake_run, setup, held["band"], held["held"])
        runs = {divide: pool.submit(local_run, setup, f"local_n{divide}", divide, lock["band"], lock["code"],
                                    lock["codes"], lock["held"])
                for divide, lock in locks.items()}
        _, cpu["tdc"] = tdc_done.result()
        transient_code, cpu["transient"] = transient_done.result()
        for name, run in carry_done.items():
            cpu[name] = run.result()
        if wake_done is not None:
            _, cpu["wake"] = wake_done.result()
        for divide, run in runs.items():
            _, cpu[f"local_n{divide}"] = run.result()
        if early is not None:
            early["result"] = early_done.result()
    tdc = tdc_figures(setup)
    transient = transient_figures(setup, "transient", transient_code)
    for name, (order, carries) in decks.items():
        transient["code_changes"] += carry_figures(setup, name, carries, order, row, transient["step_response"])

    # The start runs at the lock codes scale the band table again, which keeps it in
    # line with the points about the lock codes
    starts = {divide: start_figures(setup, f"local_n{divide}", divide) for divide in locks}
    hz = [[steady(table[band, fine], sweep_anchors + list(starts.values()), "sweep_ratio") for fine in FINE_POINTS]
          for band in range(BANDS)]
    if scales is not None:
        scales |= {f"sweep_scale_{name}": anchor["sweep_ratio"] for name, anchor in zip(("low", "high"), sweep_anchors)}
        scales |= {f"local_scale_n{divide}": start["local_ratio"] for divide, start in starts.items()}
    local, tracking, other = [], [], []
    for divide, lock in locks.items():
        if not lock["codes"]:
            continue
        run = f"local_n{divide}"
        frequencies = {code: steady(point_frequency(setup, point_name(run, lock["band"], code), LOCAL_WINDOW, fit=True),
                                    list(starts.values()), "local_ratio")
                       for code in lock["codes"]}
        local.append({"band": lock["band"], "fine": sorted(frequencies), "hz": [frequencies[code] for code in sorted(frequencies)]})
        tracking += block_measure.carry_steps(frequencies, lock["carries"])
        other.append(block_measure.carry_step(frequencies, mid_carry()))
    carry_tracking, carry_other = dac_carries(tracking, other)

    own_temperature = float(os.environ.get("SIGNOFF_TEMP", 27))
    temperature_hz = [point_frequency(setup, point_name(f"local_n{main_divide}", held["band"], held["held"], temperature),
                                      LOCAL_WINDOW, fit=True)
                      for temperature in TEMPERATURES]
    temp_coeff = block_measure.temp_coeff_ppm_per_c(TEMPERATURES, temperature_hz, own_temperature)

    main_start = starts[main_divide]
    params = {
        "corner": setup["corner"],
        "process": os.environ.get("SIGNOFF_PROCESS", setup["corner"]),
        "vdd": setup["vdd"],
        "vdda": setup["vdda"],
        "temp": own_temperature,
        "source": f"{netlist_kind(setup['netlist'])}, run {setup['folder'].parent.name}/{setup['folder'].name}",
        "dco": {
            "fine_points": list(FINE_POINTS),
            "hz": hz,
            "local": local,
            "temp_coeff_ppm_per_c": temp_coeff,
            "carry_tracking_lsb": carry_tracking,
            "carry_other_lsb": carry_other,
            "start_delay_s": main_start["delay"],
            "start_periods_s": main_start["periods"],
            "transient": transient,
        },
        "divider": {
            "first_edge": {str(divide): starts[divide]["first_edge"] for divide in locks},
            "latency_s": main_start["latency"],
        },
        "tdc": {
            "tau_s": tdc["tau"],
            "thresholds_steps": tdc["thresholds"],
            "offset_s": tdc["offset"],
            "latch_delay_s": tdc["latch"],
        },
        "ring": {"hz": tdc["ring_hz"], "period_steps": RING_PERIOD_STEPS, "prescale": PRESCALE},
        "bias": {"start_s": bias_start(setup)},
        "refbuf": {"ref_clk_delay_s": tdc["ref_clk_delay"], "ref_tdc_delay_s": tdc["ref_tdc_delay"]},
        "retimer": {"delay_s": tdc["retime"]},
    }
    if wake_done is not None:
        params["dco"]["wake"] = wake_figures(setup)
    return params


# FIGURES
def lock_figures(params):
    # band, interpolated fine code and local gain at each lock point
    figures = {}
    for point in params["dco"]["local"]:
        codes = np.asarray(point["fine"], dtype=float)
        hertz = np.asarray(point["hz"], dtype=float)
        divide = round(np.median(hertz) / REF_HZ)
        code = block_measure.interpolated_code(codes, hertz, divide * REF_HZ)
        if code is None:
            raise BenchError(f"the points about the lock code miss {divide * REF_HZ / 1e6:.0f} MHz")
        near = np.abs(codes - code) <= LOCAL_SPAN + 1
        figures[f"n{divide}_band"] = point["band"]
        figures[f"n{divide}_fine"] = code
        figures[f"n{divide}_kdco_khz_per_lsb"] = np.polyfit(codes[near], hertz[near], 1)[0] / 1e3
    return figures


def change_figures(transient):
    drift = transient["start_drift"]
    figures = {f"start_drift_cycle{cycle}_ppm": value * 1e6 for cycle, value in enumerate(drift)}
    figures["start_drift_max_ppm"] = max(abs(value) for value in drift[DRIFT_FROM_CYCLE:]) * 1e6
    changes = transient["code_changes"]
    for change in changes:
        figures[f"code_change_cost_{change['name']}_ps"] = change["cost_s"] * 1e12
    for change in changes:
        figures[f"code_change_glitch_{change['name']}_ps"] = change["glitch_s"] * 1e12
    for change in changes:
        if change["name"].startswith("carry") and change["name"].endswith("_up"):
            figures[f"code_change_{change['name'][:-3]}_mhz"] = change["hz"][0] / 1e6
    figures["code_change_cost_ps"] = max(abs(change["cost_s"]) for change in changes) * 1e12
    return figures


def main():
    setup = environment()
    cpu, scales = {}, {}
    params = characterise(setup, cpu=cpu, scales=scales)
    (setup["folder"] / "blocks.json").write_text(json.dumps(params, indent=1) + "\n")

    figures = lock_figures(params)
    figures |= {
        "f_band0_fine_max_mhz": params["dco"]["hz"][0][-1] / 1e6,
        "f_band15_fine0_mhz": params["dco"]["hz"][-1][0] / 1e6,
        "temp_coeff_ppm_per_c": params["dco"]["temp_coeff_ppm_per_c"],
        "carry_tracking_min_lsb": params["dco"]["carry_tracking_lsb"][0],
        "carry_tracking_max_lsb": params["dco"]["carry_tracking_lsb"][1],
        "carry_other_min_lsb": params["dco"]["carry_other_lsb"][0],
        "carry_other_max_lsb": params["dco"]["carry_other_lsb"][1],
        "dco_start_delay_ps": params["dco"]["start_delay_s"] * 1e12,
        "start_drift_cycle1_ppm": params["dco"]["transient"]["start_drift"][1] * 1e6,
        "start_drift_end_ppm": params["dco"]["transient"]["start_drift"][-1] * 1e6,
        "step_response_first": params["dco"]["transient"]["step_response"][0],
        "step_response_period5": params["dco"]["transient"]["step_response"][5],
        "step_glitch_first_ppm": params["dco"]["transient"]["step_glitch"][0] * 1e6,
        "start_periods": len(params["dco"]["start_periods_s"]) - 1,
        "div_first_edge_n6": params["divider"]["first_edge"].get("6", -1),
        "div_first_edge_n10": params["divider"]["first_edge"].get("10", -1),
        "div_latency_ps": params["divider"]["latency_s"] * 1e12,
        "tau_ps": params["tdc"]["tau_s"] * 1e12,
        "tdc_offset_ps": params["tdc"]["offset_s"] * 1e12,
        "tdc_latch_delay_ps": params["tdc"]["latch_delay_s"] * 1e12,
        "ring_mhz": params["ring"]["hz"] / 1e6,
        "bias_start_ns": params["bias"]["start_s"] * 1e9,
        "ref_clk_delay_ps": params["refbuf"]["ref_clk_delay_s"] * 1e12,
        "ref_tdc_delay_ps": params["refbuf"]["ref_tdc_delay_s"] * 1e12,
        "retime_delay_ps": params["retimer"]["delay_s"] * 1e12,
    }
    for step, value in enumerate(params["tdc"]["thresholds_steps"]):
        figures[f"tdc_threshold{step}_steps"] = value
    figures |= change_figures(params["dco"]["transient"])
    wake = params["dco"]["wake"]
    figures |= {f"wake_cycle{cycle}_ppm": value * 1e6 for cycle, value in enumerate(wake["drift"], start=1)}
    figures["wake_vb_held_uv"] = wake["vb_held_v"] * 1e6
    figures["wake_vbase_held_uv"] = wake["vbase_held_v"] * 1e6
    figures |= scales
    figures |= {f"cpu_{name}_s": value for name, value in cpu.items()}
    figures["cpu_s"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
