#!/usr/bin/env python3
"""Sequencer flow figures from the ORFS reports."""

import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow: error: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def slack(work, corner):
    found = {}
    for line in read(work / f"slack_{corner}.log").splitlines():
        if not line.startswith("SLACK"):
            continue
        match = re.fullmatch(rf"SLACK {corner} (period|setup|hold) (-?\d+(?:\.\d+)?)", line)
        if not match or match[1] in found:
            fail(f"unparsed slack line at the {corner} corner: {line!r}")
        found[match[1]] = float(match[2])
    if set(found) != {"period", "setup", "hold"}:
        fail(f"the {corner} corner gave no period, setup and hold slack")

    # A slack beyond the period means that no path was timed
    period = found.pop("period")
    if not all(math.isfinite(value) and value < period for value in found.values()):
        fail(f"no constrained path at the {corner} corner")
    print(f"flow: {corner} corner setup {found['setup']:.4f} ns, hold {found['hold']:.4f} ns")
    return min(found.values())


def route_violations(reports, logs):
    # Count the detailed router's report
    count = 0
    for line in read(reports / "5_route_drc.rpt").splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\s*(srcs:|comment:|bbox\s*=|$)", line):
            fail(f"unparsed line in 5_route_drc.rpt: {line!r}")

    # Check it against the router's own total
    log = read(logs / "5_2_route.log")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        fail("5_2_route.log gives no violation count")
    if int(totals[-1]) != count:
        fail(f"5_route_drc.rpt lists {count} violations, the router reported {totals[-1]}")

    # Add antenna nets left after repair
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not antennas:
        fail("5_2_route.log gives no antenna check")
    print(f"flow: routing {count} violations, antenna {antennas[-1]} nets")
    return count + int(antennas[-1])


def drc_violations(reports, logs):
    try:
        database = ElementTree.parse(reports / "6_drc.lyrdb").getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"unreadable 6_drc.lyrdb: {error}")
    items = [item.findtext("category", "").strip("'") for item in database.iter("item")]

    # Check the items against the deck's own total
    totals = re.findall(r"^Number of DRC errors: (\d+)$", read(logs / "6_drc.log"), re.M)
    if len(totals) != 1:
        fail("6_drc.log gives no single DRC total")
    if int(totals[0]) != len(items):
        fail(f"6_drc.lyrdb holds {len(items)} items, the deck reported {totals[0]}")

    for rule in sorted(set(items)):
        print(f"flow: DRC {rule}: {items.count(rule)}")
    print(f"flow: DRC {len(items)} items")
    return len(items)


def main(arguments):
    if len(arguments) != 3:
        fail("usage: figures.py WORK REPORTS LOGS")
    work, reports, logs = (pathlib.Path(argument) for argument in arguments)

    slacks = {corner: slack(work, corner) for corner in CORNERS}
    routing = route_violations(reports, logs)
    drc = drc_violations(reports, logs)

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"violations = {routing + drc}")


if __name__ == "__main__":
    main(sys.argv[1:])
