"""Figures of one whole-converter run, read from its dump and log."""

import os
import sys
from pathlib import Path

from . import codes
from .waves import BadDump, analysis_seconds, crossings, read

CODE_BITS = 13
# Samples averaged for the mean code, as in the specification's rows
COUNTED = 4
# Start-up samples held to the ring's own count
STARTUP = 12
# A window mean of vring that moves by less than this has settled (about a code at typical)
SETTLE_STEP = 0.1e-3


def load(folder, vdd):
    dump = read(Path(folder) / "convert.dump")
    names = ["v(clk)", "v(start)", "v(vring)", "v(t0)", "v(valid)"]
    names += [f"v(ck{bank})" for bank in range(4)] + [f"v(code{bit})" for bit in range(CODE_BITS)]
    if missing := [name for name in names if name not in dump]:
        raise BadDump(f"the dump lacks {', '.join(missing)}")
    found = codes.samples(dump["time"], dump["v(clk)"], [dump[f"v(ck{bank})"] for bank in range(4)],
                          dump["v(t0)"], [dump[f"v(code{bit})"] for bit in range(CODE_BITS)],
                          dump["v(valid)"], vdd)
    return dump, found


def figures(dump, found, vdd):
    """code_error over the last counted samples after vring settled, the start-up figures, and the
    time from which vring had settled."""
    started = crossings(dump["time"], dump["v(start)"], vdd / 2)
    if len(started) != 1:
        raise BadDump(f"start rose {len(started)} times")
    running = [sample for sample in found if sample.opens > started[0]]
    quiet = codes.settled(dump["time"], dump["v(vring)"], running, SETTLE_STEP)
    chosen = codes.counted(running, COUNTED, after=quiet.edge)
    first = [sample for sample in running if sample.valid][:STARTUP]
    return quiet.edge, {
        "code_error": codes.code_error(chosen),
        "mean_code": codes.mean_code(chosen),
        "settle_ns": (quiet.opens - started[0]) * 1e9,
        "startup_error": codes.worst_sample_error(first),
        "startup_samples": len(first),
    }


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", arguments[0] if arguments else "."))
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(arguments[1])
    dump, found = load(folder, vdd)
    _, results = figures(dump, found, vdd)
    results["cpu_s"] = analysis_seconds((folder / "run.log").read_text())
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BadDump, OSError, KeyError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
