import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.power import supply_power_mw
from measure.waveform import read_wrdata

SUPPLY_DECK = """\
supply sign check
vdd vdd 0 1.8
vdda vdda 0 1.8
rload vdd 0 1k
rsmall vdda 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2n
wrdata supply.txt v(vdd) v(vdda) i(vdd) i(vdda)
.endc
.end
"""


def test_delivering_supply_gives_positive_power():
    time = np.linspace(0, 1e-8, 11)
    # 1.8 V into 1 kohm: ngspice reports -1.8 mA through the source
    current = np.full(11, -1.8e-3)
    assert supply_power_mw(time, [(1.8, current)]) == pytest.approx(3.24)


def test_absorbing_supply_gives_negative_power():
    time = np.linspace(0, 1e-8, 11)
    assert supply_power_mw(time, [(1.8, np.full(11, 1e-3))]) == pytest.approx(-1.8)


def test_supplies_add_with_their_own_voltage():
    time = np.linspace(0, 1e-8, 11)
    supplies = [(1.8, np.full(11, -1e-3)), (np.full(11, 1.2), np.full(11, -2e-3))]
    assert supply_power_mw(time, supplies) == pytest.approx(1.8 + 2.4)


def test_window_average_of_a_current_pulse():
    time = np.array([0, 4, 4.001, 6, 6.001, 10]) * 1e-9
    current = np.array([0, 0, -10e-3, -10e-3, 0, 0])
    # 10 mA for about 2 ns of the 4 ns window
    assert supply_power_mw(time, [(1.8, current)], 3e-9, 7e-9) == pytest.approx(9.0, rel=1e-3)
    assert supply_power_mw(time, [(1.8, current)], 0, 4e-9) == pytest.approx(0.0)


def test_bad_supply_input_raises():
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(MeasureError):
        supply_power_mw(time, [])
    with pytest.raises(MeasureError):
        supply_power_mw(time, [(1.8, np.zeros(5))])
    with pytest.raises(MeasureError):
        supply_power_mw(time, [(1.8, np.zeros(11))], 0, 2e-8)


def test_sign_of_ngspice_source_current(tmp_path):
    (tmp_path / "supply.sp").write_text(SUPPLY_DECK)
    subprocess.run(["ngspice", "-b", "supply.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    waves = read_wrdata(tmp_path / "supply.txt")
    assert waves["i(vdd)"][-1] == pytest.approx(-1.8e-3)

    supplies = [(waves["v(vdd)"], waves["i(vdd)"]), (waves["v(vdda)"], waves["i(vdda)"])]
    assert supply_power_mw(waves["time"], supplies) == pytest.approx(3.24 + 1.62, rel=1e-6)
