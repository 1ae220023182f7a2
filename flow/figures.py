#!/usr/bin/env python3
"""Sequencer flow figures from the ORFS reports."""

import math
import os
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


def density_rules(deck):
    # Collect the rules that the deck runs only under its densityRules switch
    rules = set()
    inside = False
    for line in read(deck).splitlines():
        if line.startswith("if $densityRules"):
            inside = True
        elif line.startswith("end"):
            inside = False
        elif inside:
            rules.update(re.findall(r'\.output\("([^"]+)"', line))
    if not rules:
        fail(f"no density rules found in {deck}")
    return rules


def drc_violations(reports, deck):
    counted = read(reports / "6_drc_count.rpt").split()
    if len(counted) != 1 or not counted[0].isdigit():
        fail(f"unparsed 6_drc_count.rpt: {counted!r}")

    try:
        database = ElementTree.parse(reports / "6_drc.lyrdb").getroot()
    except (OSError, ElementTree.ParseError) as error:
        fail(f"unreadable 6_drc.lyrdb: {error}")
    items = [item.findtext("category", "").strip("'") for item in database.iter("item")]
    if len(items) != int(counted[0]):
        fail(f"6_drc.lyrdb holds {len(items)} items, 6_drc_count.rpt says {counted[0]}")

    # Separate the chip-level density rules
    density = density_rules(deck)
    local = [rule for rule in items if rule not in density]
    for rule in sorted(set(items)):
        print(f"flow: DRC {rule}: {items.count(rule)}{' (density)' if rule in density else ''}")
    return len(local), len(items) - len(local)


def main(arguments):
    if len(arguments) not in (3, 4):
        fail("usage: figures.py WORK REPORTS LOGS [DECK]")
    work, reports, logs = (pathlib.Path(argument) for argument in arguments[:3])
    if len(arguments) == 4:
        deck = pathlib.Path(arguments[3])
    elif os.environ.get("FLOW_HOME"):
        deck = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
    else:
        fail("FLOW_HOME is not set")

    slacks = {corner: slack(work, corner) for corner in CORNERS}
    routing = route_violations(reports, logs)
    drc, density = drc_violations(reports, deck)

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"violations = {routing + drc}")
    print(f"density_violations = {density}")


if __name__ == "__main__":
    main(sys.argv[1:])
