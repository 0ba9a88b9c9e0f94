"""Codes after each restart of a run whose rst_n is pulsed several times."""

import os
from pathlib import Path

import numpy as np

from . import convert
from .waves import BadDump, analysis_seconds, crossings, report

# Valid samples checked after every restart
CHECKED = 2


def figures(dump, found, vdd):
    """The worst code error over the first valid samples after every start, and how many starts had them."""
    rises = crossings(dump["time"], dump["v(start)"], vdd / 2)
    falls = crossings(dump["time"], dump["v(start)"], vdd / 2, rising=False)
    if len(rises) < 2:
        raise BadDump(f"start rose {len(rises)} times, where a restart needs two")
    worst, restarts = 0.0, 0
    for number, rise in enumerate(rises):
        later = falls[falls > rise]
        end = later[0] if len(later) else np.inf
        run = [sample for sample in found if sample.valid and rise < sample.opens and sample.opens + sample.length < end]
        if len(run) < CHECKED:
            continue
        restarts += number > 0
        worst = max(worst, max(abs(sample.code - sample.ring_count) for sample in run[:CHECKED]))
    if restarts == 0:
        raise BadDump("no restart was followed by valid samples")
    return {"restart_error": worst, "restarts": restarts}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dump, found = convert.load(folder, vdd)
    results = figures(dump, found, vdd)
    results["cpu_s"] = analysis_seconds((folder / "run.log").read_text())
    return results


if __name__ == "__main__":
    report("reset_phases", main)
