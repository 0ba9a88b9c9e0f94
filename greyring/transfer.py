"""Transfer bench: the convert deck at three input levels and in test mode at two, side by side."""

import concurrent.futures
import os
import subprocess
from pathlib import Path

from . import codes, convert
from .waves import BadDump, analysis_seconds, crossings, report

# name, vsense, vforce, test pin, stop time; the longer test-mode run first
CASES = [
    ("test", 0.80, 0.75, 1, 800),
    ("normal_075", 0.75, 0.80, 0, 420),
    ("normal_080", 0.80, 0.75, 0, 420),
    ("normal_085", 0.85, 0.80, 0, 420),
]
# In test mode the force pin steps from 0.75 to 0.85 V, upwards because the pass device brings vring up
# while only the ring's current would take it down. At slow and 0.75 V the divided lap clock changes level
# every 90 ns or so, three of its edges must fall in each level, and vring takes about 150 ns to settle
# after the 0.1 V step.
FORCE_SECOND = 0.85
FORCE_STEP_NS = 450
# ngspice runs at a time: all four by default, and one in make check, where the other configurations fill
# the cores
WORKERS = int(os.environ.get("TRANSFER_WORKERS", len(CASES)))
PERIOD = 40e-9


def deck(template, root, header, netlist, vsense, vforce, test, stop):
    """The convert deck with this corner's header and cells, at one level and mode."""
    lines = template.splitlines()
    if not lines or lines[-1].strip() != ".end":
        raise BadDump("the convert deck must end with .end")
    body = "\n".join(lines[1:-1])
    body = body.replace('"$ROOT/build/logic.vvp"', '"logic.vvp"').replace("$ROOT", str(root))
    # In test mode the mux passes the force pin, so vring starts at its level
    start = vforce if test else vsense
    settings = [f".param vin = {vsense}", f".param vforce = {vforce}", f".param testmode = {test}",
                f".param stop_ns = {stop}", f".param vring_initial = {start}", f".param tap_high = {start}"]
    if test:
        settings += [f".param vforce_second = {FORCE_SECOND}", f".param vforce_step_ns = {FORCE_STEP_NS}"]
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


def test_frequencies(dump, found, vdd):
    """The divided lap clock's frequency at each force level, each read once vring has settled there."""
    time, clock = dump["time"], dump["v(test_clk)"]
    started = crossings(time, dump["v(start)"], vdd / 2)
    if len(started) != 1:
        raise BadDump(f"start rose {len(started)} times")
    step = FORCE_STEP_NS * 1e-9
    quiet = []
    for begin, end in ((started[0], step), (step, float("inf"))):
        inside = [sample for sample in found if sample.opens > begin and sample.opens + sample.length < end]
        # from the opening of the first settled window, since no code is read here
        quiet.append(codes.settled(time, dump["v(vring)"], inside, convert.SETTLE_BAND).opens)
    return {"low_hz": codes.frequency(time, clock, vdd / 2, after=quiet[0], before=step),
            "high_hz": codes.frequency(time, clock, vdd / 2, after=quiet[1])}


def main():
    root = Path.cwd()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    out = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not Path("build/logic.vvp").exists():
        raise BadDump("build/logic.vvp is missing: run make logic-build")
    template = (root / "benches/convert.sp").read_text()

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(simulate, out / name, deck(template, root, header, netlist, vsense, vforce, test, stop))
                for name, vsense, vforce, test, stop in CASES}
        folders = {name: job.result() for name, job in jobs.items()}

    results, cpu = {}, 0.0
    for name, folder in folders.items():
        dump, found = convert.load(folder, vdd)
        cpu += analysis_seconds((folder / "run.log").read_text())
        if name == "test":
            results[name] = test_frequencies(dump, found, vdd)
        else:
            _, results[name] = convert.figures(dump, found, vdd)

    levels = [0.75, 0.80, 0.85]
    means = [results[f"normal_{round(level * 100):03d}"]["mean_code"] for level in levels]
    pairs = [(results["test"]["low_hz"], means[0]), (results["test"]["high_hz"], means[2])]
    normal = [results[f"normal_{round(level * 100):03d}"] for level in levels]
    figures = {
        "code_error": results["normal_080"]["code_error"],
        "spacing_units": max(run["spacing_units"] for run in normal),
        "spacing_bank0_units": max(run["spacing_bank0_units"] for run in normal),
        "window_move_mv": max(run["window_move_mv"] for run in normal),
        "sensitivity_uv": codes.sensitivity_uv(levels, means),
        "min_step": codes.min_step(levels, means),
        "testmode_error_pct": codes.testmode_error_pct(pairs, PERIOD),
        "code_075": means[0],
        "code_080": means[1],
        "code_085": means[2],
        "test_075_mhz": pairs[0][0] / 1e6,
        "test_085_mhz": pairs[1][0] / 1e6,
        "cpu_s": cpu,
    }
    from . import agreement
    runs = [folders[f"normal_{round(level * 100):03d}"] for level in levels]
    figures["model_error_pct"] = agreement.model_error_pct(runs, levels, figures["sensitivity_uv"], out / "agreement")
    return figures


if __name__ == "__main__":
    report("transfer", main)
