#!/usr/bin/env python3
"""Compression and THD sweeps of the model"""
import argparse
import json
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ozgf.model import Channel  # noqa: E402
from ozgf.rawfile import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
TONE_HZ = 1097.0


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "."]).returncode != 0
    return head + (" with local changes" if dirty else "")


SUMMARY = [("dr_db", "Dynamic range (dB)"), ("thd_input_ua", "5% THD input at Q-min (uA peak)"),
           ("thd_input_capped", "5% THD input bounded at 3 uA"),
           ("noise_floor_pa", "Noise floor at Q-max (pA rms)"), ("gain_error_db", "Gain error at Q-min (dB)"),
           ("qmin_transistor_peak_db", "Whole channel's peak gain at Q-min (dB)"),
           ("qmin_model_peak_db", "Model's peak gain at Q-min (dB)"),
           ("qmax_gain_error_db", "Gain error at Q-max (dB)"), ("qmax_bandwidth_error_pct", "Bandwidth error at Q-max (%)"),
           ("channel_op_error_pct_qmin", "Whole channel's op_error_pct at Q-min"),
           ("channel_op_error_pct_qmax", "Whole channel's op_error_pct at Q-max"),
           ("cf_hz", "Model's centre frequency at Q-max (Hz)"), ("qmax_peak_db", "Model's peak gain at Q-max (dB)"),
           ("qmax_bandwidth_hz", "Model's -3 dB width at Q-max (Hz)"), ("idle_q", "Idle Q with the channel's own noise"),
           ("q_zero_envelope", "Q at zero envelope"), ("f0_qmax_hz", "Biquad f0 at IQ = I0/8 (Hz)"),
           ("q_max", "Biquad Q at IQ = I0/8"), ("f0_qmin_hz", "Biquad f0 at IQ = I0 (Hz)"), ("q_min", "Biquad Q at IQ = I0"),
           ("zero_qmin", "Bandpass zero ratio at Q-min"), ("envelope_tau_ms", "Envelope time constant (ms)"),
           ("bench_seconds", "Time of the bench's Python and its decks (s)")]


def printed_figures(folder, corner):
    """Figures that the model bench printed at one corner, from its command log."""
    log = folder / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        return {}
    text = log.read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    finished = re.search(r"wrote model.json after (\d+) s", text)
    if finished:
        figures["bench_seconds"] = finished.group(1)
    return figures


def summary(folder):
    """Table of the bench's main figures at every corner, with 'none' where it printed none."""
    figures = {corner: printed_figures(folder, corner) for corner in CORNERS}
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for key, label in SUMMARY:
        lines.append(f"| {label} | " + " | ".join(figures[corner].get(key, "none") for corner in CORNERS) + " |")
    return lines + [""]


def corner_section(folder, corner):
    """Markdown lines for one corner, or the reason that it has none."""
    path = folder / "spec" / "model" / corner / "model.json"
    lines = [f"## {corner}", ""]
    if not path.is_file():
        log = folder / "spec" / "model" / corner / "command.log"
        reason = "no command log either"
        if log.is_file():
            errors = [line for line in log.read_text().splitlines() if line.startswith("error")]
            reason = errors[-1] if errors else "the bench stopped without an error line"
        lines += [f"The model bench wrote no results at {corner} ({reason}).", ""]
        return lines, False

    results = json.loads(path.read_text())
    channel = Channel(**results["channel"])
    print(f"model_sweep: {corner}: compression and THD", flush=True)

    # compression across the AGC law
    inputs = np.geomspace(1e-12, 3e-6, 33)
    lines += ["Output against input at 1097 Hz with the AGC loop settled:", "",
              "| Input peak (A) | Output peak (A) | Gain (dB) | IQ/I0 | Q |", "|---|---|---|---|---|"]
    for amplitude in inputs:
        ratio, output = channel.settle(amplitude, TONE_HZ)
        q = channel.pole(ratio)[1]
        lines.append(f"| {amplitude:.3g} | {output:.3g} | {20 * np.log10(output / amplitude):.1f} "
                     f"| {ratio:.3f} | {q:.2f} |")
    lines.append("")

    # THD at Q-min
    lines += ["THD at Q-min against input at 1097 Hz:", "", "| Input peak (A) | THD (%) |", "|---|---|"]
    for amplitude in np.geomspace(1e-8, 3e-6, 16):
        lines.append(f"| {amplitude:.3g} | {channel.thd(amplitude, TONE_HZ):.3g} |")
    lines.append("")
    if results.get("thd_input_capped"):
        lines.append(f"The model's THD stays below 5% up to {results['thd_input_a'] * 1e6:.3g} uA peak, the top of "
                     f"its harmonic laws, so its dynamic range of {results['dr_db']:.1f} dB over a noise floor of "
                     f"{results['noise_floor_a'] * 1e12:.3g} pA rms is a lower bound.")
    else:
        lines.append(f"The model's 5% THD input is {results['thd_input_a'] * 1e6:.3g} uA peak, its noise floor "
                     f"{results['noise_floor_a'] * 1e12:.3g} pA rms and its dynamic range {results['dr_db']:.1f} dB.")
    lines.append("")
    return lines, True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of the model runs")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()

    lines = ["# Model sweeps", "",
             f"The tables below come from `make sweep` on commit {commit_name()}, "
             f"{datetime.now(timezone.utc):%Y-%m-%d}. It runs the model bench at each corner "
             f"into {args.folder} and evaluates the model that each run built, "
             "with the parameters of that run's block simulations.", ""]
    lines += ["## Figures", "", "The bench printed these figures at each corner (none where it printed none).", ""]
    lines += summary(args.folder)
    complete = True
    for corner in CORNERS:
        try:
            section, done = corner_section(args.folder, corner)
        except (MeasurementError, KeyError, ValueError) as error:
            section, done = [f"## {corner}", "", f"The model of {corner} could not be evaluated ({error}).", ""], False
        lines += section
        complete &= done
    args.output.write_text("\n".join(lines))
    print(f"model_sweep: wrote {args.output}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
