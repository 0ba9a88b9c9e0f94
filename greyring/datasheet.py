"""Datasheet from a sign-off run: python3 -m greyring.datasheet [RUN_FOLDER]

RUN_FOLDER is the run's build/signoff/grey_ring (the default). The script writes doc/datasheet.md and its
plots, and stops on any missing or unreadable input.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .waves import BadDump  # noqa: E402

CORNERS = ["slow", "tt", "fast"]
LEVELS = [0.75, 0.80, 0.85]
DOC = Path("doc")


def figures_of(path):
    """name = number lines of a bench's output."""
    path = Path(path)
    if not path.exists():
        raise BadDump(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def table_rows(spec):
    lines = (spec / "table.md").read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        raise BadDump(f"{spec / 'table.md'} is not a sign-off table")
    return lines


def transfer_plot(spec):
    plt.figure(figsize=(5, 3.4))
    for corner in CORNERS:
        found = figures_of(spec / "transfer" / corner / "command.log")
        codes = [found[f"code_{round(level * 100):03d}"] for level in LEVELS]
        plt.plot(LEVELS, codes, "o-", label=corner)
    plt.xlabel("vsense (V)")
    plt.ylabel("mean code")
    plt.title("Code against input, whole converter (extracted ring and chain)", fontsize=9)
    plt.grid(alpha=0.3)
    plt.legend()
    plt.tight_layout()
    plt.savefig(DOC / "datasheet_transfer.png", dpi=110)
    plt.close()


def spacing_plot(spec):
    errors, seeds, missing = [], [], []
    for folder in sorted((spec / "mc").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        # the post script prints the figure; a sample whose run failed has none, and the datasheet names it
        if not (folder / "post.log").exists():
            missing.append(folder.name.rsplit("_", 1)[1])
            continue
        found = figures_of(folder / "post.log")
        if "edge_error" not in found:
            raise BadDump(f"{folder / 'post.log'} prints no edge_error")
        errors.append(found["edge_error"])
        seeds.append(int(folder.name.rsplit("_", 1)[1]))
    if not errors:
        raise BadDump(f"no mismatch sample under {spec / 'mc'}")
    plt.figure(figsize=(5, 3.0))
    plt.bar(seeds, errors, color="tab:blue")
    plt.axhline(0.125, color="tab:red", linestyle="--", label="limit 0.125")
    plt.xlabel("mismatch sample (seed)")
    plt.ylabel("worst edge error (unit delays)")
    plt.title("Edge spacing over the mismatch samples, tt", fontsize=9)
    plt.legend()
    plt.tight_layout()
    plt.savefig(DOC / "datasheet_spacing.png", dpi=110)
    plt.close()
    return max(errors), len(errors), missing


def spectrum_plot(spec):
    """The model's tone record at tt, as the model bench counted it for the SNDR."""
    from . import model

    record = model.counted(model.read_codes(spec / "model" / "tt" / "model" / "tone_codes.txt"), model.TONE_SAMPLES)
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
    frequency = np.fft.rfftfreq(len(record), 1 / model.RATE)
    level = 10 * np.log10(np.maximum(power, 1e-30) / np.max(power))
    plt.figure(figsize=(5, 3.2))
    plt.semilogx(frequency[1:] / 1e6, level[1:], linewidth=0.8)
    plt.axvline(model.BAND_HZ / 1e6, color="tab:red", linestyle="--", label="1 MHz band")
    plt.xlabel("frequency (MHz)")
    plt.ylabel("dB against the tone")
    plt.title("Model, 20 mVpp 250 kHz tone at 0.80 V, tt", fontsize=9)
    plt.legend()
    plt.tight_layout()
    plt.savefig(DOC / "datasheet_spectrum.png", dpi=110)
    plt.close()


def routed_power(spec):
    """The routed logic's power from the run's flow command, and that figure with the power bench's analog
    half, in mW: the power row itself takes its logic half from OpenSTA before routing."""
    routed = figures_of(spec / "flow" / "tt" / "command.log")["logic_mw"]
    analog = figures_of(spec / "power" / "tt" / "run.log")["analog_mw"]
    return routed, analog + routed


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode != 0:
        raise BadDump("git can't name the commit")
    return done.stdout.strip()


def write(run, rows, spacing, power):
    worst, count, missing = spacing
    samples = f"{count} samples" + (f"; sample {', '.join(missing)} gave no value" if missing else "")
    routed, routed_row = power
    text = TEMPLATE.format(run=run, commit=commit(), results="\n".join(rows), spacing=worst, samples=samples,
                           routed=routed, routed_row=routed_row)
    (DOC / "datasheet.md").write_text(text)


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/grey_ring")
    spec = run / "spec"
    try:
        # the start-up and restart rows come from signoff/sequences.toml, run beside it
        rows = table_rows(spec) + table_rows(run.parent / "sequences" / "spec")[2:]
        transfer_plot(spec)
        worst = spacing_plot(spec)
        spectrum_plot(spec)
        write(run, rows, worst, routed_power(spec))
    except (BadDump, OSError, KeyError) as error:
        raise SystemExit(f"datasheet: {error}")
    print("wrote doc/datasheet.md")


TEMPLATE = """# grey-ring datasheet

<!-- Generated by `make datasheet` (python3 -m greyring.datasheet {run}) from the sign-off runs in {run} and its sibling sequences, commit {commit}. -->

grey-ring converts a 0.75 to 0.85 V sense voltage to a 13-bit code at 25 MS/s for the digital loop of a buck
controller, on IHP SG13G2 at 1.2 V. The input is buffered onto the supply of a 31-stage ring, four latch
banks read the ring at four edges a quarter of a unit delay apart, and each code counts the quarter unit
delays that the ring advanced in one 40 ns sample. The quantisation error of one sample carries into the
next, so the noise is shaped to first order.

## Ports

| Port | Direction | Description |
|---|---|---|
| vsense | analog in | Sense voltage, 0.75 to 0.85 V, from a source of up to 10 kOhm |
| vforce | analog in | Tester force pad, passed to the ring buffer in test mode |
| test | in | Test mode: the force pad drives the ring and test_clk carries the lap clock divided by 8 |
| ibias | analog in | 10 uA bias current into the block |
| clk | in | 25 MHz sample clock, low for at most 4 ns of each period |
| rst_n | in | Asynchronous reset, low active |
| code[12:0] | out | Code of the last sample, quarter unit delays |
| valid | out | High when code holds a complete sample: low for the first three samples after start and on a sample that spans more laps than the logic counts. The first valid codes after start can still carry the ring supply's settling, most at 125 C and 1.08 V, where the buffer loop is slowest |
| test_clk | out | Lap clock divided by 8 in test mode |
| vdd, vss | supply | 1.08 to 1.32 V, ground |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Input vsense | 0.75 to 0.85 V |
| Sample rate | 25 MS/s (clk 40 ns, low for at most 4 ns) |
| Corners signed off | tt (27 C, 1.2 V), slow (ss, -40 C, 1.08 V, wcs passives), fast (ff, 125 C, 1.32 V, bcs passives) |

## Results

Every figure below comes from the sign-off run named at the top, as its own table gives it. The status
column is the sign-off tool's, which writes "on the schematic" on every transistor and model row. The
transistor rows ran on the extracted ring and edge chain with the input mux, ring buffer and level shifters
as schematics, and the rows marked model ran on the model. The Icarus rows ran the RTL against the model's
ring and edge chain, and the slack, routing and lap word rows come from the routed logic of the stock flow.
The logic part of the power row comes from OpenSTA on the synthesised netlist, before routing. The routed
logic reads {routed:.3f} mW at the same activity in the same run's flow (doc/flow.md, "Power"), which would
make the row about {routed_row:.2f} mW. The model's noise and jitter are estimates from .noise, because
ngspice has no periodic noise analysis. Rows that are not met stand in the project's pending list with
their reason.

{results}

## Behaviour

A tester predicts the code in test mode as 79.36 times the test_clk frequency in MHz. After rst_n rises the
ring starts on the third clk edge, and the first valid code comes at the seventh.

A missing clk pulse is not flagged. The code after it counts the ring over the whole 80 ns between the two
clk edges that remain, so it reads about twice the steady code, and valid stays high as long as no bank
moved more than 21 laps (one missing pulse with the ring up to about 262 MHz). The user must therefore
discard or rescale a code that follows a missing clk pulse. A longer gap, or a faster ring, gives valid low
once a bank moves more than 21 laps, with the count in the code or 8191 once it exceeds 13 bits. The sample
after the one that spans the gap is a normal 40 ns sample.

## Plots

![Code against input at the three corners](datasheet_transfer.png)

![Edge spacing over the mismatch samples at tt ({samples}), worst {spacing:.3f} unit](datasheet_spacing.png)

![Spectrum of the model's output for the SNDR tone](datasheet_spectrum.png)

![Drawn ring](ring_layout.png)

![Drawn edge-shift chain](edge_chain_layout.png)
"""


if __name__ == "__main__":
    main(sys.argv)
