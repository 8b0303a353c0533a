import numpy as np


def open_loop(frequency_hz, alpha, beta, reference_period_s, latency_cycles=1):
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * reference_period_s)

    # The code computed from the error at edge k moves the feedback edge k + 1 + latency.
    return z ** (-latency_cycles) / (z - 1) * (alpha + beta * z / (z - 1))


def closed_loop(frequency_hz, alpha, beta, reference_period_s, latency_cycles=1):
    loop = open_loop(frequency_hz, alpha, beta, reference_period_s, latency_cycles)
    return loop / (1 + loop)


def bandwidth_hz(alpha, beta, reference_period_s, latency_cycles=1, points=200000):
    if alpha <= 0 or beta < 0 or reference_period_s <= 0:
        raise ValueError("the loop needs alpha > 0, beta >= 0 and a positive reference period")
    nyquist = 0.5 / reference_period_s
    frequency = np.linspace(nyquist * 1e-5, nyquist * 0.999, points)
    magnitude = np.abs(closed_loop(frequency, alpha, beta, reference_period_s, latency_cycles))
    below = np.nonzero(magnitude < 2 ** -0.5)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point below the Nyquist frequency")
    upper = below[0]
    lower = upper - 1

    # Interpolate the crossing between the two grid points around it
    share = (magnitude[lower] - 2 ** -0.5) / (magnitude[lower] - magnitude[upper])
    return frequency[lower] + share * (frequency[upper] - frequency[lower])


def step_response(alpha, beta, step, cycles, latency_cycles=1):
    """Feedback phase error after a reference phase step, one value a reference cycle."""
    feedback = np.zeros(cycles + latency_cycles + 1)
    error = np.zeros(cycles)
    integral = 0.0
    codes = [0.0] * latency_cycles
    for cycle in range(cycles):
        error[cycle] = step - feedback[cycle]
        integral += beta * error[cycle]
        codes.append(alpha * error[cycle] + integral)
        feedback[cycle + 1] = feedback[cycle] + codes[cycle]
    return error
