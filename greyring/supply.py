"""Supply bench figures: the code shift for a step of vdd, referred to the input by a step of vsense."""

import os
from pathlib import Path

import numpy as np

from . import codes, convert
from .waves import BadDump, analysis_seconds, crossings, report


def step_time(time, wave, low, high):
    """The one moment at which a stepped source passes halfway."""
    moments = crossings(time, wave, (low + high) / 2)
    if len(moments) != 1:
        raise BadDump(f"{len(moments)} steps from {low} to {high} where one is expected")
    return float(moments[0])


def level(time, wave, begin, end):
    span = (time > begin) & (time < end)
    if not np.any(span):
        raise BadDump("no time point between two steps")
    return float(np.mean(wave[span]))


def figures(dump, found):
    """Mean codes before and after the vdd step, and after the input step."""
    time = dump["time"]
    started = step_time(time, dump["v(start)"], 0, 1.2)
    supply = step_time(time, dump["v(vdd)"], 1.08, 1.32)
    source = dump["v(sense_source)"]
    sense_levels = level(time, source, 0, supply), level(time, source, time[-1] - 20e-9, time[-1])
    sense = step_time(time, source, *sense_levels)
    if not started < supply < sense:
        raise BadDump("start, the supply step and the input step are out of order")
    means = [codes.mean_code(convert.steady(dump, found, begin, end)[1])
             for begin, end in ((started, supply), (supply, sense), (sense, float("inf")))]
    gain = (means[2] - means[1]) / (sense_levels[1] - sense_levels[0])
    if gain <= 0:
        raise BadDump(f"the code did not rise with the input ({means[1]:.1f} to {means[2]:.1f})")
    return {
        "shift_mv": abs(means[1] - means[0]) / gain * 1e3,
        "code_low_vdd": means[0],
        "code_high_vdd": means[1],
        "code_per_mv": gain / 1e3,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dump, found = convert.load(folder, 1.2)
    results = figures(dump, found)
    results["cpu_s"] = analysis_seconds((folder / "run.log").read_text())
    return results


if __name__ == "__main__":
    report("supply", main)
