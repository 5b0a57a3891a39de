#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py - OpenROAD flow of the gain controller, slack and route
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "hinro_ctrl", "base")
LOGS = os.path.join(WORK, "logs", "sky130hd", "hinro_ctrl", "base")
CORNERS = ["slow", "fast"]
TIMEOUT = 1800

# The figures of the flow's own metrics are rounded by their writer, so they
# must agree with the reports to within this.
AGREE_NS = 0.002

# ---- Report lines ----------------------------------------------------------

SECTION = re.compile(r"^==== (setup|hold)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
CORNER = re.compile(r"^Corner: (\S+)$")
START = re.compile(r"^Startpoint: ")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTED = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class BenchError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"{os.path.relpath(path, ROOT)} is missing")
    with open(path) as handle:
        return handle.read()


def parse_timing(text, corner):
    lines = text.splitlines()
    if not lines or lines[0] != f"corner {corner}":
        raise BenchError(f"the {corner} timing report does not start with its corner")

    sections = {}
    current = None
    for line in lines[1:]:
        match = SECTION.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise BenchError(f"the {corner} timing report has two {current} sections")
            sections[current] = {"slacks": [], "starts": 0}
            continue
        if current is None:
            if line.strip():
                raise BenchError(f"unparsed line in the {corner} timing report: {line!r}")
            continue
        section = sections[current]
        if START.match(line):
            section["starts"] += 1
        elif CORNER.match(line) and CORNER.match(line).group(1) != corner:
            raise BenchError(f"the {corner} timing report holds a path of another corner")
        elif SLACK.match(line):
            value, state = SLACK.match(line).groups()
            slack = float(value)
            if (state == "MET") != (slack >= 0):
                raise BenchError(f"the {corner} timing report calls {slack} ns {state}")
            section["slacks"].append(slack)
        elif "slack" in line:
            raise BenchError(f"unparsed slack line in the {corner} timing report: {line!r}")

    figures = []
    for check in ("setup", "hold"):
        section = sections.get(check)
        if section is None or not section["slacks"]:
            raise BenchError(f"the {corner} timing report has no {check} path")
        if section["starts"] != len(section["slacks"]):
            raise BenchError(f"a {check} path of the {corner} timing report has no slack")
        figures.append(min(section["slacks"]))
    return tuple(figures)


def worst(by_corner):
    setup = min(figures[0] for figures in by_corner.values())
    hold = min(figures[1] for figures in by_corner.values())
    return setup, hold


def parse_route(log, drc):
    if ROUTED not in log:
        raise BenchError("the detailed-route log does not report a finished route")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise BenchError("the detailed-route log gives no violation count")
    violations = int(counts[-1])

    # The router writes its violation report empty when the route is clean,
    # so the report is held to the log's own last count.
    if drc is None:
        raise BenchError("the detailed-route violation report is missing")
    listed = len(DRC_ENTRY.findall(drc))
    if listed != violations:
        raise BenchError(f"the detailed-route report lists {listed} violations, "
                         f"its log counts {violations}")
    return violations


def check_metrics(metrics, setup, hold):
    for key, value in (("finish__timing__setup__ws", setup),
                       ("finish__timing__hold__ws", hold)):
        if key not in metrics:
            raise BenchError(f"the flow's metrics have no {key}")
        if abs(float(metrics[key]) - value) > AGREE_NS:
            raise BenchError(f"{key} is {metrics[key]} in the flow's metrics, "
                             f"{value:.3f} in the corner reports")


def main():
    try:
        try:
            result = subprocess.run(["make", "-s", "flow"], cwd=ROOT, capture_output=True,
                                    text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow timed out after {TIMEOUT} s")
        if result.returncode != 0:
            sys.stderr.write(result.stderr[-3000:])
            raise BenchError(f"the flow exited with {result.returncode}, "
                             f"see build/flow/flow.log")

        by_corner = {}
        for corner in CORNERS:
            text = read(os.path.join(REPORTS, f"6_timing_{corner}.rpt"))
            by_corner[corner] = parse_timing(text, corner)
        setup, hold = worst(by_corner)

        drc_path = os.path.join(REPORTS, "5_route_drc.rpt")
        drc = read(drc_path) if os.path.isfile(drc_path) else None
        violations = parse_route(read(os.path.join(LOGS, "5_2_route.log")), drc)

        try:
            metrics = json.loads(read(os.path.join(LOGS, "6_report.json")))
        except json.JSONDecodeError as error:
            raise BenchError(f"the flow's metrics are not JSON ({error})")
        check_metrics(metrics, setup, hold)
    except BenchError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"{corner}: setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns",
              file=sys.stderr)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
