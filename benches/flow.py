#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  figures of the routed SAR logic from build/flow
# ----------------------------------------------------------------------------
"""Command bench. Reads the figures of the stock OpenROAD flow's run in build/flow, which
`make flow` builds, and fails unless that run was built from the sources now checked out.

Slack comes from the corner report that flow/report.tcl writes on the flow's routed
database and parasitics, and must agree with the flow's own final metrics. Routing and
antenna violations come from the detailed router's metrics. The logic's power comes from
a gate-level run of the routed netlist (arolla.logic_power).
"""

import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from arolla.logic_power import LogicPowerError, check_sources, measure   # noqa: E402

FLOW = ROOT / "build" / "flow"
DESIGN = Path("sky130hd", "arolla_sar", "base")
CORNERS = ("slow", "fast")
LOOP_OUTPUTS = ["samp", "clkc"] + [f"{bus}[{bit}]" for bus in ("dp", "dn") for bit in range(10)]

# the corner report and the flow's metrics are read with three decimals
AGREEMENT_NS = 0.005

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
RULE = re.compile(r"(?m)^={20,}\n(.*)\n-{20,}\n")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def sections(text):
    """{title: body} of a report made of ruled sections."""
    found, marks = {}, list(RULE.finditer(text))
    for index, mark in enumerate(marks):
        title = mark[1].strip()
        if title in found:
            raise ReportError(f"section '{title}' appears twice")
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found[title] = text[mark.end():end]
    return found


def section(found, title):
    if title not in found:
        raise ReportError(f"the report has no section '{title}'")
    return found[title]


def table_rows(body, header):
    """Rows below a table's header, of one or two lines, and its dashed rule, up to a blank line."""
    lines = [line.strip() for line in body.splitlines()]
    for index, line in enumerate(lines):
        if re.match(header, line):
            rule = next((place for place in (index + 1, index + 2)
                         if place < len(lines) and re.fullmatch(r"-+", lines[place])), None)
            if rule is None:
                raise ReportError(f"table '{line}' has no rule below its header")
            rows = []
            for row in lines[rule + 1:]:
                if not row:
                    break
                rows.append(row)
            return rows
    raise ReportError(f"no table headed '{header}'")


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
def group_slacks(body):
    """{path group: slack} of a report_checks -format slack_only table."""
    slacks = {}
    for row in table_rows(body, r"Group\s+Slack$"):
        match = re.fullmatch(r"(.+?)\s+(\S+)", row)
        if not match:
            raise ReportError(f"slack row '{row}' has no value")
        slacks[match[1]] = number(match[2], f"slack of group {match[1]}")
    if not slacks:
        raise ReportError("the slack table is empty")
    return slacks


def corner_slacks(found, check):
    """{corner: worst slack} for check 'setup' or 'hold' at the slow and fast corners."""
    return {corner: min(group_slacks(section(found, f"{corner} {check} slack")).values())
            for corner in CORNERS}


def worst(per_corner):
    """The lowest slack and its corner."""
    corner = min(per_corner, key=per_corner.get)
    return per_corner[corner], corner


def worst_path(body):
    """Start and end point of a full path report."""
    start = re.search(r"(?m)^Startpoint: (\S+)", body)
    end = re.search(r"(?m)^Endpoint: (\S+)", body)
    if not start or not end:
        raise ReportError("a worst-path section has no start or end point")
    return start[1], end[1]


# ----------------------------------------------------------------------------
# Clock to output
# ----------------------------------------------------------------------------
def endpoint_delays(body):
    """{port: actual delay} of a report_checks -format end table of output ports."""
    delays = {}
    for row in table_rows(body, r"Endpoint\s+Delay\s+Delay\s+Slack$"):
        match = re.fullmatch(r"(\S+) \(output\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)", row)
        if not match:
            raise ReportError(f"endpoint row '{row}' is not 'port (output) required actual slack'")
        number(match[2], f"required delay of {match[1]}")
        delays[match[1]] = max(delays.get(match[1], -math.inf), number(match[3], f"delay of {match[1]}"))
    return delays


def clock_to_output(found):
    """Latest output of samp, clkc, dp and dn after its clk edge at the slow corner, and the port."""
    delays = endpoint_delays(section(found, "slow loop outputs"))
    for port, delay in endpoint_delays(section(found, "slow comparator clock")).items():
        delays[port] = max(delays.get(port, -math.inf), delay)
    missing = [port for port in LOOP_OUTPUTS if port not in delays]
    if missing:
        raise ReportError(f"no slow-corner delay for {', '.join(missing)}")
    port = max(LOOP_OUTPUTS, key=delays.get)
    return delays[port], port


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def no_power_claim(found):
    """The corner report leaves power to the gate-level run."""
    titles = [title for title in found if "power" in title.lower()]
    if titles:
        raise ReportError(f"the corner report holds {', '.join(titles)}, a power at default activity; "
                          "run `make flow`")


# ----------------------------------------------------------------------------
# Flow metrics
# ----------------------------------------------------------------------------
def metrics(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def metric(values, key, kind=float):
    if key not in values:
        raise ReportError(f"the flow's metrics have no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"the flow's metric {key} is '{value}'")
    if kind is int and value != int(value):
        raise ReportError(f"the flow's metric {key} is '{value}', not a count")
    return kind(value)


def route_violations(route):
    """Detailed-route DRC violations and antenna-violating nets of the final route."""
    return (metric(route, "detailedroute__route__drc_errors", int),
            metric(route, "detailedroute__antenna__violating__nets", int))


def agree(name, corner_report, flow_metric):
    if abs(corner_report - flow_metric) > AGREEMENT_NS:
        raise ReportError(f"{name}: {corner_report:.3f} ns in the corner report, "
                          f"{flow_metric:.3f} ns in the flow's final metrics")


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder, "logic_power") if folder else ROOT / "build" / "flow_bench"
    check_sources(FLOW)

    logs, reports, results = (FLOW / part / DESIGN for part in ("logs", "reports", "results"))
    route = metrics(logs / "5_2_route.json")
    final = metrics(logs / "6_report.json")
    found = sections(read(reports / "7_corners.rpt"))
    no_power_claim(found)

    # tie cells need padding that this flow does not give them
    ties = read(results / "6_final.v").count("sky130_fd_sc_hd__conb_1 ")
    if ties:
        raise ReportError(f"{ties} conb_1 tie cells were placed without padding")

    drc, antenna = route_violations(route)
    setup = corner_slacks(found, "setup")
    hold = corner_slacks(found, "hold")
    setup_worst, setup_corner = worst(setup)
    hold_worst, hold_corner = worst(hold)
    agree("worst setup slack", setup_worst, metric(final, "finish__timing__setup__ws"))
    agree("worst hold slack", hold_worst, metric(final, "finish__timing__hold__ws"))
    delay, port = clock_to_output(found)
    cells = metric(final, "finish__design__instance__count__stdcell", int)
    area = metric(final, "finish__design__instance__area__stdcell")
    die = metric(final, "finish__design__die__area")
    utilization = metric(final, "finish__design__instance__utilization")
    power = measure(FLOW, work)

    for corner in CORNERS:
        for check in ("setup", "hold"):
            start, end = worst_path(section(found, f"{corner} {check} worst path"))
            print(f"* {corner} {check}: {start} to {end}")
    print(f"* slowest loop output: {port}")
    print(f"route_violations = {drc + antenna}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"setup_slack_ns = {setup_worst:.3f}")
    print(f"hold_slack_ns = {hold_worst:.3f}")
    print(f"clock_to_output_ns = {delay:.3f}")
    print(f"logic_power_uw = {power['total_uw']:.2f}")
    print(f"logic_clock_tree_uw = {power['clock_tree_uw']:.2f}")
    print(f"logic_registers_uw = {power['registers_uw']:.2f}")
    print(f"logic_rest_uw = {power['rest_uw']:.2f}")
    print(f"logic_clock_port_uw = {power['clock_port_uw']:.2f}")
    print(f"logic_data_ports_uw = {power['data_ports_uw']:.2f}")
    print(f"logic_conversions = {power['conversions']}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"utilization_pct = {100 * utilization:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ReportError, LogicPowerError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
