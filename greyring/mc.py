"""Mismatch bench figures: each ck edge against its quarter of the ring's own phase."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes
from .waves import BadDump, crossings, read


def offsets(dump, after):
    """Each bank's ck edge after a time, in unit delays of ring phase from ck0's, less its quarter."""
    taps = [dump[f"v(tap{tap})"] for tap in range(codes.UNITS // 2)]
    level = float(np.mean(dump["v(vring)"])) / 2
    phase = codes.ring_phase(dump["time"], taps, level)
    half = float(np.max(dump["v(vdd)"])) / 2
    edges = []
    for bank in range(4):
        later = crossings(dump["time"], dump[f"v(ck{bank})"], half)
        later = later[later > after]
        if not len(later):
            raise BadDump(f"ck{bank} did not rise after {after * 1e9:.1f} ns")
        edges.append(float(later[0]))
    phases = phase(edges)
    found = []
    for bank in range(1, 4):
        offset = phases[bank] - phases[0] - bank / 4
        found.append(float(offset - np.floor(offset + 0.5)))
    return found


def figures(path, after):
    return figures_from(read(path, wanted=["v(vdd)", "v(vring)", "v(ck0)", "v(ck1)", "v(ck2)", "v(ck3)"]), after)


def figures_from(dump, after):
    found = offsets(dump, after)
    results = {f"phase_offset{bank}": round(value, 5) for bank, value in enumerate(found, start=1)}
    results["edge_error"] = round(codes.grid_error(found), 5)
    results["edge_error_bank0"] = round(max(abs(value) for value in found), 5)
    return results


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        after = float((folder / "mc_clk_time.txt").read_text().split()[-1])
        results = figures(folder / "mc_ring.txt", after)
    except (BadDump, OSError, ValueError, IndexError) as error:
        raise SystemExit(f"mc: {error}")
    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
