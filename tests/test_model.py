import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from ozgf import model
from ozgf.rawfile import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
F0 = 1000.0


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def made_up_channel(**changes):
    drive = np.linspace(-1e-6, 1e-6, 2001)
    settings = dict(
        r_max=0.125, r_min=1.0, f0_max=F0, f0_min=F0, q_max=8.0, q_min=1.0, zero_max=0.1, zero_min=0.1,
        bandpass_gain_max=1.0, bandpass_gain_min=1.0,
        gain_max=1.0, gain_min=1.0, output_gain=1.0, copy_ratio=1.0,
        rectifier_input=drive, envelope_output=np.abs(drive),
        law_envelope=np.array([0.0, 1e-6]), law_ratio=np.array([0.125, 1.0]), envelope_tau=0.1,
        noise_frequency=np.array([1.0, 1e5]), noise_density=np.array([1e-13, 1e-13]),
        thd_input=np.array([0.5e-6, 1e-6, 2e-6]),
        second_harmonic=np.array([1e-5, 1e-5, 1e-5]),
        third_harmonic=np.array([0.25e-2, 1e-2, 4e-2]),
        fundamental_ratio=np.array([1.0, 1.0, 1.0]))
    settings.update(changes)
    for name in ("second_harmonic", "third_harmonic", "fundamental_ratio"):
        settings.setdefault("last_" + name, settings[name])
    return model.Channel(**settings)


# Pole pairs and zero
def test_lowpass_gain_at_w0_is_q():
    print("checking the lowpass biquad at w0 and Q = 8")
    assert abs(model.lowpass(F0, F0, 8.0)) == pytest.approx(8.0, rel=1e-9)
    assert abs(model.lowpass(1e-3, F0, 8.0)) == pytest.approx(1.0, rel=1e-6)


def test_bandpass_gain_and_zero():
    print("checking the bandpass biquad's peak and its zero")
    assert abs(model.bandpass(F0, F0, 8.0, 0.1)) == pytest.approx(8.0 * np.sqrt(1.01), rel=1e-9)
    assert abs(model.bandpass(1e-6, F0, 8.0, 0.1)) == pytest.approx(0.1, rel=1e-6)


def test_ozgf_gain_at_w0():
    print("checking the fourth-order OZGF at w0 and Q = 8 (about 72 dB)")
    gain = abs(model.ozgf(F0, F0, 8.0, 0.1))
    assert gain == pytest.approx(8.0 ** 4 * np.sqrt(1.01), rel=1e-9)
    assert 20 * np.log10(gain) == pytest.approx(72.29, abs=0.01)


def test_pole_law_between_the_two_points():
    print("checking the damping and pole frequency between Q-max and Q-min")
    channel = made_up_channel(f0_max=900.0, f0_min=1100.0)
    f0, q = channel.pole(0.5625)
    assert 1 / q == pytest.approx(0.5 * (1 / 8 + 1), rel=1e-9)
    assert f0 == pytest.approx(1000.0, rel=1e-9)
    assert channel.pole(0.125)[1] == pytest.approx(8.0)
    assert channel.pole(1.0)[1] == pytest.approx(1.0)


def test_peak_and_bandwidth_at_q_max():
    print("checking the channel's peak gain and -3 dB width")
    channel = made_up_channel(gain_max=2.0, bandpass_gain_max=3.0, output_gain=0.5)
    peak, where, width = channel.peak(0.125)
    assert peak == pytest.approx(0.5 * 3.0 * 2.0 ** 3 * 8.0 ** 4 * np.sqrt(1.01), rel=0.02)
    assert where == pytest.approx(F0, rel=0.02)
    # four equal pole pairs of Q = 8 narrow the width to about sqrt(2^(1/4) - 1) f0/Q
    assert width == pytest.approx(np.sqrt(2 ** 0.25 - 1) * F0 / 8.0, rel=0.1)


# Q control and envelope
def test_law_interpolates_the_points():
    print("checking the Q law between its points")
    channel = made_up_channel()
    assert channel.law(0.5e-6) == pytest.approx(0.5625)
    assert channel.idle_ratio() == pytest.approx(0.125)


def test_rectified_mean_of_a_sine():
    print("checking the envelope of a tone through a full-wave curve")
    drive = np.linspace(-1, 1, 2001)
    assert model.rectified_mean(drive, np.abs(drive), 0.8) == pytest.approx(2 * 0.8 / np.pi, rel=1e-4)


def test_gaussian_mean_of_noise():
    print("checking the envelope of Gaussian noise through a full-wave curve")
    drive = np.linspace(-10, 10, 20001)
    assert model.gaussian_mean(drive, np.abs(drive), 0.5) == pytest.approx(0.5 * np.sqrt(2 / np.pi), rel=1e-2)


def test_loop_compresses():
    print("checking that the settled loop compresses the output")
    channel = made_up_channel()
    low, high = channel.compression([1e-9, 1e-7], F0)
    assert high / low < 100 / 2


def test_envelope_step_time_constant():
    print("checking the envelope pole")
    channel = made_up_channel(envelope_tau=0.1)
    value = channel.envelope_step(0.1, 0.0, 1.0)
    assert value == pytest.approx(1 - np.exp(-1), rel=1e-9)


# Noise and dynamic range
def test_noise_floor_against_quadrature():
    print("checking the noise floor of a flat input density")
    channel = made_up_channel()
    expected = np.sqrt(integrate.quad(lambda f: (1e-13 * abs(channel.response(f, 0.125))) ** 2,
                                      100, 1e4, points=[900, 950, 1000, 1050, 1100], limit=1000)[0])
    assert channel.output_noise(0.125, 100, 1e4) == pytest.approx(expected, rel=1e-3)
    floor = channel.noise_floor(100, 1e4)
    assert floor == pytest.approx(expected / channel.peak(0.125)[0], rel=1e-3)


def test_noise_outside_the_density_fails():
    print("checking that a density short of the band is refused")
    channel = made_up_channel(noise_frequency=np.array([200.0, 1e5]))
    with pytest.raises(MeasurementError):
        channel.output_noise(0.125, 100, 1e4)


def test_dynamic_range_known_answer():
    print("checking the dynamic range of 1.414 uA peak over 40 pA")
    assert model.dynamic_range_db(np.sqrt(2) * 1e-6, 40e-12) == pytest.approx(87.96, abs=0.01)
    assert model.dynamic_range_db(1e-6, 60e-12) == pytest.approx(81.42, abs=0.01)


def test_dynamic_range_of_a_made_up_channel():
    print("checking the DR of a channel whose noise and THD points are given")
    channel = made_up_channel()
    floor = channel.noise_floor(100, 1e4)
    peak = channel.thd_limit_input(5.0, F0, 1e-9, 1e-4)
    assert channel.thd(peak, F0) == pytest.approx(5.0, rel=1e-4)
    assert model.dynamic_range_db(peak, floor) == pytest.approx(
        20 * np.log10(peak / np.sqrt(2) / floor), rel=1e-9)


def test_thd_follows_the_harmonic_law():
    print("checking that THD grows as the square of the input for a third-order law")
    channel = made_up_channel()
    ratio = channel.thd(1e-6, F0) / channel.thd(0.5e-6, F0)
    assert ratio == pytest.approx(4.0, rel=0.01)


def test_thd_single_stage_at_low_frequency():
    print("checking the THD of four stages that pass every harmonic")
    # far below w0 every stage passes fundamental and harmonics alike, so four equal
    # contributions of 1% add to 4%
    channel = made_up_channel(zero_max=1.0, zero_min=1.0, third_harmonic=np.array([1e-2, 1e-2, 1e-2]),
                              second_harmonic=np.array([1e-9, 1e-9, 1e-9]))
    assert channel.thd(1e-6, 1e-3) == pytest.approx(4.0, rel=1e-3)


def test_power_law_fit():
    print("checking the power-law fit of harmonic points")
    scale, slope = model.power_law([1, 2, 4], [3, 12, 48])
    assert slope == pytest.approx(2.0)
    assert scale == pytest.approx(3.0)


def test_power_law_refuses_bad_points():
    print("checking that garbled harmonic points are refused")
    with pytest.raises(MeasurementError):
        model.power_law([1, 2], [0.1, np.nan])
    with pytest.raises(MeasurementError):
        model.power_law([1], [0.1])
    with pytest.raises(MeasurementError):
        model.power_law([1, 2], [0.1, -0.2])


def test_falling_law_is_refused():
    print("checking that a law that does not rise is refused")
    with pytest.raises(MeasurementError):
        made_up_channel(law_envelope=np.array([1e-6, 0.0]))


# Block results
def test_missing_figure_fails():
    print("checking that a deck without its figure fails")
    module = bench()
    with pytest.raises(module.SimulationError):
        module.check_output("biquad", 0, "op_error_pct_qmax = 0.3\n", ["op_error_pct_qmax", "op_error_pct_qmin"])


def test_garbled_figure_fails():
    print("checking that a garbled or nan figure fails")
    module = bench()
    with pytest.raises(module.SimulationError):
        module.check_output("biquad", 0, "op_error_pct_qmax = 0.3x\n", ["op_error_pct_qmax"])
    with pytest.raises(module.SimulationError):
        module.check_output("biquad", 0, "op_error_pct_qmax = nan\n", ["op_error_pct_qmax"])


def test_failed_run_fails():
    print("checking that an ngspice error or exit status fails")
    module = bench()
    with pytest.raises(module.SimulationError):
        module.check_output("biquad", 1, "op_error_pct_qmax = 0.3\n", ["op_error_pct_qmax"])
    with pytest.raises(module.SimulationError):
        module.check_output("biquad", 0, "doAnalyses: TRAN:  Timestep too small\nop_error_pct_qmax = 0.3\n",
                            ["op_error_pct_qmax"])


def test_missing_raw_file_fails(tmp_path, monkeypatch):
    print("checking that a missing block raw file fails")
    module = bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        module.biquad_parameters({"op_error_pct_qmax": 0.1, "op_error_pct_qmin": 0.1,
                                  "op_drift_pct_qmax": 0, "op_drift_pct_qmin": 0})


def test_garbled_raw_file_fails(tmp_path, monkeypatch):
    print("checking that a garbled block raw file fails")
    module = bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "noise.raw").write_bytes(b"Title: x\nNo. Variables: 2\n\x00\x01garbage")
    with pytest.raises(MeasurementError):
        module.noise_parameters({"op_error_pct_noise": 0.1, "op_drift_pct_noise": 0})


def test_fallback_point_fails():
    print("checking that a block point that is not a solution fails")
    module = bench()
    with pytest.raises(module.SimulationError):
        module.biquad_parameters({"op_error_pct_qmax": 5.0, "op_error_pct_qmin": 0.1,
                                  "op_drift_pct_qmax": 0.5, "op_drift_pct_qmin": 0})
    with pytest.raises(module.SimulationError):
        module.noise_parameters({"op_error_pct_noise": 2.5, "op_drift_pct_noise": 0.02})


def test_still_point_off_balance_is_kept(tmp_path, monkeypatch):
    print("checking that a point off the balance but still is taken as a solution")
    module = bench()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    module.refuse_fallback({"op_error_pct_qmin": 3.4, "op_drift_pct_qmin": 0.001}, "qmin")


def test_ratio_for_q_inverts_the_pole_law():
    print("checking the IQ/I0 that gives each Q of the family")
    channel = made_up_channel(q_max=7.0, q_min=1.2)
    for q in (1, 2, 4, 8):
        assert channel.pole(channel.ratio_for_q(q))[1] == pytest.approx(q, rel=1e-9)


def test_parameters_rebuild_the_channel():
    print("checking that the stored parameters rebuild the same model")
    channel = made_up_channel()
    again = model.Channel(**channel.parameters())
    assert again.peak(0.3)[0] == pytest.approx(channel.peak(0.3)[0], rel=1e-12)


def test_stage_gain_between_the_two_points():
    print("checking the biquad gain between Q-max and Q-min")
    channel = made_up_channel(gain_max=1.0, gain_min=0.8)
    assert channel.stage_gain(0.5625) == pytest.approx(0.9)


def test_large_signal_law():
    print("checking the fundamental's compression of one biquad between and beyond its levels")
    channel = made_up_channel(fundamental_ratio=np.array([1.02, 0.8, 0.4]))
    assert channel.large_signal(1e-12) == pytest.approx(1.0)
    assert channel.large_signal(0.5e-6) == pytest.approx(1.0)
    assert channel.large_signal(1e-6) == pytest.approx(0.8)
    assert channel.large_signal(2e-6) == pytest.approx(0.4)
    assert channel.large_signal(1.4142135623730951e-6) == pytest.approx(np.sqrt(0.8 * 0.4), rel=1e-9)
    assert channel.large_signal(4e-6) == pytest.approx(0.2, rel=1e-9)


def test_tone_output_small_signal():
    print("checking that a small tone sees the small-signal gain")
    channel = made_up_channel(output_gain=1.2)
    assert channel.tone_output(1e-12, 900.0, 0.5) == pytest.approx(
        1e-12 * abs(channel.response(900.0, 0.5)), rel=1e-9)


def test_last_stage_harmonics_count_once():
    print("checking that the last biquad's own harmonics enter once, unfiltered")
    quiet = np.array([1e-9, 1e-9, 1e-9])
    channel = made_up_channel(zero_max=1.0, zero_min=1.0, second_harmonic=quiet, third_harmonic=quiet,
                              last_second_harmonic=quiet, last_third_harmonic=np.array([2e-2, 2e-2, 2e-2]))
    assert channel.thd(1e-6, 1e-3) == pytest.approx(2.0, rel=1e-3)


def test_bandpass_numerator_fit():
    print("checking the fit of a bandpass biquad's gain and zero")
    frequency = np.geomspace(20, 50e3, 400)
    response = -0.8 * model.bandpass(frequency, 1100.0, 1.2, 0.35)
    gain, zero = model.fit_numerator(frequency, response, 1100.0, 1.2)
    assert gain == pytest.approx(0.8, rel=1e-9)
    assert zero == pytest.approx(0.35, rel=1e-9)


def test_bandpass_fit_refuses_a_short_sweep():
    print("checking that a sweep that misses f0 is refused")
    frequency = np.geomspace(20, 100, 50)
    with pytest.raises(MeasurementError):
        model.fit_numerator(frequency, model.bandpass(frequency, 1100.0, 1.2, 0.35), 1100.0, 1.2)


def test_harmonic_ratio_between_and_beyond_the_points():
    print("checking the harmonic ratio between, above and below the simulated levels")
    levels = [0.1e-6, 0.5e-6, 2e-6]
    ratios = [0.01, 0.03, 0.06]
    assert model.harmonic_ratio(levels, ratios, 0.5e-6, 1) == pytest.approx(0.03)
    assert model.harmonic_ratio(levels, ratios, 1e-6, 1) == pytest.approx(0.03 * 2 ** 0.5, rel=1e-9)
    assert model.harmonic_ratio(levels, ratios, 4e-6, 1) == pytest.approx(0.06 * 2 ** 0.5, rel=1e-9)
    assert model.harmonic_ratio(levels, ratios, 0.05e-6, 1) == pytest.approx(0.005, rel=1e-9)
    assert model.harmonic_ratio(levels, ratios, 0.05e-6, 2) == pytest.approx(0.0025, rel=1e-9)


def test_harmonic_ratio_refuses_garbled_points():
    print("checking that garbled harmonic points are refused")
    with pytest.raises(MeasurementError):
        model.harmonic_ratio([1e-6, 0.5e-6], [0.01, 0.02], 1e-6, 1)
    with pytest.raises(MeasurementError):
        model.harmonic_ratio([0.5e-6, 1e-6], [0.01, np.nan], 1e-6, 1)
