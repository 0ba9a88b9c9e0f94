"""Loop step figures: vring's response to a small input step with the ring running, read over whole laps."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

from .waves import BadDump, analysis_seconds, crossings, read, report

TAPS = ("v(tap0)", "v(tap8)", "v(tap16)", "v(tap24)")
WANTED = ("v(sense_source)", "v(vin)", "v(vring)") + TAPS

# Windows read before the step and at the end of the run
BEFORE = 40e-9
AFTER = 30e-9
GRID = 0.25e-9

# The lap means must sit this still before the step, and the fit must follow them this closely, both as a
# share of the step
SETTLED = 0.05
FIT_ERROR = 0.05
DAMPING_BOUNDS = (0.02, 5.0)

# Largest difference between the step's margin and the loop bench's .ac margin that counts as agreement,
# and the specification's phase margin limit
AGREEMENT_DEG = 5
MARGIN_DEG = 50
FAILS = "the loop fails the step: "


class Unstable(BadDump):
    """vring that rings, has not settled, or follows a loop too fast for whole laps to read."""

    def __init__(self, reason):
        super().__init__(FAILS + reason)


def lap_windows(time, taps):
    """(start, end) of every whole lap, from one crossing of a tap to its next crossing in the same direction."""
    windows = []
    for wave in taps:
        level = 0.5 * (np.max(wave) + np.min(wave))
        for rising in (True, False):
            moments = crossings(time, wave, level, rising)
            windows += list(zip(moments[:-1], moments[1:]))
    if len(windows) < 8:
        raise BadDump("the ring ran fewer than two laps")
    return np.array(sorted(windows, key=lambda window: window[0] + window[1]))


def lap_means(time, wave, windows):
    """Midpoint and mean of the wave over each window."""
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (wave[1:] + wave[:-1]) * np.diff(time))])
    start, end = windows[:, 0], windows[:, 1]
    means = (np.interp(end, time, integral) - np.interp(start, time, integral)) / (end - start)
    return 0.5 * (start + end), means


def step_times(time, wave):
    """Moments at which the source passes halfway across its range: one step and then one back."""
    low, high = np.min(wave), np.max(wave)
    if high - low < 1e-4:
        raise BadDump("the sense source does not step")
    middle = 0.5 * (low + high)
    rises, falls = crossings(time, wave, middle), crossings(time, wave, middle, rising=False)
    if len(rises) != 1 or len(falls) != 1:
        raise BadDump(f"{len(rises)} rises and {len(falls)} falls of the input where one of each is expected")
    return tuple(sorted((float(rises[0]), float(falls[0]))))


def second_order(time, damping, natural_hz):
    """Unit step response of w^2 / (s^2 + 2 z w s + w^2)."""
    omega = 2 * math.pi * natural_hz
    system = signal.lti([omega**2], [1, 2 * damping * omega, omega**2])
    return signal.step(system, T=time)[1]


def overshoot_of(damping):
    if damping >= 1:
        return 0.0
    return math.exp(-math.pi * damping / math.sqrt(1 - damping**2))


def crossover_ratio(damping):
    """Crossover over natural frequency for the loop gain w^2 / (s (s + 2 z w)) that closes to second order."""
    return math.sqrt(math.sqrt(1 + 4 * damping**4) - 2 * damping**2)


def phase_margin(damping):
    """Phase margin in degrees of that loop gain."""
    return math.degrees(math.atan(2 * damping / crossover_ratio(damping)))


def rise_time(time, response, low, high):
    """10 to 90% of the way from low to high, first passes, linearly interpolated."""
    span = high - low
    points = []
    for fraction in (0.1, 0.9):
        level = low + fraction * span
        found = crossings(time, response, level, rising=span > 0)
        if not len(found):
            raise BadDump(f"the response never reaches {100 * fraction:.0f}% of its step")
        points.append(found[0])
    return points[1] - points[0]


def fit_loop(step, drive, response):
    """Damping, natural frequency, gain and offset of a second-order closed loop that turns the drive (vin,
    stepped from zero) into the response (vring), by least squares over points step seconds apart."""
    def model(parameters):
        # bilinear transform, whose warping is under 1e-4 at the loop's frequencies on this grid
        damping, natural_mhz, gain, offset = parameters
        omega, rate = 2 * math.pi * natural_mhz * 1e6, 2 / step
        numerator = omega**2 * np.array([1.0, 2.0, 1.0])
        denominator = np.array([rate**2 + 2 * damping * omega * rate + omega**2, 2 * omega**2 - 2 * rate**2,
                                rate**2 - 2 * damping * omega * rate + omega**2])
        return offset + gain * signal.lfilter(numerator, denominator, drive)

    peak = np.argmax(np.abs(drive))
    rise = response[peak] - response[0]
    gain = rise / drive[peak]
    if not gain > 0:
        raise BadDump("vring does not follow vin")
    bounds = ([DAMPING_BOUNDS[0], 0.05, 0.2 * gain, -np.inf], [DAMPING_BOUNDS[1], 1000.0, 5 * gain, np.inf])
    best = None
    for damping in (0.3, 0.7, 1.2):
        for natural_mhz in (3.0, 10.0, 30.0):
            solution = optimize.least_squares(lambda parameters: model(parameters) - response,
                                              (damping, natural_mhz, gain, response[0]), bounds=bounds,
                                              x_scale=(0.1, 1.0, 0.1 * abs(gain), 0.1 * abs(rise)))
            if best is None or solution.cost < best.cost:
                best = solution
    error = math.sqrt(2 * best.cost / len(drive)) / abs(rise)
    return (*best.x, error)


def fit_span(moments, vin, vring, begin, end, reference, lap_mhz):
    """The fitted loop over the lap means between two moments, driven from the reference level of vin."""
    grid = np.arange(begin, end, GRID)
    inside = (moments >= begin - 20e-9) & (moments <= end + 20e-9)
    drive = np.interp(grid, moments[inside], vin[inside]) - reference
    response = np.interp(grid, moments[inside], vring[inside])
    damping, natural_mhz, gain, _, error = fit_loop(GRID, drive, response)
    if error > FIT_ERROR:
        raise BadDump(f"a second-order loop follows vring only within {100 * error:.1f}% of its step")
    # Lap means cannot follow a loop near the lap rate, and a fit at its damping bound has found no loop.
    if natural_mhz > 0.5 * lap_mhz or damping < 1.01 * DAMPING_BOUNDS[0]:
        raise Unstable(f"the fitted loop ({natural_mhz:.0f} MHz, damping {damping:.2f}) is beyond what whole laps "
                      f"at {lap_mhz:.0f} MHz resolve")
    return damping, natural_mhz, gain, error


def figures(dump):
    time = dump["time"]
    first, second = step_times(time, dump["v(sense_source)"])
    windows = lap_windows(time, [dump[name] for name in TAPS])
    moments, vin = lap_means(time, dump["v(vin)"], windows)
    _, vring = lap_means(time, dump["v(vring)"], windows)
    swing = np.ptp(dump["v(vring)"][(time > first - BEFORE) & (time < first)])

    # settled levels before each step and at the end
    levels = []
    for begin, end in ((first - BEFORE, first), (second - AFTER, second), (time[-1] - AFTER, time[-1])):
        span = (windows[:, 0] > begin) & (windows[:, 1] < end)
        if np.count_nonzero(span) < 4:
            raise BadDump("too few whole laps before a step or at the end of the run")
        levels.append((np.mean(vin[span]), np.mean(vring[span]), np.ptp(vring[span])))
    driven = levels[1][0] - levels[0][0]
    if abs(driven) < 1e-4:
        raise BadDump(f"vin moved {1e3 * driven:.3f} mV for the step")
    wander = max(level[2] for level in levels) / abs(driven)
    if wander > SETTLED:
        raise Unstable(f"the lap means of vring move by {100 * wander:.0f}% of the step while settled, and vring "
                       f"swings {1e3 * swing:.1f} mV peak to peak before it: the loop has not settled or rings")
    steps = np.array([levels[1][1] - levels[0][1], levels[1][1] - levels[2][1]])
    if np.min(steps / driven) < 0.5:
        raise BadDump(f"vring moved {1e3 * steps[0]:.3f} and {1e3 * steps[1]:.3f} mV for {1e3 * driven:.3f} mV "
                      "at vin")

    # vring against each step at the pad, input path included
    pad_overshoots, pad_rises = [], []
    for begin, end, start, final in ((first, second, levels[0][1], levels[1][1]),
                                     (second, time[-1], levels[1][1], levels[2][1])):
        span = (moments > begin - 20e-9) & (moments < end)
        pad_overshoots.append(np.max((vring[span] - final) / (final - start)))
        pad_rises.append(rise_time(moments[span], vring[span], start, final))

    # the loop's own response, from vin to vring, over each step and over both
    lap_mhz = 1e-6 / np.median(windows[:, 1] - windows[:, 0])
    spans = ((first - BEFORE, second, levels[0][0]), (second - AFTER, moments[-1], levels[1][0]))
    try:
        margins = [phase_margin(fit_span(moments, vin, vring, *span, lap_mhz)[0]) for span in spans]
        damping, natural_mhz, gain, error = fit_span(moments, vin, vring, first - BEFORE, moments[-1],
                                                     levels[0][0], lap_mhz)
    except Unstable as error:
        raise Unstable(f"{str(error).removeprefix(FAILS)}, and vring swings {1e3 * swing:.1f} mV peak to peak "
                       "before the step") from None
    unit = np.linspace(0, 20 / natural_mhz * 1e-6, 4001)
    loop_rise = rise_time(unit, second_order(unit, damping, natural_mhz * 1e6), 0, 1)

    return {
        "step_mv": 1e3 * driven,
        "vring_step_mv": 1e3 * np.mean(steps),
        "pad_overshoot_pct": 100 * np.mean(pad_overshoots),
        "pad_rise_ns": 1e9 * np.mean(pad_rises),
        "vring_ripple_mv": 1e3 * swing,
        "damping": damping,
        "natural_mhz": natural_mhz,
        "closed_loop_gain": gain,
        "fit_error_pct": 100 * error,
        "overshoot_pct": 100 * overshoot_of(damping),
        "rise_ns": 1e9 * loop_rise,
        "phase_margin_deg": phase_margin(damping),
        "phase_margin_step_deg": margins[0],
        "phase_margin_return_deg": margins[1],
        "crossover_mhz": natural_mhz * crossover_ratio(damping),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    results = figures(read(folder / "loop_step.txt", WANTED))
    results["cpu_s"] = analysis_seconds((folder / "run.log").read_text())
    return results


def printed(path):
    """{name: value} of the 'name = number' lines of a run's log, and the log's text."""
    text = Path(path).read_text()
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    return values, text


def outcome(build, corner):
    """The step's figures or the reason that the loop failed it, and the loop bench's .ac figures."""
    step, step_log = printed(Path(build) / f"loop_step_{corner}/spec/loop_step/{corner}/post.log")
    ac, _ = printed(Path(build) / f"loop_{corner}/spec/loop/{corner}/run.log")
    reason = next((line.split(FAILS, 1)[1] for line in step_log.splitlines() if FAILS in line), None)
    if reason is None and "phase_margin_deg" not in step:
        raise BadDump(f"{build}: the step at {corner} gave neither a margin nor a reason")
    if "phase_margin_deg" not in ac or "crossover_mhz" not in ac:
        raise BadDump(f"{build}: the loop bench at {corner} printed no margin")
    return step, reason, ac


def compare(build, copy_build, corners):
    """Print the step's margin next to the .ac's at each corner, for the design and for the copy without its
    decap, and return whether the design agrees and the copy fails in both."""
    good = True
    print("| Corner | Overshoot | Rise | Step margin (step, return) | .ac margin | Difference | Step crossover "
          "| .ac crossover | Verdict |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        step, reason, ac = outcome(build, corner)
        if reason is not None:
            print(f"| {corner} | {reason} | | | {ac['phase_margin_deg']:.1f} deg | | | | differ |")
            good = False
            continue
        difference = step["phase_margin_deg"] - ac["phase_margin_deg"]
        agrees = abs(difference) <= AGREEMENT_DEG
        good &= agrees and step["phase_margin_deg"] >= MARGIN_DEG
        print(f"| {corner} | {step['overshoot_pct']:.2f}% | {step['rise_ns']:.1f} ns "
              f"| {step['phase_margin_deg']:.1f} deg ({step['phase_margin_step_deg']:.1f}, "
              f"{step['phase_margin_return_deg']:.1f}) | {ac['phase_margin_deg']:.1f} deg | {difference:+.1f} deg "
              f"| {step['crossover_mhz']:.1f} MHz | {ac['crossover_mhz']:.1f} MHz | {'agree' if agrees else 'differ'}"
              f"{'' if step['phase_margin_deg'] >= MARGIN_DEG else ', step under 50 deg'} |")
    print()
    print("| Corner, decap left out | Step | .ac margin | .ac crossover | Verdict |")
    print("|---|---|---|---|---|")
    for corner in corners:
        step, reason, ac = outcome(copy_build, corner)
        step_fails = reason is not None or step["phase_margin_deg"] < MARGIN_DEG
        ac_fails = ac["phase_margin_deg"] < MARGIN_DEG
        good &= step_fails and ac_fails
        reading = reason if reason is not None else f"{step['phase_margin_deg']:.1f} deg"
        verdict = {(True, True): "fails both", (True, False): "fails the step only",
                   (False, True): "fails the .ac only", (False, False): "passes both"}[step_fails, ac_fails]
        print(f"| {corner} | {reading} | {ac['phase_margin_deg']:.1f} deg | {ac['crossover_mhz']:.0f} MHz "
              f"| {verdict} |")
    return good


if __name__ == "__main__":
    if sys.argv[1:2] == ["compare"]:
        if len(sys.argv) < 5:
            sys.exit("usage: python3 -m greyring.loopstep compare BUILD COPY_BUILD CORNER...")
        try:
            sys.exit(0 if compare(sys.argv[2], sys.argv[3], sys.argv[4:]) else 1)
        except (BadDump, OSError) as error:
            sys.exit(f"loopstep: {error}")
    report("loopstep", main)
