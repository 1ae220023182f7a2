#!/usr/bin/env python3
"""Wake sequencer logic simulation runner."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"
RTL = ROOT / "rtl" / "wake_sequencer.sv"

TESTBENCHES = [
    ("wake_sequencer_tb", "failures"),
    ("wake_sequencer_reset_tb", "unknown_outputs"),
]


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(2)


def run(command):
    print("run_logic: " + " ".join(str(part) for part in command), flush=True)
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"could not run {command[0]}: {error}")


def simulate(bench, figure):
    source = ROOT / "tb" / f"{bench}.sv"
    image = BUILD / f"{bench}.vvp"

    # Compile
    result = run(["iverilog", "-g2012", "-o", image, RTL, source])
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{bench} did not compile")

    # Simulate
    result = run(["vvp", "-n", image])
    for line in result.stdout.splitlines():
        if not line.startswith("RESULT"):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        fail(f"{bench} exited with status {result.returncode}")

    # Read the result line
    found = re.findall(rf"^RESULT {figure} (\d+)$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        fail(f"{bench} printed no single result for {figure}")
    return int(found[0])


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    figures = {figure: simulate(bench, figure) for bench, figure in TESTBENCHES}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
