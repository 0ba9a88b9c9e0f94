"""Block tables for the model, read from transistor runs: unit delay against vring, unit mismatch,
bank offsets and the ring current."""

import numpy as np

from . import codes
from .waves import BadDump, crossings

UNITS = codes.UNITS
STAGES = UNITS // 2


def _half_crossings(time, tap, vring, rising):
    """Crossings of a tap through half of the present vring."""
    return crossings(time, np.asarray(tap) - np.asarray(vring) / 2, 0.0, rising)


def _mean_over(time, wave, start, stop):
    span = (time >= start) & (time <= stop)
    inside_time = np.concatenate([[start], time[span], [stop]])
    inside = np.concatenate([np.interp([start], time, wave), wave[span], np.interp([stop], time, wave)])
    return float(np.trapezoid(inside, inside_time) / (stop - start))


def laps(time, tap, vring, after=0.0, before=np.inf):
    """(mean vring, unit delay) of every lap of tap 0 inside (after, before), rise to rise and fall to fall."""
    time, vring = np.asarray(time, dtype=float), np.asarray(vring, dtype=float)
    points = []
    for rising in (True, False):
        edges = _half_crossings(time, tap, vring, rising)
        edges = edges[(edges > after) & (edges < before)]
        for start, stop in zip(edges, edges[1:]):
            points.append((_mean_over(time, vring, start, stop), (stop - start) / UNITS))
    if len(points) < 4:
        raise BadDump(f"only {len(points)} laps of the ring between {after * 1e9:.0f} and {before * 1e9:.0f} ns")
    points.sort()
    return np.array([p[0] for p in points]), np.array([p[1] for p in points])


def delay_fit(levels, delays, degree=3):
    """Polynomial of the unit delay in vring, fitted to lap points."""
    levels, delays = np.asarray(levels, dtype=float), np.asarray(delays, dtype=float)
    if len(levels) <= degree or np.ptp(levels) <= 0:
        raise BadDump("too few distinct vring levels to fit the unit delay")
    if np.any(delays <= 0) or not np.all(np.isfinite(delays)):
        raise BadDump("a unit delay is not a positive number")
    centre = float(np.mean(levels))
    return np.polynomial.Polynomial.fit(levels - centre, delays, degree), centre


def delay_table(fit, low, high, measured=None, step=0.5e-3):
    """Rows (vring, unit delay) on a fine grid, for the model's linear interpolation. Outside the measured
    span the fit is carried on as a straight line with its end slope, rather than as a cubic."""
    polynomial, centre = fit
    grid = np.arange(low, high + step / 2, step)
    first, last = measured if measured else (low, high)
    slope = polynomial.deriv()
    inside = np.clip(grid, first, last)
    values = polynomial(inside - centre) + np.where(grid < first, slope(first - centre), slope(last - centre)) * (grid - inside)
    if np.any(values <= 0) or np.any(np.diff(values) >= 0):
        raise BadDump("the fitted unit delay does not fall steadily with vring over the table")
    return grid, values


def unit_delays(time, taps, vring, after=0.0, before=np.inf):
    """Mean delay of each of the 31 units from its input tap's edge to its own, over the laps between two times.

    Unit u drives tap u from tap u - 1, and unit 0 (the start gate) drives tap 0 from tap 30. Both edge
    directions are averaged, so the rise and fall delays of one unit count once each.
    """
    if len(taps) != STAGES:
        raise BadDump(f"{len(taps)} taps where the ring has {STAGES}")
    time, vring = np.asarray(time, dtype=float), np.asarray(vring, dtype=float)
    edges = []
    for unit, tap in enumerate(taps):
        for rising in (True, False):
            for moment in _half_crossings(time, tap, vring, rising):
                if after < moment < before:
                    edges.append((moment, unit))
    edges.sort()
    sums, counts = np.zeros(STAGES), np.zeros(STAGES)
    for (first, unit_before), (second, unit) in zip(edges, edges[1:]):
        if unit != (unit_before + 1) % STAGES:
            raise BadDump(f"tap {unit} switched after tap {unit_before} at {second * 1e9:.3f} ns")
        sums[unit] += second - first
        counts[unit] += 1
    if np.any(counts < 2):
        raise BadDump("less than a lap to read the unit delays from")
    return sums / counts


def mismatch(delays):
    """Each unit's delay as a fraction above the mean unit."""
    delays = np.asarray(delays, dtype=float)
    if len(delays) != STAGES or np.any(delays <= 0):
        raise BadDump("unit delays must be 31 positive numbers")
    return delays / np.mean(delays) - 1


def bank_offsets(time, taps, vring, clk_rise, ck_rises):
    """Each bank's ck edge after a clk rise, in unit delays of the ring after ck0, and ck0's delay from clk."""
    if len(ck_rises) != 4:
        raise BadDump("four bank clocks are needed")
    level = float(np.mean(vring)) / 2
    phase = codes.ring_phase(np.asarray(time, dtype=float), [np.asarray(tap) for tap in taps], level)
    moments = []
    for bank, rises in enumerate(ck_rises):
        later = np.asarray(rises)[np.asarray(rises) > clk_rise]
        if not len(later):
            raise BadDump(f"ck{bank} did not rise after the clk edge at {clk_rise * 1e9:.1f} ns")
        moments.append(float(later[0]))
    phases = phase(moments)
    offsets = phases - phases[0]
    return offsets, moments[0] - clk_rise


def offset_errors(offsets):
    """Each bank's distance from its place 1.25 unit delays a bank after ck0, taken modulo one unit."""
    offsets = np.asarray(offsets, dtype=float)
    wanted = 1.25 * np.arange(len(offsets))
    distance = offsets - wanted
    return distance - np.floor(distance + 0.5)
