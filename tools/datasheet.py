#!/usr/bin/env python3
"""Datasheet tables and curves from one sign-off run"""
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ozgf.rawfile import MeasurementError, load  # noqa: E402
from results_table import limit_text, row_state  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- begin {name}: written by tools/datasheet.py -->"
END = "<!-- end {name} -->"
SOURCE = {"schematic": "schematic", "extracted": "extracted bias core", "configured": "configured cells",
          "model": "model"}


def read_values(folder):
    """Every row value of the run, as {row: [(where, value, unit, netlist)]}."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing")
    values = defaultdict(list)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            values[record["row"]].append((record["where"], float(record["value"]), record["unit"],
                                          record["netlist"]))
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def characteristics(folder, limits, values):
    """Min, typical and max of each row of the specification over corners and samples."""
    report = json.loads((folder / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["| Parameter | Min | Typ | Max | Unit | Limit | From | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in limits:
        found = values.get(row["name"], [])
        unit = row.get("unit", "")
        state = "stretch" if row.get("stretch") else row_state(items.get(row["name"]))
        if not found:
            lines.append(f"| {row['about']} | | | | {unit} | {limit_text(row)} | | {state} (no value) |")
            continue
        figures = [value for _, value, _, _ in found]
        typical = [value for where, value, _, _ in found if where == "tt"]
        sources = sorted({SOURCE.get(netlist, netlist) for _, _, _, netlist in found})
        samples = sum(1 for where, *_ in found if "sample" in where)
        span = f", {samples} mismatch samples" if samples else ""
        lines.append(f"| {row['about']} | {number(min(figures))} | "
                     f"{number(typical[0]) if typical else ''} | {number(max(figures))} | {unit} | "
                     f"{limit_text(row)} | {', '.join(sources)}{span} | {state} |")
    return "\n".join(lines)


def centre_frequency(values):
    """Each corner's centre frequency with three sigma of the tt mismatch samples added."""
    corners = {where: value for where, value, *_ in values.get("centre_frequency", []) if where in CORNERS}
    samples = [value for where, value, *_ in values.get("centre_frequency_mismatch", []) if "sample" in where]
    if not corners or len(samples) < 2:
        return ("The run gave no centre frequency at the corners or fewer than two mismatch samples, "
                "so this table could not be made.")
    sigma = float(np.std(samples, ddof=1))
    lines = ["| Corner | Centre frequency (Hz) | Less 3σ (Hz) | Plus 3σ (Hz) |", "|---|---|---|---|"]
    for corner, value in corners.items():
        lines.append(f"| {corner} | {value:.0f} | {value - 3 * sigma:.0f} | {value + 3 * sigma:.0f} |")
    worst = max(corners, key=lambda corner: abs(math.log(corners[corner] / 1097)))
    lines.append("")
    lines.append(f"σ = {sigma:.1f} Hz comes from {len(samples)} mismatch samples at tt. "
                 f"The worst corner is {worst}, where the centre frequency with 3σ added spans "
                 f"{corners[worst] - 3 * sigma:.0f} Hz to {corners[worst] + 3 * sigma:.0f} Hz.")
    return "\n".join(lines)


def figure_axes(title):
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet: wrote {path}")


def model_results(folder, corner="tt"):
    path = folder / "spec" / "model" / corner / "model.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no model results")
    return json.loads(path.read_text())


def plot_ac_family(folder, out):
    model = model_results(folder)
    family = model["ac_family"]
    fig, axes = figure_axes("Response of the channel, model at tt")
    frequency = np.asarray(family["frequency_hz"])
    for q, gain in sorted(family["gain_db"].items(), key=lambda item: float(item[0])):
        axes.semilogx(frequency, gain, label=f"Q = {float(q):g}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=8)
    save(fig, out / "ac_family.png")


def plot_model_curve(folder, out, name, title, x_key, y_key, x_label, y_label, loglog):
    curve = model_results(folder)[name]
    fig, axes = figure_axes(title)
    (axes.loglog if loglog else axes.semilogx)(curve[x_key], curve[y_key])
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    return fig, axes


def plot_compression(folder, out):
    fig, _ = plot_model_curve(folder, out, "compression", "Output against input at 1097 Hz, model at tt",
                              "input_a", "output_a", "Input amplitude (A)", "Output amplitude (A)", True)
    save(fig, out / "compression.png")


def plot_thd(folder, out):
    fig, axes = plot_model_curve(folder, out, "thd", "THD at Q-min against input, model at tt",
                                 "input_a", "thd_percent", "Input amplitude (A)", "THD (%)", False)
    axes.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    save(fig, out / "thd.png")


def plot_noise(folder, out):
    raw = folder / "spec" / "noise_qmax" / "tt" / "noise.raw"
    vectors = load(raw, ["frequency", "inoise_spectrum"])
    fig, axes = figure_axes("Input-referred noise at Q-max, .noise at tt")
    axes.loglog(np.real(vectors["frequency"]), np.abs(vectors["inoise_spectrum"]))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise density (A/√Hz)")
    save(fig, out / "noise.png")


def stop_time(deck):
    """The stop time of a deck's tran line, in seconds."""
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
    found = re.search(r"^tran\s+\S+\s+([0-9.]+)([mun]?)", deck.read_text(), re.M)
    if not found:
        raise MeasurementError(f"{deck}: no tran line")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def plot_wake(folder, out):
    run = folder / "spec" / "channel" / "tt"
    vectors = load(run / "channel.raw", ["time", "i(vsense)", "v(mute)", "v(clamp)"])
    time = np.real(vectors["time"])

    # refuse a run that stopped early
    if time[-1] < 0.999 * stop_time(run / "run.sp"):
        raise MeasurementError(f"{run}: the run stopped at {time[-1] * 1e3:.1f} ms, before its end")
    time = time * 1e3
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 3.6), dpi=100, sharex=True)
    top.set_title("Wake-up with a 10 nA tone at tt, schematic, extracted bias core", fontsize=10)
    top.plot(time, np.real(vectors["v(clamp)"]), label="CLAMP")
    top.plot(time, np.real(vectors["v(mute)"]), label="MUTE")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    bottom.plot(time, np.real(vectors["i(vsense)"]) * 1e9)
    bottom.set_ylabel("IOUT (nA)")
    bottom.set_xlabel("Time (ms)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(fig, out / "wake.png")


def replace(text, name, body):
    pattern = re.compile(re.escape(BEGIN.format(name=name)) + ".*?" + re.escape(END.format(name=name)), re.S)
    if not pattern.search(text):
        sys.exit(f"datasheet: doc/datasheet.md has no block named {name}")
    return pattern.sub(lambda _: BEGIN.format(name=name) + "\n" + body + "\n" + END.format(name=name), text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run's build/signoff/channel folder")
    parser.add_argument("run", help="the run's name, as the datasheet gives it")
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/channel.limits.toml"))
    arguments = parser.parse_args()

    # read the run
    values = read_values(arguments.folder)
    limits = tomllib.loads(arguments.limits.read_text())["spec"]
    out = arguments.datasheet.parent / "datasheet"
    out.mkdir(exist_ok=True)

    # draw the curves
    missing = []
    for name, plot in (("ac_family", plot_ac_family), ("compression", plot_compression), ("thd", plot_thd),
                       ("noise", plot_noise), ("wake", plot_wake)):
        try:
            plot(arguments.folder, out)
        except (MeasurementError, KeyError) as error:
            (out / f"{name}.png").unlink(missing_ok=True)
            missing.append(f"- {name}: {error}")
            print(f"datasheet: no {name} curve: {error}")

    # write the tables
    text = arguments.datasheet.read_text()
    text = replace(text, "run", f"Every figure and curve below comes from {arguments.run}.")
    text = replace(text, "characteristics", characteristics(arguments.folder, limits, values))
    text = replace(text, "centre_frequency", centre_frequency(values))
    text = replace(text, "missing", "\n".join(missing) if missing else "Every curve was made from the run.")
    arguments.datasheet.write_text(text)
    print(f"datasheet: wrote {arguments.datasheet}, {len(missing)} curves missing")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
