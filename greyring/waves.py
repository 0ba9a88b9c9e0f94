"""Reading ngspice's wrdata dumps and the figures of a run log."""

import math
import re
import sys
from pathlib import Path

import numpy as np


class BadDump(ValueError):
    """A dump or log that can't be read as written by our decks."""


def read(path, wanted=()):
    """{vector name: array} from a dump written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2 or names[0] != "time":
        raise BadDump(f"{path}: the first line must name the vectors, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BadDump(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadDump(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise BadDump(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BadDump(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise BadDump(f"{path}: time runs backwards")
    vectors = {name.lower(): table[:, column] for column, name in enumerate(names)}
    if missing := [name for name in wanted if name.lower() not in vectors]:
        raise BadDump(f"{path}: no vector {', '.join(missing)}")
    return vectors


def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level in one direction, interpolated linearly."""
    above = values >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = values[edges], values[edges + 1]
    return time[edges] + (level - start) / (stop - start) * (time[edges + 1] - time[edges])


def analysis_seconds(log_text):
    """ngspice's own analysis time, summed over the analyses of one run."""
    found = [float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", log_text)]
    if not found or not all(map(math.isfinite, found)):
        raise BadDump("the log holds no analysis time")
    return sum(found)


def report(script, measure):
    """Print the figures that measure returns, one `name = value` a line, or exit non-zero on a bad run."""
    try:
        figures = measure()
    except (BadDump, OSError, KeyError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
