import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^slack (setup|hold) (\w+) (\S+)$")
ANTENNA = re.compile(r"^antenna_violations (\d+)$")


def fail(message):
    print(f"flow figures: {message}")
    sys.exit(1)


def read_timing(path):
    slacks = {}
    antenna = None
    with open(path) as log:
        for line in log:
            line = line.strip()
            match = SLACK.match(line)
            if match:
                check, corner, value = match.groups()
                if (check, corner) in slacks:
                    fail(f"{check} slack at {corner} printed twice")
                try:
                    slacks[check, corner] = float(value)
                except ValueError:
                    fail(f"unreadable {check} slack at {corner}: {value}")
                continue
            match = ANTENNA.match(line)
            if match:
                antenna = int(match.group(1))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slacks:
                fail(f"no {check} slack at {corner}")
            # the timer gives a huge slack when no path is constrained
            value = slacks[check, corner]
            if not math.isfinite(value) or abs(value) > 1e6:
                fail(f"no constrained {check} path at {corner}")
    if antenna is None:
        fail("no antenna check")
    return slacks, antenna


def count_route_drc(path):
    with open(path) as report:
        return sum(1 for line in report if line.startswith("violation type:"))


def count_layout_drc(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        fail(f"unreadable KLayout report {path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        fail(f"no items in KLayout report {path}")
    return len(items.findall("item"))


def main():
    if len(sys.argv) != 4:
        fail("usage: figures.py TIMING_LOG ROUTE_DRC_REPORT KLAYOUT_DRC_REPORT")
    try:
        slacks, antenna = read_timing(sys.argv[1])
        route_drc = count_route_drc(sys.argv[2])
        layout_drc = count_layout_drc(sys.argv[3])
    except OSError as error:
        fail(str(error))

    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[check, corner]:.3f}")
    print(f"router_drc_violations = {route_drc}")
    print(f"klayout_drc_violations = {layout_drc}")
    print(f"antenna_violations = {antenna}")
    print(f"setup_slack_ns = {min(slacks['setup', corner] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks['hold', corner] for corner in CORNERS):.3f}")
    print(f"route_violations = {route_drc + layout_drc + antenna}")


if __name__ == "__main__":
    main()
