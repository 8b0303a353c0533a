import numpy as np

from measure import MeasureError
from measure.waveform import average


def supply_power_mw(time, supplies, start=None, stop=None):
    # ngspice gives a source's current flowing into its + terminal, so a supply
    # that delivers power reads negative current and its power is -V * I
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise MeasureError("no supplies given")
    total = np.zeros_like(time)
    for voltage, current in supplies:
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise MeasureError("supply current and time differ in length")
        total -= voltage * current
    return 1e3 * average(time, total, start, stop)
