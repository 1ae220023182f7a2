#!/usr/bin/env python3
"""Results table for the README from a signoff report"""
import csv
import json
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def main(folder="build/signoff/channel", limits="signoff/channel.limits.toml"):
    folder = Path(folder)
    report = json.loads((folder / "report.json").read_text())
    rows = tomllib.loads(Path(limits).read_text())["spec"]

    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(record)

    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}

    print("| Row | Limit | " + " | ".join(CORNERS) + " | Mismatch | Netlist | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for row in rows:
        found = values.get(row["name"], {})
        cells = []
        for corner in CORNERS:
            records = found.get(corner, [])
            cells.append(", ".join(f"{float(r['value']):.4g}" for r in records) or "not run")
        samples = [float(r["value"]) for where, records in found.items()
                   if "sample" in where for r in records]
        spread = f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)})" if samples else ""
        netlists = sorted({r["netlist"] for records in found.values() for r in records}) or ["none"]
        state = "stretch" if row.get("stretch") else {"pass": "met"}.get(status.get(row["name"]), "pending")
        print(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
              + f" | {spread} | {', '.join(netlists)} | {state} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
