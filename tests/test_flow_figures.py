import re
import subprocess
import sys
from pathlib import Path

import pytest

FIGURES = Path(__file__).resolve().parent.parent / "flow" / "figures.py"

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found {antennas} net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net:_01_ net:_02_
\tcomment: overlap
\tbbox = ( 10.1, 20.2 ) - ( 10.4, 20.5 ) on Layer Metal2
"""


def drc_log(count):
    return f"M1.b: {count}\nNumber of DRC errors: {count}\nRuntime in seconds: 51.8\n"


def lyrdb(categories):
    items = "".join(f"  <item><category>'{name}'</category><cell>top</cell></item>\n"
                    for name in categories)
    return f"<?xml version=\"1.0\"?>\n<report-database>\n <items>\n{items} </items>\n</report-database>\n"


@pytest.fixture
def flow_run(tmp_path):
    """Write a clean set of flow reports, and return a function that runs the parser on them."""
    work, reports, logs = tmp_path / "work", tmp_path / "reports", tmp_path / "logs"
    for folder in (work, reports, logs):
        folder.mkdir()
    for corner, hold in (("slow", "0.2735"), ("fast", "0.1152")):
        (work / f"slack_{corner}.log").write_text(
            f"report text\nSLACK {corner} period 30517.5781\n"
            f"SLACK {corner} setup 24413.2523\nSLACK {corner} hold {hold}\n")
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=0, antennas=0))
    (reports / "6_drc.lyrdb").write_text(lyrdb([]))
    (logs / "6_drc.log").write_text(drc_log(0))

    def run():
        result = subprocess.run(
            [sys.executable, str(FIGURES), str(work), str(reports), str(logs)],
            capture_output=True, text=True, timeout=60)
        printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
        return result.returncode, printed, result.stderr
    return run, work, reports, logs


def test_clean_run(flow_run):
    run, *_ = flow_run
    code, printed, _ = run()
    assert code == 0
    assert printed == {"slack_slow_ns": "0.2735", "slack_fast_ns": "0.1152", "violations": "0"}


def test_violations_add_up(flow_run):
    run, work, reports, logs = flow_run
    (reports / "5_route_drc.rpt").write_text(VIOLATION * 2)
    (logs / "5_2_route.log").write_text(ROUTE_LOG.format(count=2, antennas=1))
    (reports / "6_drc.lyrdb").write_text(lyrdb(["M1.b", "M1.b"]))
    (logs / "6_drc.log").write_text(drc_log(2))
    code, printed, _ = run()
    assert code == 0
    assert printed["violations"] == "5"


def test_density_items_count(flow_run):
    run, work, reports, logs = flow_run
    (reports / "6_drc.lyrdb").write_text(lyrdb(["AFil.g/g1", "M2.j/k"]))
    (logs / "6_drc.log").write_text(drc_log(2))
    code, printed, _ = run()
    assert code == 0
    assert printed["violations"] == "2"


def test_setup_slack_counts(flow_run):
    run, work, *_ = flow_run
    (work / "slack_slow.log").write_text("SLACK slow period 30517.5781\nSLACK slow setup -1.5000\nSLACK slow hold 0.2000\n")
    code, printed, _ = run()
    assert code == 0
    assert printed["slack_slow_ns"] == "-1.5000"


@pytest.mark.parametrize("damage", [
    "missing route report", "garbled route report", "route count disagrees", "no antenna check",
    "missing DRC log", "DRC count disagrees", "garbled DRC report", "missing hold slack", "garbled slack",
    "unconstrained slack"])
def test_damaged_reports_fail(flow_run, damage):
    run, work, reports, logs = flow_run
    if damage == "missing route report":
        (reports / "5_route_drc.rpt").unlink()
    elif damage == "garbled route report":
        (reports / "5_route_drc.rpt").write_text(VIOLATION + "unexpected line\n")
    elif damage == "route count disagrees":
        (reports / "5_route_drc.rpt").write_text(VIOLATION)
    elif damage == "no antenna check":
        (logs / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    elif damage == "missing DRC log":
        (logs / "6_drc.log").unlink()
    elif damage == "DRC count disagrees":
        (logs / "6_drc.log").write_text(drc_log(2))
    elif damage == "garbled DRC report":
        (reports / "6_drc.lyrdb").write_text("<report-database>\n <items>\n")
    elif damage == "missing hold slack":
        (work / "slack_fast.log").write_text("SLACK fast period 30517.5781\nSLACK fast setup 1.0000\n")
    elif damage == "garbled slack":
        (work / "slack_fast.log").write_text("SLACK fast period 30517.5781\nSLACK fast setup 1.0000\nSLACK fast hold INF\n")
    elif damage == "unconstrained slack":
        (work / "slack_fast.log").write_text("SLACK fast period 30517.5781\nSLACK fast setup 1000000000000000019884624838656.0000\n"
                                          "SLACK fast hold 0.1000\n")
    code, printed, error = run()
    assert code != 0
    assert "violations" not in printed
    assert "flow: error" in error
