"""Routed figures of the logic from the stock flow's reports, and the t and ck loads for the benches."""

import math
import re
import sys
from pathlib import Path

from . import power
from .waves import BadDump, report

RESULTS = "results/ihp-sg13g2/grey_ring_logic/base"
REPORTS = "reports/ihp-sg13g2/grey_ring_logic/base"
CORNERS = ("slow", "fast")
T_NETS = [f"t[{i}]" for i in range(31)]
CK_NETS = [f"ck[{k}]" for k in range(4)]

# The ck nets may differ by 0.01 unit delay at fast, where a unit is about 60 ps at 0.85 V.
UNIT_DELAY_FAST_PS = 60.0
CK_SPREAD_UNITS = 0.01

# Lap word settling
# The lap guard reads the count from bank 0's position 16 and the copy, which bank 3 holds, 19.75
# unit delays after the copy's own edge. The fastest ring that the logic reads is the fast corner's
# at 0.85 V (175.05 MHz, row ring_frequency), so 16 unit delays are 1.47 ns.
FASTEST_LAP_MHZ = 175.05
COUNT_SETTLING_UNITS = 16.0
COPY_SETTLING_UNITS = 19.75
COUNT_REGISTERS = (["laps.bit0"] + [f"laps.low_bits[{i}]" for i in range(2)]
                   + [f"laps.middle_bits[{i}]" for i in range(3)] + [f"laps.high_bits[{i}]" for i in range(4)])
COPY_REGISTER = "laps.copy"


def read(path):
    path = Path(path)
    if not path.exists():
        raise BadDump(f"{path} is missing")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BadDump(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BadDump(f"{what}: {text} is not finite")
    return value


def worst_slack_ns(report_text, kind):
    """Worst setup (max) or hold (min) slack that report.tcl printed, in seconds, as ns."""
    found = re.findall(rf"(?m)^worst_slack {kind} (\S+)\s*$", report_text)
    if len(found) != 1:
        raise BadDump(f"{len(found)} worst_slack {kind} lines where one is expected")
    slack = number(found[0], f"worst_slack {kind}")
    # OpenSTA gives a huge slack when no path is constrained
    if abs(slack) > 1e-6:
        raise BadDump(f"worst_slack {kind} = {found[0]} s: no constrained path")
    return slack * 1e9


def time_unit_ns(report_text):
    found = re.findall(r"(?m)^\s*time 1(\w+)\s*$", report_text)
    if len(found) != 1 or found[0] not in ("ns", "ps"):
        raise BadDump("the report does not give its time unit as 1ns or 1ps")
    return 1.0 if found[0] == "ns" else 1e-3


def ck_delays_ps(report_text):
    """Largest rising-edge latency of each ck net, from report_clock_latency, in ps."""
    scale = time_unit_ns(report_text) * 1e3
    blocks = re.split(r"(?m)^Clock (\S+)\s*$", report_text)
    delays = {}
    for name, body in zip(blocks[1::2], blocks[2::2]):
        rising = re.search(r"(?ms)^rise -> rise\s*$(.*?)^\s*$", body)
        if rising is None:
            raise BadDump(f"clock {name}: no rise -> rise latency")
        totals = re.findall(r"(?m)^\s*(\S+)\s+(\S+)\s+latency\s*$", rising.group(1))
        if len(totals) != 1:
            raise BadDump(f"clock {name}: {len(totals)} latency lines where one is expected")
        delays[name] = number(totals[0][1], f"clock {name} latency") * scale
    wanted = [f"ck{k}" for k in range(4)]
    if sorted(delays) != wanted:
        raise BadDump(f"latencies of {sorted(delays)} where {wanted} are expected")
    return delays


def antenna_violations(report_text):
    found = re.findall(r"Found (\d+) net violations", report_text)
    if len(found) != 1:
        raise BadDump(f"{len(found)} antenna summaries where one is expected")
    return int(found[0])


def routing_violations(drc_text, log_text):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise BadDump("the routing log holds no violation count")
    if int(counts[-1]) != listed:
        raise BadDump(f"the router's last count is {counts[-1]} but its report lists {listed}")
    return listed


def settling_limits_ns():
    unit_ns = 1e3 / (62 * FASTEST_LAP_MHZ)
    return COUNT_SETTLING_UNITS * unit_ns, COPY_SETTLING_UNITS * unit_ns


def lap_word_settling_ns(report_text):
    """{register: (to its Q, to the bank D pin)} in ns after the t[0] edge that clocks it.

    Each path of lap_settling.tcl starts at the t[0] pin on the launching edge (at 0 for the count, at
    half the lap period for the copy), runs through the lap clock tree and gates to the register and
    from its Q to the D pin of the bank register that samples it.
    """
    scale = time_unit_ns(report_text)
    blocks = re.split(r"(?m)^lap_word_endpoint (\S+)\s*$", report_text)
    settling = {}
    for endpoint, body in zip(blocks[1::2], blocks[2::2]):
        start = re.findall(r"(?m)^Startpoint: ([^\s$]+)", body)
        edge = re.findall(r"(?m)^\s*(\S+)\s+(\S+) [v^] t\[0\] \(in\)\s*$", body)
        arrival = re.findall(r"(?m)^\s*(\S+)\s+data arrival time\s*$", body)
        if len(start) != 1 or len(edge) != 1 or len(arrival) != 1:
            raise BadDump(f"{endpoint}: the path has no single start, t[0] edge and arrival")
        register = start[0]
        output = re.findall(rf"(?m)^\s*\S+\s+(\S+) [v^] {re.escape(register)}\S*/Q \(", body)
        if len(output) != 1:
            raise BadDump(f"{endpoint}: the path does not pass the Q pin of {register} once")
        if register not in COUNT_REGISTERS + [COPY_REGISTER]:
            raise BadDump(f"{endpoint}: {register} is not a lap count or copy register")
        if register in settling:
            raise BadDump(f"{register} reaches more than one bank register")
        launch = number(edge[0][1], f"{endpoint} t[0] edge")
        settling[register] = ((number(output[0], f"{endpoint} Q") - launch) * scale,
                              (number(arrival[0], f"{endpoint} arrival") - launch) * scale)
        if not 0 < settling[register][0] < settling[register][1]:
            raise BadDump(f"{endpoint}: Q at {settling[register][0]} ns and D at {settling[register][1]} ns")
    missing = [name for name in COUNT_REGISTERS + [COPY_REGISTER] if name not in settling]
    if missing:
        raise BadDump(f"no settling path from {', '.join(missing)}")
    return settling


def lap_settling(reports):
    """Worst count and copy settling over the corners' reports ({corner: text}), and the margin left."""
    count_limit, copy_limit = settling_limits_ns()
    figures = {}
    for corner, text in reports.items():
        settling = lap_word_settling_ns(text)
        figures[f"lap_count_settling_{corner}_ns"] = max(settling[name][1] for name in COUNT_REGISTERS)
        figures[f"lap_copy_settling_{corner}_ns"] = settling[COPY_REGISTER][1]
    count = max(figures[f"lap_count_settling_{corner}_ns"] for corner in reports)
    copy = max(figures[f"lap_copy_settling_{corner}_ns"] for corner in reports)
    return {
        "lap_settling_slack_ns": min(count_limit - count, copy_limit - copy),
        "lap_count_settling_ns": count,
        "lap_count_limit_ns": count_limit,
        "lap_copy_settling_ns": copy,
        "lap_copy_limit_ns": copy_limit,
        **figures,
    }


def net_capacitances(report_text):
    """{net: (total, pin, wire)} in farads for every t and ck net, from power.tcl."""
    found = {}
    for name, *values in re.findall(r"(?m)^net_capacitance (\S+) (\S+) (\S+) (\S+)\s*$", report_text):
        if name in found:
            raise BadDump(f"{name} is reported twice")
        total, pin, wire = (number(value, name) for value in values)
        if total <= 0 or not math.isclose(total, pin + wire, rel_tol=1e-6, abs_tol=1e-20):
            raise BadDump(f"{name}: total {total} is not its pin {pin} plus wire {wire}")
        found[name] = (total, pin, wire)
    missing = [name for name in T_NETS + CK_NETS if name not in found]
    if missing:
        raise BadDump(f"no capacitance for {', '.join(missing)}")
    return found


def loads_deck(capacitances, command):
    lines = [f"* Generated by `{command}`: routed t and ck loads of grey_ring_logic, wire plus pins, typical",
             "* Each net's wire is from OpenRCX on the routed logic, its pins from the typical Liberty."]
    for i, name in enumerate(T_NETS):
        lines.append(f"ct{i} t{i} 0 {capacitances[name][0] * 1e15:.2f}f")
    for k, name in enumerate(CK_NETS):
        lines.append(f"cck{k} ck{k} 0 {capacitances[name][0] * 1e15:.2f}f")
    return "\n".join(lines) + "\n"


def routed_power(work):
    """OpenSTA on the routed netlist and its extraction, with activity from the same netlist in Icarus."""
    results = Path(work) / RESULTS
    folder = Path(work) / "power"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        read(path)
    vcd = power.simulate(netlist, folder)
    return power.analyse(netlist, vcd, folder, spef=spef)


def figures(work):
    work = Path(work)
    results = {}
    for corner in CORNERS:
        text = read(work / f"report_{corner}.log")
        results[f"setup_slack_{corner}_ns"] = worst_slack_ns(text, "max")
        results[f"hold_slack_{corner}_ns"] = worst_slack_ns(text, "min")
        antennas = antenna_violations(text)
    drc = routing_violations(read(work / REPORTS / "5_route_drc.rpt"),
                             read(work / "logs/ihp-sg13g2/grey_ring_logic/base/5_2_route.log"))

    delays = ck_delays_ps(read(work / "report_fast.log"))
    spread = max(delays.values()) - min(delays.values())

    settling = lap_settling({corner: read(work / f"settling_{corner}.log") for corner in CORNERS})

    power_text = routed_power(work)
    capacitances = net_capacitances(power_text)

    figures = {
        "setup_slack_ns": min(results[f"setup_slack_{corner}_ns"] for corner in CORNERS),
        "hold_slack_ns": min(results[f"hold_slack_{corner}_ns"] for corner in CORNERS),
        "violations": drc + antennas,
        **results,
        "drc_violations": drc,
        "antenna_violations": antennas,
    }
    for k in range(4):
        figures[f"ck{k}_delay_ps"] = delays[f"ck{k}"]
    figures["ck_spread_ps"] = spread
    figures["ck_spread_limit_ps"] = CK_SPREAD_UNITS * UNIT_DELAY_FAST_PS
    figures.update(settling)
    figures["logic_mw"] = power.total_power_w(power_text) * 1e3
    for name in T_NETS + CK_NETS:
        figures[f"{name.replace('[', '').replace(']', '')}_ff"] = capacitances[name][0] * 1e15
    return figures


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("figures", "loads"):
        print("usage: python3 -m greyring.flow figures|loads WORK", file=sys.stderr)
        sys.exit(2)
    action, work = sys.argv[1:]
    if action == "figures":
        report("flow", lambda: figures(work))
    else:
        try:
            capacitances = net_capacitances(read(Path(work) / "power" / "sta.log"))
        except (BadDump, OSError) as error:
            print(f"flow: {error}", file=sys.stderr)
            sys.exit(1)
        sys.stdout.write(loads_deck(capacitances, "make flow"))


if __name__ == "__main__":
    main()
