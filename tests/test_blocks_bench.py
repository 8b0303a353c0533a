import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from benches import blocks
from measure import MeasureError, model_params

CASES = Path(__file__).resolve().parent / "cases"


# STIMULUS

def test_local_codes_hold_the_span_and_both_carries():
    codes, carries = blocks.local_codes(893.4)
    assert carries == [888, 896]
    assert codes == sorted(codes, reverse=True)
    for code in (829, 957, 879, 887, 888, 895, 896, 1015, 1023, 1024):
        assert code in codes


def test_local_codes_stay_inside_the_scale():
    codes, _ = blocks.local_codes(2040)
    assert max(codes) == blocks.FINE_FULL
    codes, _ = blocks.local_codes(10)
    assert min(codes) == 0


def test_tdc_phases_start_saturated_and_walk_the_grid_about_each_threshold():
    phases = blocks.tdc_phases()
    assert phases[:3] == [blocks.TDC_SATURATED, -blocks.TDC_SATURATED, blocks.TDC_SATURATED]
    walk = np.array(phases[3:])
    step = blocks.tdc_grid_step()
    grid = -blocks.TDC_SPAN + step * np.arange(blocks.TDC_SWEEP_CYCLES)
    assert step == pytest.approx(13 / 61)
    assert np.all(np.diff(walk) > 0)
    assert all(np.min(np.abs(grid - phase)) < 1e-12 for phase in walk)
    assert len(walk) < blocks.TDC_SWEEP_CYCLES
    # two grid phases on either side of every expected threshold
    for expected in blocks.TDC_EXPECTED:
        assert np.sum((walk < expected) & (walk > expected - 2 * step - 1e-9)) >= 2
        assert np.sum((walk > expected) & (walk < expected + 2 * step + 1e-9)) >= 2


def test_tdc_thresholds_between_grid_neighbours_pass():
    tau = 26e-12
    gaps = [blocks.tdc_grid_step() * tau * 1.02] * 8
    blocks.check_brackets(gaps, tau)


def test_tdc_threshold_across_a_skipped_phase_fails():
    tau = 26e-12
    gaps = [blocks.tdc_grid_step() * tau] * 8
    gaps[5] = 2 * blocks.tdc_grid_step() * tau
    with pytest.raises(blocks.BenchError, match=r"\[5\]"):
        blocks.check_brackets(gaps, tau)
    # the same gap read in steps of a TDC twice as fast is also too wide
    with pytest.raises(blocks.BenchError):
        blocks.check_brackets([blocks.tdc_grid_step() * tau] * 8, tau / 2)


def evaluate_wave(text, tau, skew):
    body = text[text.index("pwl(") + 4:text.rindex(")")].replace("\n+", " ")
    values = [eval(field.strip("{}"), {"tau": tau, "skew": skew}) for field in re.findall(r"\{[^}]*\}|\S+", body)]
    return np.array(values[0::2]), np.array(values[1::2])


def test_divided_wave_puts_each_edge_at_its_phase():
    tau, skew = 25e-12, 40e-12
    phases = [6.0, -6.0, 0.5]
    times, volts = evaluate_wave(blocks.divided_wave(1.8, phases), tau, skew)
    assert np.all(np.diff(times) >= 0)
    rises = times[1:][np.diff(volts) > 0]
    # the listed point ends each 100 ps edge, whose middle must sit at the phase
    middles = rises - 50e-12
    expected = blocks.TDC_REF_START + np.arange(3) / blocks.REF_HZ + skew + np.array(phases) * tau
    assert middles == pytest.approx(expected, abs=1e-15)


def test_tracked_points_size_each_run_from_the_last():
    control = blocks.tracked_points("run", [(3, 900, None), (3, 800, 105)], 1.8, 9)
    text = "\n".join(control)
    assert text.count("tran $&step $&stop") == 2
    assert "option temp=105" in text
    assert text.index("option temp=105") > text.index("run_b3_f900.txt")
    assert "wrdata run_b3_f800_t+105.txt" in text
    assert "rise=9" in text and "rise=8" in text


def test_tracked_points_start_a_band_from_the_band_before():
    control = blocks.tracked_points("run", [(3, 2047, None), (3, 0, None), (4, 2047, None), (4, 0, None)], 1.8, 5)
    uses = [line for line in control if line.startswith("let period = $")]
    assert uses == ["let period = $period_text", "let period = $period_text",
                    "let period = $band_period_text", "let period = $period_text"]
    kept = [index for index, line in enumerate(control) if line.startswith("set band_period_text")]
    writes = [index for index, line in enumerate(control) if line.startswith("wrdata")]
    assert len(kept) == 2 and writes[0] < kept[0] < writes[1] and writes[2] < kept[1] < writes[3]


def sweep_stops(bands):
    points = [(band, fine, None) for band in bands for fine in (2047, 1792, 1024, 256, 0)]
    control = blocks.tracked_points("run", points, 1.8, 5, first_edge=24)
    return [line for line in control if line.startswith("let stop")], control


def test_band_points_end_from_the_band_before_at_the_same_code():
    stops, control = sweep_stops([8, 9, 10])
    # band 8 and the first point of band 9 have no history and keep the period rule
    assert all("period *" in line for line in stops[:6])
    assert stops[6] == ("let stop = 3.5e-10 + ($reach_b8_f1792 - 3.5e-10) * ($reach_b9_f2047 - 3.5e-10) / "
                        "($reach_b8_f2047 - 3.5e-10) * 1.03")
    assert stops[10] == ("let stop = 3.5e-10 + ($reach_b9_f2047 - 3.5e-10) * ($reach_b9_f2047 - 3.5e-10) / "
                         "($reach_b8_f2047 - 3.5e-10) * 1.03")
    # every point keeps the time of its fifth edge, the first one too
    assert control.count("meas tran reach when v(dco_clk)=0.9 rise=5") == 15
    assert control.index("set reach_b8_f2047 = \"$&reach\"") < control.index(stops[6])


def local_stops(points, start_code):
    control = blocks.tracked_points("run", points, 1.8, 9, step=1.7e-11, start_code=start_code)
    return [float(line.rsplit("*", 1)[1]) for line in control if line.startswith("let stop")]


def test_local_points_end_from_the_point_before():
    ratios = local_stops([(3, 1166, None), (3, 1104, None), (3, 1102, -40), (3, 1102, 105)], 1102)
    assert ratios[0] == pytest.approx(1.03)
    assert ratios[1] == pytest.approx(1.03 * (1 + 62 * 4e-4), rel=1e-5)
    assert ratios[2] == pytest.approx(1.03 * 1.06 * (1 + 2 * 4e-4), rel=1e-5)
    assert ratios[3] == pytest.approx(1.03 * 1.06, rel=1e-5)


def test_local_points_end_later_only_for_a_slower_code():
    # a code above the one before runs faster and needs no more time, in either order
    assert local_stops([(3, 1200, None)], 1100) == pytest.approx([1.03])
    assert local_stops([(3, 1000, None)], 1100) == pytest.approx([1.03 * 1.04], rel=1e-5)



def test_local_window_is_a_line_inside_the_start_run():
    first, last = blocks.LOCAL_WINDOW
    assert last - first >= 16
    assert last <= blocks.START_PERIODS
    assert first > blocks.SWEEP_WINDOW[0]


# FIGURES

def test_dac_carries_in_either_order():
    assert blocks.dac_carries([1.3, 0.9, 1.1], [1.8]) == ([0.9, 1.3], [1.8, 1.8])
    assert blocks.dac_carries([1.1, 0.9, 1.3], [1.8, 0.2]) == ([0.9, 1.3], [0.2, 1.8])


def test_lock_figures_of_a_straight_line():
    codes = [824, 887, 888, 952, 1015, 1023, 1024]
    gain = 160e3
    local = {"band": 3, "fine": codes, "hz": [1e9 + gain * (code - 900.5) for code in codes]}
    figures = blocks.lock_figures({"dco": {"local": [local]}})
    assert figures["n10_band"] == 3
    assert figures["n10_fine"] == pytest.approx(900.5)
    assert figures["n10_kdco_khz_per_lsb"] == pytest.approx(160.0)


def test_lock_figures_missing_the_target_fail():
    local = {"band": 3, "fine": [0, 10], "hz": [1.12e9, 1.13e9]}
    with pytest.raises(blocks.BenchError):
        blocks.lock_figures({"dco": {"local": [local]}})


# RUNS

def fake_ngspice(folder, monkeypatch, text, code=0):
    tool = folder / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text(f"#!/bin/sh\necho '{text}'\nexit {code}\n")
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tool))


def setup_in(folder):
    return {"folder": folder, "header": "header.spice", "netlist": "cells.spice", "vdd": 1.8, "vdda": 1.8, "corner": "tt"}


def test_run_spice_fails_on_a_failed_measure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, " meas tran edge_b when v(dco_clk)=0.9 rise=9 failed!")
    with pytest.raises(blocks.BenchError):
        blocks.run_spice(setup_in(tmp_path), "probe", "* empty")


def test_run_spice_fails_on_a_non_zero_exit(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "done", code=1)
    with pytest.raises(blocks.BenchError):
        blocks.run_spice(setup_in(tmp_path), "probe", "* empty")


def test_run_spice_passes_a_clean_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "done")
    log, cpu = blocks.run_spice(setup_in(tmp_path), "probe", "* empty")
    assert "done" in log and cpu >= 0
    assert (tmp_path / "probe.sp").read_text().startswith("* IGLA probe\n")


def test_run_spice_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        blocks.run_spice(setup_in(tmp_path), "probe", "* empty")


# SHARED RUNS

def counting_ngspice(folder, monkeypatch, code=0, pause=0.0):
    # Writes an output file in its working folder and counts its runs
    tool = folder / "bin"
    tool.mkdir()
    count = folder / "runs.txt"
    (tool / "ngspice").write_text(f"#!/bin/sh\necho run >> {count}\nsleep {pause}\necho \"$2\" > probe_out.txt\n"
                                  f"echo done\nexit {code}\n")
    (tool / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:/usr/bin:/bin")
    return count


def bench_setup(root, bench, header="* tt\n.temp 27\n", cells="* The cells of bench BENCH\n.subckt a\n.ends\n"):
    folder = root / "out" / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(cells.replace("BENCH", bench))
    return {"folder": folder, "header": str(folder / "header.spice"), "netlist": str(folder / "cells.spice"),
            "vdd": 1.8, "vdda": 1.8, "corner": "tt"}


def runs(count):
    return len(count.read_text().splitlines()) if count.is_file() else 0


def test_shared_run_goes_once_for_two_benches(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    model, loop = bench_setup(tmp_path, "model"), bench_setup(tmp_path, "loop")
    _, first_cpu = blocks.run_spice(model, "probe", "* deck", shared=True)
    log, cpu = blocks.run_spice(loop, "probe", "* deck", shared=True)
    assert runs(count) == 1
    assert "done" in log and cpu == 0.0 and first_cpu >= 0
    assert (loop["folder"] / "probe_out.txt").read_text() == "probe.sp\n"
    assert loop["shared"][0].startswith("probe (model, ")
    assert "shared" not in model


def test_shared_runs_differ_by_body_name_and_header(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    model = bench_setup(tmp_path, "model")
    loop = bench_setup(tmp_path, "loop", header="* slow\n.temp 105\n")
    blocks.run_spice(model, "probe", "* deck", shared=True)
    blocks.run_spice(model, "probe", "* other deck", shared=True)
    blocks.run_spice(model, "other", "* deck", shared=True)
    blocks.run_spice(loop, "probe", "* deck", shared=True)
    assert runs(count) == 4


def test_shared_run_waits_for_the_bench_running_it(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch, pause=1.0)
    model, loop = bench_setup(tmp_path, "model"), bench_setup(tmp_path, "loop")
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = [pool.submit(blocks.run_spice, setup, "probe", "* deck", True) for setup in (model, loop)]
        cpus = sorted(run.result()[1] for run in done)
    assert runs(count) == 1 and cpus[0] == 0.0
    assert (model["folder"] / "probe_out.txt").is_file() and (loop["folder"] / "probe_out.txt").is_file()


def test_failed_shared_run_fails_and_runs_again_for_the_next_bench(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch, code=1)
    model, loop = bench_setup(tmp_path, "model"), bench_setup(tmp_path, "loop")
    for setup in (model, loop):
        with pytest.raises(blocks.BenchError):
            blocks.run_spice(setup, "probe", "* deck", shared=True)
    assert runs(count) == 2


def test_folder_outside_a_signoff_run_shares_nothing(tmp_path, monkeypatch):
    count = counting_ngspice(tmp_path, monkeypatch)
    setup = bench_setup(tmp_path, "model")
    setup["folder"] = tmp_path / "alone"
    setup["folder"].mkdir()
    blocks.run_spice(setup, "probe", "* deck", shared=True)
    blocks.run_spice(setup, "probe", "* deck", shared=True)
    assert runs(count) == 2
    assert not list(tmp_path.rglob(blocks.SHARED_FOLDER))


def test_environment_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(blocks.BenchError):
        blocks.environment()


# COMMITTED PARAMETERS

@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_parameters_keep_the_shared_format(corner):
    params = json.loads((CASES / f"params_{corner}.json").read_text())
    assert params["corner"] == corner
    assert params["generated"].startswith("generated by benches/make_params.py")
    dco = params["dco"]
    assert len(dco["hz"]) == blocks.BANDS
    assert all(len(row) == len(dco["fine_points"]) for row in dco["hz"])
    for row in dco["hz"]:
        assert row == sorted(row)
    assert {0, 256, 1024, 1792, 2047} <= set(dco["fine_points"])
    assert len(dco["local"]) == 2
    assert len(params["tdc"]["thresholds_steps"]) == 8
    assert set(params["divider"]["first_edge"]) == {"6", "10"}
    assert params["ring"]["period_steps"] == blocks.RING_PERIOD_STEPS and params["ring"]["prescale"] == blocks.PRESCALE
    for low, high in (dco["carry_tracking_lsb"], dco["carry_other_lsb"]):
        assert low <= high
    times = [dco["start_delay_s"], params["divider"]["latency_s"], params["tdc"]["tau_s"], params["tdc"]["latch_delay_s"],
             params["bias"]["start_s"], params["refbuf"]["ref_clk_delay_s"], params["refbuf"]["ref_tdc_delay_s"],
             params["retimer"]["delay_s"]] + dco["start_periods_s"]
    assert all(0 < time < 1e-6 for time in times)


def test_steady_scale_is_interpolated_in_frequency():
    anchors = [{"steady_hz": 1.5e9, "ratio": 0.99}, {"steady_hz": 0.5e9, "ratio": 0.97}]
    assert blocks.steady(1.0e9, anchors, "ratio") == pytest.approx(1.0e9 * 0.98)
    assert blocks.steady(1.0e9, anchors[::-1], "ratio") == pytest.approx(1.0e9 * 0.98)
    assert blocks.steady(2.0e9, anchors, "ratio") == pytest.approx(2.0e9 * 0.99)
    assert blocks.steady(0.4e9, anchors, "ratio") == pytest.approx(0.4e9 * 0.97)



# CODE CHANGES

def test_held_code_sets_up_the_acquisition_and_tracking_steps():
    for lock in (1096.9, 13.2, 2047.0, 640.0):
        code = blocks.held_code(lock)
        assert abs(code - round(lock)) < 16
        assert code + blocks.STEP_LSB <= blocks.FINE_FULL
        assert code ^ (code + blocks.STEP_LSB) == 8
        assert (code ^ (code + 1)) == 7
    assert blocks.held_code(1096.9) == 1091


def test_carry_decks_add_the_carry_nearest_the_lock_code():
    decks = blocks.carry_decks(1096.9)
    assert decks["carries"] == ("segments_late", sorted(set(blocks.CARRIES) | {1088}))
    assert decks["carries_binary_late"] == ("binary_late", list(blocks.BINARY_LATE_CARRIES))
    assert blocks.carry_decks(1010.0)["carries"] == ("segments_late", list(blocks.CARRIES))
    assert blocks.carry_decks(1096.9, binary_late=False) == {"carries": decks["carries"]}
    assert blocks.carry_decks(1096.9, every_carry=False) == {"carries": ("segments_late", [1088])}
    assert blocks.carry_decks(10, every_carry=False)["carries"][1] == [64]
    assert blocks.carry_decks(2047, every_carry=False)["carries"][1] == [1984]


ROW_1GHZ = [1e9] * len(blocks.FINE_POINTS)


@pytest.mark.parametrize("order, suffix", [("segments_late", ""), ("binary_late", "_binary_late")])
def test_carry_changes_run_each_carry_up_and_down(order, suffix):
    changes, stop = blocks.carry_changes(blocks.CARRIES, order, ROW_1GHZ)
    times = [change[0] for change in changes]
    assert times == sorted(times) and stop > times[-1]
    assert np.diff(times[1:]) == pytest.approx(blocks.CHANGE_HOLD_CYCLES * blocks.DIVIDE / 1e9)
    named = {change[2]: (changes[index - 1][1], change[1]) for index, change in enumerate(changes) if change[2]}
    assert len(named) == 2 * len(blocks.CARRIES)
    for carry in blocks.CARRIES:
        assert named[f"carry{carry}_up{suffix}"] == (carry - 1, carry)
        assert named[f"carry{carry}_down{suffix}"] == (carry, carry - 1)
    # the first change follows the drift of the first cycles
    assert times[1] > blocks.START_EDGE_AT + (blocks.DRIFT_FROM_CYCLE + blocks.CHANGE_HOLD_CYCLES) / blocks.REF_HZ


def test_carry_holds_follow_the_frequency_of_the_carry():
    row = [0.5e9, 0.6e9, 1.0e9, 1.4e9, 1.5e9]
    changes, _ = blocks.carry_changes([128, 1856], "segments_late", row)
    times = [change[0] for change in changes]
    slow = float(np.interp(128, blocks.FINE_POINTS, row))
    fast = float(np.interp(1856, blocks.FINE_POINTS, row))
    assert times[2] - times[1] == pytest.approx(30 / slow)
    assert times[-1] - times[-2] == pytest.approx(30 / fast)


def flop_model(deck, pin):
    return re.search(rf"^a_{pin} {pin}_d clock_d NULL NULL {pin}_q {pin}_qn (\S+)$", deck, re.M)[1]


def clock_delay(deck, model):
    return float(re.search(rf"^\.model {model} d_dff clk_delay=(\S+) ", deck, re.M)[1])


@pytest.mark.parametrize("late, late_pin, early_pin", [("segments", "seg16", "fine0"), ("binary", "fine0_b", "seg16_b")])
def test_stepped_codes_clock_the_lines_with_the_skew(late, late_pin, early_pin):
    deck = blocks.stepped_codes(3, 10, [(0.0, 1023), (50e-9, 1024)], 1.8, late)
    assert flop_model(deck, late_pin).startswith("line_late") and flop_model(deck, early_pin).startswith("line_early")
    assert clock_delay(deck, "line_late0") - clock_delay(deck, "line_early0") == pytest.approx(blocks.SEGMENT_SKEW)
    assert clock_delay(deck, "line_early0") + blocks.FLOP_PATH == pytest.approx(blocks.LINE_DELAY)
    # each flop starts at its line's first level, and the set wave changes at the change
    assert flop_model(deck, "fine0") == ("line_early1" if late == "segments" else "line_late1")
    assert flop_model(deck, "seg16") in ("line_late0", "line_early0")
    assert re.search(r"^v_fine0 fine0_set 0 pwl\(0 1.8 5.000000e-08 1.8 5.002000e-08 0\)$", deck, re.M)
    assert "r_seg16 seg16_src seg16 2k" in deck and "r_fine0 fine0_src fine0 2k" in deck
    # a line that stays put is a plain level, and the stamp and the clock go through the bridges
    assert re.search(r"^v_seg17 seg17_src 0 0$", deck, re.M)
    assert re.search(r"^a_to_logic \[.*stamp_set div_clk\] \[.*stamp_d clock_d\] to_logic$", deck, re.M)
    assert re.search(r"^a_stamp stamp_d clock_d NULL NULL stamp_q stamp_qn line_early0$", deck, re.M)
    for model in ("to_logic", "to_pins"):
        assert re.search(rf"^\.model {model} \w+_bridge .*(rise_delay=10p|t_rise=20p)", deck, re.M)


def test_run_edges_take_the_instants_from_the_stamp(tmp_path):
    time = np.linspace(0, 100e-9, 100001)
    dco = 1.8 * (np.sin(2 * np.pi * 1e9 * time) > 0)
    stamp = 1.8 * ((time > 40.5e-9) & (time < 70.7e-9))
    start = 1.8 * (time > 1e-9)
    rows = np.column_stack([time, start, dco, stamp])
    path = tmp_path / "run.txt"
    np.savetxt(path, rows, header="time v(dco_start) v(dco_clk) v(code_stamp)", comments="")
    changes = [(0.0, 1023, None), (39.9e-9, 1024, "carry1024_up"), (69.9e-9, 1023, "carry1024_down")]
    _, edges, instants = blocks.run_edges({"folder": tmp_path, "vdd": 1.8}, "run", changes)
    assert instants == pytest.approx([40.5e-9, 70.7e-9], abs=2e-12)
    assert len(edges) > 90
    with pytest.raises(blocks.BenchError):
        blocks.run_edges({"folder": tmp_path, "vdd": 1.8}, "run", changes[:2])
    with pytest.raises(blocks.BenchError):
        blocks.run_edges({"folder": tmp_path, "vdd": 1.8}, "run", [(0.0, 1023, None), (40.2e-9, 1024, "a"), (69.9e-9, 1023, "b")])


def test_change_figures_take_the_worst_cost_in_either_order():
    drift = [3e-3, -2e-3] + [5e-5] * 17 + [-8e-5]
    changes = [{"name": "tracking_up", "cost_s": -1.5e-12, "glitch_s": 0.0, "hz": [1e9, 1e9]},
               {"name": "carry1024_up", "cost_s": 2.5e-12, "glitch_s": 0.0, "hz": [1.001e9, 1e9]}]
    for ordered in (changes, changes[::-1]):
        figures = blocks.change_figures({"start_drift": drift, "code_changes": ordered})
        assert figures["code_change_cost_ps"] == pytest.approx(2.5)
        assert figures["start_drift_max_ppm"] == pytest.approx(80)
        assert figures["start_drift_cycle0_ppm"] == pytest.approx(3000)
        assert figures["code_change_carry1024_mhz"] == pytest.approx(1001)
    changes[0]["cost_s"] = -3e-12
    assert blocks.change_figures({"start_drift": drift, "code_changes": changes})["code_change_cost_ps"] == pytest.approx(3)


def synthetic_edges(changes, hz, glitches, stop):
    # edges of a DCO that steps at once to hz[code] at each change and jumps by the
    # change's glitch (seconds of phase) three periods later
    edges, time, phase, index = [], 0.0, 0.0, 0
    step = 1e-12
    current = hz[changes[0][1]]
    pending = []
    while time < stop:
        if index + 1 < len(changes) and time >= changes[index + 1][0]:
            index += 1
            current = hz[changes[index][1]]
            pending.append((time + 3e-9, glitches.get(changes[index][2], 0.0)))
        for at, size in list(pending):
            if time >= at:
                phase += size * current
                pending.remove((at, size))
        before = phase
        phase += current * step
        time += step
        if np.floor(phase) > np.floor(before):
            edges.append(time - (phase - np.floor(phase)) / current)
    return np.array(edges)


def test_change_costs_read_a_known_glitch():
    changes = [(0.0, 1023, None, "segments_late"), (30.5e-9, 1024, "carry1024_up", "segments_late"),
               (60.5e-9, 1023, "carry1024_down", "segments_late")]
    hz = {1023: 1.0e9, 1024: 1.0003e9}
    edges = synthetic_edges(changes, hz, {"carry1024_down": -2e-12}, 91e-9)
    instants = [change[0] for change in changes[1:]]
    costs = blocks.change_costs(edges, changes, instants, 5e-9, 90.5e-9, response=[1.0])
    assert [cost["name"] for cost in costs] == ["carry1024_up", "carry1024_down"]
    assert costs[0]["cost_s"] == pytest.approx(0.0, abs=0.05e-12)
    assert costs[1]["cost_s"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert costs[1]["codes"] == [1024, 1023] and costs[1]["hz"] == pytest.approx([1.0003e9, 1.0e9], rel=1e-6)
    # the period under way and, with a response that waits a period, that period too
    # run at the old frequency, so their phase is no glitch
    partial = costs[1]["partial_s"]
    assert 0 < partial < 1e-9
    moved = partial * 0.3e6 / 1.0e9
    assert costs[1]["glitch_s"] - costs[1]["cost_s"] == pytest.approx(-moved, rel=1e-3, abs=0)
    waiting = blocks.change_costs(edges, changes, instants, 5e-9, 90.5e-9, response=[0.0])
    assert waiting[1]["glitch_s"] - waiting[1]["cost_s"] == pytest.approx(1 / 1.0003e9 - 1 / 1.0e9 - moved, rel=1e-3, abs=0)


def test_lean_carry_changes_keep_the_nominal_order():
    changes, _ = blocks.carry_changes([1088], "segments_late", ROW_1GHZ)
    assert [change[2] for change in changes] == [None, "carry1088_up", "carry1088_down"]
    assert [change[1] for change in changes] == [1087, 1088, 1087]


def test_transient_changes_turn_each_tracking_line_both_ways():
    changes = blocks.transient_changes(1091)
    assert [change[1] for change in changes] == [1091, 1099, 1091, 1092, 1091, 1090, 1089, 1090, 1091]
    times = [change[0] for change in changes[1:]]
    assert times == sorted(times) and blocks.step_times()[-1] > times[-1] + blocks.CHANGE_HOLD_CYCLES / blocks.REF_HZ
    for index in range(3, len(changes)):
        old, new, name = changes[index - 1][1], changes[index][1], changes[index][2]
        top = (old ^ new).bit_length() - 1
        assert name == f"tracking_fine{top}_{'up' if new > old else 'down'}"
        # the line named turns on going up and off going down
        assert ((new >> top) & 1) == (new > old)


# SOURCE OF THE PARAMETERS

def test_binary_late_carries_do_not_reach_the_model():
    # the model bench leaves the binary-late run out, so the model must not read it
    params = json.loads((CASES / "params_tt.json").read_text())
    nominal = json.loads(json.dumps(params))
    changes = nominal["dco"]["transient"]["code_changes"]
    nominal["dco"]["transient"]["code_changes"] = [change for change in changes if change["order"] == blocks.NOMINAL_ORDER]
    assert len(nominal["dco"]["transient"]["code_changes"]) < len(changes)
    assert model_params.flat_lines(nominal) == model_params.flat_lines(params)


def test_netlist_kind_names_the_extracted_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench blocks\n* tdc_core, extracted by Magic\n.subckt tdc_core a b\n.ends\n"
                       "* refbuf\n.subckt refbuf a b\n.ends\n")
    assert blocks.netlist_kind(netlist) == "schematic, tdc_core extracted"
    netlist.write_text("* The cells of bench blocks\n* refbuf\n.subckt refbuf a b\n.ends\n")
    assert blocks.netlist_kind(netlist) == "schematic"


def test_netlist_kind_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        blocks.netlist_kind(tmp_path / "missing.spice")


# WAKE FROM HELD GATES

def wake_waves(path, before_hz, after_hz, starts=2):
    times = blocks.wake_times()
    time = np.arange(0, times["stop"] + 1e-9, 10e-12)
    start = (time > blocks.START_EDGE_AT) & (time < times["standby"])
    if starts == 2:
        start |= time > times["start_edge"]
    # the first rising edge comes 0.3 ns after each start
    phase = np.where(time < times["standby"], before_hz * (time - blocks.START_EDGE_AT - 0.3e-9),
                     after_hz * (time - times["start_edge"] - 0.3e-9))
    running = start & (phase > 0.5)
    # a sine reads its crossings to well under the sample step
    dco = np.where(running, 0.9 + 0.9 * np.sin(2 * np.pi * phase), 0.0)
    held = np.where(time < times["wake"], 0.75, 0.7493)
    rows = np.column_stack([time, 1.8 * start, dco, held, held - 0.1])
    np.savetxt(path / "wake.txt", rows, header="time v(dco_start) v(dco_clk) v(xdco.xdac.vb) v(xdco.xdac.vbase)",
               comments="")


@pytest.fixture
def short_standby(monkeypatch):
    monkeypatch.setattr(blocks, "WAKE_STANDBY", 1e-6)


def test_wake_figures_read_a_known_loss(tmp_path, short_standby):
    wake_waves(tmp_path, 1.0e9, 0.998e9)
    wake = blocks.wake_figures({"folder": tmp_path, "vdd": 1.8})
    assert len(wake["drift"]) == blocks.WAKE_CYCLES
    assert wake["drift"] == pytest.approx([-2e-3] * blocks.WAKE_CYCLES, abs=2e-5)
    assert wake["vb_held_v"] == pytest.approx(-0.7e-3, abs=1e-9)
    # a faster wake reads with the other sign
    wake_waves(tmp_path, 0.998e9, 1.0e9)
    assert blocks.wake_figures({"folder": tmp_path, "vdd": 1.8})["drift"][5] == pytest.approx(2.004e-3, abs=2e-5)


def test_wake_figures_without_the_wake_start_fail(tmp_path, short_standby):
    wake_waves(tmp_path, 1.0e9, 0.998e9, starts=1)
    with pytest.raises(blocks.BenchError, match="rose 1 times"):
        blocks.wake_figures({"folder": tmp_path, "vdd": 1.8})


def test_wake_figures_without_a_file_fail(tmp_path):
    with pytest.raises(MeasureError):
        blocks.wake_figures({"folder": tmp_path, "vdd": 1.8})


def test_wake_deck_follows_the_sequencer():
    times = blocks.wake_times()
    assert times["wake"] - times["standby"] == pytest.approx(blocks.WAKE_STANDBY)
    # WAKE lasts BIAS_WAIT at reset, START releases the divider and raises the request a
    # cycle later, and the retimer starts the DCO on the next reference edge
    assert (times["start_edge"] - times["wake"]) * blocks.REF_HZ == pytest.approx(35, abs=0.1)
    assert times["request"] < times["start_edge"] < times["stop"]
    deck = blocks.wake_deck({"vdd": 1.8}, 3, 1060)
    assert "gmin=1e-15" in deck and "wrdata wake.txt" in deck


def test_refreshes_follow_the_sequencer():
    source = (Path(__file__).resolve().parents[1] / "rtl" / "igla_sequencer.sv").read_text()
    period = int(re.search(r"parameter int REFRESH_PERIOD\s*=\s*(\d+)", source).group(1))
    cycles = int(re.search(r"parameter int REFRESH_CYCLES\s*=\s*(\d+)", source).group(1))
    assert (blocks.REFRESH_PERIOD, blocks.REFRESH_CYCLES) == (period, cycles)
    times = blocks.wake_times()
    pulses = blocks.refresh_times()
    assert len(pulses) == 1
    for count, (on, off) in enumerate(pulses, start=1):
        assert off - times["standby"] == pytest.approx(count * period / blocks.REF_HZ)
        assert off - on == pytest.approx(cycles / blocks.REF_HZ)
    # the wake comes before the next refresh, a whole period after the last
    assert times["wake"] - pulses[-1][1] == pytest.approx(period / blocks.REF_HZ - 2e-6)
