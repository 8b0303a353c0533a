import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("igla_plot_loop", ROOT / "benches" / "plot_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(time, rises, width=2e-9, vdd=1.8):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = vdd
    return wave


def write_run(folder, lags_s, offset_s=5e-12, fine=(1000, 1010, 1020, 1030)):
    # Reference edges every 10 ns from 10 ns; each feedback edge lags its reference by lags_s
    step = 1e-12
    time = np.arange(0, 60e-9, step)
    reference = 10e-9 + 10e-9 * np.arange(len(lags_s))
    feedback = reference + np.asarray(lags_s)
    # the fine code steps 3 ns after each reference edge
    fine_wave = np.full_like(time, float(fine[0]))
    for edge, code in zip(reference, fine):
        fine_wave[time >= edge + 3e-9] = code
    rows = np.column_stack([time, square(time, reference), square(time, feedback), fine_wave])
    lines = ["time v(xa.ref_tdc) v(div_clk) v(fine_code)"] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (folder / "loop_waves.txt").write_text("\n".join(lines) + "\n")
    thresholds = [3.8, 2.6, 1.5, 0.43, -0.43, -1.4, -2.6, -3.6]
    (folder / "blocks.json").write_text(json.dumps({"tdc": {"offset_s": offset_s, "tau_s": 26e-12,
                                                            "thresholds_steps": thresholds}}))


def test_lag_and_lead_keep_their_signs_less_the_offset(tmp_path):
    plot = load()
    write_run(tmp_path, [100e-12, -40e-12, 20e-12, -200e-12])
    cycles, errors, fine, window = plot.transient(tmp_path, 1.8)
    assert list(cycles) == [0, 1, 2, 3]
    assert errors * 1e12 == pytest.approx([95, -45, 15, -205], abs=2)
    # the fine code 5 ns after each reference edge, once the filter has updated
    assert list(fine) == [1000, 1010, 1020, 1030]
    # the window of one code either side is -1.4 and +1.5 steps, in either order of the list
    assert window == pytest.approx((-1.4 * 26e-12, 1.5 * 26e-12))


def test_missing_or_garbled_run_fails(tmp_path):
    plot = load()
    with pytest.raises(MeasureError):
        plot.transient(tmp_path, 1.8)
    write_run(tmp_path, [0.0, 0.0])
    text = (tmp_path / "loop_waves.txt").read_text().replace("v(div_clk)", "v(other)")
    (tmp_path / "loop_waves.txt").write_text(text)
    with pytest.raises(MeasureError):
        plot.transient(tmp_path, 1.8)
