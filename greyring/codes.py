"""Codes read from a converter run, the ring's own count, and the transfer figures built from them."""

import dataclasses

import numpy as np

from .waves import BadDump, crossings

# One code is a quarter unit delay: four banks, 62 unit delays a lap.
UNITS = 62
CODES_PER_LAP = 248
# Laps of the divided test clock: test_clk runs at the lap rate over 8.
TEST_DIVIDE = 8


@dataclasses.dataclass
class Sample:
    edge: float        # clk rising edge after which the code is read
    code: int
    valid: bool
    ring_count: float  # unit delays that the ring ran between each bank's two edges, summed over the banks
    opens: float       # earliest bank edge of the sample's window
    length: float      # clk period
    bank_times: tuple = ()   # each bank's edge that closes the window
    bank_phases: tuple = ()  # the ring's phase in unit delays at those edges


def ring_phase(time, taps, level):
    """A function giving how many unit delays the ring has run at any time between its first and last
    tap edge.

    Every edge of every tap is one unit delay. A ring unit's rising and falling delays differ, so
    successive edges alternate between a long and a short interval, and a straight line through every
    edge would bend once a unit. The phase is therefore read through the rising-type and the
    falling-type edges separately, each a line through every other edge, and the two are averaged. It
    is exact at the middle of each pair of edges, and a supply dip from the edge chain, which moves the
    ring within a lap, is still followed to within two unit delays.
    """
    if len(taps) != UNITS // 2:
        raise BadDump(f"{len(taps)} taps where the ring has {UNITS // 2}")
    edges = np.sort(np.concatenate([crossings(time, tap, level, rising) for tap in taps for rising in (True, False)]))
    if len(edges) < 3 * UNITS:
        raise BadDump("the ring ran fewer than three laps")
    units = np.arange(len(edges), dtype=float)

    def phase(moments):
        moments = np.asarray(moments, dtype=float)
        if np.any(moments < edges[1]) or np.any(moments > edges[-2]):
            raise BadDump("a sample lies outside the laps that the ring ran")
        even = np.interp(moments, edges[0::2], units[0::2])
        odd = np.interp(moments, edges[1::2], units[1::2])
        return (even + odd) / 2

    return phase


def word(bits, index):
    """The unsigned value of bit vectors (least significant first) at one time index."""
    return sum(int(bit[index]) << position for position, bit in enumerate(bits))


def samples(time, clk, cks, taps, level, bits, valid, vdd):
    """Every sample whose two sampling instants the ring ran through.

    The code read after clk edge n counts the ring between the ck edges that follow clk edges n - 2
    and n - 1, bank by bank, so the ring's own count uses the same four pairs of edges.
    """
    edges = crossings(time, clk, vdd / 2)
    if len(edges) < 4:
        raise BadDump(f"only {len(edges)} clk edges")
    banks = [crossings(time, ck, vdd / 2) for ck in cks]
    if not banks or any(len(bank) == 0 for bank in banks):
        raise BadDump("a bank clock never rose")
    phase = ring_phase(time, taps, level)
    levels = [np.asarray(bit) > vdd / 2 for bit in bits]
    flag = np.asarray(valid) > vdd / 2
    period = float(np.median(np.diff(edges)))
    found = []
    for number in range(2, len(edges)):
        if edges[number] + period / 2 > time[-1]:
            break
        index = int(np.searchsorted(time, edges[number] + period / 2))
        windows = [(_next_edge(bank, edges[number - 2], edges[number - 1]),
                    _next_edge(bank, edges[number - 1], edges[number])) for bank in banks]
        if any(None in window for window in windows):
            continue
        try:
            units = sum(float(phase(stop) - phase(start)) for start, stop in windows)
            closing = tuple(float(phase(stop)) for _, stop in windows)
        except BadDump:
            continue
        found.append(Sample(edges[number], word(levels, index), bool(flag[index]),
                            units,
                            min(start for start, _ in windows), period,
                            tuple(stop for _, stop in windows), closing))
    return found


def grid_error(offsets):
    """Largest distance of four banks from an evenly spaced grid of quarters, given each bank's offset from
    its quarter after bank 0 (bank 0's own offset is zero). The grid's origin is the banks' mean, because the
    four floors of a phase at quarter steps add to the floor of four times it whatever their common offset,
    so only the spacing counts."""
    spread = np.array([0.0, *offsets])
    spread = spread - np.floor(spread + 0.5)
    return float(np.max(np.abs(spread - np.mean(spread))))


def bank_offsets(sample):
    """Each bank's distance from its quarter after bank 0, in unit delays of ring phase, modulo one unit."""
    if len(sample.bank_phases) != 4:
        raise BadDump("a sample lacks the ring's phase at its four bank edges")
    offsets = [sample.bank_phases[bank] - sample.bank_phases[0] - bank / 4 for bank in range(1, 4)]
    return [offset - np.floor(offset + 0.5) for offset in offsets]


def spacing_error(chosen):
    """Largest distance, in unit delays, of a bank's sampling instant from its quarter of the ring's own
    phase, the quarters placed at the four banks' mean."""
    if not chosen:
        raise BadDump("no sample to read the bank spacing from")
    return max(grid_error(bank_offsets(sample)) for sample in chosen)


def spacing_after_bank0(chosen):
    """The same distance with the quarters counted from bank 0, which books bank 0's own error on the
    other three."""
    if not chosen:
        raise BadDump("no sample to read the bank spacing from")
    return max(max(abs(offset) for offset in bank_offsets(sample)) for sample in chosen)


def window_move(time, wave, chosen):
    """Largest swing of a wave between the first and last bank edge of a sample."""
    if not chosen:
        raise BadDump("no sample to read the window from")
    worst = 0.0
    for sample in chosen:
        first, last = min(sample.bank_times), max(sample.bank_times)
        span = (time >= first) & (time <= last)
        inside = np.concatenate([np.interp([first, last], time, wave), wave[span]])
        worst = max(worst, float(np.ptp(inside)))
    return worst


def _next_edge(bank, after, before):
    """The first bank clock edge after one clk edge, if it comes before the next."""
    later = bank[bank > after]
    return float(later[0]) if len(later) and later[0] < before else None


def settled(time, wave, found, band, tail=3):
    """The first sample from which the wave's mean over every window stays within band of its final level.

    The final level is the mean of the last tail windows, which must agree within band themselves.
    Window means rather than the wave itself are compared, because the ring's ripple averages out over a
    window but beats against it by a few tenths of a mV.
    """
    means = []
    for sample in found:
        span = (time >= sample.opens) & (time <= sample.opens + sample.length)
        if np.count_nonzero(span) < 2:
            raise BadDump("a sample window holds fewer than two time points")
        means.append(float(np.trapezoid(wave[span], time[span]) / np.ptp(time[span])))
    if len(means) < tail + 1:
        raise BadDump(f"{len(means)} windows are too few to judge settling")
    final = float(np.mean(means[-tail:]))
    if np.ptp(means[-tail:]) > band:
        raise BadDump("the wave never settled")
    first = len(means)
    while first > 0 and abs(means[first - 1] - final) < band:
        first -= 1
    return found[first]


def counted(found, count, after=0.0):
    """The last count valid samples read after a time. Fewer than that is an error."""
    chosen = [sample for sample in found if sample.valid and sample.edge >= after][-count:]
    if len(chosen) < count:
        raise BadDump(f"{len(chosen)} valid samples after {after * 1e9:.0f} ns, where {count} are counted")
    return chosen


def mean_code(chosen):
    return float(np.mean([sample.code for sample in chosen]))


def code_error(chosen):
    """Mean code against the mean of the ring's own count over the same samples."""
    return abs(mean_code(chosen) - float(np.mean([sample.ring_count for sample in chosen])))


def worst_sample_error(chosen):
    return max(abs(sample.code - sample.ring_count) for sample in chosen)


def sensitivity_uv(levels, codes):
    """Input step per code, from the lowest to the highest level. A falling transfer comes out negative."""
    low, high = min(levels), max(levels)
    rise = codes[levels.index(high)] - codes[levels.index(low)]
    if rise == 0:
        raise BadDump("the code did not move between the end levels")
    return (high - low) / rise * 1e6


def min_step(levels, codes):
    """Smallest rise of the mean code between neighbouring levels, in order of level."""
    if len(levels) < 2:
        raise BadDump("a step needs two levels")
    ordered = [code for _, code in sorted(zip(levels, codes))]
    return min(upper - lower for lower, upper in zip(ordered, ordered[1:]))


def predicted_code(test_hz, period):
    """The code that a tester predicts from the divided lap clock."""
    return CODES_PER_LAP * TEST_DIVIDE * test_hz * period


def testmode_error_pct(pairs, period):
    """Worst error of the predicted code against the normal-mode code, over (test_hz, code) pairs."""
    if not pairs:
        raise BadDump("no test-mode level was run")
    errors = []
    for test_hz, code in pairs:
        if code <= 0:
            raise BadDump(f"normal-mode code {code} can't be compared")
        errors.append(abs(predicted_code(test_hz, period) - code) / code * 100)
    return max(errors)


def frequency(time, wave, level, after, before=float("inf")):
    """Mean frequency between two times, from a straight line through the rising and the falling edges,
    which weighs every edge alike. The divided lap clock is high and low for four laps each, so its two
    edges split the period exactly."""
    edges = np.sort(np.concatenate([crossings(time, wave, level, rising) for rising in (True, False)]))
    edges = edges[(edges >= after) & (edges < before)]
    if len(edges) < 3:
        raise BadDump(f"fewer than three edges between {after * 1e9:.0f} and {before * 1e9:.0f} ns")
    return float(np.polyfit(edges - edges[0], np.arange(len(edges)), 1)[0]) / 2
