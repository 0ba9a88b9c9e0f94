"""Transfer bench: the three input levels in normal mode and the two forced levels in test mode, in one run."""

import collections
import os
import re
import subprocess
from pathlib import Path

from . import codes, convert
from .waves import BadDump, analysis_seconds, crossings, report

LEVELS = (0.75, 0.80, 0.85)
PERIOD = 40e-9

# Schedule in ns. The run starts in test mode with both pads at 0.75 V, leaves it with vring already at
# that level, steps the sense pad through the three levels and returns to test mode with the force pad at
# 0.85 V, so no test-mode level waits for vring to settle after a step. Each level is read only from the
# windows that open after its own pin event or step and close before the next, so no read window holds two
# levels or both modes. The 0.75 V level then holds five windows and the two stepped levels seven, since
# after a 50 mV step vring needs three windows at ss (two at tt and ff) before the four counted ones.
Schedule = collections.namedtuple("Schedule", "test_low_end test_off sense_steps test_on stop")
# At ss and 0.75 V the divided lap clock changes level every 95 ns, so its first level needs until 450 ns
# for three edges. Back in test mode it restarts about 60 ns after the pin and changes level every 52 ns.
SLOW = Schedule(450, 470, (692, 1012), 1352, 1650)
# tt and ff change level every 51 ns or less at 0.75 V. The last level still needs four windows to judge
# settling, and a window is read 100 ns after it opens.
OTHERS = Schedule(330, 350, (572, 892), 1232, 1492)


def schedule(header):
    """The slow process's schedule or the shorter one, from the MOS corner in the run's header."""
    found = re.findall(r"(?m)^\.lib\s+\S*cornerMOSlv\.lib\s+mos_(\w+)", header)
    if len(found) != 1:
        raise BadDump("the header names no single low-voltage MOS corner")
    return SLOW if found[0] == "ss" else OTHERS


def deck(template, root, header, netlist, times=SLOW):
    """The convert deck with this corner's header and cells, and the transfer schedule."""
    lines = template.splitlines()
    if not lines or lines[-1].strip() != ".end":
        raise BadDump("the convert deck must end with .end")
    body = "\n".join(lines[1:-1])
    body = body.replace('"$ROOT/build/logic.vvp"', '"logic.vvp"').replace("$ROOT", str(root))
    low, middle, high = LEVELS
    settings = [
        f".param vin = {low}", f".param vin_second = {middle}", f".param vin_step_ns = {times.sense_steps[0]}",
        f".param vin_third = {high}", f".param vin_third_ns = {times.sense_steps[1]}",
        f".param vforce = {low}", f".param vforce_second = {high}",
        f".param vforce_step_ns = {times.sense_steps[0]}",
        ".param testmode = 1", ".param test_second = 0", f".param test_step_ns = {times.test_off}",
        ".param test_third = 1", f".param test_third_ns = {times.test_on}",
        f".param stop_ns = {times.stop}", f".param vring_initial = {low}", f".param tap_high = {low}",
    ]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body, *settings, ".end", ""])


def spiceinit():
    """ngspice's start-up lines for this kit's compiled device models."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
    if missing := [name for name in names if not (models / f"{name}.osdi").exists()]:
        raise BadDump(f"the kit has no compiled model {', '.join(missing)} in {models}")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {models / name}.osdi\n" for name in names)


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    link = folder / "logic.vvp"
    if not link.exists():
        link.symlink_to(Path("build/logic.vvp").resolve())
    (folder / "convert.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "convert.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BadDump(f"ngspice failed in {folder}")
    return folder


def spans(started, times):
    """(begin, end) of each normal level and of the two test-mode levels, in seconds."""
    bounds = [times.test_off, *times.sense_steps, times.test_on]
    normal = [(begin * 1e-9, end * 1e-9) for begin, end in zip(bounds, bounds[1:])]
    return normal, [(started, times.test_low_end * 1e-9), (times.test_on * 1e-9, float("inf"))]


def test_frequency(dump, found, vdd, begin, end):
    """The divided lap clock's frequency in one test-mode level, read from the opening of the first
    settled window, since no code is read there."""
    time = dump["time"]
    inside = [sample for sample in found if sample.opens > begin and sample.opens + sample.length < end]
    quiet = codes.settled(time, dump["v(vring)"], inside, convert.SETTLE_BAND).opens
    return codes.frequency(time, dump["v(test_clk)"], vdd / 2, after=quiet, before=end)


def figures(dump, found, vdd, times=SLOW):
    started = crossings(dump["time"], dump["v(start)"], vdd / 2)
    if len(started) != 1:
        raise BadDump(f"start rose {len(started)} times")
    normal_spans, test_spans = spans(float(started[0]), times)
    levels = [convert.level_figures(dump, found, begin, end) for begin, end in normal_spans]
    normal = [level for _, level in levels]
    tests = [test_frequency(dump, found, vdd, begin, end) for begin, end in test_spans]
    means = [level["mean_code"] for level in normal]
    pairs = [(tests[0], means[0]), (tests[1], means[2])]
    results = {
        "code_error": normal[1]["code_error"],
        "spacing_units": max(level["spacing_units"] for level in normal),
        "spacing_bank0_units": max(level["spacing_bank0_units"] for level in normal),
        "window_move_mv": max(level["window_move_mv"] for level in normal),
        "sensitivity_uv": codes.sensitivity_uv(LEVELS, means),
        "min_step": codes.min_step(LEVELS, means),
        "testmode_error_pct": codes.testmode_error_pct(pairs, PERIOD),
        "code_075": means[0],
        "code_080": means[1],
        "code_085": means[2],
        "test_075_mhz": tests[0] / 1e6,
        "test_085_mhz": tests[1] / 1e6,
    }
    settled = [(quiet.opens, end) for (quiet, _), (_, end) in zip(levels, normal_spans)]
    return results, settled


def main():
    root = Path.cwd()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    out = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not Path("build/logic.vvp").exists():
        raise BadDump("build/logic.vvp is missing: run make logic-build")
    template = (root / "benches/convert.sp").read_text()
    times = schedule(Path(header).read_text())
    folder = simulate(out / "levels", deck(template, root, header, netlist, times))

    dump, found = convert.load(folder, vdd)
    results, settled = figures(dump, found, vdd, times)
    results["cpu_s"] = analysis_seconds((folder / "run.log").read_text())

    from . import agreement
    results["model_error_pct"] = agreement.model_error_pct(dump, settled, LEVELS, results["sensitivity_uv"],
                                                           out / "agreement")
    return results


if __name__ == "__main__":
    report("transfer", main)
