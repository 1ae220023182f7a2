"""Figures from bench raw files, printed as name = value"""
import argparse
import os
import sys

import numpy as np

from . import measure
from .rawfile import MeasurementError, load


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def thd(args):
    vectors = load(args.raw, ["time", args.signal])
    value, amplitudes = measure.thd_percent(
        vectors["time"], vectors[args.signal], args.frequency, args.periods)
    report(args.name, value)
    report("fundamental_na", amplitudes[0] * args.scale)
    for order, amplitude in enumerate(amplitudes[1:4], start=2):
        report(f"harmonic{order}_pct", 100 * amplitude / amplitudes[0])


def noise(args):
    vectors = load(args.raw, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency = np.real(vectors["frequency"])
    value, peak = measure.input_noise(
        frequency, vectors["onoise_spectrum"], vectors["inoise_spectrum"], args.low, args.high)
    report(args.name, value * 1e12)
    report("peak_transimpedance_dbohm", 20 * np.log10(peak))


def settle(args):
    names = ["time"] + args.signals + ([args.start_vector] if args.start_vector else [])
    vectors = load(args.raw, names)
    start = args.start
    if args.start_vector:
        start = measure.first_crossing(vectors["time"], vectors[args.start_vector], args.start_level)
        report("start_ms", 1e3 * start)

    if args.log_diode:
        slope = BOLTZMANN * (273.15 + args.temperature) / CHARGE
        times = {name: measure.settle_time_log(vectors["time"], vectors[name], start,
                                               args.tolerance, slope)
                 for name in args.signals}
    else:
        times = {name: measure.settle_time(vectors["time"], vectors[name], start, args.tolerance)
                 for name in args.signals}
    for name, value in times.items():
        report(f"settle_{safe(name)}_ms", 1e3 * value)
    worst_name, worst_value = measure.worst(times)
    print(f"slowest line: {worst_name}", flush=True)
    report(args.name, 1e3 * worst_value)


def drift(args):
    vectors = load(args.raw, ["time", args.signal])
    time, signal = vectors["time"], vectors[args.signal]
    if args.stop is not None:
        means = measure.period_means(time, signal, args.frequency, args.stop, args.periods)
        if means[0] == 0:
            raise MeasurementError("the first period's mean is zero")
        report(args.name, 100 * abs(means[-1] - means[0]) / abs(means[0]))
        return
    report(args.name, measure.drift_percent(time, signal, args.frequency, args.periods))


def overshoot(args):
    names = ["time", args.signal] + ([args.reference_vector] if args.reference_vector else [])
    vectors = load(args.raw, names)
    reference = args.reference
    if args.reference_vector:
        reference = float(np.mean(np.abs(vectors[args.reference_vector])))
    value, drift_pct, change = measure.step_overshoot(
        vectors["time"], vectors[args.signal], args.step, args.frequency, reference,
        args.periods)
    report("pre_step_drift_pct", drift_pct)
    report("change_over_i0", abs(change))
    report(args.name, value)


def gain(args):
    vectors = load(args.raw, ["time", args.signal])
    amplitude = measure.tone_amplitude(vectors["time"], vectors[args.signal],
                                       args.frequency, args.periods)
    report("output_na", amplitude * 1e9)
    report(args.name, 20 * np.log10(amplitude / args.input))


def release(args):
    names = ["time", args.signal, args.gate] + ([args.settle_gate] if args.settle_gate else [])
    vectors = load(args.raw, names)
    time = vectors["time"]
    gate = vectors[args.gate]
    at = measure.falling_crossing(time, gate, 0.5 * np.max(gate))
    settle_from = at
    if args.settle_gate:
        other = vectors[args.settle_gate]
        settle_from = measure.falling_crossing(time, other, 0.5 * np.max(other))
        report("settle_from_ms", 1e3 * settle_from)
    peak, settled = measure.release_burst(time, vectors[args.signal], at, args.frequency,
                                          args.periods, args.window, args.least_after,
                                          settle_from)
    report("release_ms", 1e3 * at)
    report("release_peak_na", peak * 1e9)
    report("settled_peak_na", settled * 1e9)
    report(args.name, peak / settled)


def compression(args):
    amplitudes = []
    for raw, stop in ((args.raw_low, args.low_stop), (args.raw_high, None)):
        vectors = load(raw, ["time", args.signal])
        time, signal = vectors["time"], vectors[args.signal]
        if stop is not None:
            # the low tone ends where a step to the high tone starts within the same run
            kept = time <= stop
            time, signal = time[kept], signal[kept]
        amplitudes.append(measure.tone_amplitude(time, signal, args.frequency, args.periods))
    report("out_low_na", amplitudes[0] * 1e9)
    report("gain_low_db", 20 * np.log10(amplitudes[0] / args.low))
    report("out_high_na", amplitudes[1] * 1e9)
    report(args.name, measure.compression_ratio(args.low, args.high, *amplitudes))


def peak(args):
    vectors = load(args.raw, ["frequency", args.signal])
    frequency = np.real(vectors["frequency"])
    peak_frequency, magnitude, width = measure.resonance(frequency, vectors[args.signal])
    report("peak_gain_db", 20 * np.log10(magnitude * args.scale))
    report("bandwidth_hz", width)
    report(args.name, peak_frequency)


def ring(args):
    vectors = load(args.raw, ["time", args.signal])
    quality, frequency, sigma = measure.ring_quality(
        vectors["time"], vectors[args.signal], args.start, args.stop, args.order, args.origin)
    report("ring_hz", frequency)
    report("ring_decay_per_s", sigma)
    if sigma <= 0:
        print("the ring grows", flush=True)
        quality = 1e9
    report(args.name, quality)


def safe(name):
    return "".join(character if character.isalnum() else "_" for character in name).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ozgf.post")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("thd")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--scale", type=float, default=1e9)
    command.add_argument("--name", default="thd_pct")
    command.set_defaults(run=thd)

    command = commands.add_parser("noise")
    command.add_argument("raw")
    command.add_argument("--low", type=float, default=100.0)
    command.add_argument("--high", type=float, default=10e3)
    command.add_argument("--name", default="in_rms_pa")
    command.set_defaults(run=noise)

    command = commands.add_parser("settle")
    command.add_argument("raw")
    command.add_argument("signals", nargs="+")
    command.add_argument("--start", type=float, default=0.0)
    command.add_argument("--start-vector")
    command.add_argument("--start-level", type=float)
    command.add_argument("--tolerance", type=float, default=0.02)
    command.add_argument("--log-diode", action="store_true",
                         help="signals are diode gate voltages; settle their currents")
    command.add_argument("--temperature", type=float,
                         default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    command.add_argument("--name", default="settle_ms")
    command.set_defaults(run=settle)

    command = commands.add_parser("drift")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--stop", type=float,
                         help="end of the measured periods (default: end of the record)")
    command.add_argument("--name", default="drift_pct")
    command.set_defaults(run=drift)

    command = commands.add_parser("overshoot")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--step", type=float, required=True)
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, default=10)
    level = command.add_mutually_exclusive_group(required=True)
    level.add_argument("--reference", type=float, help="I0 in the signal's unit")
    level.add_argument("--reference-vector", help="vector whose mean magnitude is I0")
    command.add_argument("--name", default="overshoot_pct")
    command.set_defaults(run=overshoot)

    command = commands.add_parser("gain")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--input", type=float, required=True)
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--name", default="gain_db")
    command.set_defaults(run=gain)

    command = commands.add_parser("release")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--gate", required=True, help="vector that falls at the release (MUTE)")
    command.add_argument("--settle-gate", help="vector whose fall starts the settling (CLAMP)")
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, default=10)
    command.add_argument("--window", type=float, default=10e-3)
    command.add_argument("--least-after", type=float, default=60e-3)
    command.add_argument("--name", default="release_peak_ratio")
    command.set_defaults(run=release)

    command = commands.add_parser("compression")
    command.add_argument("raw_low")
    command.add_argument("raw_high")
    command.add_argument("signal")
    command.add_argument("--low", type=float, required=True)
    command.add_argument("--high", type=float, required=True)
    command.add_argument("--frequency", type=float, required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--low-stop", type=float,
                         help="end of the low tone in raw_low, where one run steps to the high tone")
    command.add_argument("--name", default="ratio")
    command.set_defaults(run=compression)

    command = commands.add_parser("peak")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--scale", type=float, default=1.0)
    command.add_argument("--name", default="cf_hz")
    command.set_defaults(run=peak)

    command = commands.add_parser("ring")
    command.add_argument("raw")
    command.add_argument("signal")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--stop", type=float, required=True)
    command.add_argument("--order", type=int, default=0)
    command.add_argument("--origin", type=float, default=0.0)
    command.add_argument("--name", default="q")
    command.set_defaults(run=ring)

    args = parser.parse_args(argv)
    if getattr(args, "start_vector", None) and args.start_level is None:
        parser.error("--start-vector needs --start-level")
    try:
        args.run(args)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
