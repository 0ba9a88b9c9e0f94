"""Icarus bench and reset test of the conversion logic, around the model's ring and edge chain."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/clock_gate.sv", "rtl/ring_encoder.sv", "rtl/lap_counter.sv", "rtl/grey_ring_logic.sv"]
MODEL = ["ring_model.sv", "edge_chain_model.sv"]

# top module, source, figures that its log must hold
BENCHES = [
    ("logic_bench", "tb/logic_bench.sv", ["cases", "failures"]),
    ("logic_reset", "tb/logic_reset.sv", ["checks", "reset_unknowns"]),
]


class BenchError(RuntimeError):
    """A bench that did not build, did not finish or printed no figure."""


def figures(text, names):
    """{name: count} from a bench log, each name printed exactly once as `name = N`."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(values) != 1:
            raise BenchError(f"the log prints {name} {len(values)} times, not once")
        if not re.fullmatch(r"\d+", values[0].strip()):
            raise BenchError(f"{name} = {values[0].strip()} is not a count")
        found[name] = int(values[0])
    if not re.search(r"(?m)\$finish called", text):
        raise BenchError("the bench did not reach $finish")
    return found


def check_cases(text, found):
    """The bench's case lines must add up to its cases and failures figures."""
    cases = re.findall(r"(?m)^case (\S+): (\d+) samples checked, (\d+) misses$", text)
    if len(cases) != found["cases"]:
        raise BenchError(f"{len(cases)} case lines against cases = {found['cases']}")
    if sum(int(misses) for _, _, misses in cases) != found["failures"]:
        raise BenchError(f"the case lines add up to other than failures = {found['failures']}")
    return [name for name, _, misses in cases if int(misses) > 0]


def run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from None
    (Path(folder) / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed:\n{done.stderr.strip()[-2000:]}")
    return done.stdout


def simulate(root, out, model):
    out.mkdir(parents=True, exist_ok=True)
    sources = [root / path for path in RTL] + [model / name for name in MODEL]
    if missing := [str(path) for path in sources if not path.exists()]:
        raise BenchError(f"missing source {', '.join(missing)}")

    results = {}
    for top, bench, names in BENCHES:
        image = out / f"{top}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), "-s", top, str(root / bench), *map(str, sources)], out,
            f"{top}.build.log")
        log = run(["vvp", "-n", str(image)], out, f"{top}.log")
        print(log, file=sys.stderr, end="")
        found = figures(log, names)
        if top == "logic_bench":
            if missed := check_cases(log, found):
                print(f"cases with misses: {' '.join(missed)}", file=sys.stderr)
        results.update(found)
    results["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    parser.add_argument("--model", type=Path, default=Path("model"), help="folder of the model's ring and edge chain")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        results = simulate(root, args.out.resolve(), (root / args.model).resolve())
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
