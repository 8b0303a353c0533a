import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
START = 1e-9
CHANGE = 46e-9
TRACKING_CHANGE = 66e-9
# the carry 1000 to 1100 lies between the carries measured at 1024 and 1856
CARRY_GLITCH = -4e-12 + 2e-12 * (1100 - 1024) / (1856 - 1024)
# 1100 to 1101 turns fine0 on, as the measured 1026 to 1027 does, and not fine2 as 1027 to 1028
TRACKING_GLITCH = 2e-12


def hertz(code):
    return 0.9e9 + 0.2e9 * code / 2047


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("dco") / "tb_dco_model.vvp"
    sources = [ROOT / "tests" / "cases" / "tb_dco_model.sv", ROOT / "model" / "igla_dco_model.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-s", "tb_dco_model", "-o", str(path)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return path


def run_model(image, *plusargs):
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def edges(image):
    log = run_model(image)
    assert "FAIL" not in log, log
    return np.array([float(line.split()[1]) * 1e-15 for line in log.splitlines() if line.startswith("edge ")])


def test_first_edge_after_the_start_delay(edges):
    assert edges[0] == pytest.approx(START + 0.5e-9, abs=1e-15)


# Edges are whole femtoseconds, so a period is known to about 1e-6
def test_start_drift_raises_the_frequency_cycle_by_cycle(edges):
    periods = np.diff(edges)
    begins = edges[:-1] - START
    held = begins < CHANGE - START
    for cycle, drift in enumerate((0.0, 1e-3, 3e-3, 3e-3)):
        inside = held & (begins >= cycle * 10e-9) & (begins < (cycle + 1) * 10e-9)
        assert inside.any()
        assert 1 / periods[inside] == pytest.approx(hertz(1000) * (1 + drift), rel=3e-6)


def test_code_step_follows_the_response(edges):
    periods = np.diff(edges)
    after = np.flatnonzero(edges[:-1] >= CHANGE)
    step = hertz(1100) - hertz(1000)
    expected = [hertz(1000) + share * step for share in (0.25, 0.75, 1.0, 1.0, 1.0)]
    # the glitch is shared by the first four periods, and a glitch that loses phase lengthens them
    glitch = np.array([CARRY_GLITCH / 4] * 4 + [0.0])
    assert periods[after[:5]] == pytest.approx(1 / (np.array(expected) * 1.003) - glitch, rel=3e-6, abs=0)
    # the period under way at the change keeps the old code
    assert 1 / periods[after[0] - 1] == pytest.approx(hertz(1000) * 1.003, rel=3e-6)


def test_a_tracking_step_takes_its_own_glitch(edges):
    periods = np.diff(edges)
    after = np.flatnonzero(edges[:-1] >= TRACKING_CHANGE)
    step = hertz(1101) - hertz(1100)
    expected = np.array([hertz(1100) + share * step for share in (0.25, 0.75, 1.0, 1.0, 1.0)]) * 1.003
    glitch = np.array([TRACKING_GLITCH / 4] * 4 + [0.0])
    assert periods[after[:5]] == pytest.approx(1 / expected - glitch, rel=3e-6, abs=0)
    # the phase gained over the same edges without the glitch
    assert np.sum(1 / expected[:4] - periods[after[:4]]) == pytest.approx(TRACKING_GLITCH, rel=1e-2, abs=0)


# A line that breaks the thermometer code or a complement that follows its line
@pytest.mark.parametrize("fault", ["segment", "complement"])
def test_broken_lines_fail(image, fault):
    log = run_model(image, f"+fault={fault}")
    fails = [line for line in log.splitlines() if line.startswith("FAIL dco: DAC lines")]
    assert len(fails) == 1, log


# A start after a standby that followed a run takes the wake's values, the last one held,
# and a later start with dco_en held high takes the start drift again
def test_wake_runs_on_held_gates(image):
    log = run_model(image, "+wake")
    assert "FAIL" not in log, log
    edges = np.array([float(line.split()[1]) * 1e-15 for line in log.splitlines() if line.startswith("edge ")])
    periods = np.diff(edges)
    begins = edges[:-1]
    for start, drifts in ((61e-9, (-2e-3, -1e-3, -1e-3, -1e-3)), (111e-9, (0.0, 1e-3, 3e-3, 3e-3))):
        for cycle, drift in enumerate(drifts):
            # the last period before a stop runs on to the next start and is left out
            inside = (begins >= start + 0.5e-9 + cycle * 10e-9) & (begins < start + (cycle + 1) * 10e-9) & (periods < 2e-9)
            assert inside.any()
            assert 1 / periods[inside] == pytest.approx(hertz(1000) * (1 + drift), rel=3e-6)
