"""Figures of one whole-converter run, read from its dump and log."""

import os
from pathlib import Path

import numpy as np

from . import codes
from .waves import BadDump, analysis_seconds, crossings, read, report

CODE_BITS = 13
# Samples averaged for the mean code, as in the specification's rows
COUNTED = 4
# Start-up samples held to the ring's own count
STARTUP = 12
# vring has settled once its window means stay this close to their final level (about two codes at typical)
SETTLE_BAND = 0.5e-3


def load(folder, vdd):
    dump = read(Path(folder) / "convert.dump")
    taps = [f"v(xcore.tap{tap})" for tap in range(codes.UNITS // 2)]
    names = ["v(clk)", "v(start)", "v(vring)", "v(valid)"] + taps
    names += [f"v(ck{bank})" for bank in range(4)] + [f"v(code{bit})" for bit in range(CODE_BITS)]
    if missing := [name for name in names if name not in dump]:
        raise BadDump(f"the dump lacks {', '.join(missing[:4])}")
    level = float(np.mean(dump["v(vring)"])) / 2
    found = codes.samples(dump["time"], dump["v(clk)"], [dump[f"v(ck{bank})"] for bank in range(4)],
                          [dump[name] for name in taps], level,
                          [dump[f"v(code{bit})"] for bit in range(CODE_BITS)], dump["v(valid)"], vdd)
    return dump, found


def steady(dump, found, begin, end=float("inf")):
    """The counted samples read once vring has settled, among those whose windows lie in (begin, end)."""
    inside = [sample for sample in found if sample.opens > begin and sample.opens + sample.length < end]
    quiet = codes.settled(dump["time"], dump["v(vring)"], inside, SETTLE_BAND)
    return quiet, codes.counted(inside, COUNTED, after=quiet.edge)


def level_figures(dump, found, begin, end=float("inf")):
    """Figures of the samples between two times: code_error and the mean code over the last counted
    samples once vring has settled, and the bank spacing and vring's swing over every settled sample."""
    quiet, chosen = steady(dump, found, begin, end)
    calm = [sample for sample in found if sample.valid and sample.edge >= quiet.edge
            and sample.opens + sample.length < end]
    return quiet, {
        "code_error": codes.code_error(chosen),
        "spacing_units": codes.spacing_error(calm),
        "spacing_bank0_units": codes.spacing_after_bank0(calm),
        "window_move_mv": codes.window_move(dump["time"], dump["v(vring)"], calm) * 1e3,
        "mean_code": codes.mean_code(chosen),
    }


def figures(dump, found, vdd):
    """code_error over the last counted samples after vring settled, the start-up figures, and the
    time from which vring had settled."""
    started = crossings(dump["time"], dump["v(start)"], vdd / 2)
    if len(started) != 1:
        raise BadDump(f"start rose {len(started)} times")
    quiet, results = level_figures(dump, found, started[0])
    first = [sample for sample in found if sample.opens > started[0] and sample.valid][:STARTUP]
    return quiet.edge, {
        **results,
        "settle_ns": (quiet.opens - started[0]) * 1e9,
        "startup_error": codes.worst_sample_error(first),
        "startup_samples": len(first),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    dump, found = load(folder, vdd)
    _, results = figures(dump, found, vdd)
    results["cpu_s"] = analysis_seconds((folder / "run.log").read_text())
    return results


if __name__ == "__main__":
    report("convert", main)
