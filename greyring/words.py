"""Bank words that the tap shifters' outputs take over one lap of the ring."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from .waves import BadDump, crossings, read


def outputs(vectors):
    """The shifter outputs v(t0), v(t1), ... in order, with no index missing."""
    found = {}
    for name, values in vectors.items():
        if match := re.fullmatch(r"v\(t(\d+)\)", name):
            found[int(match.group(1))] = values
    if len(found) < 3:
        raise BadDump("fewer than three shifter outputs v(tK) in the dump")
    if sorted(found) != list(range(len(found))):
        raise BadDump("the shifter outputs are not numbered 0 to N-1 without a gap")
    return [found[index] for index in range(len(found))]


def lap_words(time, bits, level):
    """Words read between every two neighbouring fronts of the last whole lap, which starts on a rise of t0."""
    laps = crossings(time, bits[0], level)
    if len(laps) < 2:
        raise BadDump("t0 rose fewer than twice, so no whole lap was run")
    start, stop = laps[-2], laps[-1]

    fronts = []
    for bit in bits:
        for rising in (True, False):
            edges = crossings(time, bit, level, rising)
            fronts.extend(edges[(edges >= start) & (edges < stop)])
    fronts = np.sort(np.array(fronts + [stop]))
    # fronts that coincide within a picosecond make one front, not a word of no width
    fronts = fronts[np.concatenate(([True], np.diff(fronts) > 1e-12))]

    # t0's own rise at the start is a front, so the midpoints cover every state exactly once
    moments = (fronts[:-1] + fronts[1:]) / 2
    levels = np.array([np.interp(moments, time, bit) > level for bit in bits])
    return [tuple(levels[:, column]) for column in range(levels.shape[1])]


def bubbles(words):
    """Words with more than one front; a ring word with an odd length has exactly one pair of equal neighbours."""
    count = 0
    for bits in words:
        pairs = sum(bits[index] == bits[(index + 1) % len(bits)] for index in range(len(bits)))
        count += pairs != 1
    return count


def skew(time, bits, level):
    """Rising against falling output delay, in unit delays, over the last whole lap.

    The travelling edge reaches the shifters in turn and each one switches the other way from the one
    before it, so the intervals from shifter k to shifter k + 1 alternate: unit + s ending in a rising
    output and unit - s ending in a falling one, where s is how much later the rising edges come.
    """
    laps = crossings(time, bits[0], level)
    if len(laps) < 2:
        raise BadDump("t0 rose fewer than twice, so no whole lap was run")
    start, stop = laps[-2], laps[-1]
    unit = (stop - start) / (2 * len(bits))

    edges = [{True: crossings(time, bit, level), False: crossings(time, bit, level, rising=False)} for bit in bits]
    ending = {True: [], False: []}
    moment, index, rising = start, 0, True
    # follow the edge round the ring from shifter to shifter, a unit at a time
    for _ in range(2 * len(bits)):
        index, rising = (index + 1) % len(bits), not rising
        candidates = edges[index][rising]
        if len(candidates) == 0:
            raise BadDump(f"t{index} never {'rose' if rising else 'fell'}")
        later = candidates[np.argmin(np.abs(candidates - moment - unit))]
        ending[rising].append(later - moment)
        moment = later
    if abs(moment - stop) > unit / 2:
        raise BadDump("the edge followed round the shifters did not come back to t0 in one lap")

    half_difference = (np.mean(ending[True]) - np.mean(ending[False])) / 2
    return float(half_difference / unit)


def figures(path):
    vectors = read(path, wanted=["v(vdd)"])
    bits = outputs(vectors)
    level = float(vectors["v(vdd)"][-1]) / 2
    words = lap_words(vectors["time"], bits, level)
    return {"states": len(set(words)), "bubbles": bubbles(words),
            "skew_units": round(skew(vectors["time"], bits, level), 4)}


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m greyring.words NAME  (reads NAME_words.txt in $SIGNOFF_DIR)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{argv[1]}_words.txt"
    try:
        results = figures(path)
    except (BadDump, OSError) as error:
        raise SystemExit(f"words: {error}")
    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
