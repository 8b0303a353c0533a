import re
from pathlib import Path

import numpy as np

from measure import MeasureError

TWO_PI = 2 * np.pi


def _finite_array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim == 0 or array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinity")
    return array


# IMPULSE SENSITIVITY

def kick_sensitivity(kick_times, charge, edges_plus, edges_minus, width=0.0):
    """Timing shift per coulomb and phase of each kick, from two copies kicked with +charge and -charge.

    A positive sensitivity delays the edges. The phase of a kick is its time after the last
    edge of the minus copy that ended before the kick started, over that edge's period.
    """
    kicks = _finite_array(kick_times, "kick times")
    plus = _finite_array(edges_plus, "edges of the plus copy", 3)
    minus = _finite_array(edges_minus, "edges of the minus copy", 3)
    if charge <= 0:
        raise MeasureError("the kick charge must be positive")
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("the kick times must rise")
    count = min(plus.size, minus.size)
    if abs(plus.size - minus.size) > 1:
        raise MeasureError(f"the copies have {plus.size} and {minus.size} edges")
    plus, minus = plus[:count], minus[:count]
    if np.max(np.abs(plus - minus)) > 0.25 * np.median(np.diff(minus)):
        raise MeasureError("the two copies drifted apart by more than a quarter period")
    shift = plus - minus

    phases, sensitivities = [], []
    for index, kick in enumerate(kicks):
        before = np.nonzero(minus < kick - 0.5 * width)[0]
        if before.size == 0:
            raise MeasureError(f"kick {index} comes before the first edge")
        last = before[-1]
        if last + 1 >= count:
            raise MeasureError(f"kick {index} has no edge after it")

        # The shift is read on the last two edges before the next kick, once the
        # amplitude has settled again
        stop = kicks[index + 1] - 0.5 * width if index + 1 < kicks.size else np.inf
        after = np.nonzero((minus > kick + 0.5 * width) & (minus < stop))[0]
        if after.size < 3:
            raise MeasureError(f"kick {index} is followed by {after.size} edges, too few to settle")
        settled = shift[after[-2:]].mean()
        # A kick that straddles an edge is counted at the start of the next cycle
        phases.append(((kick - minus[last]) / (minus[last + 1] - minus[last])) % 1.0)
        sensitivities.append((settled - shift[last]) / (2 * charge))
    return np.array(phases), np.array(sensitivities)


def periodic_curve(phases, values, grid):
    """Periodic linear interpolation of a curve sampled at phases in [0, 1)."""
    phase = _finite_array(phases, "phases", 2)
    value = _finite_array(values, "values", 2)
    if phase.size != value.size:
        raise MeasureError("phases and values differ in length")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise MeasureError("phases must lie in [0, 1)")
    order = np.argsort(phase)
    phase, value = phase[order], value[order]
    return np.interp(np.asarray(grid, dtype=float) % 1.0, phase, value, period=1.0)


def isf_summary(phases, sensitivities, points=400):
    """Mean and rms over the cycle of a sensitivity curve (s/C)."""
    grid = (np.arange(points) + 0.5) / points
    curve = periodic_curve(phases, sensitivities, grid)
    return float(curve.mean()), float(np.sqrt(np.mean(curve ** 2)))


# DEVICE NOISE TO PHASE NOISE

def timing_rate_psd(sensitivity, white_density, flicker_density, copies=1):
    """One-sided PSD of the timing rate dx/dt (1/Hz) at each frequency.

    sensitivity: h at each bias phase (s/C), shape (phases,).
    white_density: white current noise into the node at each phase (A^2/Hz), shape (phases,).
    flicker_density: flicker current noise of each device at each phase and frequency
    (A^2/Hz), shape (phases, devices, frequencies).
    copies: stages that repeat the node with the same statistics.

    White noise enters through the cycle mean of h^2. Flicker is slow against the cycle,
    so each device enters through the cycle mean of h times its own noise amplitude.
    """
    h = _finite_array(sensitivity, "sensitivity")
    white = _finite_array(white_density, "white noise")
    flicker = _finite_array(flicker_density, "flicker noise")
    if flicker.ndim != 3 or white.shape != h.shape or flicker.shape[0] != h.size:
        raise MeasureError("the noise arrays do not match the bias phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("a device gave negative noise power")
    white_rate = copies * np.mean(h ** 2 * white)
    amplitude = np.einsum("p,pdf->df", h, np.sqrt(flicker)) / h.size
    flicker_rate = copies * np.sum(amplitude ** 2, axis=0)
    return white_rate, flicker_rate


def timing_psd(frequency, rate_psd):
    """Timing jitter PSD (s^2/Hz) of an oscillator whose timing rate has the given PSD."""
    f = _finite_array(frequency, "frequency")
    if np.any(f <= 0):
        raise MeasureError("frequencies must be positive")
    return np.asarray(rate_psd, dtype=float) / (TWO_PI * f) ** 2


def phase_noise_dbc(timing, carrier_hz):
    """Single-sideband phase noise (dBc/Hz) of a timing PSD (s^2/Hz) on a carrier."""
    power = _finite_array(timing, "timing PSD")
    if np.any(power <= 0):
        raise MeasureError("phase noise needs a positive PSD")
    return 10 * np.log10((TWO_PI * carrier_hz) ** 2 * power / 2)


def timing_from_dbc(level_dbc, carrier_hz):
    """Timing PSD (s^2/Hz) of a single-sideband phase noise level on a carrier."""
    return 2 * 10 ** (np.asarray(level_dbc, dtype=float) / 10) / (TWO_PI * carrier_hz) ** 2


def flicker_corner(frequency, white, flicker):
    """Frequency where the flicker PSD falls to the white one, from a log-log interpolation."""
    f = _finite_array(frequency, "frequency", 2)
    excess = np.log(_finite_array(flicker, "flicker PSD", 2)) - np.log(np.broadcast_to(white, f.shape))
    if excess[0] <= 0:
        return float(f[0])
    if excess[-1] > 0:
        raise MeasureError("flicker noise stays above the white floor over the whole grid")
    upper = np.nonzero(excess <= 0)[0][0]
    lower = upper - 1
    share = excess[lower] / (excess[lower] - excess[upper])
    return float(np.exp(np.log(f[lower]) + share * (np.log(f[upper]) - np.log(f[lower]))))


# NGSPICE NOISE TABLES

def read_noise_table(path):
    """Per-device white and flicker current noise (A^2/Hz) from a wrdata of the noise plot."""
    try:
        text = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    names = text[0].split()
    if not names or names[0] != "frequency":
        raise MeasureError(f"{path}: no noise header")
    rows = [line.split() for line in text[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: short or missing rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)) or np.any(data < 0):
        raise MeasureError(f"{path}: a negative, NaN or infinite noise, as a negative noise source gives")
    frequency = data[:, 0]
    columns = {name: data[:, index] for index, name in enumerate(names) if name != "frequency"}
    if "onoise_spectrum" not in columns:
        raise MeasureError(f"{path}: no onoise_spectrum")

    # A device's total comes with its parts (thermal, 1overf, id, rd ...), which are kept
    white, flicker = {}, {}
    for name, column in columns.items():
        parent = re.sub(r"[._][^._]+$", "", name)
        if name in ("onoise_spectrum", "inoise_spectrum") or parent not in columns:
            continue
        power = column ** 2
        if name.endswith("1overf"):
            flicker[parent] = flicker.get(parent, 0) + power
        else:
            white[parent] = white.get(parent, 0) + power
    total = columns["onoise_spectrum"] ** 2
    parts = sum(white.values()) + sum(flicker.values())
    if not flicker or np.any(np.abs(parts - total) > 0.02 * total):
        raise MeasureError(f"{path}: the device parts do not add up to the output noise")
    return frequency, white, flicker


# LOOP TRANSFERS

def open_loop(frequency, alpha, beta, reference_period, latency_cycles=2, integral_delay_cycles=2):
    """Open-loop gain of the sampled loop.

    latency_cycles is how many edges after its reference edge a code moves fine. The code
    is captured once more before the filter reads it, so 2.
    integral_delay_cycles is how many edges later than the proportional term the integral
    term sees an error. The PI filter registers each integrator step and adds it on the
    next edge, and fine then reads the integrator before that edge's update, so 2. The
    latency delays both terms alike.
    """
    if alpha <= 0 or beta < 0 or reference_period <= 0:
        raise MeasureError("the loop needs alpha > 0, beta >= 0 and a positive reference period")
    z = np.exp(1j * TWO_PI * _finite_array(frequency, "frequency") * reference_period)
    control = alpha + beta * z ** (1 - integral_delay_cycles) / (z - 1)
    return z ** (-latency_cycles) / (z - 1) * control


def loop_transfers(frequency, alpha, beta, reference_period, latency_cycles=2, integral_delay_cycles=2):
    """Squared magnitudes of the reference (low-pass) and DCO (high-pass) transfers."""
    loop = open_loop(frequency, alpha, beta, reference_period, latency_cycles, integral_delay_cycles)
    return np.abs(loop / (1 + loop)) ** 2, np.abs(1 / (1 + loop)) ** 2


# INTEGRATION

def band_grid(low, high, points=2000):
    if not 0 < low < high:
        raise MeasureError("the band needs 0 < low < high")
    return np.geomspace(low, high, points)


def integrate(frequency, psd):
    """Integral of a PSD over its frequency grid, trapezoidal in linear frequency."""
    f = _finite_array(frequency, "frequency", 2)
    power = _finite_array(psd, "PSD", 2)
    if f.shape != power.shape:
        raise MeasureError("frequency and PSD differ in length")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("the frequency grid must rise")
    if np.any(power < 0):
        raise MeasureError("a PSD cannot be negative")
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f)))


def loglog_interp(frequency, known_frequency, known_psd):
    """PSD on a new grid by straight lines in log-log, held flat beyond the known ends."""
    known_f = _finite_array(known_frequency, "known frequency", 2)
    known = _finite_array(known_psd, "known PSD", 2)
    if np.any(known <= 0) or np.any(known_f <= 0):
        raise MeasureError("log-log interpolation needs positive values")
    return np.exp(np.interp(np.log(frequency), np.log(known_f), np.log(known)))


# SPECTRUM OF A SAMPLED SERIES

def series_psd(samples, sample_rate):
    """One-sided periodogram (unit^2/Hz) of a series with its mean removed.

    The bins sum, times the bin width, to the variance of the series.
    """
    series = _finite_array(samples, "series", 16)
    if sample_rate <= 0:
        raise MeasureError("the sample rate must be positive")
    series = series - series.mean()
    count = series.size
    spectrum = np.abs(np.fft.rfft(series)) ** 2 / count ** 2
    spectrum[1:] *= 2
    if count % 2 == 0:
        spectrum[-1] /= 2
    width = sample_rate / count
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)
    return frequency[1:], spectrum[1:] / width


def series_band_rms(samples, sample_rate, low, high):
    """Rms of a series within a band, from the bins of its periodogram."""
    frequency, psd = series_psd(samples, sample_rate)
    if frequency[0] > low:
        raise MeasureError(f"the series is too short to resolve {low:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.sum(psd[inside]) * (frequency[1] - frequency[0])))
