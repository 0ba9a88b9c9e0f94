"""Power row: the analog half from the power deck's log, the logic half from OpenSTA at the typical Liberty."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .waves import BadDump, report

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
ANALOG_FIGURES = ("analog_mw", "vring_uw", "taps_uw", "ck_uw")

# Ring at 0.80 V and typical: each t net switches twice a lap
LAP_MHZ = 150.0


def analog_figures(log_text):
    """The figures that the power deck echoes, each exactly once and finite."""
    figures = {}
    for name in ANALOG_FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log_text)
        if len(found) != 1:
            raise BadDump(f"the power deck's log holds {len(found)} lines of {name} where one is expected")
        try:
            value = float(found[0])
        except ValueError:
            raise BadDump(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BadDump(f"{name} = {found[0]} is not finite")
        figures[name] = value
    if figures["analog_mw"] <= 0:
        raise BadDump(f"analog_mw = {figures['analog_mw']} where the core must draw current")
    return figures


def total_power_w(report_text):
    """Total of OpenSTA's report_power, in watts."""
    found = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", report_text)
    if len(found) != 1:
        raise BadDump(f"{len(found)} Total lines in the power report where one is expected")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0])
    except ValueError:
        raise BadDump(f"unreadable Total line {found[0]}") from None
    if not all(map(math.isfinite, (internal, switching, leakage, total))) or total <= 0:
        raise BadDump(f"Total line {found[0]} is not a positive power")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise BadDump(f"Total {total} is not the sum of its parts")
    return total


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BadDump(f"{name} is not on the PATH")
    return path


def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        finished = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise BadDump(f"{command[0]} failed (exit {finished.returncode}), see {folder / log_name}")


def kit_file(variable, relative):
    base = os.environ.get(variable)
    if not base:
        raise BadDump(f"${variable} is not set")
    path = Path(base) / relative
    if not path.exists():
        raise BadDump(f"{path} is missing")
    return path


def synthesize(folder):
    """Gate netlist of the RTL on the typical Liberty."""
    liberty = kit_file("FLOW_HOME", TYPICAL_LIBERTY)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BadDump("no RTL in rtl/")
    # The clock gates are the kit's cells under SYNTHESIS, as in the flow.
    script = (f"read_liberty -lib {liberty}; read_slang -D SYNTHESIS {' '.join(sources)}; "
              "synth -flatten -top grey_ring_logic; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; "
              "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; "
              "write_verilog -noattr netlist.v")
    run([tool("yosys"), "-q", "-p", script], folder, "yosys.log")
    return folder / "netlist.v"


def simulate(netlist, folder):
    """VCD of the gate netlist with the ring running, from flow/activity_bench.sv in Icarus."""
    models = kit_file("PDK_ROOT", CELL_MODELS)
    netlist = Path(netlist).resolve()
    command = [tool("iverilog"), "-g2012", f"-Pactivity_bench.LAP_MHZ={LAP_MHZ}", "-o", "activity.vvp",
               str(ROOT / "flow" / "activity_bench.sv"), str(netlist),
               str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")]
    run(command, folder, "iverilog.log")
    run([tool("vvp"), "-n", "activity.vvp"], folder, "vvp.log")
    recorded = folder / "activity.vcd"
    if not recorded.exists():
        raise BadDump(f"the activity run wrote no {recorded}")
    vcd = folder / "activity_full.vcd"
    vcd.write_text(full_width(recorded.read_text()))
    return vcd


def full_width(vcd_text):
    """The VCD with every vector value written at its declared width.

    Icarus leaves out leading zeros (b11 for 0011), which OpenSTA's read_vcd takes for other bits, so
    the values are extended here by the VCD rule: a leading 0 or 1 extends with 0, an x or z with itself.
    """
    widths = {}
    for width, code in re.findall(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s", vcd_text):
        widths[code] = int(width)
    if not widths:
        raise BadDump("the VCD declares no variables")
    lines = vcd_text.split("\n")
    for number, line in enumerate(lines):
        if not line.startswith(("b", "B")):
            continue
        try:
            value, code = line[1:].split()
        except ValueError:
            raise BadDump(f"VCD line {number + 1} is not a vector change: {line}") from None
        width = widths.get(code)
        if width is None or len(value) > width:
            raise BadDump(f"VCD line {number + 1} does not fit its declaration: {line}")
        fill = value[0] if value[0] in "xXzZ" else "0"
        lines[number] = f"b{value.rjust(width, fill)} {code}"
    return "\n".join(lines)


def analyse(netlist, vcd, folder, spef=None, sdc=None):
    """OpenSTA's report_power at the typical Liberty with the recorded activity; returns the report."""
    liberty = kit_file("FLOW_HOME", TYPICAL_LIBERTY)
    netlist, vcd = Path(netlist).resolve(), Path(vcd).resolve()
    lines = [f"read_liberty {liberty}",
             f"read_verilog {netlist}",
             "link_design grey_ring_logic"]
    if spef is not None:
        lines.append(f"read_spef {Path(spef).resolve()}")
    lines += [f"read_sdc {sdc or ROOT / 'flow' / 'constraint.sdc'}",
              f"set lap_period [expr {{1000.0 / {LAP_MHZ}}}]",
              f"set vcd {vcd}",
              f"source {ROOT / 'flow' / 'power.tcl'}"]
    (folder / "power_run.tcl").write_text("\n".join(lines) + "\n")
    run([tool("sta"), "-no_init", "-exit", "power_run.tcl"], folder, "sta.log")
    return (folder / "sta.log").read_text()


def logic_power_mw(folder):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = synthesize(folder)
    vcd = simulate(netlist, folder)
    return total_power_w(analyse(netlist, vcd, folder)) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = analog_figures((folder / "run.log").read_text())
    logic_mw = logic_power_mw(folder / "logic_power")
    return {"logic_mw": logic_mw, "total_mw": figures["analog_mw"] + logic_mw}


if __name__ == "__main__":
    report("power", main)
