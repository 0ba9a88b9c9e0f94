"""The buffer's closed-loop response from .ac as a small rational fit, and its discrete state-space form."""

import numpy as np
from scipy import signal

from .waves import BadDump

# Frequencies are scaled to this before fitting, so the normal equations stay well conditioned
SCALE_HZ = 1e7


def fit(frequency, response, poles, zeros, top_hz=2e8, rounds=20):
    """Numerator and denominator (highest power first, s in rad/s) of a rational fit to a complex
    response, by Sanathanan-Koerner iteration over the points up to top_hz."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    keep = (frequency > 0) & (frequency <= top_hz)
    if np.count_nonzero(keep) < 2 * (poles + zeros + 1):
        raise BadDump("too few response points to fit the buffer")
    if not np.all(np.isfinite(response[keep])):
        raise BadDump("the buffer response is not finite")
    s = 2j * np.pi * frequency[keep] / (2 * np.pi * SCALE_HZ)
    h = response[keep]
    weight = np.ones(len(s))
    for _ in range(rounds):
        # h (s^n + a_{n-1} s^{n-1} + ... + a_0) = b_m s^m + ... + b_0, linear in a and b
        columns = [-h * s ** k for k in range(poles)] + [s ** k for k in range(zeros + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = h * s ** poles * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = np.concatenate([[1.0], solution[:poles][::-1]])
        numerator = solution[poles:][::-1]
        weight = 1 / np.abs(np.polyval(denominator, s))
    # back to s in rad/s
    omega = 2 * np.pi * SCALE_HZ
    numerator = numerator * omega ** (poles - np.arange(zeros, -1, -1))
    denominator = denominator * omega ** np.arange(0, poles + 1)
    if np.any(np.roots(denominator).real >= 0):
        raise BadDump("the fitted buffer response is unstable")
    return numerator, denominator


def evaluate(numerator, denominator, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def best_fit(frequency, response, top_hz=2e8, tolerance=0.01):
    """The fewest poles that follow the response within tolerance (relative) up to top_hz."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    keep = (frequency > 0) & (frequency <= top_hz)
    worst = None
    for poles in (2, 3, 4, 5):
        for zeros in range(poles):
            try:
                numerator, denominator = fit(frequency, response, poles, zeros, top_hz)
            except (BadDump, np.linalg.LinAlgError):
                continue
            error = float(np.max(np.abs(evaluate(numerator, denominator, frequency[keep]) / response[keep] - 1)))
            if worst is None or error < worst[0]:
                worst = (error, numerator, denominator)
            if error < tolerance:
                return numerator, denominator, error
    if worst is None:
        raise BadDump("no stable fit to the buffer response")
    raise BadDump(f"the best fit to the buffer response is off by {100 * worst[0]:.1f}%")


def discrete(numerator, denominator, step):
    """A, B, C, D of the response held over steps of step seconds, and the steady state for a 1 V input."""
    a, b, c, d = signal.tf2ss(numerator, denominator)
    ad, bd, cd, dd, _ = signal.cont2discrete((a, b, c, d), step, method="zoh")
    steady = np.linalg.solve(np.eye(len(ad)) - ad, bd).ravel()
    return ad, bd.ravel(), cd.ravel(), float(np.squeeze(dd)), steady


def low_frequency_gain(frequency, response):
    return float(np.real(np.asarray(response)[np.argmin(np.asarray(frequency))]))
