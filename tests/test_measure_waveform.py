import subprocess

import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import average, column, read_wrdata

WRDATA = """\
 time            v(a)            v(b)            i(v1)          
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 4.00000000e-13  0.00000000e+00  0.00000000e+00  0.00000000e+00 
 1.00000000e-09  1.80000000e+00  2.50000000e-01 -1.80000000e-03 
 2.00000000e-09  1.80000000e+00  9.00000000e-01 -9.00000000e-04 
"""

RC_DECK = """\
rc reader check
v1 a 0 pulse(0 1.8 1n 100p 100p 2n 5n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata rc.txt v(a) v(b) i(v1)
.endc
.end
"""


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# READING

def test_reads_columns_by_name(tmp_path):
    waves = read_wrdata(write(tmp_path, WRDATA))
    assert list(waves) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert waves["time"][2] == pytest.approx(1e-9)
    assert waves["v(b)"][3] == pytest.approx(0.9)
    assert waves["i(v1)"][2] == pytest.approx(-1.8e-3)


def test_column_accepts_bare_node_name(tmp_path):
    waves = read_wrdata(write(tmp_path, WRDATA))
    assert column(waves, "b") is waves["v(b)"]
    assert column(waves, "i(v1)") is waves["i(v1)"]
    with pytest.raises(MeasureError, match="no column"):
        column(waves, "c")


def test_reads_what_ngspice_writes(tmp_path):
    write(tmp_path, RC_DECK, "rc.sp")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    waves = read_wrdata(tmp_path / "rc.txt")
    assert set(waves) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert waves["time"][-1] == pytest.approx(4e-9)

    # one time constant into the pulse the capacitor is at 63 %
    at = np.interp(1.05e-9 + 1e-9, waves["time"], waves["v(b)"])
    assert at == pytest.approx(1.8 * (1 - np.exp(-1)), rel=0.03)


# BAD INPUT

@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a)\n", "fewer than two rows"),
    (" time v(a)\n 0 1\n", "fewer than two rows"),
    (" 0 1\n 1e-9 2\n", "no header"),
    (" time v(a) time v(b)\n 0 0 0 0\n 1 1 1 1\n", "appears twice"),
    (" v-sweep v(a)\n 0 0\n 1 1\n", "not time"),
    (" time v(a)\n 0 0\n 1e-9 abc\n", r":3: 'abc' is not a number"),
    (" time v(a)\n 0 0\n 1e-9 1 2\n", r":3: 3 columns, header has 2"),
    (" time v(a)\n 0 0\n 1e-9\n", r":3: 1 columns, header has 2"),
    (" time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n", r":4: time goes backwards"),
    (" time v(a)\n 0 0\n 1e-9 nan\n", r":3: v\(a\) is not finite"),
])
def test_bad_file_raises(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_equal_times_are_allowed(tmp_path):
    waves = read_wrdata(write(tmp_path, " time v(a)\n 0 0\n 1e-9 1\n 1e-9 1\n 2e-9 0\n"))
    assert len(waves["time"]) == 4


# AVERAGE

def test_average_weights_by_time_not_by_sample():
    time = np.array([0, 1e-9, 1.1e-9, 1.2e-9, 1.3e-9, 10e-9])
    values = np.array([1, 1, 1, 3, 3, 3.0])
    # 1 until 1.1 ns, a ramp to 3 at 1.2 ns, then 3 until 10 ns
    expected = (1.1e-9 * 1 + 0.1e-9 * 2 + 8.8e-9 * 3) / 10e-9
    assert average(time, values) == pytest.approx(expected, rel=1e-9)


def test_average_cuts_the_window_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 2.0])
    assert average(time, values, 0.5, 1.5) == pytest.approx(1.0)
    assert average(time, values, 0.0, 0.5) == pytest.approx(0.25)


def test_average_rejects_window_outside_run():
    with pytest.raises(MeasureError, match="outside the run"):
        average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
